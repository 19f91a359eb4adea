import pathlib
import tomllib

import pytest

from tests.spice import bare_header, run_bench

SIGNOFF = pathlib.Path(__file__).resolve().parent.parent / "signoff"


def limit(name):
    """The max of a spec row, from the locked limits or from the project's own rows."""
    rows = []
    for path in (SIGNOFF / "primitives_sky130.limits.toml", SIGNOFF / "primitives_sky130.toml"):
        rows += tomllib.loads(path.read_text())["spec"]
    return next(row for row in rows if row["name"] == name)["max"]


def bump(center, height, width=0.015):
    """A triangle of height over the offset from VCOM, zero beyond width either side."""
    offset = "(v(b) - (v(nbody) + v(pbody)) / 2)"
    return f"{height} * max(0, 1 - abs({offset} - {center}) / {width})"


def stand_in(ron="1k", leak="0"):
    """A transmission gate whose on-resistance and off leakage follow the level of B.

    VCOM is taken from the two body pins, which the bench ties to VCOM -+ span.
    """
    return (
        ".subckt transmission_gate a b ck ckb nbody pbody vss\n"
        f"bon a b i = v(ck) > v(ckb) ? v(a, b) / ({ron}) : 0\n"
        f"bleak b vss i = v(ck) < v(ckb) ? ({leak}) : 0\n"
        ".ends\n"
    )


def sampled(center, height, base, grid_mv=10, span_mv=300):
    """The largest value of base plus the bump on the bench's grid, and its level in mV."""
    levels = range(-span_mv, span_mv + 1, grid_mv)
    values = [(base + height * max(0.0, 1 - abs(level / 1000 - center) / 0.015), level) for level in levels]
    return max(values)


def run(tmp_path, cell):
    result, figures = run_bench(tmp_path, "switch.sp", cell, bare_header())
    assert result.returncode == 0, result.stdout + result.stderr
    return figures


def test_every_level_of_the_span_is_swept(tmp_path):
    figures = run(tmp_path, stand_in())
    assert figures["levels"] == 61
    assert figures["ron_max_kohm"] == pytest.approx(1.0, rel=1e-6)


def test_bodies_are_tied_at_the_edges_of_the_span(tmp_path):
    figures = run(tmp_path, stand_in(ron="10k * (v(pbody) - v(nbody))"))
    assert figures["ron_mid_kohm"] == pytest.approx(6.0, rel=1e-6)


# A peak at VCOM + 113 mV lies between the grid points and far from the three levels
# that the bench sampled before.
@pytest.mark.parametrize("height, fails", [(9.0e3, False), (12.0e3, True)])
def test_peak_between_grid_points(tmp_path, height, fails):
    base = 1e3
    worst, level = sampled(0.113, height, base)
    figures = run(tmp_path, stand_in(ron=f"{base} + {bump(0.113, height)}"))
    assert figures["ron_max_kohm"] == pytest.approx(worst / 1e3, rel=1e-4)
    assert figures["ron_max_offset_mv"] == pytest.approx(level, abs=1e-6)
    assert level == 110
    assert (figures["ron_max_kohm"] > limit("switch_ron")) == fails


def test_peak_just_past_the_limit_fails(tmp_path):
    base = 1e3
    height = (10.05e3 - base) / (1 - 0.003 / 0.015)  # 10.05 kohm at VCOM + 110 mV
    figures = run(tmp_path, stand_in(ron=f"{base} + {bump(0.113, height)}"))
    assert figures["ron_max_kohm"] == pytest.approx(10.05, rel=1e-4)
    assert figures["ron_max_kohm"] > limit("switch_ron")


@pytest.mark.parametrize("low, high", [(8e3, 5e3), (5e3, 8e3)])
def test_larger_of_two_peaks_either_way(tmp_path, low, high):
    base = 1e3
    ron = f"{base} + {bump(-0.2, low)} + {bump(0.2, high)}"
    figures = run(tmp_path, stand_in(ron=ron))
    assert figures["ron_max_kohm"] == pytest.approx((base + max(low, high)) / 1e3, rel=1e-4)
    assert figures["ron_max_offset_mv"] == pytest.approx(-200 if low > high else 200, abs=1e-6)


@pytest.mark.parametrize("low, high", [(9e-12, 4e-12), (4e-12, 9e-12)])
def test_larger_of_two_leaks_either_way(tmp_path, low, high):
    leak = f"{bump(-0.25, low)} + {bump(0.25, high)}"
    figures = run(tmp_path, stand_in(leak=leak))
    assert figures["leak_max_pa"] == pytest.approx(max(low, high) * 1e12, rel=1e-4)
    assert figures["leak_max_offset_mv"] == pytest.approx(-250 if low > high else 250, abs=1e-6)


@pytest.mark.parametrize("sense", [1, -1])
def test_leak_into_or_out_of_b_counts(tmp_path, sense):
    figures = run(tmp_path, stand_in(leak=f"{sense} * 10.05e-12"))
    assert figures["leak_max_pa"] == pytest.approx(10.05, rel=1e-4)
    assert figures["leak_max_pa"] > limit("switch_hold_leak")


def test_missing_cell_gives_no_figure(tmp_path):
    result, figures = run_bench(tmp_path, "switch.sp", "", bare_header())
    assert "ron_max_kohm" not in figures
    assert "leak_max_pa" not in figures


def test_cell_with_the_old_pins_gives_no_figure(tmp_path):
    cell = ".subckt transmission_gate a b ck ckb vdd vss\nron a b 1k\n.ends\n"
    result, figures = run_bench(tmp_path, "switch.sp", cell, bare_header())
    assert "ron_max_kohm" not in figures


def test_open_gate_gives_no_figure(tmp_path):
    cell = ".subckt transmission_gate a b ck ckb nbody pbody vss\nrb b vss 1meg\n.ends\n"
    result, figures = run_bench(tmp_path, "switch.sp", cell, bare_header())
    assert "ron_max_kohm" not in figures
