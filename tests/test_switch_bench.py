import pytest

from tests.spice import run_bench, sky130_header


def resistor_cell(low, mid, high):
    """A stand-in transmission gate whose resistance steps with the level of B (VCOM = 0.9 V)."""
    return (
        ".subckt transmission_gate a b ck ckb vdd vss\n"
        f"bron a b i = v(a,b) / (v(b) < 0.75 ? {low} : (v(b) > 1.05 ? {high} : {mid}))\n"
        ".ends\n"
    )


@pytest.mark.parametrize(
    "low, mid, high, worst",
    [
        (10.1e3, 4e3, 5e3, 10.1),
        (5e3, 4e3, 10.1e3, 10.1),
        (5e3, 9.9e3, 4e3, 9.9),
    ],
)
def test_worst_level_either_way(tmp_path, low, mid, high, worst):
    result, figures = run_bench(tmp_path, "switch.sp", resistor_cell(low, mid, high), sky130_header())
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["ron_low_kohm"] == pytest.approx(low / 1e3, rel=1e-3)
    assert figures["ron_mid_kohm"] == pytest.approx(mid / 1e3, rel=1e-3)
    assert figures["ron_high_kohm"] == pytest.approx(high / 1e3, rel=1e-3)
    assert figures["ron_max_kohm"] == pytest.approx(worst, rel=1e-3)
    assert (figures["ron_max_kohm"] > 10) == (worst > 10)


def test_missing_cell_gives_no_figure(tmp_path):
    result, figures = run_bench(tmp_path, "switch.sp", "", sky130_header())
    assert "ron_max_kohm" not in figures
