import os
import pathlib
import sys
from dataclasses import dataclass
from decimal import Decimal

import klayout.db as kdb

from isecap import kits
from isecap.layout import guard_ring
from isecap.layout.devices import Mos
from isecap.layout.draw import Box, ring_sides, via_array

KIT = kits.get("sg13g2")
GRID = KIT.grid_nm
LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"

# RULES
CONT = KIT.rule("cont.size")
CONT_SPACE = KIT.rule("cont.space")
CONT_ACTIV = KIT.rule("cont.activ_enclosure")
CONT_POLY = KIT.rule("cont.gatpoly_enclosure")
PSD_ENCLOSURE = KIT.rule("psd.activ_enclosure")
NWELL_SPACE = KIT.rule("nwell.space")
NWELL_NTAP = KIT.rule("nwell.ntap_enclosure")
NWELL_PTAP = KIT.rule("nwell.ptap_space")
VIA1 = KIT.rule("via1.size")
VIA1_PAD = VIA1 + 2 * max(KIT.rule("via1.metal1_enclosure"), KIT.rule("via1.metal2_enclosure"))
VIA2 = KIT.rule("via2.size")
VIA2_PAD = VIA2 + 2 * max(KIT.rule("via2.metal2_enclosure"), KIT.rule("via2.metal3_enclosure"))

# ISOLBOX PCELL
# Its n-well ring is 1.05 um wide around the hole, its contacted metal1 ring runs 0.40 to
# 0.68 um outside the hole, and its nBuLay reaches 0.65 um beyond the hole.
ISOLBOX_WELL = 1050
ISOLBOX_METAL = 400  # inner edge of its metal1 ring, from the hole
ISOLBOX_NBULAY = 650
ISOLBOX_SMALLEST = 3000  # each way, outer size


class KitMissing(RuntimeError):
    pass


def load_library():
    """Register the kit's SG13_dev PCells with klayout.db, once."""
    if kdb.Library.library_by_name(LIBRARY, TECHNOLOGY) is not None:
        return
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitMissing("PDK_ROOT is not set, so the SG13_dev PCells cannot be found")
    python = pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    paths = [python, python / "pycell4klayout-api" / "source" / "python"]
    missing = [str(path) for path in paths if not path.is_dir()]
    if missing:
        raise KitMissing(f"the SG13_dev PCells are not under {', '.join(missing)}")
    for path in paths:
        if str(path) not in sys.path:
            sys.path.append(str(path))
    import sg13g2_pycell_lib  # noqa: F401, registers the library

    if kdb.Library.library_by_name(LIBRARY, TECHNOLOGY) is None:
        raise KitMissing(f"importing sg13g2_pycell_lib did not register {LIBRARY}")


def micrometres(nm):
    return f"{Decimal(nm) / 1000}u"


def pcell(painter, name, parameters):
    load_library()
    painter.layout.technology_name = TECHNOLOGY
    variant = painter.layout.create_cell(name, LIBRARY, parameters)
    if variant is None:
        raise KitMissing(f"{LIBRARY} has no PCell {name}")
    return variant


def flatten(painter, variant, x, y):
    """Place a PCell variant with its origin at (x, y) and flatten it into the painter's cell."""
    instance = painter.cell.insert(kdb.CellInstArray(variant.cell_index(), kdb.Trans(x, y)))
    instance.flatten(-1)


def place(painter, name, parameters, x, y):
    variant = pcell(painter, name, parameters)
    flatten(painter, variant, x, y)
    return variant.bbox().moved(x, y)


# MIM UNIT
def mim_unit(painter, x, y, side):
    """A cmim of side nm with its plate's lower left corner at (x, y)."""
    return place(painter, "cmim", {"w": micrometres(side), "l": micrometres(side)}, x, y)


# MOS
# The PCell draws the diffusion, the gates and a contacted metal1 strip on every source and
# drain, sources first. The gates are joined here by a contacted poly bar beyond the endcap.
GATE_BAR = CONT + 2 * CONT_POLY



def boxes(cell, layer):
    index = cell.layout().find_layer(*KIT.layer(layer))
    if index is None:
        return []
    region = kdb.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))


def to_box(box, x, y):
    return Box(box.left + x, box.bottom + y, box.right + x, box.top + y)


def mos(painter, kind, width, length, fingers, x=0, y=0, gate_side="bottom"):
    """A PCell transistor with the lower left corner of its diffusion at (x, y), all in nm."""
    if kind not in ("n", "p"):
        raise ValueError(f"kind must be 'n' or 'p', not {kind!r}")
    if gate_side not in ("bottom", "top"):
        raise ValueError(f"gate_side must be 'bottom' or 'top', not {gate_side!r}")
    name = {"n": "nmos", "p": "pmos"}[kind]  # the PCells of sg13_lv_nmos and sg13_lv_pmos
    parameters = {"w": micrometres(width * fingers), "l": micrometres(length), "ng": str(fingers)}
    variant = pcell(painter, name, parameters)

    # The shapes are read from the PCell before it is flattened, relative to its diffusion.
    diff = boxes(variant, "activ")
    if len(diff) != 1:
        raise KitMissing(f"the {name} PCell drew {len(diff)} active areas, not one")
    origin = diff[0]
    dx, dy = x - origin.left, y - origin.bottom
    gates = tuple(to_box(box, dx, dy) for box in boxes(variant, "gatpoly"))
    columns = tuple(to_box(box, dx, dy) for box in boxes(variant, "metal1"))
    implant = well = None
    if kind == "p":
        implant = to_box(variant.bbox_per_layer(painter.index("psd")), dx, dy)
        well = to_box(variant.bbox_per_layer(painter.index("nwell")), dx, dy)
    if len(gates) != fingers or len(columns) != fingers + 1:
        raise KitMissing(f"the {name} PCell drew {len(gates)} gates and {len(columns)} strips for {fingers} fingers")
    flatten(painter, variant, dx, dy)
    diff = to_box(origin, dx, dy)

    # GATE BAR
    if gate_side == "bottom":
        low = min(gate.y1 for gate in gates) - GATE_BAR
    else:
        low = max(gate.y2 for gate in gates)
    middles = [(gate.x1 + gate.x2) // 2 // GRID * GRID for gate in gates]
    bar = Box(middles[0] - GATE_BAR // 2, low, middles[-1] + GATE_BAR // 2, low + GATE_BAR)
    painter.rect("gatpoly", *bar.tuple())
    painter.rect("metal1", *bar.tuple())
    for middle in middles:
        painter.rect("cont", middle - CONT // 2, low + CONT_POLY, middle + CONT // 2, low + CONT_POLY + CONT)

    outline = diff.union(bar)
    for box in (implant, well) + gates:
        outline = outline.union(box)
    return Mos(kind, width, length, fingers, diff, gates, bar, columns, None, implant, well, outline)


def outline(kind, width, length, fingers, gate_side="bottom"):
    from isecap.layout.draw import Painter

    scratch = Painter.new(KIT, "scratch")
    return mos(scratch, kind, width, length, fingers, 0, 0, gate_side).outline


# ROUTING
METALS = KIT.routing
WIRE = max(VIA1_PAD, VIA2_PAD, KIT.rule("metal2.width"), KIT.rule("metal3.width"))  # metal2 straps and metal3 trunks
WIRE_SPACE = max(KIT.rule("metal2.space"), KIT.rule("metal3.space"))
DEVICE_SPACE = 600  # outline to outline between a switch and its dummy, which keeps Gat.b and Act.b
TRUNK_SPACE = KIT.rule("metal3.space")  # between the long metal3 trunks of a stack


def square(x, y, size):
    left, bottom = x - size // 2, y - size // 2
    return left, bottom, left + size, bottom + size


def via1(painter, x, y):
    """A via1 centred at (x, y) with square landings on metal1 and metal2."""
    painter.rect("metal1", *square(x, y, VIA1_PAD))
    painter.rect("via1", *square(x, y, VIA1))
    painter.rect("metal2", *square(x, y, VIA1_PAD))


def land(painter, column, y):
    """A via1 from a source or drain strip up to metal2 at height y; returns its centre x."""
    x = (column.x1 + column.x2) // 2 // GRID * GRID
    via1(painter, x, y // GRID * GRID)
    return x


def gate_via(painter, bar):
    """A via1 from the left end of a gate bar up to metal2; returns its centre."""
    x = bar.x1 + VIA1_PAD // 2
    y = (bar.y1 + bar.y2) // 2 // GRID * GRID
    painter.rect("via1", *square(x, y, VIA1))
    painter.rect("metal2", *square(x, y, VIA1_PAD))
    return x, y


def via2(painter, x, y):
    painter.rect("via2", *square(x, y, VIA2))
    for metal in METALS[1:]:
        painter.rect(metal, *square(x, y, WIRE))


def fill_implants(painter, left, right):
    """Join the pSD of two PMOS side by side, which sit closer than pSD.b."""
    if left.implant is None:
        return
    top = min(left.implant.y2, right.implant.y2)
    bottom = max(left.implant.y1, right.implant.y1)
    painter.rect("psd", left.implant.x2, bottom, right.implant.x1, top)


# RINGS AND WELLS
# Rings are drawn here, not with the ptap1 and ntap1 PCells, whose texts the kit's LVS
# reads as tap devices. Each ring is a cell of its own, placed in the caller's top cell.
RING = CONT + 2 * CONT_ACTIV  # activ and metal1 of every side
MARGIN = 250  # device outline to the ring opening; Act.b and pSD.d ask 210
ACTIV_SPACE = KIT.rule("activ.space")
PSD_SPACE = KIT.rule("psd.space")
NWELL_OTHER_NET = KIT.rule("nwell.space_other_net")

# The pSD hole of a p+ ring keeps pSD.b, and the n-well hole of an n+ ring keeps NW.b.
SMALLEST = {
    "p": max(ACTIV_SPACE, 2 * PSD_ENCLOSURE + PSD_SPACE),
    "n": max(ACTIV_SPACE, 2 * NWELL_NTAP + NWELL_SPACE),
}


@dataclass(frozen=True)
class Ring:
    kind: str
    opening: Box
    tap: Box  # outer edge of the activ and metal1
    well: Box  # outer edge of the n-well of an n+ ring, None for a p+ ring

    @property
    def sides(self):
        return ring_sides(self.tap, RING)


def ring_margin():
    return MARGIN


def ring_width():
    return RING


def ring_reach(kind):
    """From the tap of a ring to its outermost shape, pSD or n-well."""
    guard_ring.check_kind(kind)
    return PSD_ENCLOSURE if kind == "p" else NWELL_NTAP


def ring_gap(inner, outer):
    """From the tap of an inner ring to the tap of the next ring out."""
    for kind in (inner, outer):
        guard_ring.check_kind(kind)
    if inner == outer == "n":
        return 2 * NWELL_NTAP + NWELL_OTHER_NET
    if inner == outer:
        return SMALLEST["p"]  # the gap between two pSD rings keeps pSD.b as the hole does
    return NWELL_NTAP + NWELL_PTAP


def well_margin():
    """From the tap of an n+ ring to either edge of its n-well annulus."""
    return NWELL_NTAP


def well_space():
    """Between n-wells on different nets, NW.b1."""
    return NWELL_OTHER_NET


def contacts(painter, box, cell=None):
    inner = box.grow(-CONT_ACTIV)
    via_array(painter, "cont", *inner.tuple(), CONT, CONT_SPACE, cell)


def annulus(outer, inner):
    return kdb.Region(kdb.Box(*outer.tuple())) - kdb.Region(kdb.Box(*inner.tuple()))


def paint_ring(painter, kind, opening, cell):
    tap = opening.grow(RING)
    painter.polygons("activ", annulus(tap, opening), cell)
    painter.polygons("metal1", annulus(tap, opening), cell)
    if kind == "p":
        painter.polygons("psd", annulus(tap.grow(PSD_ENCLOSURE), opening.grow(-PSD_ENCLOSURE)), cell)
    else:
        painter.polygons("nwell", annulus(tap.grow(NWELL_NTAP), opening.grow(-NWELL_NTAP)), cell)

    # Top and bottom take contacts end to end, the sides a cut space past them.
    bottom, top, left, right = ring_sides(tap, RING)
    contacts(painter, bottom, cell)
    contacts(painter, top, cell)
    for side in (left, right):
        contacts(painter, Box(side.x1, opening.y1 + CONT_SPACE, side.x2, opening.y2 - CONT_SPACE), cell)


def ring(painter, kind, opening):
    """A closed tap ring around opening: p+ in the substrate or a p-well, or n+ in an n-well annulus."""
    guard_ring.check_opening(kind, opening.width, opening.height, SMALLEST, KIT)
    name = f"guard_ring_{kind}_{opening.width}_{opening.height}"
    child = painter.layout.cell(name)
    if child is None:
        child = painter.layout.create_cell(name)
        paint_ring(painter, kind, Box(0, 0, opening.width, opening.height), child)
    painter.place(child, opening.x1, opening.y1)
    tap = opening.grow(RING)
    return Ring(kind, opening, tap, tap.grow(NWELL_NTAP) if kind == "n" else None)


def n_well(painter, ring):
    painter.rect("nwell", *ring.well.tuple())
    return ring.well


def isolate(painter, ring, body):
    """An isolbox around a p+ ring; returns the outer edge of its n-well.

    The kit's LVS extracts the isolbox as a device with the isolated p-well, the nBuLay and
    the substrate as terminals, and never joins its nBuLay to a net, so the netlist written
    for that deck carries the device with the nBuLay on a net of its own."""
    hole = ring.tap.grow(KIT.rule("nbulay.isolated_activ_enclosure") - ISOLBOX_NBULAY)
    outer = hole.grow(ISOLBOX_WELL)
    if min(outer.width, outer.height) < ISOLBOX_SMALLEST:
        raise ValueError(f"an isolbox of {outer.width / 1000} x {outer.height / 1000} um is below its 3 um minimum")
    place(painter, "isolbox", {"l": micrometres(outer.width), "w": micrometres(outer.height), "cont_ring": "O"}, hole.x1, hole.y1)
    area = Decimal(outer.width * outer.height) / 10**6
    perimeter = Decimal(2 * (outer.width + outer.height)) / 1000
    index = len(painter.deck_devices)
    painter.deck_devices.append(
        f"D{index} {body} NBULAY{index} VSS isolbox a={area.normalize():f}p p={perimeter.normalize():f}u"
    )
    return outer


def n_ring_gap(below):
    """From the outer edge below (an isolbox or a p+ tap) to the tap of the n+ ring above."""
    return (NWELL_SPACE if below == "isolation" else NWELL_PTAP) + NWELL_NTAP


def join_wells(painter, isolation, n_ring):
    """Strap the isolbox's contact ring to the n+ ring above, whose n-well sits apart from it.

    Left floating, the isolbox well still passes lvs, and only drc (NW.b1, NBL.c, NBL.d)
    sees the two wells on different nets."""
    hole = isolation.grow(-ISOLBOX_WELL)
    painter.rect("metal1", n_ring.tap.x1, hole.y2 + ISOLBOX_METAL, n_ring.tap.x1 + RING, n_ring.tap.y1 + RING)


def substrate_ring(painter, isolation, n_ring):
    return ring(painter, "p", isolation.union(n_ring.well).grow(NWELL_PTAP))
