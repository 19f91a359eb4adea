#!/usr/bin/env python3
import bisect
import collections
import concurrent.futures
import csv
import datetime
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
BUILD = ROOT / "build/core_loop"
PYTHON = ROOT / ".venv/sky130/bin/python"
WORKERS = 3
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix|"
                     r"^undefined parameter|no such vector|can't evaluate|cannot evaluate",
                     re.IGNORECASE | re.MULTILINE)
GENERATE = ("from isecap.circuits import cascode_inverter, bias_mirror, transmission_gate\n"
            "print(cascode_inverter.netlist('sky130') + bias_mirror.netlist('sky130')"
            " + transmission_gate.netlist('sky130'))\n")

# CORNERS
# name: process, passives, temperature, VDD
CORNERS = {
    "ss": ("ss", "high", 0, 1.62),
    "tt": ("tt", "nom", 27, 1.80),
    "ff": ("ff", "low", 85, 1.95),
}

# SIMULATION
TOLERANCES = (1e-6, 1e-7)  # reltol, vntol
HALVED = (5e-7, 5e-8)
MAXSTEP = 0.5e-9

# AUTO-ZERO
SPAN = 0.3
SMALL = 0.01  # start offset of the run that gives the time constants
AUTOZERO_STOP = 2e-6
AUTOZERO_BAND = 1e-4
AUTOZERO_TIME = 450e-9
STARTS = {"above": +SPAN, "below": -SPAN}
FROZEN_CORNER = "tt"

# P2
STEP = 0.02
ENDS = {"bottom": -SPAN, "top": SPAN - STEP}
GAP = 5e-9
LONG_P2 = 5e-6
SAMPLE = 470e-9
SETTLE_SHARE = 1e-3
P2_LIMIT_PCT = 0.1
C3 = 3e-12
OPEN = 1e15  # ohm, across the open S6
LEAKY = 1e12
LEAKY_CASE = ("ff", "top")
LOAD = 1.6e-12  # CL + C2 (C1 + Cx) / (C1 + C2 + Cx), with N
BETA = 0.47
SERIES = 20e3 * 1e-12  # 20 kohm with C1


class RunFailed(Exception):
    pass


Run = collections.namedtuple("Run", "name deck corner params vectors")


def pdk():
    if "PDK_ROOT" not in os.environ:
        sys.exit("run.py: PDK_ROOT is not set")
    return pathlib.Path(os.environ["PDK_ROOT"])


# NETLISTS

def generate():
    if not PYTHON.is_file():
        sys.exit(f"run.py: {PYTHON.relative_to(ROOT)} not found, run make venvs first")
    result = subprocess.run([str(PYTHON), "-c", GENERATE], cwd=ROOT, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or ".SUBCKT" not in result.stdout:
        sys.exit(f"run.py: the generators failed\n{result.stderr[-2000:]}")
    path = BUILD / "cells.sp"
    path.write_text(result.stdout)
    return result.stdout


def sizes(netlist):
    """Devices of each cell, grouped by name: fingers and W/L in um."""
    cells, cell, pending = {}, None, None
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].upper() == ".SUBCKT":
            cell = words[1] if len(words) > 1 else None
            pending = None
            cells.setdefault(cell, {})
        elif words[0].upper() == ".ENDS":
            cell = None
        elif cell and words[0][0] in "xX" and len(words) == 1:
            pending = words[0][1:]
        elif cell and pending and words[0] == "+" and "w=" in line:
            width = re.search(r"\bw='([^']+)'", line).group(1)
            length = re.search(r"\bl='([^']+)'", line).group(1)
            group = re.sub(r"\d+$", "", pending)
            count, _, _ = cells[cell].get(group, (0, width, length))
            cells[cell][group] = (count + 1, width, length)
    return cells


# MODELS

def header(corner):
    process, passives, temperature, vdd = CORNERS[corner]
    library = pdk() / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        sys.exit(f"run.py: model library {library} not found")
    section = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if section is None:
        sys.exit(f"run.py: {library} has no section {process}")
    lines = []
    for line in section.group(1).splitlines():
        if line.startswith(".include "):
            lines.append(f".include {library.parent / line.split()[1].strip(chr(34) + chr(39))}")
        elif line.startswith(".lib "):
            sys.exit(f"run.py: section {process} of {library} calls another section")
        elif line.startswith("."):
            lines.append(line)
    text = "\n".join(lines)

    # The kit pairs its passive corners with tt only, so the files of the
    # wanted corner are swapped in by name.
    if passives != "nom":
        text = text.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
        text = text.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
    for line in text.splitlines():
        if line.startswith(".include ") and not pathlib.Path(line.split()[1]).is_file():
            sys.exit(f"run.py: model file {line.split()[1]} not found")
    return f"{text}\n.temp {temperature}\n"


# RUNS

def autozero_run(corner, frozen=0):
    vdd = CORNERS[corner][3]
    name = f"autozero_{corner}" + ("_frozen" if frozen else "")
    params = {"vdd": vdd, "vcom": vdd / 2, "reltol": TOLERANCES[0], "vntol": TOLERANCES[1], "frozen": frozen}
    vectors = {"span": SPAN, "small": SMALL, "stop": AUTOZERO_STOP, "maxstep": MAXSTEP}
    return Run(name, "autozero.sp", corner, params, vectors)


def p2_run(corner, end, tolerances=TOLERANCES, off=OPEN):
    vdd = CORNERS[corner][3]
    name = f"p2_{corner}_{end}" + ("_halved" if tolerances != TOLERANCES else "") + ("_leaky" if off != OPEN else "")
    params = {"vdd": vdd, "vcom": vdd / 2, "reltol": tolerances[0], "vntol": tolerances[1],
              "level": ENDS[end], "step": STEP, "gap": GAP, "s6_open": off}
    vectors = {"stop": GAP + LONG_P2 + 5e-9, "maxstep": MAXSTEP}
    return Run(name, "p2.sp", corner, params, vectors)


def simulate(run):
    folder = BUILD / run.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    template = (HERE / run.deck).read_text().splitlines(keepends=True)
    inserted = (header(run.corner)
                + ".param " + " ".join(f"{key}={value:.12g}" for key, value in run.params.items()) + "\n"
                + ".csparam " + " ".join(f"{key}={value:.12g}" for key, value in run.vectors.items()) + "\n"
                + ".include ../cells.sp\n")
    (folder / "run.sp").write_text(template[0] + inserted + "".join(template[1:]))
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=3600,
                                env=dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder)))
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RunFailed(f"{run.name}: ngspice did not finish ({error})")
    log = result.stdout + result.stderr
    (folder / "run.out").write_text(log)
    error = FAILURE.search(log)
    if result.returncode != 0 or error:
        reason = log[error.start():].splitlines()[0].strip() if error else f"exit {result.returncode}"
        raise RunFailed(f"{run.name}: ngspice failed ({reason})")
    return folder, log


# WAVEFORMS

def waveform(path, column=1):
    if not path.is_file():
        raise RunFailed(f"{path.relative_to(ROOT)} was not written")
    rows = [[float(field) for field in line.split()] for line in path.read_text().splitlines() if line.strip()]
    return [row[0] for row in rows], [row[column] for row in rows]


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise RunFailed(f"{moment * 1e9:.1f} ns lies outside the waveform")
    index = bisect.bisect_left(time, moment)
    if time[index] == moment:
        return values[index]
    share = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def last_outside(time, error, band, start=0.0):
    """The time at which error last exceeds band after start, or None if it has not settled by the end."""
    outside = [index for index in range(len(time)) if time[index] >= start and error[index] > band]
    if not outside:
        return start
    index = outside[-1]
    if index == len(time) - 1:
        return None
    share = (error[index] - band) / (error[index] - error[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def first_inside(time, error, band):
    for index in range(1, len(time)):
        if error[index] <= band < error[index - 1]:
            share = (error[index - 1] - band) / (error[index - 1] - error[index])
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise RunFailed(f"the error never falls below {band:g}")


def printed(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise RunFailed(f"{name} was not printed")
    return float(found[-1])


# FIGURES

def autozero_figures(folder, log):
    trip = printed(log, "trip_point")
    figures = {"vm": trip, "gm": printed(log, "transconductance")}
    for start in STARTS:
        time, gate = waveform(folder / f"{start}.txt")
        error = [abs(value - trip) for value in gate]
        figures[start] = {
            "settle": last_outside(time, error, AUTOZERO_BAND),
            "error": abs(value_at(time, gate, AUTOZERO_TIME) - trip),
        }

    # Time constants of the small start, one from 60 % to 20 % of the start
    # and one over its tail from 1 % to 0.1 %.
    time, gate = waveform(folder / "small.txt")
    error = [abs(value - trip) for value in gate]
    figures["fast_tau"] = (first_inside(time, error, 0.2 * SMALL) - first_inside(time, error, 0.6 * SMALL)) / math.log(3)
    figures["tail_tau"] = (first_inside(time, error, 1e-3 * SMALL) - first_inside(time, error, 1e-2 * SMALL)) / math.log(10)
    return figures


def p2_figures(folder):
    time, vout = waveform(folder / "p2.txt")
    begin = value_at(time, vout, GAP - 50e-12)
    end = value_at(time, vout, GAP + LONG_P2)
    step = end - begin
    error = [abs(value - end) for value in vout]
    settle = last_outside(time, error, SETTLE_SHARE * abs(step), start=GAP)
    coarse = last_outside(time, error, 10 * SETTLE_SHARE * abs(step), start=GAP)
    return {
        "begin": begin,
        "end": end,
        "step": step,
        "error_pct": 100 * abs(value_at(time, vout, GAP + SAMPLE) - end) / abs(step),
        "settle": None if settle is None else settle - GAP,
        "tail_tau": None if settle is None or coarse is None else (settle - coarse) / math.log(10),
    }


# REPORT

def checkout():
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        return "not a git checkout"
    changes = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--", "isecap"],
                             capture_output=True, text=True)
    return head.stdout.strip() + (" with uncommitted changes" if changes.stdout.strip() else "")


def simulator():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    found = re.search(r"ngspice-\S+", result.stdout)
    return found.group(0) if found else "ngspice, version unknown"


def nanoseconds(value):
    return "not settled" if value is None else f"{value * 1e9:.1f}"


def verdict(passed):
    return "pass" if passed else "MISS"


def main():
    if BUILD.exists():
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True)
    started = datetime.datetime.now().astimezone()
    netlist = generate()

    runs = [autozero_run(corner) for corner in CORNERS]
    runs += [p2_run(corner, end) for corner in CORNERS for end in ENDS]
    runs.append(autozero_run(FROZEN_CORNER, frozen=1))
    runs.append(p2_run(*LEAKY_CASE, off=LEAKY))

    outcomes, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(simulate, run): run for run in runs}
        for future in concurrent.futures.as_completed(futures):
            run = futures[future]
            try:
                folder, log = future.result()
                outcomes[run.name] = autozero_figures(folder, log) if run.deck == "autozero.sp" else p2_figures(folder)
            except RunFailed as error:
                failures.append(str(error))

    # TOLERANCE CHECK
    # The case with the largest error at the sampling time is run again.
    judged = [(outcomes[f"p2_{corner}_{end}"]["error_pct"], corner, end)
              for corner in CORNERS for end in ENDS if f"p2_{corner}_{end}" in outcomes]
    halved = None
    if judged:
        _, corner, end = max(judged)
        run = p2_run(corner, end, HALVED)
        try:
            folder, _ = simulate(run)
            halved = (corner, end, p2_figures(folder))
        except RunFailed as error:
            failures.append(str(error))

    write(netlist, started, outcomes, halved, failures)
    print((HERE / "results.txt").read_text())
    return 1 if failures else 0


def write(netlist, started, outcomes, halved, failures):
    rows, misses = [], []
    lines = [
        "Core loop on SKY130: auto-zero and P2 settling, schematic netlists",
        "",
        f"date: {started.strftime('%Y-%m-%d %H:%M %Z')}",
        f"commit: {checkout()}",
        f"simulator: {simulator()}, reltol {TOLERANCES[0]:g}, vntol {TOLERANCES[1]:g}, "
        f"largest step {MAXSTEP * 1e9:g} ns, one thread",
        "models: $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice",
        "netlists: build/core_loop/cells.sp, written by the generators on this run",
    ]
    for cell, groups in sizes(netlist).items():
        listed = ", ".join(f"{group} {count} x {width}/{length}" for group, (count, width, length) in groups.items())
        lines.append(f"  {cell}: {listed}")
    lines += ["", "corner  process  passives  temperature  VDD     VCOM"]
    for corner, (process, passives, temperature, vdd) in CORNERS.items():
        lines.append(f"{corner:<8}{process:<9}{passives:<10}{temperature:>5} C      {vdd:.2f} V  {vdd / 2:.3f} V")

    # AUTO-ZERO
    lines += ["", f"AUTO-ZERO: G to N through the closed transmission gate, 3 pF on G, start VM +-{SPAN * 1000:.0f} mV",
              f"limit: |v(G) - VM| <= {AUTOZERO_BAND * 1e3:g} mV from {AUTOZERO_TIME * 1e9:.0f} ns on", "",
              "corner  VM (V)     start   last outside 0.1 mV (ns)  |v(G) - VM| at 450 ns (uV)  verdict"]
    for corner in CORNERS:
        figures = outcomes.get(f"autozero_{corner}")
        if figures is None:
            lines.append(f"{corner:<8}run failed")
            misses.append(f"auto-zero {corner}: run failed")
            continue
        rows.append(["autozero", corner, "", "vm", f"{figures['vm']:.7f}", "V", "", ""])
        for start in STARTS:
            result = figures[start]
            passed = result["settle"] is not None and result["settle"] <= AUTOZERO_TIME
            lines.append(f"{corner:<8}{figures['vm']:.6f}  {start:<8}{nanoseconds(result['settle']):>24}"
                         f"  {result['error'] * 1e6:>26.4f}  {verdict(passed)}")
            settle = "" if result["settle"] is None else f"{result['settle'] * 1e9:.2f}"
            rows.append(["autozero", corner, start, "settle_ns", settle, "ns", f"<= {AUTOZERO_TIME * 1e9:.0f}",
                         verdict(passed)])
            rows.append(["autozero", corner, start, "error_450ns_uv", f"{result['error'] * 1e6:.4f}", "uV",
                         f"<= {AUTOZERO_BAND * 1e6:.0f}", verdict(result["error"] <= AUTOZERO_BAND)])
            if not passed:
                misses.append(f"auto-zero {corner}, start {start}: last outside 0.1 mV at "
                              f"{nanoseconds(result['settle'])} ns against 450 ns")

    # TIME CONSTANTS
    lines += ["", f"AUTO-ZERO TIME CONSTANT: start VM + {SMALL * 1000:.0f} mV, hand figure C3 / Gm with C3 = 3 pF",
              "Gm is the AC current into N held at VM per volt on G at VM, at 1 kHz.", "",
              "corner  Gm (uS)  C3/Gm (ns)  60 % to 20 % (ns)  ratio  1 % to 0.1 % (ns)  ratio"]
    for corner in CORNERS:
        figures = outcomes.get(f"autozero_{corner}")
        if figures is None:
            continue
        hand = C3 / figures["gm"]
        lines.append(f"{corner:<8}{figures['gm'] * 1e6:>7.1f}  {hand * 1e9:>10.2f}  {figures['fast_tau'] * 1e9:>17.2f}"
                     f"  {figures['fast_tau'] / hand:>5.2f}  {figures['tail_tau'] * 1e9:>17.2f}  {figures['tail_tau'] / hand:>5.2f}")
        rows += [["autozero", corner, "small", "gm_us", f"{figures['gm'] * 1e6:.2f}", "uS", "", ""],
                 ["autozero", corner, "small", "tau_hand_ns", f"{hand * 1e9:.3f}", "ns", "", ""],
                 ["autozero", corner, "small", "tau_fast_ns", f"{figures['fast_tau'] * 1e9:.3f}", "ns", "", ""],
                 ["autozero", corner, "small", "tau_tail_ns", f"{figures['tail_tau'] * 1e9:.3f}", "ns", "", ""]]
    frozen = outcomes.get(f"autozero_{FROZEN_CORNER}_frozen")
    if frozen is not None:
        lines += ["", f"Same loop at {FROZEN_CORNER} with the bias pins of the core held at their operating point:",
                  f"  60 % to 20 % {frozen['fast_tau'] * 1e9:.2f} ns, 1 % to 0.1 % {frozen['tail_tau'] * 1e9:.2f} ns, "
                  f"last outside 0.1 mV at {nanoseconds(frozen['above']['settle'])} ns (above) and "
                  f"{nanoseconds(frozen['below']['settle'])} ns (below)"]
        rows += [["autozero_frozen_bias", FROZEN_CORNER, "small", "tau_fast_ns", f"{frozen['fast_tau'] * 1e9:.3f}", "ns", "", ""],
                 ["autozero_frozen_bias", FROZEN_CORNER, "small", "tau_tail_ns", f"{frozen['tail_tau'] * 1e9:.3f}", "ns", "", ""]]
        for start in STARTS:
            settle = frozen[start]["settle"]
            rows.append(["autozero_frozen_bias", FROZEN_CORNER, start, "settle_ns",
                         "" if settle is None else f"{settle * 1e9:.2f}", "ns", "", ""])

    # P2
    lines += ["", f"P2 SETTLING: ideal switches, 20 kohm in series with C1, VIN - VCOM = +{STEP * 1000:.0f} mV, "
                  f"P2 of {LONG_P2 * 1e6:g} us",
              f"limit: error at {SAMPLE * 1e9:.0f} ns <= {P2_LIMIT_PCT:g} % of the step", "",
              "corner  end     VOUT start (V)  VOUT end (V)  step (mV)  error at 470 ns (%)  within 0.1 % (ns)  verdict"]
    for corner in CORNERS:
        for end in ENDS:
            figures = outcomes.get(f"p2_{corner}_{end}")
            if figures is None:
                lines.append(f"{corner:<8}{end:<8}run failed")
                misses.append(f"P2 {corner}, {end}: run failed")
                continue
            passed = figures["error_pct"] <= P2_LIMIT_PCT
            lines.append(f"{corner:<8}{end:<8}{figures['begin']:>14.6f}  {figures['end']:>12.6f}  "
                         f"{figures['step'] * 1e3:>9.4f}  {figures['error_pct']:>19.4f}  {nanoseconds(figures['settle']):>17}  "
                         f"{verdict(passed)}")
            settle = "" if figures["settle"] is None else f"{figures['settle'] * 1e9:.2f}"
            rows += [["p2", corner, end, "vout_start_v", f"{figures['begin']:.7f}", "V", "", ""],
                     ["p2", corner, end, "vout_end_v", f"{figures['end']:.7f}", "V", "", ""],
                     ["p2", corner, end, "step_mv", f"{figures['step'] * 1e3:.5f}", "mV", "", ""],
                     ["p2", corner, end, "error_470ns_pct", f"{figures['error_pct']:.5f}", "%",
                      f"<= {P2_LIMIT_PCT:g}", verdict(passed)],
                     ["p2", corner, end, "settle_ns", settle, "ns", f"<= {SAMPLE * 1e9:.0f}",
                      verdict(figures["settle"] is not None and figures["settle"] <= SAMPLE)]]
            if not passed:
                misses.append(f"P2 {corner}, {end}: {figures['error_pct']:.4f} % at 470 ns against {P2_LIMIT_PCT:g} %")

    # P2 TIME CONSTANT
    lines += ["", "P2 TIME CONSTANT: from the times at which the error last exceeds 1 % and 0.1 % of the step,",
              f"hand figure {LOAD * 1e12:g} pF / ({BETA:g} Gm) + 20 kohm x 1 pF with Gm of the auto-zero run", "",
              "corner  end     Gm (uS)  hand (ns)  simulated (ns)  ratio"]
    for corner in CORNERS:
        gm = outcomes.get(f"autozero_{corner}", {}).get("gm")
        for end in ENDS:
            figures = outcomes.get(f"p2_{corner}_{end}")
            if gm is None or figures is None or figures["tail_tau"] is None:
                lines.append(f"{corner:<8}{end:<8}no figure, because a run failed or did not settle")
                continue
            hand = LOAD / (BETA * gm) + SERIES
            lines.append(f"{corner:<8}{end:<8}{gm * 1e6:>7.1f}  {hand * 1e9:>9.2f}  {figures['tail_tau'] * 1e9:>14.2f}"
                         f"  {figures['tail_tau'] / hand:>5.2f}")
            rows += [["p2", corner, end, "tau_hand_ns", f"{hand * 1e9:.3f}", "ns", "", ""],
                     ["p2", corner, end, "tau_tail_ns", f"{figures['tail_tau'] * 1e9:.3f}", "ns", "", ""]]

    # OFF RESISTANCE
    corner, end = LEAKY_CASE
    base, leaky = outcomes.get(f"p2_{corner}_{end}"), outcomes.get(f"p2_{corner}_{end}_leaky")
    lines += ["", f"OFF RESISTANCE: P2 at {corner}, {end}, with {LEAKY:g} ohm across the open S6 instead of {OPEN:g} ohm"]
    if base is None or leaky is None:
        lines.append("no figure, because a run failed")
    else:
        lines += [f"error at 470 ns: {base['error_pct']:.5f} % and {leaky['error_pct']:.5f} % at {LEAKY:g} ohm",
                  f"VOUT end: {base['end']:.7f} V and {leaky['end']:.7f} V at {LEAKY:g} ohm"]
        rows.append(["off_resistance", corner, end, "error_470ns_pct_leaky", f"{leaky['error_pct']:.5f}", "%", "", ""])

    # TOLERANCES
    lines += ["", f"TOLERANCE CHECK: the P2 case with the largest error, run again with reltol {HALVED[0]:g} "
                  f"and vntol {HALVED[1]:g}"]
    if halved is None:
        lines.append("not run, because no P2 case finished")
        misses.append("tolerance check: not run")
    else:
        corner, end, figures = halved
        base = outcomes[f"p2_{corner}_{end}"]
        shift = abs(figures["error_pct"] - base["error_pct"])
        passed = shift < P2_LIMIT_PCT / 10
        lines += [f"case: {corner}, {end}",
                  f"error at 470 ns: {base['error_pct']:.5f} % and {figures['error_pct']:.5f} % halved, "
                  f"a shift of {shift:.1e} % against {P2_LIMIT_PCT / 10:g} %  {verdict(passed)}",
                  f"within 0.1 %: {nanoseconds(base['settle'])} ns and {nanoseconds(figures['settle'])} ns halved",
                  f"VOUT end: {base['end']:.7f} V and {figures['end']:.7f} V halved"]
        rows += [["tolerance", corner, end, "error_470ns_pct_halved", f"{figures['error_pct']:.5f}", "%", "", ""],
                 ["tolerance", corner, end, "shift_pct", f"{shift:.2e}", "%", f"< {P2_LIMIT_PCT / 10:g}", verdict(passed)]]
        if not passed:
            misses.append(f"tolerance check: the error moved by {shift:.1e} % against {P2_LIMIT_PCT / 10:g} %")

    lines += ["", "MISSES"] + (misses or ["none"])
    lines += ["", "FAILED RUNS"] + (sorted(failures) or ["none"])
    (HERE / "results.txt").write_text("\n".join(lines) + "\n")
    with open(HERE / "results.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["check", "corner", "case", "figure", "value", "unit", "limit", "verdict"])
        writer.writerows(rows)


if __name__ == "__main__":
    sys.exit(main())
