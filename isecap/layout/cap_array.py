"""Layout of the common-centroid MiM array on SKY130."""

from dataclasses import dataclass

from isecap import kits
from isecap.circuits.cap_array import DUMMY, CapArrayParams, place, unit_side_um
from isecap.layout.draw import Painter, um, via_array

# UNIT GEOMETRY (nm, from the lower left corner of the capm plate)
PLATE_INSET = 50  # met4 top plate inside capm
TOP_VIA_INSET = 200  # via3 field inside capm
STRIP = 440  # met3 beyond the right capm edge, carries via2 and the dummy via3
STRIP_CUT = 150  # via2 and via3 in the strip start this far from capm
UNRELATED_MET3 = 1340  # capm to any other met3 (Magic capm.11)
PLATE_GAP_Y = 1480  # capm to capm, so that bottom plates stay 1.2 um apart

# ROUTING
TOP_TRACK = 1600  # met5
TOP_PITCH = 3200
BOTTOM_TRACK = 800  # met2
BOTTOM_PITCH = 1300
TOP_BUS = 1200  # met4
BOTTOM_BUS = 800  # met1
BUS_SPACE = 600
BUS_MARGIN = 1500


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Frame:
    side: int
    pitch_x: int
    pitch_y: int
    top_offsets: tuple
    bottom_offsets: tuple
    centre: int


def frame(kit, params):
    side = um(unit_side_um(kit, params.unit_ff))
    groups = len(params.groups)
    grid = kit.grid_nm

    # Top tracks pass over the plate and land on it with a via4 each.
    top_offsets = tuple((2 * index - (groups - 1)) * TOP_PITCH // 2 for index in range(groups))
    centre = side // 2 // grid * grid
    via = kit.rule("via4.size") // 2 + kit.rule("via4.met4_enclosure")
    if centre + top_offsets[0] - via < PLATE_INSET or centre + top_offsets[-1] + via > side - PLATE_INSET:
        raise LayoutError(f"{groups} top tracks do not fit over a {side / 1000} um unit")

    tracks = groups + 1
    bottom_offsets = tuple(
        (2 * index - (tracks - 1)) * BOTTOM_PITCH // 2 // grid * grid for index in range(tracks)
    )

    pitch_x = side + STRIP + UNRELATED_MET3 + 20
    pitch_y = max(side + PLATE_GAP_Y, (groups - 1) * TOP_PITCH + TOP_TRACK + kit.rule("met5.space"))
    pitch_y = -(-pitch_y // (2 * grid)) * 2 * grid
    return Frame(side, pitch_x, pitch_y, top_offsets, bottom_offsets, centre)


def draw_unit(painter, fr, x, y, top_track, bottom_track, dummy):
    a = fr.side
    rule = painter.kit.rule
    painter.rect("capm", x, y, x + a, y + a)
    painter.rect("met3", x - 140, y - 140, x + a + STRIP, y + a + 140)
    via_array(
        painter, "via3",
        x + TOP_VIA_INSET, y + TOP_VIA_INSET, x + a - TOP_VIA_INSET, y + a - TOP_VIA_INSET,
        rule("via3.size"), rule("via3.space"),
    )
    painter.rect("met4", x + PLATE_INSET, y + PLATE_INSET, x + a - PLATE_INSET, y + a - PLATE_INSET)

    # bottom plate down to its met2 track
    cut = rule("via2.size")
    ty = y + fr.centre + fr.bottom_offsets[bottom_track]
    for low in (ty - 300, ty + 100):
        painter.rect("via2", x + a + STRIP_CUT, low, x + a + STRIP_CUT + cut, low + cut)

    if dummy:
        # Dummies short their plates in the strip, so both sit on VSS.
        cut = rule("via3.size")
        top = y + a - 180
        painter.rect("via3", x + a + STRIP_CUT - 10, top - cut, x + a + STRIP_CUT - 10 + cut, top)
        painter.rect("met4", x + a - 100, top - cut - 65, x + a + STRIP_CUT - 10 + cut + 65, top + 65)
        return

    size = rule("via4.size")
    vy = y + fr.centre + fr.top_offsets[top_track] - size // 2
    vx = x + fr.centre - size // 2
    painter.rect("via4", vx, vy, vx + size, vy + size)


def draw(kit_name="sky130", params=None):
    kit = kits.get(kit_name)
    if kit.name != "sky130":
        raise NotImplementedError(f"cap_array has no layout generator for {kit.name} yet")
    params = params or CapArrayParams()
    fr = frame(kit, params)
    grid = place(params)
    names = params.names
    nets = names + ["VSS"]
    rows, columns = params.rows + 2, params.columns + 2
    painter = Painter.new(kit, "cap_array")
    rule = kit.rule

    # UNITS
    for (row, column), owner in grid.items():
        x, y = column * fr.pitch_x, row * fr.pitch_y
        dummy = owner == DUMMY
        ring_row = row in (0, rows - 1)
        bottom = 0 if ring_row else nets.index("VSS" if dummy else owner)
        top = None if dummy else names.index(owner)
        draw_unit(painter, fr, x, y, top, bottom, dummy)

    # BOTTOM TRACKS AND BUSES
    array_right = (columns - 1) * fr.pitch_x + fr.side + STRIP
    bus_x = {
        net: array_right + BUS_MARGIN + index * (BOTTOM_BUS + BUS_SPACE) for index, net in enumerate(nets)
    }
    spans = {net: [] for net in nets}
    for row in range(rows):
        ring_row = row in (0, rows - 1)
        for index, net in enumerate(["VSS"] if ring_row else nets):
            ty = row * fr.pitch_y + fr.centre + fr.bottom_offsets[index]
            low, high = ty - BOTTOM_TRACK // 2, ty + BOTTOM_TRACK // 2
            painter.rect("met2", -140, low, bus_x[net] + BOTTOM_BUS, high)
            enclosure = rule("via1.met1_enclosure")
            via_array(
                painter, "via1",
                bus_x[net] + enclosure, low + enclosure, bus_x[net] + BOTTOM_BUS - enclosure, high - enclosure,
                rule("via1.size"), rule("via1.space"),
            )
            spans[net] += [low, high]
    for net in nets:
        x = bus_x[net]
        painter.rect("met1", x, min(spans[net]), x + BOTTOM_BUS, max(spans[net]))
        painter.label("met1.label", "VSS" if net == "VSS" else f"{net}_BOT", x + BOTTOM_BUS // 2, max(spans[net]) - 400)

    # TOP TRACKS AND BUSES
    via = rule("via4.size")
    enclosure = rule("via4.met5_enclosure")
    centres = {name: -BUS_MARGIN - TOP_BUS // 2 - index * (TOP_BUS + BUS_SPACE) for index, name in enumerate(names)}
    top_spans = {name: [] for name in names}
    for row in range(1, rows - 1):
        for index, name in enumerate(names):
            ty = row * fr.pitch_y + fr.centre + fr.top_offsets[index]
            left = centres[name] - via // 2 - enclosure - 10
            painter.rect("met5", left, ty - TOP_TRACK // 2, (columns - 1) * fr.pitch_x + fr.side, ty + TOP_TRACK // 2)
            cx = centres[name] - via // 2
            painter.rect("via4", cx, ty - via // 2, cx + via, ty + via // 2)
            top_spans[name] += [ty - TOP_TRACK // 2, ty + TOP_TRACK // 2]
    for name in names:
        x = centres[name] - TOP_BUS // 2
        painter.rect("met4", x, min(top_spans[name]), x + TOP_BUS, max(top_spans[name]))
        painter.label("met4.label", f"{name}_TOP", centres[name], max(top_spans[name]) - 400)

    return painter
