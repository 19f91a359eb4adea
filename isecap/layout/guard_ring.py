from dataclasses import dataclass

import klayout.db as kdb

from isecap import kits
from isecap.circuits.guard_ring import check_kit, coerce
from isecap.layout import devices
from isecap.layout.devices import sky130 as mos
from isecap.layout.draw import Box, Painter, ring_sides, via_array

KIT = kits.get("sky130")
GRID = KIT.grid_nm
WIDTH = mos.TAP_WIDTH  # tap, li and met1 of every side

# The n-well keeps its tap enclosure on both sides and is grown until the ring meets nwell.1.
WELL_MARGIN = max(mos.NWELL_DIFF_ENCLOSURE, -(-(mos.NWELL_WIDTH - WIDTH) // (2 * GRID)) * GRID)
DEVICE_GAP = 400  # from a device outline to the implant of the ring around it
MARGIN = DEVICE_GAP + mos.IMPLANT_ENCLOSURE  # from a device outline to the tap
IMPLANTS = {"p": "psdm", "n": "nsdm"}
REACH = {"p": mos.IMPLANT_ENCLOSURE, "n": WELL_MARGIN}  # outermost shape beyond the tap
SIDES = ("bottom", "top", "left", "right")

# Smallest opening inside the tap. A p+ ring keeps psd.2 across its implant hole, and an
# n+ ring keeps nwell.2a across the hole of its well.
SMALLEST = {
    "p": 2 * mos.IMPLANT_ENCLOSURE + mos.IMPLANT_SPACE,
    "n": 2 * WELL_MARGIN + mos.NWELL_SPACE,
}


class RingError(ValueError):
    pass


@dataclass(frozen=True)
class Ring:
    kind: str  # "p": substrate or p-well tap, "n": n-well tap
    opening: Box  # inside the tap
    tap: Box  # outer edge of the tap, li and met1
    extent: Box  # outer edge of everything drawn, implant or n-well
    well: Box  # outer edge of the n-well, None for a p+ ring
    open: tuple = ()  # sides left in li alone, so that met1 wires can cross them

    @property
    def sides(self):
        """The four sides of the tap: bottom, top, left and right."""
        return ring_sides(self.tap, WIDTH)


def check_kind(kind):
    if kind not in IMPLANTS:
        raise RingError(f"a guard ring is 'p' (p+ tap) or 'n' (n+ tap in n-well), not {kind!r}")


def check_opening(kind, width, height, smallest=SMALLEST, kit=KIT):
    check_kind(kind)
    if min(width, height) < smallest[kind]:
        raise RingError(
            f"the inner box of {width / 1000} x {height / 1000} um is too small for a {kind}+ ring, "
            f"whose opening must be at least {smallest[kind] / 1000} um each way on {kit.name}"
        )
    for value in (width, height):
        if not isinstance(value, int) or value % kit.grid_nm:
            raise RingError(f"{value!r} nm is not on the {kit.grid_nm} nm grid of {kit.name}")


def gap(inner, outer):
    """Space from the tap of an inner ring to the tap of the next ring out."""
    check_kind(inner)
    check_kind(outer)
    if inner == outer == "n":
        return 2 * WELL_MARGIN + mos.NWELL_SPACE
    if inner == outer:
        return max(mos.DIFF_SPACE, 2 * mos.IMPLANT_ENCLOSURE + mos.IMPLANT_SPACE)
    return WELL_MARGIN + mos.NWELL_PTAP_SPACE


def geometry(kind, opening, open_sides=()):
    check_opening(kind, opening.width, opening.height)
    unknown = [side for side in open_sides if side not in SIDES]
    if unknown:
        raise RingError(f"a ring's sides are {', '.join(SIDES)}, not {', '.join(map(repr, unknown))}")
    if len(set(open_sides)) == len(SIDES):
        raise RingError("a ring keeps met1 on at least one side, for its pin")
    tap = opening.grow(WIDTH)
    well = tap.grow(WELL_MARGIN) if kind == "n" else None
    extent = tap.grow(REACH[kind])
    return Ring(kind, opening, tap, extent, well, tuple(side for side in SIDES if side in open_sides))


def _cuts(painter, box, licon_end, mcon_end, metal, cell):
    horizontal = box.width >= box.height
    across = (WIDTH - mos.LICON) // 2
    if horizontal:
        licons = Box(box.x1 + licon_end, box.y1 + across, box.x2 - licon_end, box.y2 - across)
        mcons = Box(box.x1 + mcon_end, box.y1 + across, box.x2 - mcon_end, box.y2 - across)
    else:
        licons = Box(box.x1 + across, box.y1 + licon_end, box.x2 - across, box.y2 - licon_end)
        mcons = Box(box.x1 + across, box.y1 + mcon_end, box.x2 - across, box.y2 - mcon_end)
    via_array(painter, "licon", *licons.tuple(), mos.LICON, mos.LICON_SPACE, cell)
    if metal:
        via_array(painter, "mcon", *mcons.tuple(), mos.MCON, mos.MCON_SPACE, cell)


def _region(outer, inner):
    return kdb.Region(kdb.Box(*outer.tuple())) - kdb.Region(kdb.Box(*inner.tuple()))


def paint(painter, ring, cell=None):
    """Draw the ring's shapes into cell (default: the painter's own)."""
    tap = _region(ring.tap, ring.opening)
    for layer in ("tap", "li"):
        painter.polygons(layer, tap, cell)
    metal = kdb.Region()
    for name, side in zip(SIDES, ring.sides):
        if name not in ring.open:
            metal += kdb.Region(kdb.Box(*side.tuple()))
    painter.polygons("met1", metal, cell)
    implant = _region(ring.tap.grow(mos.IMPLANT_ENCLOSURE), ring.opening.grow(-mos.IMPLANT_ENCLOSURE))
    painter.polygons(IMPLANTS[ring.kind], implant, cell)
    if ring.well:
        painter.polygons("nwell", _region(ring.well, ring.opening.grow(-WELL_MARGIN)), cell)

    # Top and bottom take contacts end to end, the sides only a full cut space past them.
    for name, side in zip(SIDES, ring.sides):
        metal = name not in ring.open
        if name in ("bottom", "top"):
            _cuts(painter, side, mos.LICON_TAP_END, mos.MCON_MET1_END, metal, cell)
        else:
            inner = Box(side.x1, side.y1 + WIDTH, side.x2, side.y2 - WIDTH)
            _cuts(painter, inner, mos.MCON_SPACE, mos.MCON_SPACE, metal, cell)


def place(painter, kind, opening, open_sides=()):
    """Place a ring cell around opening, in the painter's top cell, and return its geometry there.

    Rings of one kind, size and set of open sides share one cell. The caller labels the net
    in its top cell.
    """
    local = geometry(kind, Box(0, 0, opening.width, opening.height), open_sides)
    name = f"guard_ring_{kind}_{opening.width}_{opening.height}"
    if local.open:
        name += "_open_" + "_".join(local.open)
    child = painter.layout.cell(name)
    if child is None:
        child = painter.layout.create_cell(name)
        paint(painter, local, child)
    painter.place(child, opening.x1, opening.y1)
    return geometry(kind, opening, open_sides)


def draw(kit_name, params=None):
    kit = kits.get(kit_name)
    params = coerce(params)
    check_kit(kit, params)
    device = devices.for_kit(kit)
    painter = Painter.new(kit, "guard_ring")
    label = f"{device.METALS[0]}.label"
    opening = Box(0, 0, params.width_nm, params.height_nm)
    previous = well = None
    for kind, net in params.rings:
        if previous is not None:
            opening = previous.tap.grow(device.ring_gap(previous.kind, kind))
        if kind == "n" and well is not None:
            # A p+ ring between two n+ rings keeps their wells apart by the space of wells on different nets.
            opening = opening.union(well.grow(device.well_space() + device.well_margin()))
        ring = device.ring(painter, kind, opening)
        painter.label(label, net, *ring.sides[0].centre())
        previous, well = ring, ring.well or well
    return painter


# CLOSURE
def loops(region):
    """The merged polygons of region that enclose exactly one hole, with that hole as a polygon."""
    found = []
    for polygon in region.merged().each():
        if polygon.holes() == 1:
            found.append((polygon, kdb.Polygon(list(polygon.each_point_hole(0)))))
    return found


def closed_around(region, inner):
    """True where region is one closed loop whose hole holds the box inner."""
    merged = region.merged()
    if merged.count() != 1:
        return False
    found = loops(merged)
    if len(found) != 1:
        return False
    _, hole = found[0]
    box = kdb.Region(kdb.Box(*inner.tuple()))
    return (box - kdb.Region(hole)).is_empty()


def taps(layout, cell, kind):
    """The tap of every ring of one kind in cell and below it, as one region."""
    def region(name):
        layer, datatype = KIT.layer(name)
        return kdb.Region(cell.begin_shapes_rec(layout.layer(layer, datatype)))

    check_kind(kind)
    return region("tap") & region(IMPLANTS[kind])
