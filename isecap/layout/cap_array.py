from dataclasses import dataclass

import klayout.db as kdb

from isecap import kits
from isecap.circuits.cap_array import DUMMY, CapArrayParams, place, unit_side_um
from isecap.layout import devices
from isecap.layout.draw import Painter, um

# UNIT (nm)
STRIP = 440  # at least this much bottom-plate metal beyond the right plate edge, for the vias down

# BOTTOM-PLATE BUNDLE
# Each row of units sits over a bundle of tracks, one for each group's bottom plate, with
# a VSS track on either side of every one and a VSS roof on the next metal over all of
# them. The roof keeps the tracks away from the plates above, so a bottom net only meets
# its own plate and VSS.
ROOF_MARGIN = 200  # roof beyond the outer shields
SHIELD_TAIL = 600  # shields run past the signal tracks to land their vias on the roof

# BUSES
BUS = 800
TOP_BUS = 1200  # at least; it also encloses the via to the top-plate tracks
BUS_SPACE = 600  # at least, between top-plate buses
BUS_MARGIN = 1500  # at least, between the array and its buses
BUS_SHIELD = 400  # VSS line between two bottom-plate buses, wide enough for a roof via


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Frame:
    stack: devices.MimStack
    side: int
    strip: int
    pitch_x: int
    pitch_y: int
    top_pitch: int
    top_offsets: tuple
    track: int  # bottom-plate track landing, square
    wire: int  # bottom-plate track between landings, and the shields
    track_offsets: tuple  # bottom-plate tracks, from the bundle centre
    shield_offsets: tuple
    roof_half: int
    centre: int
    pad: int  # landing on the roof metal under each roof via, square
    hole: int  # opening in the roof around a landing pad, square
    short_x: int  # dummy plates are joined this far right of the plate edge
    pad_x: int  # landing centre right of the plate edge


def up(value, step):
    return -(-value // step) * step


def frame(kit, params):
    stack = devices.mim_stack(kit)
    rule = kit.rule
    side = um(unit_side_um(kit, params.unit_ff))
    groups = len(params.groups)
    grid = kit.grid_nm
    enclosure = rule(f"{stack.plate}.{stack.below}_enclosure")
    if side < rule(f"{stack.plate}.width"):
        raise LayoutError(
            f"a {params.unit_ff} fF unit is {side / 1000} um wide, below the {rule(f'{stack.plate}.width') / 1000} um "
            f"{stack.plate} width of {kit.name}"
        )
    largest = rule(f"{stack.plate}.area_max_um2", 0)
    if largest and side * side > largest * 10**6:
        raise LayoutError(f"a {params.unit_ff} fF unit of {side / 1000} um square exceeds the {largest} um2 {stack.plate} area of {kit.name}")

    # Top tracks pass over the plate and land on it with a via each.
    top_pitch = rule(f"{stack.track}.width") + rule(f"{stack.track}.space")
    top_offsets = tuple((2 * index - (groups - 1)) * top_pitch // 2 for index in range(groups))
    centre = side // 2 // grid * grid
    via = rule(f"{stack.track_via}.size") // 2 + rule(f"{stack.track_via}.{stack.above}_enclosure")
    if centre + top_offsets[0] - via < -enclosure or centre + top_offsets[-1] + via > side + enclosure:
        raise LayoutError(f"{groups} top tracks do not fit over a {side / 1000} um unit")

    # Signal tracks alternate with shields, both ends shielded.
    track = rule(f"{stack.bundle_via}.size") + 2 * rule(f"{stack.bundle_via}.{stack.bundle}_enclosure")
    wire = rule(f"{stack.bundle}.width")
    space = rule(f"{stack.bundle}.space")
    pitch = track // 2 + space + wire + space + track // 2
    track_offsets = tuple((2 * index - (groups - 1)) * pitch // 2 for index in range(groups))
    shield_offsets = tuple(offset - pitch // 2 for offset in track_offsets) + (track_offsets[-1] + pitch // 2,)
    roof_half = shield_offsets[-1] + wire // 2 + ROOF_MARGIN
    if 2 * roof_half >= rule(f"{stack.roof}.wide_width"):
        raise LayoutError(f"a {2 * roof_half / 1000} um roof would fall under the wide-metal rules")
    if roof_half > centre + enclosure:
        raise LayoutError(f"the bottom-plate bundle of {groups} tracks is wider than a unit")

    # A landing pad must also meet the roof metal's smallest area.
    pad = rule(f"{stack.roof_via}.size") + 2 * rule(f"{stack.roof_via}.{stack.roof}_enclosure")
    area = rule(f"{stack.roof}.area", 0)
    while pad * pad < area:
        pad += 2 * grid
    hole = pad + 2 * rule(f"{stack.roof}.space")

    # The strip right of the plate carries the landing and, in a dummy, the cut that joins
    # the plates. Where the kit sets no space from the plate to a cut, the cut keeps the
    # bottom-plate metal's margin.
    short_x = rule(f"{stack.plate}.{stack.between}_space", enclosure)
    metals = (stack.below, stack.above)
    short_end = short_x + rule(f"{stack.between}.size") + max(rule(f"{stack.between}.{metal}_enclosure") for metal in metals)
    pad_x = rule(f"{stack.plate}.{stack.roof_via}_space", enclosure) + rule(f"{stack.roof_via}.size") // 2
    strip = up(max(STRIP, short_end, pad_x + pad // 2), grid)

    # Neighbouring units keep the plate's space to unrelated bottom-plate metal, and their
    # plate metals keep their own spaces.
    gap = max(
        rule(f"{stack.plate}.unrelated_{stack.below}_space", 0),
        enclosure + rule(f"{stack.below}.wide_space", rule(f"{stack.below}.space")),
        enclosure + rule(f"{stack.above}.space"),
    )
    pitch_x = up(side + strip + gap, 2 * grid)
    plate_space = max(
        rule(f"{stack.plate}.bottom_plate_space", 0),
        rule(f"{stack.below}.wide_space", rule(f"{stack.below}.space")),
        rule(f"{stack.above}.space"),
    )
    pitch_y = max(
        side + 2 * enclosure + plate_space,
        groups * top_pitch,
    )
    pitch_y = up(pitch_y, 2 * grid)
    return Frame(
        stack, side, strip, pitch_x, pitch_y, top_pitch, top_offsets, track, wire, track_offsets,
        shield_offsets, roof_half, centre, pad, hole, short_x, pad_x,
    )


def _square(centre_x, centre_y, size):
    return centre_x - size // 2, centre_y - size // 2, centre_x + size // 2, centre_y + size // 2


def landing(painter, fr, x, y):
    """A roof via over a bundle via from the bottom-plate metal down to a track; returns the opening it needs in the roof."""
    rule = painter.kit.rule
    stack = fr.stack
    painter.rect(stack.roof_via, *_square(x, y, rule(f"{stack.roof_via}.size")))
    painter.rect(stack.roof, *_square(x, y, fr.pad))
    painter.rect(stack.bundle_via, *_square(x, y, rule(f"{stack.bundle_via}.size")))
    painter.rect(stack.bundle, *_square(x, y, fr.track))
    return kdb.Box(*_square(x, y, fr.hole))


def draw_unit(painter, fr, kit_devices, x, y, track_y, top_track, dummy):
    a = fr.side
    rule = painter.kit.rule
    stack = fr.stack
    enclosure = rule(f"{stack.plate}.{stack.below}_enclosure")
    plate = (x - enclosure, y - enclosure, x + a + fr.strip, y + a + enclosure)
    kit_devices.mim_unit(painter, x, y, a)
    painter.rect(stack.below, *plate)

    # The top plate covers its own bottom plate, strip included, so that no wire above
    # the unit sees the bottom plate.
    painter.rect(stack.above, *plate)

    # bottom plate down to its track
    px = x + a + fr.pad_x
    if dummy:
        # Dummies land on the roof and short their plates in the strip, so both sit on VSS.
        painter.rect(stack.roof_via, *_square(px, track_y, rule(f"{stack.roof_via}.size")))
        size = rule(f"{stack.between}.size")
        vx = x + a + fr.short_x
        painter.rect(stack.between, vx, y + a - 2 * size, vx + size, y + a - size)
        return None
    hole = landing(painter, fr, px, track_y)

    size = rule(f"{stack.track_via}.size")
    vx = x + fr.centre - size // 2
    vy = y + fr.centre + fr.top_offsets[top_track] - size // 2
    painter.rect(stack.track_via, vx, vy, vx + size, vy + size)
    return hole


def draw(kit_name="sky130", params=None):
    kit = kits.get(kit_name)
    kit_devices = devices.for_kit(kit)
    params = params or CapArrayParams()
    fr = frame(kit, params)
    stack = fr.stack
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
        hole = draw_unit(painter, fr, kit_devices, x, y, track_y, group, dummy)
        if hole is not None:
            holes.insert(hole)
            px = x + fr.side + fr.pad_x
            first[row, owner] = min(px, first.get((row, owner), px))

    # BOTTOM-PLATE BUSES
    # One bus per group right of the array, a VSS line between neighbours, and a VSS bus
    # last that takes every roof.
    space = rule(f"{stack.below}.space")
    margin = max(BUS_MARGIN, rule(f"{stack.below}.space"))
    left = (columns - 1) * fr.pitch_x + fr.side + fr.strip + margin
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
    shield_start = fr.pitch_x + fr.side + fr.pad_x - fr.track - SHIELD_TAIL
    shield_end = last_bus + SHIELD_TAIL
    cut = rule(f"{stack.bundle_via}.size")
    for row in range(rows):
        centre = bundle_y(row)
        roof = kdb.Region(kdb.Box(0, centre - fr.roof_half, right, centre + fr.roof_half))
        if row in core_rows:
            for index, name in enumerate(names):
                if (row, name) not in first:
                    continue
                track_y = centre + fr.track_offsets[index]
                bus_x = sum(buses[name]) // 2
                painter.rect(stack.bundle, first[row, name], track_y - fr.wire // 2, bus_x, track_y + fr.wire // 2)
                holes.insert(landing(painter, fr, bus_x, track_y))
            for offset in fr.shield_offsets:
                shield_y = centre + offset
                painter.rect(stack.bundle, shield_start, shield_y - fr.wire // 2, shield_end, shield_y + fr.wire // 2)
                for end in (shield_start + fr.track // 2, shield_end - fr.track // 2):
                    painter.rect(stack.bundle, *_square(end, shield_y, fr.track))
                    painter.rect(stack.bundle_via, *_square(end, shield_y, cut))
        painter.polygons(stack.roof, roof - holes)

        # roof up to the VSS lines and bus
        for low, high in shields + [vss_bus]:
            painter.rect(stack.roof_via, *_square((low + high) // 2, centre, rule(f"{stack.roof_via}.size")))

    bottom = bundle_y(0) - fr.roof_half
    top = bundle_y(rows - 1) + fr.roof_half
    for low, high in shields + [vss_bus]:
        painter.rect(stack.below, low, bottom, high, top)
    painter.label(f"{stack.below}.label", "VSS", sum(vss_bus) // 2, top - BUS)
    for index, name in enumerate(names):
        low, high = buses[name]
        ys = [bundle_y(row) + fr.track_offsets[index] for row in core_rows]
        painter.rect(stack.below, low, min(ys) - fr.pad // 2, high, max(ys) + fr.pad // 2)
        painter.label(f"{stack.below}.label", f"{name}_BOT", (low + high) // 2, max(ys))

    # TOP-PLATE TRACKS AND BUSES
    via = rule(f"{stack.track_via}.size")
    enclosure = rule(f"{stack.track_via}.{stack.track}_enclosure")
    track = rule(f"{stack.track}.width")
    top_bus = up(max(TOP_BUS, via + 2 * rule(f"{stack.track_via}.{stack.above}_enclosure")), 2 * kit.grid_nm)
    bus_space = max(BUS_SPACE, rule(f"{stack.above}.space"))
    top_margin = max(BUS_MARGIN, rule(f"{stack.plate}.{stack.below}_enclosure") + rule(f"{stack.above}.space"))
    bus_centres = {
        name: -top_margin - top_bus // 2 - index * (top_bus + bus_space) for index, name in enumerate(names)
    }
    top_spans = {name: [] for name in names}
    for row in core_rows:
        for index, name in enumerate(names):
            ty = bundle_y(row) + fr.top_offsets[index]
            left = bus_centres[name] - via // 2 - enclosure
            painter.rect(stack.track, left, ty - track // 2, (columns - 1) * fr.pitch_x + fr.side, ty + track // 2)
            cx = bus_centres[name] - via // 2
            painter.rect(stack.track_via, cx, ty - via // 2, cx + via, ty + via // 2)
            top_spans[name] += [ty - top_bus // 2, ty + top_bus // 2]
    for name in names:
        x = bus_centres[name] - top_bus // 2
        painter.rect(stack.above, x, min(top_spans[name]), x + top_bus, max(top_spans[name]))
        painter.label(f"{stack.above}.label", f"{name}_TOP", bus_centres[name], max(top_spans[name]) - top_bus)

    return painter
