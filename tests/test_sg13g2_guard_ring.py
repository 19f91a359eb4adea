import klayout.db as kdb
import pytest

from isecap import geometry, kits
from isecap.circuits.guard_ring import netlist
from isecap.layout import guard_ring, transmission_gate
from isecap.layout.devices import sg13g2 as device
from isecap.layout.draw import Box, Painter
from tests import needs
from tests.extraction import capacitance_only, extracted, subckt
from tests.layout_scan import labels, off_grid_points

pytestmark = pytest.mark.kit("sg13g2")

KIT = kits.get("sg13g2")
INNER = Box(0, 0, 10000, 10000)


def region(painter, name):
    return kdb.Region(painter.cell.begin_shapes_rec(painter.index(name))).merged()


def taps(painter, kind):
    active = region(painter, "activ").not_interacting(region(painter, "gatpoly"))
    p_taps = active & region(painter, "psd")
    return p_taps if kind == "p" else active - p_taps


def single(kind, opening=INNER):
    painter = Painter.new(KIT, "probe")
    ring = device.ring(painter, kind, opening)
    return painter, ring


# GENERATOR
@pytest.mark.parametrize("kind", ["p", "n"])
def test_each_ring_is_one_closed_loop_around_its_box(kind):
    painter, ring = single(kind)
    assert guard_ring.closed_around(taps(painter, kind), INNER)
    assert guard_ring.closed_around(region(painter, "metal1"), INNER)
    assert ring.tap == INNER.grow(device.RING)


def test_default_cell_holds_both_rings_around_the_box():
    painter = guard_ring.draw("sg13g2")
    for kind in ("p", "n"):
        assert guard_ring.closed_around(taps(painter, kind), INNER)
    assert labels(painter) == {"VSS", "VDD"}
    assert off_grid_points(painter.layout) == []
    children = {painter.layout.cell(instance.cell_index).name for instance in painter.cell.each_inst()}
    assert children == {"guard_ring_p_10000_10000", "guard_ring_n_11560_11560"}


def test_n_ring_sits_in_its_well_annulus_and_p_ring_outside_it():
    painter = guard_ring.draw("sg13g2")
    well = region(painter, "nwell")
    n_tap, p_tap = taps(painter, "n"), taps(painter, "p")
    assert (n_tap - well).is_empty()
    assert (n_tap.sized(KIT.rule("nwell.ntap_enclosure")) - well).is_empty()
    assert (p_tap & well.sized(KIT.rule("nwell.ptap_space") - KIT.grid_nm)).is_empty()
    assert well.count() == 1 and next(well.each()).holes() == 1


def side_cuts(painter, ring):
    cuts = region(painter, "cont")
    return {name: (cuts & kdb.Region(kdb.Box(*side.tuple()))).count() for name, side in zip(guard_ring.SIDES, ring.sides)}


@pytest.mark.parametrize("kind", ["p", "n"])
def test_contacts_run_along_every_side(kind):
    painter, ring = single(kind)
    pitch = KIT.rule("cont.size") + KIT.rule("cont.space")
    for name, count in side_cuts(painter, ring).items():
        assert count >= (INNER.width - 2 * pitch) // pitch, name


def test_ring_gaps_keep_the_well_rules():
    ntap, ptap = KIT.rule("nwell.ntap_enclosure"), KIT.rule("nwell.ptap_space")
    assert device.ring_gap("p", "n") == device.ring_gap("n", "p") == ntap + ptap
    assert device.ring_gap("n", "n") == 2 * ntap + KIT.rule("nwell.space_other_net")
    assert device.ring_gap("p", "p") == 2 * KIT.rule("psd.activ_enclosure") + KIT.rule("psd.space")
    with pytest.raises(guard_ring.RingError, match="'x'"):
        device.ring_gap("p", "x")


def test_a_p_ring_between_two_n_rings_keeps_their_wells_apart():
    painter = guard_ring.draw("sg13g2", {"width": 1.1, "height": 1.1, "rings": [("n", "VDD"), ("p", "VSS"), ("n", "VDDA")]})
    well = region(painter, "nwell")
    inner, outer = (kdb.Region(polygon) for polygon in sorted(well.each(), key=lambda polygon: polygon.area()))
    assert well.count() == 2
    assert inner.separation_check(outer, device.well_space()).is_empty()
    assert not inner.separation_check(outer, device.well_space() + KIT.grid_nm).is_empty()


# INPUTS
@pytest.mark.parametrize("kind, side", [("p", 370), ("n", 1100)])
def test_a_box_too_small_for_the_rules_is_refused(kind, side):
    with pytest.raises(guard_ring.RingError, match="too small"):
        single(kind, Box(0, 0, side - KIT.grid_nm, 10000))
    single(kind, Box(0, 0, side, 10000))


def test_a_box_off_the_grid_is_refused():
    with pytest.raises(guard_ring.RingError, match="grid"):
        single("p", Box(0, 0, 10002, 10000))


def test_a_box_too_small_is_refused_through_the_cell_parameters():
    with pytest.raises(guard_ring.RingError, match="too small for a n\\+ ring"):
        guard_ring.draw("sg13g2", {"width": 0.5, "height": 10.0, "rings": [("n", "VDD")]})


# SCHEMATIC AND EXTRACTION
def test_schematic_holds_only_the_tie_nets():
    needs.package("ihp_hdl21")
    ports, body = subckt(netlist("sg13g2"), "guard_ring")
    assert ports == ["VSS", "VDD"]
    assert body == []


def test_extraction_keeps_the_two_rings_apart():
    # Stands in for signoff's lvs and the kit's LVS, which cannot compare a cell without devices.
    ports, body = extracted("signoff/primitives_sg13g2.toml", "guard_ring")
    assert sorted(ports) == ["VDD", "VSS"]
    assert capacitance_only(body, ports), body


def test_geometry_check_reads_both_rings(tmp_path):
    path = tmp_path / "guard_ring.gds"
    guard_ring.draw("sg13g2").write(path)
    report = geometry.check(path, "sg13g2", "guard_ring")
    assert report.misses == []
    assert report.value("rings") == 2
    assert report.value("ring.1").startswith("p+ on VSS")
    assert report.value("ring.2").startswith("n+ on VDD")


# RINGS IN THE DEVICE CELLS
@pytest.mark.parametrize(
    "params, rings",
    [(None, {"guard_ring_p", "guard_ring_n"}), ({"wn": 2.0, "wp": 3.0, "l": 0.13, "fingers": 2, "body": "rails"}, {"guard_ring_p", "guard_ring_n"})],
)
def test_transmission_gate_rings_are_placed_from_the_generator(params, rings):
    painter = transmission_gate.draw("sg13g2", params)
    children = {painter.layout.cell(instance.cell_index).name for instance in painter.cell.each_inst()}
    assert {name.rsplit("_", 2)[0] for name in children} == rings

    # The only tap drawn in the top cell is the contact ring of the isolbox PCell, on its n-well.
    active = kdb.Region(painter.cell.shapes(painter.index("activ"))).merged()
    own_taps = active.not_interacting(kdb.Region(painter.cell.shapes(painter.index("gatpoly"))))
    wells = params is None
    assert own_taps.count() == (1 if wells else 0)
    assert (own_taps - kdb.Region(painter.cell.shapes(painter.index("nwell")))).is_empty()
