#!/usr/bin/env python3
import argparse
import bisect
import collections
import datetime
import os
import pathlib
import re
import shlex
import subprocess
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
EXTRACTED = ROOT / "build/extracted/cap_array.spice"
SCHEMATIC = ROOT / "build/sky130/cap_array.spice"
RATIO = ROOT / "benches/ratio.sp"
PORTS = ["C1_TOP", "C1_BOT", "C2_TOP", "C2_BOT", "C3_TOP", "C3_BOT", "VSS"]
COUPLING_FF = 50
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")
FAILURE = re.compile(r"^\s*(error|fatal)\b|aborted|timestep too small|singular matrix", re.IGNORECASE | re.MULTILINE)

# CORNERS
# name: FET corner, passives, temperature, VDD
CORNERS = {
    "tt": ("tt", "nom", 27, 1.8),
    "ss": ("ss", "high", 0, 1.62),
    "ff": ("ff", "low", 85, 1.95),
}

# SEQUENCE
# These repeat the deck's own values, which the runner needs for sampling.
PERIOD = 1e-6
SAMPLE = 998.5e-9  # 2 ns before P2D falls
RESET_CYCLES = 2
ZERO_CYCLES = 4
DOWN_CYCLES = 15
UP_CYCLES = 30
STEP = 20e-3


Case = collections.namedtuple("Case", "name text")


def fail(message):
    sys.exit(f"run.py: {message}")


def read_netlist(path, name=None):
    path = pathlib.Path(path)
    if not path.is_file():
        fail(f"netlist {path} not found")
    text = path.read_text()
    lines = text.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == "cap_array":
            following = index + 1
            while following < len(lines) and lines[following].startswith("+"):
                fields += lines[following][1:].split()
                following += 1
            ports = [field.upper() for field in fields[2:] if "=" not in field]
            if ports != PORTS:
                fail(f"{path}: cap_array ports are {' '.join(ports)}, expected {' '.join(PORTS)}")
            return Case(name or str(path), text)
    fail(f"{path}: no subcircuit cap_array")


def with_coupling(case):
    lines = case.text.splitlines(keepends=True)
    start = next(index for index, line in enumerate(lines)
                 if line.lower().split()[:2] == [".subckt", "cap_array"])
    end = next((index for index in range(start, len(lines)) if re.match(r"\s*\.ends\b", lines[index], re.IGNORECASE)),
               None)
    if end is None:
        fail(f"{case.name}: cap_array has no .ends")
    lines.insert(end, f"ccoupling C1_BOT C2_BOT {COUPLING_FF}f\n")
    return Case(f"{case.name} + {COUPLING_FF} fF C1_BOT to C2_BOT", "".join(lines))


def extract(folder):
    started = datetime.datetime.now().timestamp()
    command = ["signoff", "extract", "signoff/primitives_sky130.toml", "cap_array"]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1200)
    except (OSError, subprocess.TimeoutExpired) as error:
        fail(f"{shlex.join(command)} failed: {error}")
    if result.returncode != 0:
        fail(f"{shlex.join(command)} exited with {result.returncode}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    if not EXTRACTED.is_file() or EXTRACTED.stat().st_mtime < started:
        fail(f"{shlex.join(command)} left no new {EXTRACTED}")

    # Keep a copy, so that a later build cannot change the netlist under the run.
    copy = pathlib.Path(folder) / "cap_array_extracted.spice"
    copy.write_text(EXTRACTED.read_text())
    return read_netlist(copy, f"{EXTRACTED.relative_to(ROOT)} (extracted by this run)")


def models():
    if "PDK_ROOT" not in os.environ:
        fail("PDK_ROOT is not set")
    return pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous"


def header(corner):
    fet, passives, temperature, vdd = CORNERS[corner]
    names = [f"parameters_fet_{fet}", f"parameters_res_{passives}", f"parameters_cap_{passives}",
             "models_global", "models_capacitors"]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in names:
        path = models() / f"{name}.spice"
        if not path.is_file():
            fail(f"model file {path} not found")
        lines.append(f'.include "{path}"')
    lines += [f".temp {temperature}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def ngspice(folder, deck, cells, corner, label):
    lines = pathlib.Path(deck).read_text().splitlines(keepends=True)
    text = lines[0] + header(corner) + cells + ("" if cells.endswith("\n") else "\n") + "".join(lines[1:])
    (folder / "run.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    except (OSError, subprocess.TimeoutExpired) as error:
        fail(f"{label}: ngspice failed: {error}")
    output = result.stdout + result.stderr
    if result.returncode != 0 or FAILURE.search(output):
        fail(f"{label}: ngspice failed (exit {result.returncode})\n{output[-3000:]}")
    return result.stdout


def value_at(time, values, moment, label):
    index = bisect.bisect_left(time, moment)
    if index == 0 or index >= len(time):
        fail(f"{label}: the waveform holds no sample at {moment:.4g} s")
    share = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def integrator(case, corner, folder):
    label = f"{case.name}, {corner}, integrator"
    waveform = folder / "waveform.txt"
    waveform.unlink(missing_ok=True)
    ngspice(folder, HERE / "integrator.sp", case.text, corner, label)
    if not waveform.is_file():
        fail(f"{label}: ngspice wrote no waveform")
    rows = [line.split() for line in waveform.read_text().splitlines() if line.strip()]
    time = [float(row[0]) for row in rows]
    vout = [float(row[1]) for row in rows]

    # STEPS
    first = RESET_CYCLES - 1
    last = RESET_CYCLES + ZERO_CYCLES + DOWN_CYCLES + UP_CYCLES - 1
    samples = {cycle: value_at(time, vout, cycle * PERIOD + SAMPLE, label) for cycle in range(first, last + 1)}
    steps = {cycle: samples[cycle] - samples[cycle - 1] for cycle in range(first + 1, last + 1)}
    zero = range(RESET_CYCLES, RESET_CYCLES + ZERO_CYCLES)
    down = range(zero.stop, zero.stop + DOWN_CYCLES)
    up = range(down.stop, down.stop + UP_CYCLES)
    offset = sum(steps[cycle] for cycle in zero) / len(zero)

    # ERRORS
    # Each step is judged against C1/C2 = 1 of the specification.
    errors = {cycle: 100 * ((steps[cycle] - offset) / (-STEP if cycle in down else STEP) - 1)
              for cycle in [*down, *up]}
    worst = max(errors.values(), key=abs)
    return {
        "offset_uv": 1e6 * offset,
        "gain_error_pct": abs(worst),
        "mean_error_pct": sum(errors[cycle] for cycle in up) / len(up),
    }


def ratio(case, corner, folder):
    label = f"{case.name}, {corner}, ratio bench"
    stdout = ngspice(folder, RATIO, case.text, corner, label)
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in ("loop_error_pct", "step_error_pct"):
        if name not in figures:
            fail(f"{label}: no {name} line\n{stdout[-2000:]}")
    return {name: figures[name] for name in ("loop_error_pct", "step_error_pct")}


def describe_checkout():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
        version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    except OSError as error:
        fail(f"cannot describe the checkout or ngspice: {error}")
    checkout = result.stdout.strip() if result.returncode == 0 else "not a git checkout"
    simulator = next((word for word in version.stdout.split() if word.startswith("ngspice-")), None)
    if simulator is None:
        fail("ngspice -v printed no version")
    return checkout, simulator


def main():
    parser = argparse.ArgumentParser(description="Per-cycle step of an ideal integrator around cap_array netlists.")
    parser.add_argument("netlists", nargs="*", help="cap_array netlists to run; without any, the array is "
                        "extracted afresh with signoff and run with the schematic")
    parser.add_argument("--coupled", help=f"also run this netlist with {COUPLING_FF} fF added from C1_BOT to C2_BOT "
                        "(the schematic when no netlist is given)")
    arguments = parser.parse_args()

    command = list(getattr(sys, "orig_argv", [sys.executable, *sys.argv]))
    command[0] = pathlib.Path(command[0]).name
    checkout, simulator = describe_checkout()

    with tempfile.TemporaryDirectory(prefix="array_in_the_loop_") as folder:
        folder = pathlib.Path(folder)

        # NETLISTS
        if arguments.netlists:
            cases = [read_netlist(path) for path in arguments.netlists]
        else:
            if not SCHEMATIC.is_file():
                fail(f"schematic {SCHEMATIC} not found")
            schematic = folder / "cap_array_schematic.spice"
            schematic.write_text(SCHEMATIC.read_text())
            cases = [extract(folder), read_netlist(schematic, str(SCHEMATIC.relative_to(ROOT)))]
        if arguments.coupled:
            cases.append(with_coupling(read_netlist(arguments.coupled)))
        elif not arguments.netlists:
            cases.append(with_coupling(cases[1]))

        # RUNS
        results = []
        for case in cases:
            for corner in CORNERS:
                figures = integrator(case, corner, folder)
                figures.update(ratio(case, corner, folder))
                results.append((case, corner, figures))

    print(f"command: {shlex.join(command)}")
    print(f"date: {datetime.datetime.now().astimezone().strftime('%Y-%m-%d %H:%M %Z')}")
    print(f"checkout: {checkout}")
    print(f"simulator: {simulator}")
    print(f"models: $PDK_ROOT/{models().relative_to(os.environ['PDK_ROOT'])}")
    print()
    print("NETLISTS")
    for number, case in enumerate(cases, 1):
        print(f"{number}  {case.name}")
    print()
    print("CORNERS")
    for corner, (fet, passives, temperature, vdd) in CORNERS.items():
        print(f"{corner}  parameters_fet_{fet}, parameters_cap_{passives}, {temperature} C, VDD {vdd} V, "
              f"VCOM {vdd / 2:g} V")
    print()
    print(f"STEP ERROR AGAINST C1/C2 = 1 ({STEP * 1e3:g} mV STEPS), AND THE RATIO BENCH'S LOOP AND STEP FIGURES")
    print(f"{'netlist':>7} {'corner':>6} {'offset_uv':>10} {'gain_error_pct':>15} {'mean_error_pct':>15} "
          f"{'loop_error_pct':>15} {'step_error_pct':>15}")
    for case, corner, figures in results:
        print(f"{cases.index(case) + 1:>7} {corner:>6} {figures['offset_uv']:10.3f} {figures['gain_error_pct']:15.4f} "
              f"{figures['mean_error_pct']:15.4f} {figures['loop_error_pct']:15.4f} {figures['step_error_pct']:15.4f}")


if __name__ == "__main__":
    main()
