import klayout.db as kdb
import pytest

from isecap import kits
from isecap.circuits.cap_array import CapArrayParams, place
from isecap.layout import cap_array
from isecap.layout.draw import OffGrid, Painter
from tests.layout_scan import labels, off_grid_points


@pytest.fixture(scope="module")
def array():
    return cap_array.draw("sky130")


def test_cap_array_on_grid(array):
    assert array.layout.dbu == pytest.approx(0.001)
    assert off_grid_points(array.layout) == []


def test_transmission_gate_on_grid():
    from isecap.layout import transmission_gate

    painter = transmission_gate.draw("sky130", None)
    assert off_grid_points(painter.layout) == []


def test_grid_scan_finds_an_off_grid_shape():
    painter = Painter.new(kits.get("sky130"), "probe")
    painter.cell.shapes(painter.index("met1")).insert(kdb.Box(0, 0, 1001, 500))
    assert len(off_grid_points(painter.layout)) == 2


def test_painter_refuses_off_grid_coordinates():
    painter = Painter.new(kits.get("sky130"), "probe")
    with pytest.raises(OffGrid):
        painter.rect("met1", 0, 0, 1002, 500)


def test_cap_array_pins(array):
    assert labels(array) == {"C1_TOP", "C1_BOT", "C2_TOP", "C2_BOT", "C3_TOP", "C3_BOT", "VSS"}


def test_cap_array_has_every_unit(array):
    capm = array.cell.shapes(array.index("capm"))
    assert capm.size() == 70
    side = {(box.width(), box.height()) for box in (shape.box for shape in capm.each())}
    assert side == {(7755, 7755)}


def test_unit_pitch_keeps_the_mim_rules(array):
    kit = kits.get("sky130")
    frame = cap_array.frame(kit, CapArrayParams())
    assert frame.pitch_x - frame.side >= kit.rule("capm.space")
    assert frame.pitch_x - frame.side - frame.strip >= kit.rule("capm.unrelated_met3_space")
    assert frame.pitch_y - frame.side - 2 * kit.rule("capm.met3_enclosure") >= kit.rule("capm.bottom_plate_space")


def test_other_kits_are_refused():
    with pytest.raises(kits.UnknownKit):
        cap_array.draw("nokit")


def test_placement_in_layout_matches_the_grid(array):
    params = CapArrayParams()
    frame = cap_array.frame(kits.get("sky130"), params)
    corners = {(shape.box.left, shape.box.bottom) for shape in array.cell.shapes(array.index("capm")).each()}
    expected = {(column * frame.pitch_x, row * frame.pitch_y) for row, column in place(params)}
    assert corners == expected


def region(painter, name):
    return kdb.Region(painter.cell.begin_shapes_rec(painter.index(name)))


def test_bottom_plate_tracks_lie_under_the_roof(array):
    kit = kits.get("sky130")
    frame = cap_array.frame(kit, CapArrayParams())
    bare = region(array, "met1") - region(array, "met2")
    landings = region(array, "via1").sized((frame.hole - kit.rule("via1.size")) // 2)
    assert not bare.is_empty()
    assert (bare - landings).is_empty()


def test_top_plates_cover_their_bottom_plates(array):
    plates = region(array, "met3").interacting(region(array, "capm"))
    assert plates.count() == 70
    assert (plates - region(array, "met4")).is_empty()


def test_a_bundle_too_wide_for_a_unit_is_refused():
    params = CapArrayParams(groups=(("C1", 8), ("C2", 8), ("C3", 12), ("C4", 12)))
    with pytest.raises(cap_array.LayoutError):
        cap_array.frame(kits.get("sky130"), params)


def test_a_unit_below_the_mim_width_is_refused():
    with pytest.raises(cap_array.LayoutError, match="below the 1.0 um capm width of sky130"):
        cap_array.frame(kits.get("sky130"), CapArrayParams(unit_ff=1.0))
