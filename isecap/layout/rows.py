from dataclasses import dataclass

from isecap import kits
from isecap.layout import guard_ring
from isecap.layout.devices import sky130 as mos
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


class _Vias(mos.Vias):
    """Via1 as in the devices, and via2 with a square landing on both metals."""

    def __init__(self, painter):
        super().__init__(painter)
        kit = painter.kit
        self.via2 = kit.rule("via2.size")
        self.via2_enclosure = max(kit.rule("via2.met2_enclosure"), kit.rule("via2.met3_enclosure"))
        self.via2_pad = self.via2 + 2 * self.via2_enclosure

    def via1(self, x, y, met1_axis):
        """A via1 with its lower left corner at (x, y). met2 takes the long pad along x."""
        self.place(x, y, met1_axis, "h")

    def via2_at(self, centre_x, centre_y):
        half = self.via2 // 2
        cut = Box(centre_x - half, centre_y - half, centre_x + half, centre_y + half)
        self.painter.rect("via2", *cut.tuple())
        pad = cut.grow(self.via2_enclosure)
        self.painter.rect("met2", *pad.tuple())
        self.painter.rect("met3", *pad.tuple())


def draw(painter, rows, ports, supply="VDD", ground="VSS"):
    """Draw PMOS rows over NMOS rows, each net on a met2 strap per row and a met3 trunk on the left.

    Every port is labelled on its trunk.
    """
    kit = painter.kit
    vias = _Vias(painter)
    met2_space = kit.rule("met2.space")
    met3_space = max(kit.rule("met3.space"), kit.rule("met3.wide_space"))
    trunk_width = max(kit.rule("met3.width"), vias.via2_pad)
    trunk_pitch = trunk_width + met3_space
    strap = vias.via2_pad  # every met2 strap is as tall as a via2 landing
    # The source strap sits a strap space above the gate strap, and the drain strap as far below the top.
    gate_centre = -(mos.GATE_MET1_NEAR + mos.GATE_MET1_FAR) // 2
    source_centre = gate_centre + strap + met2_space
    for row in rows:
        if row.width - 2 * source_centre - strap < met2_space:
            raise ValueError(f"row {row.name} is {row.width} nm wide, too narrow for its source and drain straps")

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

    # TRUNKS
    # One met3 trunk per net, left of the devices. Straps run out to them over the gap.
    x0 = len(nets) * trunk_pitch + met3_space + vias.end
    trunk_x = {net: index * trunk_pitch + trunk_width // 2 for index, net in enumerate(nets)}
    trunk_x = {net: x - x % 5 for net, x in trunk_x.items()}
    reach = {net: [] for net in nets}

    def run_to_trunk(net, y_centre, x_end):
        left = trunk_x[net] - vias.via2_pad // 2
        painter.rect("met2", left, y_centre - strap // 2, x_end, y_centre + strap // 2)
        vias.via2_at(trunk_x[net], y_centre)
        reach[net].append(y_centre)

    # FLOORPLAN, top down
    # The PMOS rows sit in an n+ ring on the supply, filled with n-well, and the NMOS rows
    # in a p+ ring on the ground.
    margin = guard_ring.MARGIN
    groups = [
        ([row for row in rows if row.kind == "p"], "n", supply),
        ([row for row in rows if row.kind == "n"], "p", ground),
    ]
    placed = []
    rings = []
    top = 0
    for group, kind, net in groups:
        if not group:
            continue
        opening_top = top - guard_ring.REACH[kind] - guard_ring.WIDTH
        y = opening_top - margin
        outlines = []
        for row in group:
            outline = mos.outline(row.kind, row.width, row.length, row.fingers)
            bottom = y - outline.y2  # diffusion origin, so that the outline top sits at y
            device = mos.mos(painter, row.kind, row.width, row.length, row.fingers, x0, bottom, "bottom")
            placed.append((row, device))
            outlines.append(device.outline)
            y = bottom + outline.y1 - ROW_GAP
        extent = bounding(outlines)
        opening = Box(extent.x1 - margin, extent.y1 - margin, extent.x2 + margin, opening_top)
        ring = guard_ring.place(painter, kind, opening)
        if ring.well:
            painter.rect("nwell", *ring.well.tuple())
        rings.append((net, ring))
        top = ring.extent.y1 - NWELL_PTAP_GAP

    # STRAPS
    for row, device in placed:
        low = device.diff.y1 + source_centre - vias.size // 2
        high = device.diff.y2 - source_centre - vias.size // 2
        for net, columns, via_y in ((row.source, device.sources, low), (row.drain, device.drains, high)):
            for column in columns:
                vias.via1(column.x1 + vias.side, via_y, "v")
            run_to_trunk(net, via_y + vias.size // 2, columns[-1].x2 + vias.end - vias.side)
        gate = device.gate
        gate_via_y = (gate.y1 + gate.y2) // 2 - vias.size // 2
        gate_via_y -= gate_via_y % 5
        vias.via1(gate.x1 + vias.end, gate_via_y, "h")
        run_to_trunk(row.gate, gate_via_y + vias.size // 2, gate.x1 + vias.end + vias.size + vias.end)

    # Each ring reaches its trunk by a met1 stub from the left ends of its top and bottom sides.
    for net, ring in rings:
        for side in ring.sides[:2]:
            centre_y = (side.y1 + side.y2) // 2
            centre_y -= centre_y % 5
            via_x = trunk_x[net] - vias.size // 2
            via_x -= via_x % 5
            left = min(trunk_x[net] - vias.via2_pad // 2, side.x1)
            painter.rect("met1", left, side.y1, max(side.x1 + guard_ring.WIDTH, via_x + vias.size), side.y2)
            vias.via1(via_x, centre_y - vias.size // 2, "h")
            run_to_trunk(net, centre_y, via_x + vias.size + vias.end)

    # A trunk with one strap still keeps the met3 minimum area (met3.6).
    shortest = -(-kit.rule("met3.area") // trunk_width)
    shortest += -shortest % 10
    for net in nets:
        x = trunk_x[net]
        low, high = min(reach[net]), max(reach[net])
        half = max(vias.via2_pad, shortest - (high - low)) // 2
        painter.rect("met3", x - trunk_width // 2, low - half, x - trunk_width // 2 + trunk_width, high + half)
        if net in ports:
            middle = (low + high) // 2
            painter.label("met3.label", net, x - x % 5 if x % 5 else x, middle - middle % 5)
    return placed


def draw_cell(kit_name, name, circuit, params=None):
    """Draw a cell whose circuit module gives coerce, check_kit, branches and PORTS."""
    kit = kits.get(kit_name)
    params = circuit.coerce(params)
    circuit.check_kit(kit, params)
    painter = Painter.new(kit, name)
    stack = [
        Row(device, kind, size.width_nm, size.length_nm, size.fingers, drain, gate, source)
        for device, kind, drain, gate, source, size in circuit.branches(params)
    ]
    draw(painter, stack, circuit.PORTS)
    return painter
