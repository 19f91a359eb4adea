import re
import shutil

import pytest

from tests.spice import run_bench, sky130_header

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
SIDE = 7.755


@pytest.fixture(scope="module")
def schematic():
    pytest.importorskip("sky130_hdl21")
    from isecap.circuits.cap_array import netlist

    return netlist("sky130")


def scaled(text, group_sizes):
    """Give the units of each group (in netlist order C1, C2, C3) their own plate side."""
    sides = iter([size for size, count in group_sizes for _ in range(count)])
    return re.sub(r"w='7\.755' l='7\.755'", lambda _: "w='{0}' l='{0}'".format(next(sides, SIDE)), text)


def side_for(ratio):
    return (SIDE + 0.15) * ratio ** 0.5 - 0.15


def test_against_the_plate_area(tmp_path, schematic):
    result, figures = run_bench(tmp_path, "ratio.sp", schematic, sky130_header())
    assert result.returncode == 0, result.stdout + result.stderr

    # 2 fF/um2 over the drawn side plus 0.15 um, as the kit's model grows the plate
    unit = 2.0 * (SIDE + 0.15) ** 2
    assert figures["c1_ff"] == pytest.approx(8 * unit, rel=0.01)
    assert figures["c2_ff"] == pytest.approx(8 * unit, rel=0.01)
    assert figures["c3_ff"] == pytest.approx(24 * unit, rel=0.01)
    assert figures["error_pct"] < 0.01


@pytest.mark.parametrize(
    "c2, c3, expected",
    [(1.006, 1.002, 0.6), (1.002, 1.006, 0.6), (1.004, 1.0, 0.4)],
)
def test_worst_group_either_way(tmp_path, schematic, c2, c3, expected):
    text = scaled(schematic, [(SIDE, 8), (side_for(c2), 8), (side_for(c3), 24)])
    result, figures = run_bench(tmp_path, "ratio.sp", text, sky130_header())
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["error_pct"] == pytest.approx(expected, abs=0.01)
    assert (figures["error_pct"] > 0.5) == (expected > 0.5)


def test_missing_array_voids_the_run(tmp_path):
    result, figures = run_bench(tmp_path, "ratio.sp", "", sky130_header())
    assert "error_pct" not in figures
