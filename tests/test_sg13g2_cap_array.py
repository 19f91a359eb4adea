import pathlib
import re
import subprocess

import klayout.db as kdb
import pytest

from isecap import kits
from isecap.circuits import cap_array as circuit
from isecap.circuits.cap_array import CapArrayParams, place
from isecap.layout import cap_array
from tests import needs
from tests.layout_scan import labels, off_grid_points

pytestmark = pytest.mark.kit("sg13g2")

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = kits.get("sg13g2")
SIDE_NM = 9075

# cap_cmim at tt: 1.5 fF/um2 of area and 0.04 fF/um of perimeter (CJ and CJSW of cmim_core),
# so a 9.075 um square is 1.5 * 9.075**2 + 0.04 * 4 * 9.075 = 123.534 + 1.452 = 124.986 fF.
HAND_UNIT_FF = 124.986


@pytest.fixture(scope="module")
def array():
    return cap_array.draw("sg13g2")


def region(painter, name):
    return kdb.Region(painter.cell.begin_shapes_rec(painter.index(name)))


# UNIT SIZE

def test_unit_is_sized_with_the_perimeter_term():
    assert circuit.unit_side_um(KIT, 125.0) == pytest.approx(SIDE_NM / 1000)
    assert circuit.unit_ff(KIT, SIDE_NM / 1000) == pytest.approx(HAND_UNIT_FF, abs=0.001)
    # the area term alone would give a larger plate
    assert (125.0 / KIT.mim_ff_per_um2) ** 0.5 > SIDE_NM / 1000 + 0.04


def test_sky130_unit_keeps_its_size():
    assert circuit.unit_side_um(kits.get("sky130"), 125.0) == pytest.approx(7.755)


# SCHEMATIC

def test_schematic_uses_the_kit_model():
    needs.package("ihp_hdl21")
    text = circuit.netlist("sg13g2")
    units = re.findall(r"^xc\d+\n\+ (\S+) (\S+) \n\+ cap_cmim\n\+ w='9.075u' l='9.075u' m='1'", text, re.M)
    counts = {}
    for top, bottom in units:
        assert bottom == (top if top == "VSS" else top.replace("_TOP", "_BOT"))
        counts[top] = counts.get(top, 0) + 1
    assert counts == {"C1_TOP": 8, "C2_TOP": 8, "C3_TOP": 24, "VSS": 30}


def test_unknown_kit_is_refused():
    with pytest.raises(kits.UnknownKit, match="nokit"):
        circuit.module("nokit")
    with pytest.raises(kits.UnknownKit, match="nokit"):
        cap_array.draw("nokit")


# LAYOUT

def test_layout_on_grid_with_its_pins(array):
    assert off_grid_points(array.layout) == []
    assert labels(array) == {"C1_TOP", "C1_BOT", "C2_TOP", "C2_BOT", "C3_TOP", "C3_BOT", "VSS"}


def test_every_unit_in_its_place(array):
    params = CapArrayParams()
    frame = cap_array.frame(KIT, params)
    boxes = [polygon.bbox() for polygon in region(array, "mim").each()]
    assert {(box.width(), box.height()) for box in boxes} == {(SIDE_NM, SIDE_NM)}
    corners = {(box.left, box.bottom) for box in boxes}
    assert corners == {(column * frame.pitch_x, row * frame.pitch_y) for row, column in place(params)}


def test_unit_pitch_keeps_the_plate_rules():
    frame = cap_array.frame(KIT, CapArrayParams())
    enclosure = KIT.rule("mim.metal5_enclosure")
    gap_x = frame.pitch_x - frame.side - frame.strip - enclosure
    gap_y = frame.pitch_y - frame.side - 2 * enclosure
    for gap in (gap_x, gap_y):
        assert gap >= KIT.rule("metal5.wide_space")
        assert gap >= KIT.rule("topmetal1.space")


def test_top_plates_cover_their_bottom_plates(array):
    plates = region(array, "metal5").interacting(region(array, "mim"))
    assert plates.count() == 70
    assert (plates - region(array, "topmetal1")).is_empty()


@pytest.mark.parametrize(
    "unit_ff, words",
    [(1.0, "below the 1.14 um mim width"), (20.0, "top tracks do not fit"), (9000.0, "exceeds the 5625 um2 mim area")],
)
def test_unit_outside_the_mim_rules_is_refused(unit_ff, words):
    with pytest.raises(cap_array.LayoutError, match=words):
        cap_array.frame(KIT, CapArrayParams(unit_ff=unit_ff))


# RATIO BENCH AGAINST THE HAND CALCULATION
# signoff simulates the bench on its extraction, so each group also carries the coupling of
# its top-plate cover to its bottom-plate strip, 1.1 % at tt. The ss corner takes the cap
# corner wcs, which is 10 % above typical.

def bench(corner):
    signoff = needs.tool("signoff")
    result = subprocess.run(
        [signoff, "sim", "signoff/primitives_sg13g2.toml", "ratio", "--corner", corner],
        cwd=ROOT, capture_output=True, text=True, timeout=600,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", result.stdout))
    return {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("corner, scale", [("tt", 1.0), ("ss", 1.1)])
def test_ratio_bench_against_the_model(corner, scale):
    figures = bench(corner)
    hand = HAND_UNIT_FF * scale
    assert figures["unit_ff"] == pytest.approx(hand, rel=0.02)
    assert figures["c1_ff"] == pytest.approx(8 * hand, rel=0.02)
    assert figures["c3_ff"] == pytest.approx(24 * hand, rel=0.02)
