#!/usr/bin/env python3
import math
import os
import pathlib
import re
import subprocess
import sys
from dataclasses import dataclass

STEP = 0.01
LOAD = 1.6e-12
IBIAS = 5e-6
SUPPLY_STEP = 0.01  # VDD step either side for dVM/dVDD


@dataclass(frozen=True)
class Model:
    kind: str  # "n" or "p"
    prefix: str  # of the device inside the kit's subcircuit, as ngspice names it
    saturation: str  # the model's name for Vdsat
    span: float  # output span of the kit, either side of VCOM


MODELS = {
    "sky130_fd_pr__nfet_01v8": Model("n", "m", "vdsat", 0.3),
    "sky130_fd_pr__pfet_01v8": Model("p", "m", "vdsat", 0.3),
    "sg13_lv_nmos": Model("n", "n", "vdss", 0.2),
    "sg13_lv_pmos": Model("p", "n", "vdss", 0.2),
}

# TOPOLOGIES
# Ports of the core and of its mirror. The limited core tells its devices by the net on their
# gate; the boosted core by its input G and its output N, and every other device there belongs
# to the cascode amplifiers.
PORTS = {
    "limited": ["G", "N", "VBH", "VBP", "VBN", "VBF", "VDD", "VSS"],
    "boosted": ["G", "N", "VBN", "VBP", "VDD", "VSS"],
}
BIASES = {"limited": ["VBH", "VBP", "VBN", "VBF"], "boosted": ["VBN", "VBP"]}
GATES = {"VBH": "header", "VBP": "pcascode", "VBN": "ncascode", "VBF": "footer"}
WORKING = ("pmos", "pcascode", "ncascode", "nmos")  # held to saturation over the span
ROLES = {
    "limited": ("header", "pmos", "pcascode", "ncascode", "nmos", "footer"),
    "boosted": ("pmos", "pcascode", "ncascode", "nmos", "auxiliary"),
}


class BenchError(RuntimeError):
    pass


# NETLIST
def logical_lines(text):
    """Lines with SPICE continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """The port list and body lines of one subcircuit, which must be defined exactly once."""
    found, ports, body = None, None, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if found is not None or body is not None:
                raise BenchError(f"subcircuit {name} is defined twice")
            ports = [word.upper() for word in words[2:]]
            body = []
        elif keyword == ".ends" and body is not None:
            found, body = (ports, body), None
        elif body is not None:
            body.append(line)
    if found is None:
        raise BenchError(f"no complete subcircuit {name} in the netlist")
    return found


class Core:
    """The core's topology, its devices by role as (instance, model) and its kit's span."""

    def __init__(self, topology, found, span, capacitors):
        self.topology = topology
        self.found = found
        self.span = span
        self.capacitors = capacitors  # (first net, second net, farads) of each capacitor

    @property
    def working(self):
        return [(role, name, model) for role in WORKING for name, model in self.found[role]]

    @property
    def limits(self):
        return [(role, name, model) for role in ("header", "footer") for name, model in self.found.get(role, [])]


def roles(text):
    """The core as the netlist gives it: topology from its ports, roles from its connections."""
    ports, body = subcircuit(text, "cascode_inverter")
    topology = next((name for name, expected in PORTS.items() if ports == expected), None)
    if topology is None:
        raise BenchError(f"cascode_inverter has ports {' '.join(ports)}, which belong to no known core")
    found = {role: [] for role in ROLES[topology]}
    capacitors, spans = [], set()
    for line in body:
        words = line.split()
        first = words[0][0].lower()
        if first == "r":
            continue
        if first == "c":
            capacitors.append(capacitor(line))
            continue
        if first != "x":
            raise BenchError(f"unexpected line in cascode_inverter: {line}")
        models = [word for word in words if word.lower() in MODELS]
        if len(models) != 1 or words.index(models[0]) != 5:
            raise BenchError(f"unparsed device line in cascode_inverter: {line}")
        model = MODELS[models[0].lower()]
        spans.add(model.span)
        drain, gate, source = (word.upper() for word in words[1:4])
        if gate == "G":
            role = "nmos" if model.kind == "n" else "pmos"
        elif topology == "limited":
            if gate not in GATES:
                raise BenchError(f"device {words[0]} has its gate on {words[2]}, which is no bias or input")
            role = GATES[gate]
        elif "N" in (drain, source):
            role = "ncascode" if model.kind == "n" else "pcascode"
        else:
            role = "auxiliary"
        expected_kind = {"header": "p", "pcascode": "p", "ncascode": "n", "footer": "n"}.get(role, model.kind)
        if model.kind != expected_kind:
            raise BenchError(f"device {words[0]} on {gate} is a {model.kind}fet")
        found[role].append((words[0].lower(), models[0].lower()))
    missing = [role for role, members in found.items() if not members]
    if missing:
        raise BenchError(f"cascode_inverter has no {', '.join(missing)} device")
    if len(spans) != 1:
        raise BenchError("cascode_inverter mixes the devices of two kits")
    return Core(topology, found, spans.pop(), capacitors)


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def capacitor(line):
    words = line.split()
    if len(words) < 4:
        raise BenchError(f"unparsed capacitor line in cascode_inverter: {line}")
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)f?", words[3].lower())
    if not match:
        raise BenchError(f"unparsed capacitor value in cascode_inverter: {line}")
    return words[1].upper(), words[2].upper(), float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def coupling(core, first, second):
    """Capacitance between two nets of the extracted core, in F; None for a core without capacitors."""
    if not core.capacitors:
        return None
    return sum(value for a, b, value in core.capacitors if {a, b} == {first, second})


# DECK
def probe(path, instance, model, parameter):
    """An operating-point value of a device inside instance path of the bench."""
    kind = MODELS[model]
    name = kind.saturation if parameter == "vdsat" else parameter
    return f"@{kind.prefix}.{path}.{instance}.{kind.prefix}{model}[{name}]"


def supplies(header, netlist, core, vdd, title):
    biases = " ".join(net.lower() for net in BIASES[core.topology])
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        f".param vcom={vdd / 2}",
        "",
        "* SUPPLIES",
        f"vsupply vdd 0 dc {vdd}",
        "vmirror vdd mirror_supply dc 0",
        f"ibias mirror_supply ibias dc {IBIAS}",
        f"xmirror ibias {biases} mirror_supply 0 bias_mirror",
        "",
    ]


def instance(core, name, g, n, supply, biases=None):
    nets = biases or [net.lower() for net in BIASES[core.topology]]
    return f"{name} {g} {n} {' '.join(nets)} {supply} 0 cascode_inverter"


def sweep_deck(header, netlist, core, vdd):
    lines = supplies(header, netlist, core, vdd, "inverter bench, output swept over the span")
    lines += [
        "* CORE UNDER TEST, with the integrator's load",
        "vcore vdd core_supply dc 0",
        instance(core, "xdut", "g", "n", "core_supply"),
        f"cload n 0 {LOAD}",
        "",
        "* DC SERVO ON THE INPUT",
        "* The servo holds N at the target through a 1 GH choke, while the 1 F capacitor",
        "* ties G to the AC source, so the loop is open above a few mHz.",
        "vtarget target 0 dc {vcom}",
        "bservo drive 0 v={vcom + 0.4*tanh(1e4*(v(n) - v(target))/0.4)}",
        "lservo drive g 1e9",
        "cstim g stim 1",
        "vstim stim 0 dc 0 ac 1",
        ".nodeset v(g)={vcom} v(n)={vcom}",
        "",
        ".options reltol=1e-6 vntol=1e-7 gmin=1e-15",
        ".control",
        "set numdgt=10",
    ]
    levels = round(2 * core.span / STEP) + 1
    lines += [
        "let index = 0",
        f"while index < {levels}",
        f"  let level = {-core.span} + index * {STEP}",
        f"  alter vtarget dc = {vdd / 2} + level",
        "  op",
    ]
    fields = ["$&level", "$&v(g)", "$&v(n)", "$&i(vcore)"]
    for role, name, model in core.working + core.limits:
        vds, vdsat = probe("xdut", name, model, "vds"), probe("xdut", name, model, "vdsat")
        lines.append(f"  let margin_{name} = abs({vds}) - abs({vdsat})")
        fields.append(f"$&margin_{name}")
    # Each analysis opens a new plot, so the gain at 10 Hz is carried to the echo as text.
    lines += [
        '  echo "point ' + " ".join(fields) + '"',
        "  ac lin 1 10 10",
        "  let gain = mag(v(n) / v(g))",
        '  set gain_text = "$&gain"',
        "  ac dec 50 2e6 2e8",
        "  let gain_db = db(v(n) / v(g))",
        "  meas ac unity when gain_db=0 cross=1",
        '  echo "small_signal $&level $gain_text $&unity"',
        "  let index = index + 1",
        "end",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def trip_deck(header, netlist, core, vdd):
    lines = supplies(header, netlist, core, vdd, "inverter bench, trip point")
    lines += [
        "* TRIP POINT",
        "vtrip vdd trip_supply dc 0",
        instance(core, "xtrip", "trip", "trip", "trip_supply"),
    ]
    if core.limits:
        lines += [
            "* and the natural current with header and footer fully on",
            "vnatural vdd natural_supply dc 0",
            instance(core, "xnatural", "natural", "natural", "natural_supply", ["0", "vbp", "vbn", "vdd"]),
        ]
    lines += [
        "",
        ".options reltol=1e-6 vntol=1e-7 gmin=1e-15",
        ".control",
        "set numdgt=10",
        f"dc vsupply {vdd - SUPPLY_STEP} {vdd + SUPPLY_STEP} {SUPPLY_STEP}",
        f"let vm_supply = (v(trip)[2] - v(trip)[0]) / {2 * SUPPLY_STEP}",
        "let vm = v(trip)[1]",
        "let trip_current = i(vtrip)[1]",
        "let mirror_current = i(vmirror)[1]",
        'echo "trip $&vm $&vm_supply $&trip_current $&mirror_current"',
    ]
    if core.limits:
        lines += ["let natural_current = i(vnatural)[1]", 'echo "natural $&natural_current"', "op"]
        for role in ("header", "footer"):
            name, model = core.found[role][0]
            vds, vdsat = (probe("xtrip", name, model, parameter) for parameter in ("vds", "vdsat"))
            lines.append(f"let {role}_margin = abs({vds}) - abs({vdsat})")
        lines.append('echo "limits $&header_margin $&footer_margin"')
    else:
        lines.append("op")
    biases = " ".join(f"$&v({net.lower()})" for net in BIASES[core.topology])
    lines += [f'echo "bias {biases}"', ".endc", ".end", ""]
    return "\n".join(lines)


# FIGURES
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix", re.I | re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def numbers(line, tag, count):
    words = line.split()
    if words[0] != tag or len(words) != count + 1:
        raise BenchError(f"unparsed {tag} line: {line}")
    values = []
    for word in words[1:]:
        if not re.fullmatch(NUMBER, word):
            raise BenchError(f"unparsed {tag} line: {line}")
        values.append(float(word))
    return values


def figures(output, working, limits, span, vdd, biases):
    """Figures from the echoed lines of one run, whose point lines carry the margins of the
    working devices and then of the header and footer."""
    points, small, trip, natural, limiters, bias = [], [], None, None, None, None
    for line in output.splitlines():
        tag = line.split()[0] if line.split() else ""
        if tag == "point":
            points.append(numbers(line, "point", 4 + working + limits))
        elif tag == "small_signal":
            small.append(numbers(line, "small_signal", 3))
        elif tag == "trip":
            trip = numbers(line, "trip", 4)
        elif tag == "natural":
            natural = numbers(line, "natural", 1)
        elif tag == "limits":
            limiters = numbers(line, "limits", 2)
        elif tag == "bias":
            bias = numbers(line, "bias", len(biases))

    levels = round(2 * span / STEP) + 1
    if len(points) != levels or len(small) != levels:
        raise BenchError(f"{len(points)} operating points and {len(small)} AC runs, not {levels} of each")
    if trip is None or bias is None:
        raise BenchError("no trip point in the output")
    if limits and (natural is None or limiters is None):
        raise BenchError("no natural current or limit margins in the output of a limited core")
    for point, signal in zip(points, small):
        if abs(point[0] - signal[0]) > STEP / 100:
            raise BenchError(f"the AC run at {signal[0]} V does not follow the point at {point[0]} V")

    offsets = [point[0] for point in points]
    expected = [-span + index * STEP for index in range(levels)]
    if any(abs(a - b) > STEP / 100 for a, b in zip(offsets, expected)):
        raise BenchError("the output levels are not the 10 mV grid over the span")
    vcom = vdd / 2
    for point in points:
        if abs(point[2] - (vcom + point[0])) > 1e-3:
            raise BenchError(f"the servo left N at {point[2]} V against {vcom + point[0]} V")

    gains = [signal[1] for signal in small]
    if any(not gain > 0 for gain in gains):
        raise BenchError("a gain is not positive")
    lowest = min(range(levels), key=lambda index: gains[index])
    gms = [2 * math.pi * signal[2] * LOAD for signal in small]
    weakest = min(range(levels), key=lambda index: gms[index])
    currents = [point[3] for point in points]
    margins = [point[4 : 4 + working] for point in points]
    worst_level = min(range(levels), key=lambda index: min(margins[index]))

    vm, vm_supply, trip_current, mirror_current = trip
    values = {
        "levels": levels,
        "gain_min_db": 20 * math.log10(gains[lowest]),
        "gain_min_offset_mv": 1000 * offsets[lowest],
        "gain_low_db": 20 * math.log10(gains[0]),
        "gain_high_db": 20 * math.log10(gains[-1]),
        "gain_mid_db": 20 * math.log10(gains[levels // 2]),
        "gm_min_us": 1e6 * gms[weakest],
        "gm_min_offset_mv": 1000 * offsets[weakest],
        "core_max_ua": 1e6 * max(currents),
        "vm_v": vm,
        "vm_offset_mv": 1000 * (vm - vcom),
        "vm_supply": vm_supply,
        "trip_ua": 1e6 * trip_current,
        "mirror_ua": 1e6 * mirror_current,
        "sat_margin_mv": 1000 * min(margins[worst_level]),
        "sat_margin_offset_mv": 1000 * offsets[worst_level],
    }
    if limits:
        values.update(natural_ua=1e6 * natural[0], header_margin_mv=1000 * limiters[0], footer_margin_mv=1000 * limiters[1])
    values.update({f"{net.lower()}_v": level for net, level in zip(biases, bias)})
    return values


# RUN
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def main():
    header = pathlib.Path(environment("SIGNOFF_HEADER"))
    netlist = pathlib.Path(environment("SIGNOFF_NETLIST"))
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    core = roles(netlist.read_text())

    (folder / ".spiceinit").write_text(spiceinit(core, folder))
    outputs = []
    for name, build in (("sweep", sweep_deck), ("trip", trip_deck)):
        path = folder / f"inverter_{name}.sp"
        path.write_text(build(header, netlist, core, vdd))
        result = subprocess.run(
            ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800,
            env=dict(os.environ, OMP_NUM_THREADS="1"),
        )
        log = folder / f"inverter_{name}.out"
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0 or FAILURE.search(result.stdout + result.stderr):
            raise BenchError(f"ngspice failed (exit {result.returncode}), see {log}")
        outputs.append(result.stdout)

    values = figures("\n".join(outputs), len(core.working), len(core.limits), core.span, vdd, BIASES[core.topology])
    # The extracted core gives the capacitance from G to N; a schematic has none to give.
    coupled = coupling(core, "G", "N")
    if coupled is not None:
        values["c_gn_ff"] = 1e15 * coupled
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def spiceinit(core, folder):
    """The bench's .spiceinit: what signoff left in the folder, the SKY130 models' HSPICE
    mode, and the compiled SG13G2 models when signoff left none."""
    path = folder / ".spiceinit"
    lines = path.read_text().splitlines() if path.exists() else []
    models = {model for members in core.found.values() for _, model in members}
    if any(model.startswith("sky130_") for model in models):
        lines.append("set ngbehavior=hsa")
    if any(model.startswith("sg13_") for model in models) and not any(line.startswith("osdi") for line in lines):
        root = pathlib.Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines += [f"osdi {root / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    lines.append("set num_threads=1")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"inverter bench: {error}", file=sys.stderr)
        sys.exit(1)
