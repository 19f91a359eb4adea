from dataclasses import dataclass

import klayout.db as kdb

from isecap import kits
from isecap.circuits.cap_array import DUMMY, CapArrayParams, place, unit_side_um
from isecap.layout.draw import Painter, um, via_array

# UNIT (nm)
STRIP = 440  # met3 beyond the right capm edge, carries the via down to the bottom-plate track

# BOTTOM-PLATE BUNDLE
# Each row of units sits over a bundle of met1 tracks, one for each group's bottom plate,
# with a VSS track on either side of every one and a met2 VSS roof over all of them.
# The roof keeps the tracks away from the plates above, so a bottom net only meets
# its own plate and VSS.
TRACK = 320  # landing under a via1, which it encloses by 85 on every side
WIRE = 140  # the track between landings
SHIELD = 140
ROOF_MARGIN = 200  # roof beyond the outer shields
SHIELD_TAIL = 600  # shields run past the signal tracks to land their via1 on the roof

# TOP-PLATE TRACKS
TOP_PITCH = 3200

# BUSES
BUS = 800
TOP_BUS = 1200  # met4, encloses a via4
BUS_SPACE = 600
BUS_MARGIN = 1500
BUS_SHIELD = 400  # met3 VSS line between two bottom-plate buses, wide enough for a via2


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Frame:
    side: int
    pitch_x: int
    pitch_y: int
    top_offsets: tuple
    track_offsets: tuple  # bottom-plate tracks, from the bundle centre
    shield_offsets: tuple
    roof_half: int
    centre: int
    pad: int  # met2 landing under each via2, square
    hole: int  # opening in the roof around a landing pad, square


def frame(kit, params):
    side = um(unit_side_um(kit, params.unit_ff))
    groups = len(params.groups)
    grid = kit.grid_nm
    rule = kit.rule

    # Top tracks pass over the plate and land on it with a via4 each.
    top_offsets = tuple((2 * index - (groups - 1)) * TOP_PITCH // 2 for index in range(groups))
    centre = side // 2 // grid * grid
    via = rule("via4.size") // 2 + rule("via4.met4_enclosure")
    enclosure = rule("capm.met3_enclosure")
    if centre + top_offsets[0] - via < -enclosure or centre + top_offsets[-1] + via > side + enclosure:
        raise LayoutError(f"{groups} top tracks do not fit over a {side / 1000} um unit")

    # Signal tracks alternate with shields, both ends shielded.
    space = rule("met1.space")
    pitch = TRACK // 2 + space + SHIELD + space + TRACK // 2
    track_offsets = tuple((2 * index - (groups - 1)) * pitch // 2 for index in range(groups))
    shield_offsets = tuple(offset - pitch // 2 for offset in track_offsets) + (track_offsets[-1] + pitch // 2,)
    roof_half = shield_offsets[-1] + SHIELD // 2 + ROOF_MARGIN
    if 2 * roof_half >= rule("met2.wide_width"):
        raise LayoutError(f"a {2 * roof_half / 1000} um roof would fall under the wide-metal rules")
    if roof_half > centre + enclosure:
        raise LayoutError(f"the bottom-plate bundle of {groups} tracks is wider than a unit")

    pad = rule("via2.size") + 2 * rule("via2.met2_enclosure")
    hole = pad + 2 * rule("met2.space")

    pitch_x = side + STRIP + rule("capm.unrelated_met3_space")
    pitch_x = -(-pitch_x // (2 * grid)) * 2 * grid
    pitch_y = max(
        side + 2 * enclosure + rule("capm.bottom_plate_space"),
        (groups - 1) * TOP_PITCH + rule("met5.width") + rule("met5.space"),
    )
    pitch_y = -(-pitch_y // (2 * grid)) * 2 * grid
    return Frame(side, pitch_x, pitch_y, top_offsets, track_offsets, shield_offsets, roof_half, centre, pad, hole)


def _square(centre_x, centre_y, size):
    return centre_x - size // 2, centre_y - size // 2, centre_x + size // 2, centre_y + size // 2


def pad_x(kit, fr, x):
    return x + fr.side + kit.rule("capm.via2_space") + kit.rule("via2.size") // 2


def landing(painter, fr, x, y):
    """A via2 over a via1 from met3 down to a met1 track; returns the opening it needs in the roof."""
    rule = painter.kit.rule
    painter.rect("via2", *_square(x, y, rule("via2.size")))
    painter.rect("met2", *_square(x, y, fr.pad))
    painter.rect("via1", *_square(x, y, rule("via1.size")))
    painter.rect("met1", *_square(x, y, TRACK))
    return kdb.Box(*_square(x, y, fr.hole))


def draw_unit(painter, fr, x, y, track_y, top_track, dummy):
    a = fr.side
    rule = painter.kit.rule
    enclosure = rule("capm.met3_enclosure")
    plate = (x - enclosure, y - enclosure, x + a + STRIP, y + a + enclosure)
    painter.rect("capm", x, y, x + a, y + a)
    painter.rect("met3", *plate)
    inset = rule("capm.via3_enclosure")
    via_array(painter, "via3", x + inset, y + inset, x + a - inset, y + a - inset, rule("via3.size"), rule("via3.space"))

    # The top plate covers its own bottom plate, strip included, so that no wire above
    # the unit sees the bottom plate.
    painter.rect("met4", *plate)

    # bottom plate down to its track
    px = pad_x(painter.kit, fr, x)
    if dummy:
        # Dummies land on the roof and short their plates in the strip, so both sit on VSS.
        painter.rect("via2", *_square(px, track_y, rule("via2.size")))
        size = rule("via3.size")
        vx = x + a + rule("capm.via3_space")
        painter.rect("via3", vx, y + a - 2 * size, vx + size, y + a - size)
        return None
    hole = landing(painter, fr, px, track_y)

    size = rule("via4.size")
    vx = x + fr.centre - size // 2
    vy = y + fr.centre + fr.top_offsets[top_track] - size // 2
    painter.rect("via4", vx, vy, vx + size, vy + size)
    return hole


def draw(kit_name="sky130", params=None):
    kit = kits.get(kit_name)
    if kit.name != "sky130":
        raise NotImplementedError(f"cap_array has no layout generator for {kit.name} yet")
    params = params or CapArrayParams()
    fr = frame(kit, params)
    grid = place(params)
    names = params.names
    rows, columns = params.rows + 2, params.columns + 2
    painter = Painter.new(kit, "cap_array")
    rule = kit.rule
    core_rows = range(1, rows - 1)

    def bundle_y(row):
        return row * fr.pitch_y + fr.centre

    # UNITS
    holes = kdb.Region()
    first = {}  # leftmost landing of each group in each row
    for (row, column), owner in grid.items():
        x, y = column * fr.pitch_x, row * fr.pitch_y
        dummy = owner == DUMMY
        group = None if dummy else names.index(owner)
        track_y = bundle_y(row) + (0 if dummy else fr.track_offsets[group])
        hole = draw_unit(painter, fr, x, y, track_y, group, dummy)
        if hole is not None:
            holes.insert(hole)
            px = pad_x(kit, fr, x)
            first[row, owner] = min(px, first.get((row, owner), px))

    # BOTTOM-PLATE BUSES
    # One met3 bus per group right of the array, a VSS line between neighbours, and a
    # VSS bus last that takes every roof.
    space = rule("met3.space")
    left = (columns - 1) * fr.pitch_x + fr.side + STRIP + BUS_MARGIN
    buses = {}
    shields = []
    for index, name in enumerate(names):
        buses[name] = (left, left + BUS)
        left += BUS + space
        shields.append((left, left + BUS_SHIELD))
        left += BUS_SHIELD + space
    vss_bus = (left, left + BUS)
    right = vss_bus[1]

    # BOTTOM-PLATE BUNDLES
    last_bus = buses[names[-1]][1]
    shield_start = pad_x(kit, fr, fr.pitch_x) - TRACK - SHIELD_TAIL
    shield_end = last_bus + SHIELD_TAIL
    via1 = rule("via1.size")
    for row in range(rows):
        centre = bundle_y(row)
        roof = kdb.Region(kdb.Box(0, centre - fr.roof_half, right, centre + fr.roof_half))
        if row in core_rows:
            for index, name in enumerate(names):
                if (row, name) not in first:
                    continue
                track_y = centre + fr.track_offsets[index]
                bus_x = sum(buses[name]) // 2
                painter.rect("met1", first[row, name], track_y - WIRE // 2, bus_x, track_y + WIRE // 2)
                holes.insert(landing(painter, fr, bus_x, track_y))
            for offset in fr.shield_offsets:
                shield_y = centre + offset
                painter.rect("met1", shield_start, shield_y - SHIELD // 2, shield_end, shield_y + SHIELD // 2)
                for end in (shield_start + TRACK // 2, shield_end - TRACK // 2):
                    painter.rect("met1", *_square(end, shield_y, TRACK))
                    painter.rect("via1", *_square(end, shield_y, via1))
        painter.polygons("met2", roof - holes)

        # roof up to the VSS lines and bus
        for low, high in shields + [vss_bus]:
            painter.rect("via2", *_square((low + high) // 2, centre, rule("via2.size")))

    bottom = bundle_y(0) - fr.roof_half
    top = bundle_y(rows - 1) + fr.roof_half
    for low, high in shields + [vss_bus]:
        painter.rect("met3", low, bottom, high, top)
    painter.label("met3.label", "VSS", sum(vss_bus) // 2, top - BUS)
    for index, name in enumerate(names):
        low, high = buses[name]
        ys = [bundle_y(row) + fr.track_offsets[index] for row in core_rows]
        painter.rect("met3", low, min(ys) - fr.pad // 2, high, max(ys) + fr.pad // 2)
        painter.label("met3.label", f"{name}_BOT", (low + high) // 2, max(ys))

    # TOP-PLATE TRACKS AND BUSES
    via = rule("via4.size")
    enclosure = rule("via4.met5_enclosure")
    track = rule("met5.width")
    bus_centres = {
        name: -BUS_MARGIN - TOP_BUS // 2 - index * (TOP_BUS + BUS_SPACE) for index, name in enumerate(names)
    }
    top_spans = {name: [] for name in names}
    for row in core_rows:
        for index, name in enumerate(names):
            ty = bundle_y(row) + fr.top_offsets[index]
            left = bus_centres[name] - via // 2 - enclosure
            painter.rect("met5", left, ty - track // 2, (columns - 1) * fr.pitch_x + fr.side, ty + track // 2)
            cx = bus_centres[name] - via // 2
            painter.rect("via4", cx, ty - via // 2, cx + via, ty + via // 2)
            top_spans[name] += [ty - TOP_BUS // 2, ty + TOP_BUS // 2]
    for name in names:
        x = bus_centres[name] - TOP_BUS // 2
        painter.rect("met4", x, min(top_spans[name]), x + TOP_BUS, max(top_spans[name]))
        painter.label("met4.label", f"{name}_TOP", bus_centres[name], max(top_spans[name]) - TOP_BUS)

    return painter
