import argparse
import math
import pathlib
import sys
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as kdb

from isecap import kits

DUMMY_NET = "VSS"
GDS_HEADER = b"\x00\x06\x00\x02"  # the HEADER record that opens every GDS stream
SIDES = ("bottom", "top", "left", "right")


class GeometryError(ValueError):
    pass


@dataclass
class Report:
    cell: str
    figures: list = field(default_factory=list)
    misses: list = field(default_factory=list)

    def add(self, name, value):
        self.figures.append((name, value))

    def miss(self, text):
        self.misses.append(text)

    def value(self, name):
        for key, value in self.figures:
            if key == name:
                return value
        raise KeyError(name)

    def lines(self):
        return [f"{name} = {value}" for name, value in self.figures]


@dataclass(frozen=True)
class Unit:
    x2: int  # twice the centre, so that it stays an integer
    y2: int
    top: str
    bottom: str

    @property
    def group(self):
        if self.top and self.bottom and self.top.endswith("_TOP") and self.bottom == self.top[:-4] + "_BOT":
            return self.top[:-4]
        return None

    @property
    def dummy(self):
        return self.top == self.bottom == DUMMY_NET


# LOADING

def read(path):
    """The layout of a GDS file; a missing, foreign or broken file raises GeometryError."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise GeometryError(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise GeometryError(f"{path}: not a GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unreadable"
        raise GeometryError(f"{path}: not a readable GDS file ({reason})") from None
    return layout


def load(path, cell_name=None):
    path = pathlib.Path(path)
    layout = read(path)
    name = cell_name or path.stem
    cell = layout.cell(name)
    if cell is None:
        raise GeometryError(f"{path}: holds no cell {name}")
    return layout, cell


def kit_for(path, name=None):
    try:
        kit = kits.get(name or pathlib.Path(path).resolve().parent.name)
    except kits.UnknownKit as error:
        hint = "" if name else "; name the kit with --kit"
        raise GeometryError(f"{error}{hint}") from None
    if not kit.interconnect or not kit.front_end or not kit.mim_layers:
        raise GeometryError(f"kit {kit.name} does not describe its interconnect, front end and MiM layers yet")
    return kit


# CONNECTIVITY

class Nets:
    """Nets and MOS devices of a flattened copy of the cell, named by its pin labels."""

    def __init__(self, kit, layout, cell):
        cell.flatten(True)
        self.kit = kit
        self.layout = layout
        self.cell = cell
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
        self.layers = {}
        front, mim = kit.front_end, kit.mim_layers

        diff, poly, contact = self.layer(front["diff"]), self.layer(front["poly"]), self.layer(front["contact"])
        tap, nwell = self.layer(front["tap"]), self.layer(front["nwell"])
        self.tap_shapes = self.region(front["tap"])
        if front["tap"] == front["diff"]:
            # The kit draws taps on the active layer: a tap is an active area that no gate crosses.
            tap, diff = diff.not_interacting(poly), diff.interacting(poly)
            self.l2n.register(tap, "tap")
            self.l2n.register(diff, "diff")
            self.tap_shapes = self.tap_shapes.not_interacting(self.region(front["poly"]))
        self.tap = tap
        self.gates = diff & poly
        self.nmos_gates = self.gates - nwell
        self.pmos_gates = self.gates & nwell
        drains = diff - poly
        n_drains, p_drains = drains - nwell, drains & nwell
        for name, region in (("gate.n", self.nmos_gates), ("gate.p", self.pmos_gates)):
            self.l2n.register(region, name)
        for name, region in (("drain.n", n_drains), ("drain.p", p_drains)):
            self.l2n.register(region, name)
        for kind, gates, sources in (("NMOS", self.nmos_gates, n_drains), ("PMOS", self.pmos_gates, p_drains)):
            extractor = kdb.DeviceExtractorMOS3Transistor(kind)
            self.l2n.extract_devices(extractor, {"SD": sources, "G": gates, "P": poly})

        # A cut of the MiM via lands on the plate inside it and on the metal below outside it.
        plate, cut = self.layer(mim["plate"]), self.layer(mim["via"])
        plate_cuts, metal_cuts = cut & plate, cut - plate
        self.l2n.register(plate_cuts, "via.plate")
        self.l2n.register(metal_cuts, "via.metal")

        conductors = [n_drains, p_drains, poly, tap, contact, plate, plate_cuts]
        for region in conductors:
            self.l2n.connect(region)
        for region in (n_drains, p_drains, poly, tap):
            self.l2n.connect(region, contact)
        stack = [self.layer(name) if name != mim["via"] else metal_cuts for name in kit.interconnect]
        for region in stack:
            self.l2n.connect(region)
        self.l2n.connect(contact, stack[0])
        for lower, upper in zip(stack, stack[1:]):
            self.l2n.connect(lower, upper)
        self.l2n.connect(plate, plate_cuts)
        self.l2n.connect(plate_cuts, self.layer(mim["above"]))

        # PIN LABELS
        self.labels = 0
        for name in kit.interconnect[0::2]:
            label = f"{name}.label"
            if label not in kit.layers:
                continue
            index = layout.layer(*kit.layer(label))
            self.labels += kdb.Texts(cell.begin_shapes_rec(index)).count()
            self.l2n.connect(self.layer(name), self.l2n.make_text_layer(index, label))
        self.l2n.extract_netlist()

    def layer(self, name):
        if name not in self.layers:
            index = self.layout.layer(*self.kit.layer(name))
            self.layers[name] = self.l2n.make_polygon_layer(index, name)
        return self.layers[name]

    def region(self, name):
        return kdb.Region(self.cell.begin_shapes_rec(self.layout.layer(*self.kit.layer(name))))

    def name_at(self, layer, point):
        region = self.layer(layer) if isinstance(layer, str) else layer
        net = self.l2n.probe_net(region, point)
        return net.name if net is not None and net.name else None

    def devices(self):
        circuit = self.l2n.netlist().circuit_by_name(self.cell.name)
        return list(circuit.each_device()) if circuit is not None else []


# FIGURES

def um(value, dbu):
    return f"{float(value) * dbu:.3f}".rstrip("0").rstrip(".")


def exact(value):
    value = Fraction(value)
    return str(value.numerator) if value.denominator == 1 else f"{value.numerator}/{value.denominator}"


def worst(offsets):
    """The group whose centroid lies farthest from the centre, as (name, distance)."""
    if not offsets:
        raise GeometryError("no group to compare")
    return max(offsets.items(), key=lambda item: item[1])


def pitch(values):
    return math.gcd(*(value - values[0] for value in values[1:])) if len(values) > 1 else 0


def place_of(unit, origin, pitches):
    place = []
    for value, start, step in zip((unit.y2, unit.x2), origin, pitches):
        if (value - start) % step:
            return None
        place.append((value - start) // step + 1)
    return tuple(place)


def ring_places(rows, columns):
    return {
        (row, column)
        for row in range(rows + 2)
        for column in range(columns + 2)
        if row in (0, rows + 1) or column in (0, columns + 1)
    }


def capacitors(nets, report):
    dbu = nets.layout.dbu
    mim = nets.kit.mim_layers
    units = []
    for polygon in nets.region(mim["plate"]).merged().each():
        box = polygon.bbox()
        centre = box.center()
        top, bottom = nets.name_at(mim["plate"], centre), nets.name_at(mim["below"], centre)
        units.append(Unit(box.left + box.right, box.bottom + box.top, top, bottom))
    report.add("mim.units", len(units))
    if not units:
        return

    def where(unit):
        return f"({um(Fraction(unit.x2, 2), dbu)}, {um(Fraction(unit.y2, 2), dbu)}) um"

    core = [unit for unit in units if unit.group]
    for unit in units:
        if not unit.group and not unit.dummy:
            report.miss(f"MiM unit at {where(unit)} has its plates on {unit.top or 'no pin'} and {unit.bottom or 'no pin'}")
    if not core:
        report.miss("no MiM unit reaches the TOP and BOT pins of a group")
        return

    # UNIT GRID
    # The pitch comes from the core alone where it has two rows or columns, and from every
    # unit otherwise.
    origin, pitches = [], []
    for axis in ("y2", "x2"):
        values = sorted({getattr(unit, axis) for unit in core})
        step = pitch(values) or pitch(sorted({values[0]} | {getattr(unit, axis) for unit in units}))
        if step == 0:
            raise GeometryError(f"{report.cell}: the MiM units give no pitch along {axis[0]}")
        origin.append(values[0])
        pitches.append(step)
    rows = (max(unit.y2 for unit in core) - origin[0]) // pitches[0] + 1
    columns = (max(unit.x2 for unit in core) - origin[1]) // pitches[1] + 1
    report.add("mim.core", f"{rows} x {columns}")
    report.add("mim.pitch_um", f"{um(Fraction(pitches[1], 2), dbu)} x {um(Fraction(pitches[0], 2), dbu)}")

    places = {}
    for unit in units:
        place = place_of(unit, origin, pitches)
        if place is None:
            report.miss(f"MiM unit at {where(unit)} is off the unit grid")
            continue
        if place in places:
            report.miss(f"two MiM units share place {place}")
        places[place] = unit

    # CORE
    for row in range(1, rows + 1):
        for column in range(1, columns + 1):
            unit = places.get((row, column))
            if unit is None:
                report.miss(f"core place ({row}, {column}) holds no MiM unit")
            elif unit.dummy:
                report.miss(f"core place ({row}, {column}) holds a dummy")

    # DUMMY RING
    expected = ring_places(rows, columns)
    dummies = {place for place, unit in places.items() if unit.dummy}
    missing = sorted(expected - dummies)
    stray = sorted(dummies - expected - {(row, column) for row in range(1, rows + 1) for column in range(1, columns + 1)})
    on_ring = len(dummies & expected)
    report.add("mim.dummies", f"{on_ring} of {len(expected)}")
    report.add("mim.dummy_places", " ".join(f"({row}, {column})" for row, column in sorted(dummies)) or "none")
    if missing:
        report.add("mim.dummies_missing", " ".join(f"({row}, {column})" for row, column in missing))
        report.miss(f"{on_ring} of {len(expected)} dummies; missing at {', '.join(map(str, missing))}")
    for place in stray:
        report.miss(f"a dummy sits at {place}, off the ring")

    # CENTROIDS
    # Offsets are exact in database units: the array centre is the middle of the core's
    # outermost unit centres.
    centre = (Fraction(origin[1] + max(unit.x2 for unit in core), 4), Fraction(origin[0] + max(unit.y2 for unit in core), 4))
    distances = {}
    for name in sorted({unit.group for unit in core}):
        members = [unit for unit in core if unit.group == name]
        dx = Fraction(sum(unit.x2 for unit in members), 2 * len(members)) - centre[0]
        dy = Fraction(sum(unit.y2 for unit in members), 2 * len(members)) - centre[1]
        distance = math.hypot(dx, dy) * dbu
        distances[name] = distance
        report.add(f"centroid.{name}", f"{len(members)} units, offset ({exact(dx)}, {exact(dy)}) dbu, {um(distance, 1)} um")
        if dx or dy:
            report.miss(f"the {name} centroid sits {um(distance, 1)} um off the array centre")
    name, distance = worst(distances)
    report.add("centroid.worst", f"{name} {um(distance, 1)} um")


def rings(nets, report):
    dbu = nets.layout.dbu
    front = nets.kit.front_end
    taps = nets.tap_shapes
    contacts = nets.region(front["contact"])

    def span(box):
        return f"({um(box.left, dbu)}, {um(box.bottom, dbu)}; {um(box.right, dbu)}, {um(box.top, dbu)}) um"

    holes = {"p": kdb.Region(), "n": kdb.Region()}
    count = 0
    # Without an n implant layer of its own, the kit dopes n+ wherever p+ is not drawn.
    p_taps = taps & nets.region(front["p_implant"])
    n_taps = taps & nets.region(front["n_implant"]) if front.get("n_implant") else taps - p_taps
    for kind, kind_taps in (("p", p_taps), ("n", n_taps)):
        for polygon in kind_taps.merged().each():
            count += 1
            outer = polygon.bbox()
            label = f"ring.{count}"
            if polygon.holes() != 1:
                shape = "is not a closed loop" if polygon.holes() == 0 else f"encloses {polygon.holes()} openings"
                report.add(label, f"{kind}+ tap {span(outer)}, open")
                report.miss(f"the {kind}+ tap at {span(outer)} {shape}")
                continue
            hole = kdb.Polygon(list(polygon.each_point_hole(0)))
            inner = hole.bbox()
            if polygon.num_points_hull() != 4 or hole.num_points() != 4:
                report.add(label, f"{kind}+ tap {span(outer)}, not rectangular")
                report.miss(f"the {kind}+ ring at {span(outer)} is not rectangular, and only rectangular rings are read")
                continue
            holes[kind].insert(hole)

            # Each side runs between the corners, which count for neither side.
            strips = (
                kdb.Box(inner.left, outer.bottom, inner.right, inner.bottom),
                kdb.Box(inner.left, inner.top, inner.right, outer.top),
                kdb.Box(outer.left, inner.bottom, inner.left, inner.top),
                kdb.Box(inner.right, inner.bottom, outer.right, inner.top),
            )
            on_ring = contacts & kdb.Region(polygon)
            counts = [(on_ring & kdb.Region(strip)).count() for strip in strips]
            probe = kdb.Point((outer.left + outer.right) // 2, (outer.bottom + inner.bottom) // 2)
            net = nets.name_at(nets.tap, probe) or "no pin"
            gates = nets.nmos_gates if kind == "p" else nets.pmos_gates
            guarded = gates.inside(kdb.Region(hole)).count()
            sides = ", ".join(f"{side} {value}" for side, value in zip(SIDES, counts))
            report.add(label, f"{kind}+ on {net}, {span(outer)}, closed, contacts {sides}, around {guarded} gates")
            for side, value in zip(SIDES, counts):
                if value == 0:
                    report.miss(f"the {kind}+ ring on {net} at {span(outer)} has no contact on its {side} side")
    report.add("rings", count)

    # GUARDED DEVICES
    for kind, device, gates in (("p", "NMOS", nets.nmos_gates), ("n", "PMOS", nets.pmos_gates)):
        loose = gates.not_inside(holes[kind])
        report.add(f"gates.{device}", f"{gates.count()}, {loose.count()} outside a closed {kind}+ ring")
        for polygon in loose.each():
            report.miss(f"the {device} gate at {span(polygon.bbox())} sits in no closed {kind}+ ring")


def transistors(nets, report):
    devices = nets.devices()
    shorted = [
        device
        for device in devices
        if device.net_for_terminal("S").expanded_name() == device.net_for_terminal("D").expanded_name()
    ]
    report.add("mos.devices", len(devices))
    report.add("mos.dummies", len(shorted))
    for index, device in enumerate(shorted, 1):
        where = device.trans.disp
        source = device.net_for_terminal("S").expanded_name()
        gate = device.net_for_terminal("G").expanded_name()
        report.add(
            f"mos.dummy.{index}",
            f"{device.device_class().name} at ({where.x:g}, {where.y:g}) um, source and drain on {source}, gate on {gate}",
        )


def check(path, kit_name=None, cell_name=None):
    kit = kit_for(path, kit_name)
    layout, cell = load(path, cell_name)
    nets = Nets(kit, layout, cell)
    if nets.labels == 0:
        raise GeometryError(f"{path}: cell {cell.name} holds no pin label, so no net can be named")
    report = Report(cell.name)
    report.add("cell", cell.name)
    report.add("kit", kit.name)
    capacitors(nets, report)
    rings(nets, report)
    transistors(nets, report)
    return report


# COMMAND

class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def main(argv=None):
    parser = Parser(prog="python -m isecap.geometry")
    parser.add_argument("layouts", nargs="+", help="built GDS files, each holding a cell of its own name")
    parser.add_argument("--kit", help="the kit, when the file does not sit in a folder of the kit's name")
    parser.add_argument("--cell", help="the cell to read, when it is not named after the file")
    arguments = parser.parse_args(argv)

    status = 0
    for path in arguments.layouts:
        try:
            report = check(path, arguments.kit, arguments.cell)
        except GeometryError as error:
            print(f"geometry: {error}", file=sys.stderr)
            status = 2
            continue
        print("\n".join(report.lines()))
        for miss in report.misses:
            print(f"geometry: {report.cell}: {miss}", file=sys.stderr)
        if report.misses:
            status = max(status, 1)
        print()
    return status


if __name__ == "__main__":
    sys.exit(main())
