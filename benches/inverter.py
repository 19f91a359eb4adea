#!/usr/bin/env python3
import math
import os
import pathlib
import re
import subprocess
import sys

SPAN = 0.3
STEP = 0.01
LOAD = 1.6e-12
IBIAS = 5e-6
SUPPLY_STEP = 0.01  # VDD step either side for dVM/dVDD

# Roles of the core's devices, by the net on their gate
GATES = {"VBH": "header", "VBP": "pcascode", "VBN": "ncascode", "VBF": "footer"}
WORKING = ("pmos", "pcascode", "ncascode", "nmos")  # held to saturation over the span
MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}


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


def roles(text):
    """Instance names of the core's transistors, grouped by role."""
    ports, body = subcircuit(text, "cascode_inverter")
    expected = ["G", "N", "VBH", "VBP", "VBN", "VBF", "VDD", "VSS"]
    if ports != expected:
        raise BenchError(f"cascode_inverter has ports {' '.join(ports)}, not {' '.join(expected)}")
    found = {role: [] for role in ("header", "pmos", "pcascode", "ncascode", "nmos", "footer")}
    for line in body:
        words = line.split()
        first = words[0][0].lower()
        if first in "cr":
            continue
        if first != "x":
            raise BenchError(f"unexpected line in cascode_inverter: {line}")
        models = [word for word in words if word.lower() in MODELS]
        if len(models) != 1 or words.index(models[0]) != 5:
            raise BenchError(f"unparsed device line in cascode_inverter: {line}")
        kind = MODELS[models[0].lower()]
        gate = words[2].upper()
        if gate == "G":
            role = "nmos" if kind == "n" else "pmos"
        elif gate in GATES:
            role = GATES[gate]
        else:
            raise BenchError(f"device {words[0]} has its gate on {words[2]}, which is no bias or input")
        expected_kind = {"header": "p", "pcascode": "p", "ncascode": "n", "footer": "n"}.get(role, kind)
        if kind != expected_kind:
            raise BenchError(f"device {words[0]} on {gate} is a {kind}fet")
        found[role].append((words[0].lower(), models[0].lower()))
    missing = [role for role, members in found.items() if not members]
    if missing:
        raise BenchError(f"cascode_inverter has no {', '.join(missing)} device")
    return found


# DECK
def probe(instance, model, parameter):
    return f"@m.xdut.{instance}.m{model}[{parameter}]"


def supplies(header, netlist, vdd, title):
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
        "xmirror ibias vbh vbp vbn vbf mirror_supply 0 bias_mirror",
        "",
    ]


def sweep_deck(header, netlist, found, vdd):
    lines = supplies(header, netlist, vdd, "inverter bench, output swept over the span")
    lines += [
        "* CORE UNDER TEST, with the integrator's load",
        "vcore vdd core_supply dc 0",
        "xdut g n vbh vbp vbn vbf core_supply 0 cascode_inverter",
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
    levels = round(2 * SPAN / STEP) + 1
    working = [(role, name, model) for role in WORKING for name, model in found[role]]
    limits = [(role, name, model) for role in ("header", "footer") for name, model in found[role]]
    lines += [
        "let index = 0",
        f"while index < {levels}",
        f"  let level = {-SPAN} + index * {STEP}",
        f"  alter vtarget dc = {vdd / 2} + level",
        "  op",
    ]
    fields = ["$&level", "$&v(g)", "$&v(n)", "$&i(vcore)"]
    for role, name, model in working + limits:
        vds, vdsat = probe(name, model, "vds"), probe(name, model, "vdsat")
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


def trip_deck(header, netlist, found, vdd):
    lines = supplies(header, netlist, vdd, "inverter bench, trip point")
    lines += [
        "* TRIP POINT, and the natural current with header and footer fully on",
        "vtrip vdd trip_supply dc 0",
        "xtrip trip trip vbh vbp vbn vbf trip_supply 0 cascode_inverter",
        "vnatural vdd natural_supply dc 0",
        "xnatural natural natural 0 vbp vbn vdd natural_supply 0 cascode_inverter",
        "",
        ".options reltol=1e-6 vntol=1e-7 gmin=1e-15",
        ".control",
        "set numdgt=10",
        f"dc vsupply {vdd - SUPPLY_STEP} {vdd + SUPPLY_STEP} {SUPPLY_STEP}",
        f"let vm_supply = (v(trip)[2] - v(trip)[0]) / {2 * SUPPLY_STEP}",
        "let vm = v(trip)[1]",
        "let trip_current = i(vtrip)[1]",
        "let natural_current = i(vnatural)[1]",
        "let mirror_current = i(vmirror)[1]",
        'echo "trip $&vm $&vm_supply $&trip_current $&natural_current $&mirror_current"',
        "op",
    ]
    for role in ("header", "footer"):
        name, model = found[role][0]
        vds, vdsat = (f"@m.xtrip.{name}.m{model}[{parameter}]" for parameter in ("vds", "vdsat"))
        lines.append(f"let {role}_margin = abs({vds}) - abs({vdsat})")
    lines += ['echo "limits $&header_margin $&footer_margin"', 'echo "bias $&v(vbh) $&v(vbp) $&v(vbn) $&v(vbf)"']
    lines += [".endc", ".end", ""]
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


def figures(output, working, limits):
    """Figures from the echoed lines of one run, whose point lines carry the margins of the
    working devices and then of the header and footer."""
    points, small, trip, limiters, bias = [], [], None, None, None
    for line in output.splitlines():
        tag = line.split()[0] if line.split() else ""
        if tag == "point":
            points.append(numbers(line, "point", 4 + working + limits))
        elif tag == "small_signal":
            small.append(numbers(line, "small_signal", 3))
        elif tag == "trip":
            trip = numbers(line, "trip", 5)
        elif tag == "limits":
            limiters = numbers(line, "limits", 2)
        elif tag == "bias":
            bias = numbers(line, "bias", 4)

    levels = round(2 * SPAN / STEP) + 1
    if len(points) != levels or len(small) != levels:
        raise BenchError(f"{len(points)} operating points and {len(small)} AC runs, not {levels} of each")
    if trip is None or limiters is None or bias is None:
        raise BenchError("no trip point in the output")
    for point, signal in zip(points, small):
        if abs(point[0] - signal[0]) > STEP / 100:
            raise BenchError(f"the AC run at {signal[0]} V does not follow the point at {point[0]} V")

    offsets = [point[0] for point in points]
    expected = [-SPAN + index * STEP for index in range(levels)]
    if any(abs(a - b) > STEP / 100 for a, b in zip(offsets, expected)):
        raise BenchError("the output levels are not the 10 mV grid over the span")
    vcom = points[levels // 2][2]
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

    vm, vm_supply, trip_current, natural_current, mirror_current = trip
    return {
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
        "vm_supply": vm_supply,
        "trip_ua": 1e6 * trip_current,
        "natural_ua": 1e6 * natural_current,
        "header_margin_mv": 1000 * limiters[0],
        "footer_margin_mv": 1000 * limiters[1],
        "mirror_ua": 1e6 * mirror_current,
        "vbh_v": bias[0],
        "vbp_v": bias[1],
        "vbn_v": bias[2],
        "vbf_v": bias[3],
        "sat_margin_mv": 1000 * min(margins[worst_level]),
        "sat_margin_offset_mv": 1000 * offsets[worst_level],
    }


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
    found = roles(netlist.read_text())
    working = sum(len(found[role]) for role in WORKING)
    limits = len(found["header"]) + len(found["footer"])

    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    outputs = []
    for name, build in (("sweep", sweep_deck), ("trip", trip_deck)):
        path = folder / f"inverter_{name}.sp"
        path.write_text(build(header, netlist, found, vdd))
        result = subprocess.run(
            ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800,
            env=dict(os.environ, OMP_NUM_THREADS="1"),
        )
        log = folder / f"inverter_{name}.out"
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0 or FAILURE.search(result.stdout + result.stderr):
            raise BenchError(f"ngspice failed (exit {result.returncode}), see {log}")
        outputs.append(result.stdout)

    values = figures("\n".join(outputs), working, limits)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"inverter bench: {error}", file=sys.stderr)
        sys.exit(1)
