from dataclasses import dataclass

from isecap import kits
from isecap.layout import devices
from isecap.layout.draw import Box, Painter, bounding

ROW_GAP = 400  # between device outlines, which include their implants, so above the implant space
NWELL_PTAP_GAP = 400  # from the n-well edge to the implant of the p+ ring below it


@dataclass(frozen=True)
class Row:
    name: str
    kind: str  # "n" or "p"
    width: int  # nm, each finger
    length: int
    fingers: int
    drain: str
    gate: str
    source: str


def draw(painter, rows, ports, supply="VDD", ground="VSS", right=()):
    """Draw PMOS rows over NMOS rows, each net on a metal2 strap per row and a metal3 trunk.

    The trunks sit left of the devices, except those of the nets in right. Every port is
    labelled on its trunk.
    """
    kit = painter.kit
    device = devices.for_kit(kit)
    metal1, metal2, metal3 = device.METALS
    grid = kit.grid_nm
    wire = device.WIRE  # straps, trunks and via2 landings
    strap_space = kit.rule(f"{metal2}.space")
    trunk_space = device.TRUNK_SPACE
    trunk_pitch = wire + trunk_space
    via1 = kit.rule("via1.size")
    landing = via1 // 2 + kit.rule(f"via1.{metal2}_enclosure")  # half a via1 landing along its strap

    # NETS
    if isinstance(right, str):
        raise ValueError(f"right is a sequence of net names, not the string {right!r}")
    nets = []
    for row in rows:
        for net in (row.source, row.drain, row.gate):
            if net not in nets:
                nets.append(net)
    for net in (supply, ground):
        if net not in nets:
            nets.append(net)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ValueError(f"no device or tap reaches port {', '.join(missing)}")
    unknown = [net for net in right if net not in nets]
    if unknown:
        raise ValueError(f"no device or tap reaches net {', '.join(unknown)}, so it has no trunk on the right")
    left_nets = [net for net in nets if net not in right]
    right_nets = [net for net in nets if net in right]

    # STRAP LEVELS
    # Each device is first drawn alone, with its diffusion at the origin. The source strap sits a
    # strap space above the gate strap, and the drain strap as far below the top.
    shapes = [device.mos(Painter.new(kit, "scratch"), row.kind, row.width, row.length, row.fingers) for row in rows]
    levels = []
    for row, shape in zip(rows, shapes):
        gate_centre = (shape.gate.y1 + shape.gate.y2) // 2
        source_centre = gate_centre + wire + strap_space
        source_centre -= source_centre % grid
        if row.width - 2 * source_centre - wire < strap_space:
            raise ValueError(f"row {row.name} is {row.width} nm wide, too narrow for its source and drain straps")
        levels.append(source_centre)

    # LEFT TRUNKS
    # One metal3 trunk per net, the first net farthest out. Straps run out to them over the gap.
    x0 = len(left_nets) * trunk_pitch + trunk_space + kit.rule(f"via1.{metal1}_enclosure")
    trunk_x = {net: index * trunk_pitch + wire // 2 for index, net in enumerate(left_nets)}
    trunk_x = {net: x - x % grid for net, x in trunk_x.items()}
    reach = {net: [] for net in nets}

    # A strap that is no more than its via landings still keeps the metal2 minimum area.
    shortest_strap = -(-kit.rule(f"{metal2}.area", 0) // wire)
    shortest_strap += -shortest_strap % grid

    def run_to_trunk(net, y_centre, x_near):
        """A metal2 strap from x_near, the device end of the strap, to the trunk of net."""
        x = trunk_x[net]
        if net in right:
            x_near = min(x_near, x - wire // 2 + wire - shortest_strap)
            box = Box(x_near, y_centre - wire // 2, x - wire // 2 + wire, y_centre + wire // 2)
        else:
            x_near = max(x_near, x - wire // 2 + shortest_strap)
            box = Box(x - wire // 2, y_centre - wire // 2, x_near, y_centre + wire // 2)
        painter.rect(metal2, *box.tuple())
        device.via2(painter, x, y_centre)
        reach[net].append(y_centre)

    # FLOORPLAN, top down
    # The PMOS rows sit in an n+ ring on the supply, filled with n-well, and the NMOS rows
    # in a p+ ring on the ground.
    margin = device.ring_margin()
    ring_width = device.ring_width()
    groups = [
        ([index for index, row in enumerate(rows) if row.kind == "p"], "n", supply),
        ([index for index, row in enumerate(rows) if row.kind == "n"], "p", ground),
    ]
    placed = [None] * len(rows)
    rings = []
    top = 0
    for group, kind, net in groups:
        if not group:
            continue
        opening_top = top - device.ring_reach(kind) - ring_width
        y = opening_top - margin
        outlines = []
        for index in group:
            row, outline = rows[index], shapes[index].outline
            bottom = y - outline.y2  # diffusion origin, so that the outline top sits at y
            placed[index] = device.mos(painter, row.kind, row.width, row.length, row.fingers, x0, bottom, "bottom")
            outlines.append(placed[index].outline)
            y = bottom + outline.y1 - ROW_GAP
        extent = bounding(outlines)
        opening = Box(extent.x1 - margin, extent.y1 - margin, extent.x2 + margin, opening_top)
        ring = device.ring(painter, kind, opening)
        if ring.well:
            device.n_well(painter, ring)
        rings.append((net, ring))
        top = ring.tap.y1 - device.ring_reach(kind) - NWELL_PTAP_GAP

    # RIGHT TRUNKS
    # Mirror the left ones about the devices, the first net again farthest out.
    right_edge = max(item.diff.x2 for item in placed)
    right_x0 = right_edge + 2 * trunk_space + kit.rule(f"via1.{metal1}_enclosure")
    right_x0 += -right_x0 % grid
    for index, net in enumerate(reversed(right_nets)):
        x = right_x0 + index * trunk_pitch + wire // 2
        trunk_x[net] = x - x % grid

    # STRAPS
    # A strap to a right trunk starts at the first column, and a gate strap leaves from the
    # right end of its gate bar.
    for row, item, level in zip(rows, placed, levels):
        for net, columns, y in ((row.source, item.sources, item.diff.y1 + level), (row.drain, item.drains, item.diff.y2 - level)):
            xs = [device.land(painter, column, y) for column in columns]
            if net in right:
                run_to_trunk(net, y, min(xs) - landing)
            else:
                run_to_trunk(net, y, max(xs) + landing)
        gate = item.gate
        if row.gate in right:
            x, y = device.gate_via(painter, Box(gate.x2 - 2 * landing, gate.y1, gate.x2, gate.y2))
            run_to_trunk(row.gate, y, x - landing)
        else:
            x, y = device.gate_via(painter, gate)
            run_to_trunk(row.gate, y, x + landing)

    # RING TAPS
    # Each ring reaches its trunk by a metal1 stub from the ends of its top and bottom sides
    # on the trunk's side.
    for net, ring in rings:
        x = trunk_x[net]
        for side in ring.sides[:2]:
            centre_y = (side.y1 + side.y2) // 2
            centre_y -= centre_y % grid
            if net in right:
                stub = Box(min(side.x2 - ring_width, x - via1 // 2), side.y1, max(x - wire // 2 + wire, side.x2), side.y2)
                near = x - landing
            else:
                stub = Box(min(x - wire // 2, side.x1), side.y1, max(side.x1 + ring_width, x - via1 // 2 + via1), side.y2)
                near = x + landing
            painter.rect(metal1, *stub.tuple())
            device.via1(painter, x, centre_y)
            run_to_trunk(net, centre_y, near)

    # TRUNKS
    # A trunk with one strap still keeps the metal3 minimum area.
    shortest = -(-kit.rule(f"{metal3}.area") // wire)
    shortest += -shortest % (2 * grid)
    for net in nets:
        x = trunk_x[net]
        low, high = min(reach[net]), max(reach[net])
        half = max(wire, shortest - (high - low)) // 2
        painter.rect(metal3, x - wire // 2, low - half, x - wire // 2 + wire, high + half)
        if net in ports:
            middle = (low + high) // 2
            painter.label(f"{metal3}.label", net, x - x % grid, middle - middle % grid)
    return list(zip(rows, placed))


def draw_cell(kit_name, name, circuit, params=None, right=None):
    """Draw a cell whose circuit module gives coerce, check_kit, branches and ports.

    right, if given, is called with the parameters and names the nets whose trunks sit right
    of the devices."""
    kit = kits.get(kit_name)
    params = circuit.coerce(kit, params)
    circuit.check_kit(kit, params)
    painter = Painter.new(kit, name)
    stack = [
        Row(device, kind, size.width_nm, size.length_nm, size.fingers, drain, gate, source)
        for device, kind, drain, gate, source, size in circuit.branches(params)
    ]
    draw(painter, stack, circuit.ports(params), right=right(params) if right else ())
    return painter
