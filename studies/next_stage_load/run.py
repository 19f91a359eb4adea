#!/usr/bin/env python3
import bisect
import math
import os
import pathlib
import subprocess
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
LOADS = {1: "(a) 1 pF", 2: "(b) next stage, same CLK", 3: "(c) next stage, inverted CLK"}
CYCLES = 5
STEP = 20e-3

# TIMING
# These repeat the deck's own values, which the runner needs for sampling.
VCOM = 0.9
T1 = 490e-9
T2 = 490e-9
LONG_T2 = 5e-6
GAP = 5e-9
OFFSET = 5e-9
EDGE = 1e-9


def simulate(load, t2):
    deck = (HERE / "integrator.sp").read_text().splitlines(keepends=True)
    text = deck[0] + f".param load={load} t2={t2}\n" + "".join(deck[1:])
    with tempfile.TemporaryDirectory(prefix="next_stage_load_") as folder:
        folder = pathlib.Path(folder)
        (folder / "run.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=600)
        waveform = folder / "waveform.txt"
        if not waveform.exists() or "aborted" in result.stdout:
            sys.exit(f"load {load}: ngspice failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        rows = [[float(field) for field in line.split()] for line in waveform.read_text().splitlines()]
    return [row[0] for row in rows], [row[1] for row in rows]


def value_at(time, values, moment):
    index = bisect.bisect_left(time, moment)
    if time[index] == moment:
        return values[index]
    share = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def p2_start(cycle, t2=T2):
    return OFFSET + T1 + 2 * GAP + cycle * (T1 + t2 + 4 * GAP)


def p2_end(cycle, t2=T2):
    return p2_start(cycle, t2) + t2 - EDGE / 2


def measure(load):
    time, vout = simulate(load, T2)
    long_time, long_vout = simulate(load, LONG_T2)

    samples = [value_at(time, vout, p2_end(cycle)) for cycle in range(CYCLES)]
    start = p2_start(0)
    before = value_at(time, vout, start - EDGE)
    # Skip the first nanosecond, where Y meets N through Ron before S4 has
    # joined X to C1 and the few fF of parasitics give a picosecond glitch.
    window = [value for moment, value in zip(time, vout) if start + EDGE <= moment <= start + 50e-9]
    dip = before - min(window)

    # The first P2 of the long run settles fully and gives the final value.
    settled = value_at(long_time, long_vout, p2_end(0, LONG_T2))
    residue = samples[0] - settled
    early = value_at(time, vout, start + 100e-9) - settled
    late = value_at(time, vout, start + 200e-9) - settled
    tau = 100e-9 / math.log(early / late) if early * late > 0 and early != late else float("nan")
    return {"samples": samples, "dip": dip, "settled": settled, "residue": residue, "tau": tau}


def main():
    results = {load: measure(load) for load in LOADS}

    print(f"VOUT - VCOM IN mV AT THE END OF EACH P2 (VCOM = {VCOM} V, preload +300 mV)")
    print(f"{'load':30} " + " ".join(f"{'cycle ' + str(cycle + 1):>9}" for cycle in range(CYCLES)))
    for load, name in LOADS.items():
        print(f"{name:30} " + " ".join(f"{1e3 * (value - VCOM):9.3f}" for value in results[load]["samples"]))

    print()
    print("FIRST P2: DIP AT ITS START AND RESIDUE AT THE SAMPLING TIME")
    print(f"{'load':30} {'dip mV':>8} {'dip/20mV':>9} {'tau ns':>7} {'settled mV':>11} {'residue uV':>11} {'residue/20mV':>13}")
    for load, name in LOADS.items():
        result = results[load]
        print(f"{name:30} {1e3 * result['dip']:8.2f} {result['dip'] / STEP:9.2f} {1e9 * result['tau']:7.1f} "
              f"{1e3 * (result['settled'] - VCOM):11.3f} {1e6 * result['residue']:11.2f} "
              f"{100 * result['residue'] / STEP:12.3f}%")


if __name__ == "__main__":
    main()
