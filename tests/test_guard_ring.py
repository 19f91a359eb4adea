import klayout.db as kdb
import pytest

from isecap import kits
from isecap.circuits.guard_ring import GuardRingParams, netlist
from isecap.layout import guard_ring
from isecap.layout.devices import sky130 as mos
from isecap.layout.draw import Painter
from isecap.layout.draw import Box
from tests import needs
from tests.extraction import capacitance_only, extracted, subckt
from tests.layout_scan import labels, off_grid_points

KIT = kits.get("sky130")
INNER = Box(0, 0, 10000, 10000)


def region(painter, name, cell=None):
    return kdb.Region((cell or painter.cell).begin_shapes_rec(painter.index(name)))


def single(kind, opening=INNER, open_sides=()):
    painter = Painter.new(KIT, "probe")
    ring = guard_ring.place(painter, kind, opening, open_sides)
    return painter, ring


# GENERATOR
@pytest.mark.parametrize("kind", ["p", "n"])
def test_each_ring_is_one_closed_loop_around_its_box(kind):
    painter, _ = single(kind)
    tap = guard_ring.taps(painter.layout, painter.cell, kind)
    assert guard_ring.closed_around(tap, INNER)
    for layer in ("li",):
        assert guard_ring.closed_around(region(painter, layer), INNER)


def test_default_cell_holds_both_rings_around_the_box():
    painter = guard_ring.draw("sky130")
    for kind in ("p", "n"):
        assert guard_ring.closed_around(guard_ring.taps(painter.layout, painter.cell, kind), INNER)
    assert labels(painter) == {"VSS", "VDD"}
    assert off_grid_points(painter.layout) == []


def test_n_ring_sits_in_its_well_and_p_ring_outside_it():
    painter = guard_ring.draw("sky130")
    well = region(painter, "nwell")
    n_tap = guard_ring.taps(painter.layout, painter.cell, "n")
    p_tap = guard_ring.taps(painter.layout, painter.cell, "p")
    assert (n_tap - well).is_empty()
    assert (p_tap & well.sized(KIT.rule("mos.nwell_ptap_space") - 5)).is_empty()


def test_a_p_ring_between_two_n_rings_keeps_their_wells_apart():
    # Drawn from the ring gaps alone, the wells sat 0.55 um apart against nwell.2a.
    painter = guard_ring.draw("sky130", {"width": 2.0, "height": 2.0, "rings": [("n", "VDD"), ("p", "VSS"), ("n", "VDDA")]})
    well = region(painter, "nwell").merged()
    inner, outer = (kdb.Region(polygon) for polygon in sorted(well.each(), key=lambda polygon: polygon.area()))
    assert well.count() == 2
    assert inner.separation_check(outer, mos.well_space()).is_empty()
    assert not inner.separation_check(outer, mos.well_space() + KIT.grid_nm).is_empty()


def side_cuts(painter, ring, layer):
    cuts = region(painter, layer)
    counts = {}
    for name, side in zip(guard_ring.SIDES, ring.sides):
        counts[name] = (cuts & kdb.Region(kdb.Box(*side.tuple()))).count()
    return counts


@pytest.mark.parametrize("kind", ["p", "n"])
def test_contacts_run_along_every_side(kind):
    painter, ring = single(kind)
    pitch = KIT.rule("mos.licon") + KIT.rule("mos.licon_space")
    for name, count in side_cuts(painter, ring, "licon").items():
        assert count >= (INNER.width - 2 * pitch) // pitch, name
    assert min(side_cuts(painter, ring, "mcon").values()) > 0


def test_open_side_keeps_its_licons_and_drops_its_met1():
    painter, ring = single("p", open_sides=("top",))
    licons = side_cuts(painter, ring, "licon")
    mcons = side_cuts(painter, ring, "mcon")
    assert licons["top"] > 0 and mcons["top"] == 0
    assert mcons["bottom"] > 0
    top = kdb.Region(kdb.Box(INNER.x1 + 1000, INNER.y2, INNER.x2 - 1000, INNER.y2 + guard_ring.WIDTH))
    assert (region(painter, "met1") & top).is_empty()
    assert guard_ring.closed_around(guard_ring.taps(painter.layout, painter.cell, "p"), INNER)


def test_a_ring_open_all_round_is_refused():
    with pytest.raises(guard_ring.RingError, match="at least one side"):
        single("p", open_sides=guard_ring.SIDES)
    with pytest.raises(guard_ring.RingError, match="sides"):
        single("p", open_sides=("north",))


# CLOSURE CHECK
def test_a_gap_of_one_grid_step_opens_the_loop():
    painter, ring = single("p")
    tap = guard_ring.taps(painter.layout, painter.cell, "p")
    bottom = ring.sides[0]
    middle = (bottom.x1 + bottom.x2) // 2
    cut = kdb.Region(kdb.Box(middle, bottom.y1 - 10, middle + KIT.grid_nm, bottom.y2 + 10))
    assert not guard_ring.closed_around(tap - cut, INNER)


def test_a_loop_that_misses_part_of_the_box_fails():
    painter, _ = single("p")
    tap = guard_ring.taps(painter.layout, painter.cell, "p")
    assert not guard_ring.closed_around(tap, INNER.grow(KIT.grid_nm))
    assert not guard_ring.closed_around(tap, Box(-20000, 0, -15000, 5000))


def test_two_loops_or_none_fail():
    first, _ = single("p")
    second, _ = single("p", INNER.shift(30000, 0))
    both = guard_ring.taps(first.layout, first.cell, "p") + guard_ring.taps(second.layout, second.cell, "p").moved(30000, 0)
    assert not guard_ring.closed_around(both, INNER)
    assert not guard_ring.closed_around(kdb.Region(), INNER)
    assert not guard_ring.closed_around(kdb.Region(kdb.Box(*INNER.grow(500).tuple())), INNER)


# INPUTS
@pytest.mark.parametrize("kind, side", [("p", 625), ("n", 1815)])
def test_a_box_too_small_for_the_rules_is_refused(kind, side):
    with pytest.raises(guard_ring.RingError, match="too small"):
        single(kind, Box(0, 0, side, 10000))
    single(kind, Box(0, 0, side + KIT.grid_nm, 10000))


def test_a_box_too_small_is_refused_through_the_cell_parameters():
    with pytest.raises(ValueError, match="too small for a p\\+ ring"):
        guard_ring.draw("sky130", {"width": 0.5, "height": 10.0})


@pytest.mark.parametrize(
    "change",
    [{"width": 0}, {"height": -1.0}, {"width": 10.002}, {"rings": ()}, {"rings": (("x", "VSS"),)},
     {"rings": (("p", "V SS"),)}, {"rings": ("p",)}, {"depth": 1}],
)
def test_bad_parameters(change):
    with pytest.raises(ValueError):
        GuardRingParams.from_mapping(change)


def test_other_kits_are_refused():
    with pytest.raises(kits.UnknownKit):
        guard_ring.draw("nokit")
    with pytest.raises(kits.UnknownKit):
        netlist("nokit")


# SCHEMATIC AND EXTRACTION
def test_schematic_holds_only_the_tie_nets():
    needs.package("hdl21")
    ports, body = subckt(netlist("sky130"), "guard_ring")
    assert ports == ["VSS", "VDD"]
    assert body == []


def test_extraction_keeps_the_two_rings_apart():
    # Stands in for signoff's lvs, which refuses a schematic with no device.
    ports, body = extracted("signoff/primitives_sky130.toml", "guard_ring")
    assert ports == ["VSS", "VDD"]
    assert capacitance_only(body, ports), body


# RINGS IN THE DEVICE CELLS
def device_cells():
    from isecap.layout import bias_mirror, cascode_inverter, transmission_gate

    return {
        "transmission_gate": lambda: transmission_gate.draw("sky130"),
        "transmission_gate_rails": lambda: transmission_gate.draw("sky130", {"wn": 2.0, "wp": 4.0, "fingers": 3, "body": "rails"}),
        "transmission_gate_bare": lambda: transmission_gate.draw("sky130", {"wn": 2.0, "wp": 4.0, "fingers": 1, "dummies": None}),
        "cascode_inverter": lambda: cascode_inverter.draw("sky130"),
        "bias_mirror": lambda: bias_mirror.draw("sky130"),
    }


@pytest.mark.parametrize("name", sorted(device_cells()))
def test_every_diffusion_sits_inside_a_ring_of_its_body(name):
    painter = device_cells()[name]()
    diff = region(painter, "diff").merged()
    assert not diff.is_empty()
    for kind, implant in (("p", "nsdm"), ("n", "psdm")):
        devices = diff & region(painter, implant)
        holes = kdb.Region()
        for _, hole in guard_ring.loops(guard_ring.taps(painter.layout, painter.cell, kind)):
            holes.insert(hole)
        assert not devices.is_empty()
        assert (devices - holes).is_empty(), f"{kind}+ ring misses a device of {name}"


@pytest.mark.parametrize("name", sorted(device_cells()))
def test_rings_are_placed_from_the_generator(name):
    painter = device_cells()[name]()
    children = {painter.layout.cell(instance.cell_index).name for instance in painter.cell.each_inst()}
    assert children and all(child.startswith("guard_ring_") for child in children)
    assert painter.cell.shapes(painter.index("tap")).is_empty()  # no tap drawn beside the rings
