import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def run(module, *arguments):
    return subprocess.run(
        [sys.executable, "-m", module, *arguments], cwd=ROOT, capture_output=True, text=True, timeout=120,
    )


def assert_one_line_error(result, *words):
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    for word in words:
        assert word in lines[0]


def test_unknown_cell_builds_nothing(tmp_path):
    out = tmp_path / "out"
    result = run("isecap.build", "--kit", "sky130", "--out", str(out), "cap_array", "nosuchcell")
    assert_one_line_error(result, "nosuchcell", "cap_array")
    assert not out.exists()


def test_output_folder_below_a_file(tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("")
    out = blocker / "out"
    assert_one_line_error(run("isecap.build", "--kit", "sky130", "--out", str(out), "cap_array"), str(out))


def test_unknown_kit(tmp_path):
    out = tmp_path / "out"
    assert_one_line_error(run("isecap.build", "--kit", "nokit", "--out", str(out)), "nokit", "sky130")
    assert not out.exists()


def test_usage_error_is_one_line(tmp_path):
    assert_one_line_error(run("isecap.build", "--out", str(tmp_path)), "--kit")
