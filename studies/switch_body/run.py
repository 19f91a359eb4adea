#!/usr/bin/env python3
import argparse
import collections
import concurrent.futures
import csv
import datetime
import functools
import json
import math
import os
import pathlib
import re
import shlex
import subprocess
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
NETLIST = "build/extracted/transmission_gate.spice"
GDS = "build/sky130/transmission_gate.gds"
LAYOUT_PYTHON = ROOT / ".venv/sky130/bin/python"
NEW_PORTS = ["A", "B", "CK", "CKB", "NBODY", "PBODY", "VSS"]
OLD_PORTS = ["A", "B", "CK", "CKB", "VDD", "VSS"]
SPAN_MV = 300
STEP_MV = 10
LEVELS = list(range(-SPAN_MV, SPAN_MV + 1, STEP_MV))
WORKERS = 4
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
FAILURE = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|timestep too small|singular matrix|"
                     r"no such command|unable to open input file|^undefined parameter|too (few|many) parameters for subcircuit",
                     re.IGNORECASE | re.MULTILINE)

# CORNERS
# name: process, passives, temperature, VDD
CORNERS = {
    "tt": ("tt", "nom", 27, 1.80),
    "ss": ("ss", "high", 0, 1.62),
    "ff": ("ff", "low", 85, 1.95),
    "ss_hot": ("ss", "high", 85, 1.62),
    "ff_cold": ("ff", "low", 0, 1.95),
}
LEAKAGE_CORNER = "ff"

# TIES
# deck node that NBODY and PBODY are joined to
TIES = {
    "rails": ("0", "vdd"),
    "vcom": ("mid", "mid"),
    "edges": ("low", "high"),
    "source": ("a", "a"),
}
OLD_TIE = "old_rails"

# JUNCTION CHECK
# X1 of the extracted cell, in um and um2
DEVICE = {"w": 4.0, "l": 0.15, "ad": 0.56, "pd": 4.28, "as": 1.06, "ps": 8.53}
REVERSE_V = 0.6
FORWARD_V = 0.3
AGREEMENT = 0.2
GMIN = 1e-15

# BSIM4 CONSTANTS
# as in the ngspice BSIM4v5 code
KBOQ = 8.617087e-5
KELVIN = 273.15


Cell = collections.namedtuple("Cell", "label path text ports devices")
Device = collections.namedtuple("Device", "name nodes model values")


class RunFailed(Exception):
    pass


def fail(message):
    sys.exit(f"run.py: {message}")


def shown(path):
    path = pathlib.Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def pdk():
    if "PDK_ROOT" not in os.environ:
        fail("PDK_ROOT is not set")
    return pathlib.Path(os.environ["PDK_ROOT"])


# NETLISTS

def read_cell(path, label, ports_wanted, hint=""):
    path = pathlib.Path(path)
    if not path.is_file():
        fail(f"netlist {path} not found{hint}")
    text = path.read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices, inside = None, [], False
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == "transmission_gate":
            ports = [field.upper() for field in fields[2:] if "=" not in field]
            inside = True
        elif fields[0].lower().startswith(".ends"):
            inside = False
        elif inside and fields[0][0] in "xX" and "=" in line:
            words = [field for field in fields if "=" not in field]
            values = dict(field.lower().split("=", 1) for field in fields if "=" in field)
            devices.append(Device(words[0], [node.upper() for node in words[1:-1]], words[-1].lower(), values))
    if ports is None:
        fail(f"{path}: no subcircuit transmission_gate")
    if ports != ports_wanted:
        fail(f"{path}: transmission_gate ports are {' '.join(ports)}, expected {' '.join(ports_wanted)}")
    return Cell(label, path, text, ports, devices)


def wrapped(cell):
    # The old cell has its NMOS body on VSS and its PMOS body on VDD.
    if cell.ports == NEW_PORTS:
        inner = "xcell a b ck ckb nbody pbody vss transmission_gate"
    else:
        inner = "xcell a b ck ckb pbody nbody transmission_gate"
    return f"{cell.text.rstrip()}\n.subckt gate a b ck ckb nbody pbody vss\n{inner}\n.ends gate\n"


def terminals(cell, net):
    found = []
    for device in cell.devices:
        kind = "n" if "nfet" in device.model else "p" if "pfet" in device.model else None
        if kind is None:
            continue
        drain, _, source, _ = device.nodes
        for side, node, area, perimeter in (("d", drain, "ad", "pd"), ("s", source, "as", "ps")):
            if node == net:
                found.append({"device": device.name, "kind": kind, "side": side, "w": float(device.values["w"]),
                              "area": float(device.values[area]), "perimeter": float(device.values[perimeter])})
    return found


def with_drawn_areas(cell, drawn, net="B"):
    """The cell with the junctions of the net summing to the drawn figures of each implant."""
    changes = {}
    notes = []
    for kind in ("n", "p"):
        own = [terminal for terminal in terminals(cell, net) if terminal["kind"] == kind]
        if not own:
            continue
        # Magic gives one terminal the whole net and may leave another empty.
        # The remainder is shared among those, which keeps the sum of W as
        # drawn and no perimeter less W below zero.
        whole = max(own, key=lambda terminal: terminal["area"])
        empty = [terminal for terminal in own if terminal["area"] == 0 and terminal["perimeter"] == 0]
        rest = [terminal for terminal in own if terminal is not whole and terminal not in empty]
        takers = [whole] + empty
        area = (drawn[kind]["area_um2"] - sum(terminal["area"] for terminal in rest)) / len(takers)
        perimeter = (drawn[kind]["perimeter_um"] - sum(terminal["perimeter"] for terminal in rest)) / len(takers)
        if area < 0 or any(perimeter < terminal["w"] for terminal in takers):
            raise RunFailed(f"the drawn {kind}+ figures of {net} leave no positive share for "
                            f"{', '.join(terminal['device'] + ' ' + terminal['side'] for terminal in takers)}")
        for terminal in takers:
            changes[(terminal["device"], terminal["side"])] = (area, perimeter)
            notes.append(f"{terminal['device']} {terminal['side']}: {area:.6g} um2, {perimeter:.6g} um")

    lines = []
    for line in cell.text.splitlines():
        fields = line.split()
        for side, area_key, perimeter_key in (("d", "ad", "pd"), ("s", "as", "ps")):
            if fields and (fields[0], side) in changes:
                area, perimeter = changes[(fields[0], side)]
                line = re.sub(rf"\b{area_key}=\S+", f"{area_key}={area:.6g}", line)
                line = re.sub(rf"\b{perimeter_key}=\S+", f"{perimeter_key}={perimeter:.6g}", line)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    return Cell(f"{cell.label}, drawn areas on B", cell.path, text, cell.ports, cell.devices), notes


# DECKS

def header(corner):
    process, passives, temperature, vdd = CORNERS[corner]
    library = pdk() / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        fail(f"model library {library} not found")
    section = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if section is None:
        fail(f"{library} has no section {process}")
    lines = []
    for line in section.group(1).splitlines():
        if line.startswith(".include "):
            path = library.parent / line.split()[1].strip("\"'")
            lines.append(f".include {path}")
        elif line.startswith(".lib "):
            fail(f"section {process} of {library} calls another section, which this runner does not follow")
        elif line.startswith("."):
            lines.append(line)
    text = "\n".join(lines)

    # The kit pairs its passive corners with tt only, so they are swapped in
    # here as the sign-off tool does.
    if passives != "nom":
        text = text.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
        text = text.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
    for line in text.splitlines():
        if line.startswith(".include ") and not pathlib.Path(line.split()[1]).is_file():
            fail(f"model file {line.split()[1]} not found")
    return f"{text}\n.temp {temperature}\n.param vdd={vdd}\n"


def ngspice(deck, lines, output, label):
    template = (HERE / deck).read_text().splitlines(keepends=True)
    with tempfile.TemporaryDirectory(prefix="switch_body_") as folder:
        folder = pathlib.Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "run.sp").write_text(template[0] + lines + "".join(template[1:]))
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                                    env=dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder)))
        except (OSError, subprocess.TimeoutExpired) as error:
            raise RunFailed(f"{label}: ngspice did not finish: {error}")
        log = result.stdout + result.stderr
        error = FAILURE.search(log)
        if result.returncode != 0 or error or not (folder / output).is_file():
            reason = log[error.start():].splitlines()[0].strip() if error else f"exit {result.returncode}"
            raise RunFailed(f"{label}: ngspice failed ({reason})")
        return [[float(field) for field in line.split()] for line in (folder / output).read_text().splitlines() if line.strip()]


def links(tie):
    nbody, pbody = TIES[tie]
    return f"vnbody nbody {nbody} dc 0\nvpbody pbody {pbody} dc 0\n"


def sweep_ron(cell, tie, corner):
    label = f"on-resistance, {cell.label}, {tie}, {corner}"
    rows = ngspice("ron.sp", header(corner) + wrapped(cell) + links(tie), "ron.txt", label)
    values = {round(row[0] * 1000): row[1] for row in rows}
    if sorted(values) != LEVELS:
        raise RunFailed(f"{label}: {len(values)} levels instead of {len(LEVELS)}")
    return values


def sweep_leakage(cell, tie):
    label = f"leakage, {cell.label}, {tie}, {LEAKAGE_CORNER}"
    rows = ngspice("leak.sp", header(LEAKAGE_CORNER) + wrapped(cell) + links(tie), "leak.txt", label)
    values = {(round(row[1]), round(row[3])): row[5] for row in rows}
    if len(values) != len(LEVELS) ** 2:
        raise RunFailed(f"{label}: {len(values)} points instead of {len(LEVELS) ** 2}")
    return values


def sweep_junction():
    geometry = " ".join(f"dev_{key}={value}" for key, value in DEVICE.items())
    rows = ngspice("junction.sp", header(LEAKAGE_CORNER) + f".param {geometry}\n", "junction.txt",
                   f"junction check, {LEAKAGE_CORNER}")
    return [(row[0], row[1], row[3], row[5]) for row in rows]


# FORWARD BIAS

def forward_bias(tie, vdd, b_mv, a_mv):
    """Forward bias in mV of the n+ and p+ junctions of B, with B and A in mV from VCOM."""
    vcom = vdd * 500
    nodes = {"0": -vcom, "vdd": vcom, "mid": 0, "low": -SPAN_MV, "high": SPAN_MV, "a": a_mv}
    nbody, pbody = (nodes[node] for node in TIES[tie])
    return {"n+ B to NBODY": round(nbody - b_mv, 6), "p+ B to PBODY": round(b_mv - pbody, 6)}


def worst_case(tie, vdd, leakage):
    points = []
    for b_mv in LEVELS:
        for a_mv in LEVELS:
            for junction, bias in forward_bias(tie, vdd, b_mv, a_mv).items():
                points.append((bias, junction, b_mv, a_mv))
    highest = max(point[0] for point in points)
    candidates = [point for point in points if point[0] == highest]
    return max(candidates, key=lambda point: abs(leakage[(point[2], point[3])]))


# JUNCTION HAND CHECK

MODELS = {"n": ("nshort_model", "nmos"), "p": ("pshort_model", "pmos")}


def number(values, key, default):
    value = values.get(key)
    if value is None:
        return default
    try:
        return float(value)
    except ValueError:
        fail(f"model parameter {key} = {value} is an expression, which the hand check does not evaluate")


class Junction:
    """BSIM4v5 source junction of one model bin at the leakage corner, with ngspice's temperature scaling."""

    def __init__(self, kind, length_um, width_um):
        prefix, polarity = MODELS[kind]
        path = pdk() / "sky130A/libs.tech/combined/continuous/models_fet.spice"
        text = path.read_text()
        self.name, self.values = None, None
        for name, body in re.findall(rf"^\.model ({prefix}\.\d+) {polarity}[ \t]*\n((?:\+.*\n)+)", text, re.M):
            values = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", body)}
            bounds = [round(float(values[key]) * 1e9) for key in ("lmin", "lmax", "wmin", "wmax")]
            if bounds[0] <= round(length_um * 1000) < bounds[1] and bounds[2] <= round(width_um * 1000) < bounds[3]:
                self.name, self.values = name, values
                break
        if self.name is None:
            fail(f"no bin of {prefix} in {path} holds L {length_um} um, W {width_um} um")

        values = self.values
        self.jss = number(values, "jss", 1e-4)
        self.jsws = number(values, "jsws", 0.0)
        self.jswgs = number(values, "jswgs", 0.0)
        self.njs = number(values, "njs", 1.0)
        self.xtis = number(values, "xtis", 3.0)
        self.tnom = number(values, "tnom", 27.0) + KELVIN
        self.permod = number(values, "permod", 1)
        self.diomod = number(values, "diomod", 1)
        self.dwj = number(values, "dwj", number(values, "dwc", 0.0))
        self.wlc, self.wwc, self.wwlc = (number(values, key, 0.0) for key in ("wlc", "wwc", "wwlc"))
        self.wlnc, self.wwnc = number(values, "wlnc", 1.0), number(values, "wwnc", 1.0)
        self.xw = number(values, "xw", 0.0)
        self.ijthsfwd = number(values, "ijthsfwd", 0.1)

        # TEMPERATURE
        _, _, temperature, _ = CORNERS[LEAKAGE_CORNER]
        self.kelvin = temperature + KELVIN
        self.gap_nominal = 1.16 - 7.02e-4 * self.tnom ** 2 / (self.tnom + 1108)
        self.gap = 1.16 - 7.02e-4 * self.kelvin ** 2 / (self.kelvin + 1108)
        self.thermal_nominal, self.thermal = KBOQ * self.tnom, KBOQ * self.kelvin
        self.factor = math.exp((self.gap_nominal / self.thermal_nominal - self.gap / self.thermal
                                + self.xtis * math.log(self.kelvin / self.tnom)) / self.njs)
        self.emission = self.njs * self.thermal

    def width(self, length_um, width_um):
        length, width = length_um * 1e-6, width_um * 1e-6 + self.xw
        return width - 2 * (self.dwj + self.wlc / length ** self.wlnc + self.wwc / width ** self.wwnc
                            + self.wwlc / (length ** self.wlnc * width ** self.wwnc))

    def saturation(self, length_um, width_um, area_um2, perimeter_um):
        """Saturation current in A and the sidewall in m that BSIM4 takes."""
        width = self.width(length_um, width_um)
        area = area_um2 * 1e-12
        sidewall = max(perimeter_um * 1e-6 - (width if self.permod == 1 else 0), 0.0)

        # BSIM4 falls back to a fixed 1e-14 A for a terminal with neither area nor sidewall.
        if area <= 0 and sidewall <= 0:
            return 1e-14, sidewall
        current = (area * self.jss + sidewall * self.jsws + width * self.jswgs) * self.factor
        return current, sidewall

    def current(self, saturation, forward):
        """Junction current in A at a forward bias in V, negative in reverse."""
        return saturation * (math.exp(forward / self.emission) - 1) + GMIN * forward


def hand_check(simulated):
    junction = Junction("n", DEVICE["l"], DEVICE["w"])
    _, _, temperature, _ = CORNERS[LEAKAGE_CORNER]
    drain, drain_sidewall = junction.saturation(DEVICE["l"], DEVICE["w"], DEVICE["ad"], DEVICE["pd"])
    source, source_sidewall = junction.saturation(DEVICE["l"], DEVICE["w"], DEVICE["as"], DEVICE["ps"])
    limit = junction.emission * math.log(junction.ijthsfwd / source + 1)

    def reverse(bias):
        return 1e12 * (drain * (1 - math.exp(-bias / junction.emission)) + GMIN * bias)

    def forward(bias):
        return 1e12 * junction.current(source, bias)

    ff_file = pdk() / "sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice"
    junction_names = re.findall(r"\b\w*(?:jss|jsws|jswgs|njs|xtis)\w*\b", ff_file.read_text(), re.I)
    lines = [f"JUNCTION HAND CHECK, nfet_01v8 AT {LEAKAGE_CORNER.upper()}, {temperature} C",
             f"model bin {junction.name} (L {DEVICE['l']} um, W {DEVICE['w']} um), read from "
             "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice:",
             f"  jss {junction.jss:g} A/m2, jsws {junction.jsws:g} A/m, jswgs {junction.jswgs:g} A/m, njs {junction.njs:g}, "
             f"xtis {junction.xtis:g}, tnom {junction.tnom - KELVIN:g} C, permod {junction.permod:g}, "
             f"diomod {junction.diomod:g}, dwj {junction.dwj:g} m, ijthsfwd {junction.ijthsfwd:g} A",
             "parameters_fet_ff.spice sets " + (", ".join(sorted(set(junction_names))) if junction_names
                                                 else "none of jss, jsws, jswgs, njs, xtis"),
             "Eg(T) = 1.16 - 7.02e-4 T^2 / (T + 1108) eV, T in K",
             f"Eg(tnom) {junction.gap_nominal:.5f} eV, Eg(T) {junction.gap:.5f} eV, kT/q at tnom "
             f"{1e3 * junction.thermal_nominal:.3f} mV, at T {1e3 * junction.thermal:.3f} mV",
             f"factor exp((Eg(tnom)/(k tnom/q) - Eg(T)/(k T/q) + xtis ln(T/tnom)) / njs) = {junction.factor:.4g}",
             f"jss(T) {junction.jss * junction.factor:.4g} A/m2 = {junction.jss * junction.factor:.4g} pA/um2, "
             f"jsws(T) {junction.jsws * junction.factor:.4g} A/m = {1e6 * junction.jsws * junction.factor:.4g} pA/um",
             f"device W {DEVICE['w']} um, L {DEVICE['l']} um (X1 of the extracted cell), "
             f"junction width {1e6 * junction.width(DEVICE['l'], DEVICE['w']):.4g} um",
             f"drain:  ad {DEVICE['ad']} um2, pd {DEVICE['pd']} um, sidewall less gate edge {1e6 * drain_sidewall:.4g} um, "
             f"Is {1e12 * drain:.4f} pA",
             f"source: as {DEVICE['as']} um2, ps {DEVICE['ps']} um, sidewall less gate edge {1e6 * source_sidewall:.4g} um, "
             f"Is {1e12 * source:.4f} pA",
             f"hand current = Is (exp(V / (njs kT/q)) - 1) + gmin V, gmin {GMIN:g} S; "
             f"forward limit of diomod 1 at {limit:.3f} V",
             ""]

    table = {round(bias, 3): (reverse_pa, forward_pa) for bias, reverse_pa, forward_pa, _ in simulated}
    checks = []
    lines.append(f"{'junction':18} {'bias V':>7} {'hand pA':>12} {'simulated pA':>13} {'simulated/hand':>15}")
    for name, bias, hand, index in (("drain, reverse", REVERSE_V, reverse(REVERSE_V), 0),
                                    ("source, forward", FORWARD_V, forward(FORWARD_V), 1)):
        value = table[round(bias, 3)][index]
        checks.append(value / hand)
        lines.append(f"{name:18} {bias:7.2f} {hand:12.5g} {value:13.5g} {value / hand:15.4f}")
    agree = all(abs(ratio - 1) <= AGREEMENT for ratio in checks)
    lines.append(f"agreement within {100 * AGREEMENT:g} %: {'yes' if agree else 'NO'}")
    lines.append("")
    lines.append("JUNCTION CURRENT AGAINST BIAS, SAME DEVICE (channel: drain current of the forward-biased device)")
    lines.append(f"{'bias V':>7} {'reverse hand pA':>16} {'reverse sim pA':>15} {'forward hand pA':>16} {'forward sim pA':>15} "
                 f"{'sim/hand':>9} {'channel uA':>11}")
    for bias, reverse_pa, forward_pa, channel_ua in simulated:
        if round(bias * 1000) % 100 == 0:
            ratio = f"{forward_pa / forward(bias):9.4f}" if bias > 0 else f"{'-':>9}"
            lines.append(f"{bias:7.2f} {reverse(bias):16.5g} {reverse_pa:15.5g} {forward(bias):16.5g} {forward_pa:15.5g} "
                         f"{ratio} {channel_ua:11.4g}")
    return lines


@functools.lru_cache(maxsize=None)
def junction_model(kind, length_um, width_um):
    return Junction(kind, length_um, width_um)


def junctions_of_b(cell, drawn=None):
    """{implant: (junction model, hand saturation current in A of the junctions of B)}, from the netlist or the drawing."""
    found = {}
    for kind in ("n", "p"):
        own = [terminal for terminal in terminals(cell, "B") if terminal["kind"] == kind]
        if not own:
            continue
        length = DEVICE["l"]
        junction = junction_model(kind, length, max(terminal["w"] for terminal in own))
        if drawn is None:
            current = sum(junction.saturation(length, terminal["w"], terminal["area"], terminal["perimeter"])[0]
                          for terminal in own)
        else:
            figures = drawn[kind]
            sidewall = (figures["perimeter_um"] - figures["gate_edge_um"]) * 1e-6
            current = (figures["area_um2"] * 1e-12 * junction.jss + sidewall * junction.jsws
                       + figures["gate_edge_um"] * 1e-6 * junction.jswgs) * junction.factor
        found[kind] = (junction, current)
    return found


def hand_leakage(junctions, tie, vdd, b_mv, a_mv):
    """Current in pA that the junctions of B alone draw out of it."""
    biases = forward_bias(tie, vdd, b_mv, a_mv)
    total = 0.0
    for kind, name, sign in (("n", "n+ B to NBODY", -1), ("p", "p+ B to PBODY", 1)):
        if kind in junctions:
            junction, saturation = junctions[kind]
            total += sign * saturation * (math.exp(biases[name] / 1000 / junction.emission) - 1)
    return 1e12 * total


# DRAWN AREAS

def drawn_areas(gds):
    if gds is None:
        raise RunFailed("no layout given")
    if not gds.is_file():
        raise RunFailed(f"layout {shown(gds)} not found")
    if not LAYOUT_PYTHON.is_file():
        raise RunFailed(f"{shown(LAYOUT_PYTHON)} (Python with the klayout module) not found")
    result = subprocess.run([str(LAYOUT_PYTHON), str(HERE / "drawn.py"), str(gds), "B"], capture_output=True, text=True,
                            timeout=300)
    if result.returncode != 0:
        raise RunFailed(f"drawn.py on {shown(gds)} failed: {(result.stderr or result.stdout).strip()[-300:]}")
    return json.loads(result.stdout)


def overcount_lines(cell, drawn, title):
    lines = [title]
    lines.append(f"{'device':7} {'model':6} {'side':4} {'W um':>6} {'area um2':>9} {'perim um':>9}")
    own = terminals(cell, "B")
    for terminal in own:
        model = "nfet" if terminal["kind"] == "n" else "pfet"
        lines.append(f"{terminal['device']:7} {model:6} {terminal['side']:4} {terminal['w']:6.3g} "
                     f"{terminal['area']:9.5g} {terminal['perimeter']:9.5g}")
    lines.append("")
    lines.append("sidewall = perimeter less the gate edge, as BSIM4 takes it with permod 1 (per terminal, never below zero)")
    lines.append(f"{'implant':8} {'':8} {'area um2':>9} {'perim um':>9} {'sidewall um':>12} {'islands':>8}")
    for kind in ("n", "p"):
        mine = [terminal for terminal in own if terminal["kind"] == kind]
        area = sum(terminal["area"] for terminal in mine)
        perimeter = sum(terminal["perimeter"] for terminal in mine)
        sidewall = sum(max(terminal["perimeter"] - terminal["w"], 0) for terminal in mine)
        lines.append(f"{kind + '+':8} {'netlist':8} {area:9.5g} {perimeter:9.5g} {sidewall:12.5g} {'':>8}")
        if drawn is None:
            lines.append(f"{'':8} {'drawn':8} {'not measured':>9}")
            continue
        figures = drawn[kind]
        drawn_sidewall = figures["perimeter_um"] - figures["gate_edge_um"]
        lines.append(f"{'':8} {'drawn':8} {figures['area_um2']:9.5g} {figures['perimeter_um']:9.5g} {drawn_sidewall:12.5g} "
                     f"{figures['islands']:8d}")
        lines.append(f"{'':8} {'ratio':8} {area / figures['area_um2']:9.3f} {perimeter / figures['perimeter_um']:9.3f} "
                     f"{sidewall / drawn_sidewall:12.3f}")
    return lines


# RUN

def describe():
    try:
        checkout = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
        version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    except OSError as error:
        fail(f"cannot describe the checkout or ngspice: {error}")
    simulator = next((word for word in version.stdout.split() if word.startswith("ngspice-")), "ngspice, version unknown")
    return checkout.stdout.strip() if checkout.returncode == 0 else "not a git checkout", simulator


def attempt(function, *arguments):
    try:
        return function(*arguments), None
    except RunFailed as error:
        return None, str(error)


def main():
    parser = argparse.ArgumentParser(description="Body ties of the transmission gate: on-resistance, forward bias, "
                                     "hold leakage and the extraction of B.")
    parser.add_argument("netlist", nargs="?", default=str(ROOT / NETLIST),
                        help=f"extracted netlist of the cell with body pins (default {NETLIST})")
    parser.add_argument("old", nargs="?", help="extracted netlist of the old cell, bodies on the rails, for the before figures")
    parser.add_argument("--gds", default=str(ROOT / GDS), help=f"layout of the cell, for the drawn areas of B (default {GDS})")
    parser.add_argument("--old-gds", help="layout of the old cell, for its drawn areas of B")
    arguments = parser.parse_args()

    command = list(getattr(sys, "orig_argv", [sys.executable, *sys.argv]))
    command[0] = pathlib.Path(command[0]).name
    checkout, simulator = describe()
    hint = f"; `signoff extract signoff/primitives_sky130.toml transmission_gate` from the project root writes {NETLIST}"
    new = read_cell(arguments.netlist, "new cell", NEW_PORTS, hint)
    old = read_cell(arguments.old, "old cell", OLD_PORTS) if arguments.old else None
    failures = [] if old else ["old cell: no netlist given, so every before figure is skipped"]

    # DRAWN AREAS
    layouts = {"new": (new, arguments.gds, "new cell", "edges")}
    if old and arguments.old_gds:
        layouts["old"] = (old, arguments.old_gds, "old cell", "rails")
    drawn, corrected, notes = {}, {}, {}
    for key, (cell, gds, name, _) in layouts.items():
        drawn[key], error = attempt(drawn_areas, pathlib.Path(gds))
        if error:
            failures.append(f"drawn areas of the {name}: {error}")
            continue
        result, error = attempt(with_drawn_areas, cell, drawn[key])
        if error:
            failures.append(f"drawn-area netlist of the {name}: {error}")
        else:
            corrected[key], notes[key] = result

    # JOBS
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for corner in CORNERS:
            for tie in TIES:
                jobs[("ron", tie, corner)] = pool.submit(attempt, sweep_ron, new, tie, corner)
            if old:
                jobs[("ron", OLD_TIE, corner)] = pool.submit(attempt, sweep_ron, old, "rails", corner)
        for tie in TIES:
            jobs[("leak", tie)] = pool.submit(attempt, sweep_leakage, new, tie)
        if old:
            jobs[("leak", OLD_TIE)] = pool.submit(attempt, sweep_leakage, old, "rails")
        for key, cell in corrected.items():
            jobs[("leak", "drawn", key)] = pool.submit(attempt, sweep_leakage, cell, layouts[key][3])
        jobs[("junction",)] = pool.submit(attempt, sweep_junction)
        results = {}
        for key, future in jobs.items():
            value, error = future.result()
            results[key] = value
            if error:
                failures.append(error)

    # CSV
    with open(HERE / "results.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "tie", "offset_mv", "ron_kohm"])
        for corner in CORNERS:
            for tie in ([OLD_TIE] if old else []) + list(TIES):
                values = results.get(("ron", tie, corner))
                if values:
                    for level in LEVELS:
                        writer.writerow([corner, tie, level, f"{values[level]:.6g}"])

    # REPORT
    lines = [f"command: {shlex.join(command)}",
             f"date: {datetime.datetime.now().astimezone().strftime('%Y-%m-%d %H:%M %Z')}",
             f"checkout: {checkout}",
             f"simulator: {simulator}",
             "models: $PDK_ROOT/sky130A/libs.tech/combined, sections of sky130.lib.spice with the passives swapped",
             f"new cell: {shown(new.path)}",
             f"old cell: {shown(old.path) if old else 'not given'}",
             f"layout of the new cell: {shown(arguments.gds)}",
             f"layout of the old cell: {shown(arguments.old_gds) if arguments.old_gds else 'not given'}",
             ""]
    lines.append("CORNERS")
    for corner, (process, passives, temperature, vdd) in CORNERS.items():
        lines.append(f"{corner:8} fet_{process}, res/cap {passives}, {temperature} C, VDD {vdd:.2f} V, VCOM {vdd / 2:.3f} V")
    lines.append("")
    lines.append("TIES (node that NBODY and PBODY are joined to)")
    for tie, (nbody, pbody) in TIES.items():
        lines.append(f"{tie:8} NBODY {nbody:4} PBODY {pbody}")
    lines.append("")

    rows = ([OLD_TIE] if old else []) + list(TIES)
    lines.append(f"LARGEST ON-RESISTANCE OVER VCOM +-{SPAN_MV} mV, kohm (at offset in mV from VCOM)")
    lines.append(f"{'gate, tie':14} " + " ".join(f"{corner:>16}" for corner in CORNERS))
    for tie in rows:
        cells = []
        for corner in CORNERS:
            values = results.get(("ron", tie, corner))
            if values is None:
                cells.append(f"{'failed':>16}")
                continue
            level = max(LEVELS, key=lambda level: values[level])
            cells.append(f"{values[level]:9.2f} ({level:+4d})")
        name = "old, rails" if tie == OLD_TIE else f"new, {tie}"
        lines.append(f"{name:14} " + " ".join(cells))
    lines.append("")
    lines.append("ON-RESISTANCE AT VCOM, kohm")
    lines.append(f"{'gate, tie':14} " + " ".join(f"{corner:>16}" for corner in CORNERS))
    for tie in rows:
        values = [results.get(("ron", tie, corner)) for corner in CORNERS]
        name = "old, rails" if tie == OLD_TIE else f"new, {tie}"
        lines.append(f"{name:14} " + " ".join(f"{value[0]:16.2f}" if value else f"{'failed':>16}" for value in values))
    lines.append("")

    _, _, temperature, vdd = CORNERS[LEAKAGE_CORNER]
    lines.append(f"FORWARD BIAS OF THE JUNCTIONS OF B AND LEAKAGE OUT OF THE HELD B, GATE OFF, "
                 f"{LEAKAGE_CORNER} {temperature} C, B AND A OVER VCOM +-{SPAN_MV} mV, gmin {GMIN:g} S")
    lines.append(f"grid of {len(LEVELS)} x {len(LEVELS)} = {len(LEVELS) ** 2} points in {STEP_MV} mV steps")
    lines.append("leakage is positive when the gate draws current out of B; offsets in mV from VCOM")
    lines.append("hand: the junctions of B alone, from the model's densities at this corner and the netlist's areas")
    lines.append(f"{'gate, tie':12} {'worst junction':15} {'fwd mV':>7} {'B':>5} {'A':>5} {'leak pA':>11} {'hand pA':>11} "
                 f"{'largest |leak| pA':>18} {'B':>5} {'A':>5}")
    cases = [(OLD_TIE, "rails", "old, rails", old)] if old else []
    cases += [(tie, tie, f"new, {tie}", new) for tie in TIES]
    for key, tie, name, cell in cases:
        leakage = results.get(("leak", key))
        if leakage is None:
            lines.append(f"{name:12} failed")
            continue
        bias, junction, b_mv, a_mv = worst_case(tie, vdd, leakage)
        hand = hand_leakage(junctions_of_b(cell), tie, vdd, b_mv, a_mv)
        largest = max(leakage, key=lambda point: abs(leakage[point]))
        lines.append(f"{name:12} {junction:15} {bias:7.0f} {b_mv:+5d} {a_mv:+5d} {leakage[(b_mv, a_mv)]:11.4g} {hand:11.4g} "
                     f"{leakage[largest]:18.4g} {largest[0]:+5d} {largest[1]:+5d}")
    lines.append("")

    simulated = results.get(("junction",))
    if simulated:
        lines += hand_check(simulated)
    else:
        lines.append("JUNCTION HAND CHECK: failed")
    lines.append("")

    for key, (cell, _, name, tie) in layouts.items():
        lines += overcount_lines(cell, drawn.get(key), f"TERMINALS ON B IN THE EXTRACTED NETLIST OF THE {name.upper()}, "
                                 "AGAINST THE DRAWN DIFFUSION OF B (diff 65/20 less poly, in nsdm 93/44 or psdm 94/20)")
        if key in notes:
            lines.append("drawn-area netlist, shares given to the whole-net and empty terminals: " + "; ".join(notes[key]))
        from_netlist = junctions_of_b(cell)
        from_drawing = junctions_of_b(cell, drawn[key]) if drawn.get(key) else {}
        for kind in from_netlist:
            text = f"hand Is of the {kind}+ junctions of B at {LEAKAGE_CORNER} {temperature} C: netlist {1e12 * from_netlist[kind][1]:.4g} pA"
            if kind in from_drawing:
                text += (f", drawn {1e12 * from_drawing[kind][1]:.4g} pA, "
                         f"ratio {from_netlist[kind][1] / from_drawing[kind][1]:.3f}")
            lines.append(text)
        lines.append("")
    if old and "old" not in layouts:
        lines += overcount_lines(old, None, "TERMINALS ON B IN THE EXTRACTED NETLIST OF THE OLD CELL")
        lines.append("")

    points = [(-SPAN_MV, SPAN_MV), (0, 0), (SPAN_MV, -SPAN_MV)]
    lines.append(f"LEAKAGE OUT OF B, EXTRACTED AGAINST DRAWN AREAS, {LEAKAGE_CORNER} {temperature} C, pA "
                 "(B, A in mV from VCOM)")
    lines.append(f"{'gate, tie':12} {'netlist':10} " + " ".join(f"{f'B {b:+d}, A {a:+d}':>17}" for b, a in points)
                 + f" {'largest |leak|':>15} {'B':>5} {'A':>5}")
    for key, (cell, _, name, tie) in layouts.items():
        gate = f"{key}, {tie}"
        extracted = results.get(("leak", tie if key == "new" else OLD_TIE))
        redrawn = results.get(("leak", "drawn", key))
        for label, leakage in (("extracted", extracted), ("drawn", redrawn)):
            if leakage is None:
                lines.append(f"{gate:12} {label:10} failed or skipped")
                continue
            largest = max(leakage, key=lambda point: abs(leakage[point]))
            lines.append(f"{gate:12} {label:10} " + " ".join(f"{leakage[point]:17.4g}" for point in points)
                         + f" {leakage[largest]:15.4g} {largest[0]:+5d} {largest[1]:+5d}")
        if extracted and redrawn:
            ratios = [extracted[point] / redrawn[point] for point in points]
            lines.append(f"{gate:12} {'ratio':10} " + " ".join(f"{ratio:17.3f}" if ratio > 0 else f"{'signs differ':>17}"
                                                               for ratio in ratios))
    lines.append("")

    lines.append("RUNS THAT FAILED OR WERE SKIPPED")
    lines += failures or ["none"]

    text = "\n".join(lines) + "\n"
    (HERE / "results.txt").write_text(text)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
