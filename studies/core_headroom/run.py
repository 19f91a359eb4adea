#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
TARGET_GAIN = 2000.0
CURRENT_SHARE = 0.9
LEVELS = (-1, 0, 1)
LEVEL_NAMES = {-1: "low", 0: "VCOM", 1: "high"}
DEVICES = ("p1", "p2", "n2", "n1")

# KITS
KITS = {
    "sg13g2": {
        "deck": "sg13g2.sp",
        "span": 0.2,
        "coarse_step": 0.04,
        "corners": {"ss": ("mos_ss", 0, 1.08), "tt": ("mos_tt", 27, 1.20), "ff": ("mos_ff", 85, 1.32)},
    },
    "sky130": {
        "deck": "sky130.sp",
        "span": 0.3,
        "coarse_step": 0.06,
        "corners": {"ss": ("ss", 0, 1.62), "tt": ("tt", 27, 1.80), "ff": ("ff", 85, 1.95)},
    },
}

# SIZES
# Widths and lengths in um. The L = 2 um sizes and the wide cascodes go
# beyond the L = 1 um rule on purpose, to see whether any size reaches 2000.
SIZES = {
    "sg13g2": [
        {"name": "1/1 8/1", "length": 1.0, "wn": 1.0, "wp": 8.0, "wnc": 1.0, "wpc": 8.0},
        {"name": "0.5/1 4/1", "length": 1.0, "wn": 0.5, "wp": 4.0, "wnc": 0.5, "wpc": 4.0},
        {"name": "2/1 16/1", "length": 1.0, "wn": 2.0, "wp": 16.0, "wnc": 2.0, "wpc": 16.0},
        {"name": "1/1 8/1, cascodes x4", "length": 1.0, "wn": 1.0, "wp": 8.0, "wnc": 4.0, "wpc": 32.0},
        {"name": "0.5/0.5 4/0.5", "length": 0.5, "wn": 0.5, "wp": 4.0, "wnc": 0.5, "wpc": 4.0},
        {"name": "1/0.5 8/0.5", "length": 0.5, "wn": 1.0, "wp": 8.0, "wnc": 1.0, "wpc": 8.0},
        {"name": "2/2 16/2", "length": 2.0, "wn": 2.0, "wp": 16.0, "wnc": 2.0, "wpc": 16.0},
        {"name": "1/1 4/1", "length": 1.0, "wn": 1.0, "wp": 4.0, "wnc": 1.0, "wpc": 4.0},
        {"name": "1/1 4/1, cascodes x4", "length": 1.0, "wn": 1.0, "wp": 4.0, "wnc": 4.0, "wpc": 16.0},
        {"name": "2/2 8/2, cascodes x4", "length": 2.0, "wn": 2.0, "wp": 8.0, "wnc": 8.0, "wpc": 32.0},
    ],
    "sky130": [
        {"name": "4/1 12/1", "length": 1.0, "wn": 4.0, "wp": 12.0, "wnc": 4.0, "wpc": 12.0},
        {"name": "2/1 12/1", "length": 1.0, "wn": 2.0, "wp": 12.0, "wnc": 2.0, "wpc": 12.0},
    ],
}


def grid_axis(start, stop, step):
    count = int(math.floor((stop - start) / step + 1e-9)) + 1
    return start, step, count


def header(kit, corner, size, grid):
    library, temp, vdd = KITS[kit]["corners"][corner]
    root = pathlib.Path(os.environ["PDK_ROOT"])
    lines = []
    if kit == "sg13g2":
        lines.append(f".lib {root / 'ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib'} {library}")
        geometry = {key: f"{size[key]}u" for key in ("length", "wn", "wp", "wnc", "wpc")}
        # Wide devices are split into fingers of at most 5 um.
        for key in ("wn", "wp", "wnc", "wpc"):
            geometry["ng" + key[1:]] = max(1, math.ceil(size[key] / 5.0))
    else:
        lines.append(f'.lib "{root / "sky130A/libs.tech/combined/sky130.lib.spice"}" {library}')
        geometry = {key: size[key] for key in ("length", "wn", "wp", "wnc", "wpc")}
    lines.append(f".temp {temp}")
    values = {"vdd": vdd, "span": KITS[kit]["span"], **geometry}
    (vbn_start, vbn_step, vbn_count), (vbp_start, vbp_step, vbp_count) = grid
    values.update(vbn_start=vbn_start, vbn_step=vbn_step, vbn_count=vbn_count,
                  vbp_start=vbp_start, vbp_step=vbp_step, vbp_count=vbp_count)
    lines.append(".param " + " ".join(f"{key}={value}" for key, value in values.items()))
    return "\n".join(lines) + "\n"


def run_grid(kit, corner, size, grid):
    deck = (HERE / KITS[kit]["deck"]).read_text().splitlines(keepends=True)
    text = deck[0] + header(kit, corner, size, grid) + "".join(deck[1:])
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with tempfile.TemporaryDirectory(prefix="core_headroom_") as folder:
        folder = pathlib.Path(folder)
        if kit == "sg13g2":
            shutil.copy(pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
            env["PDK"] = "ihp-sg13g2"
        (folder / "run.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, env=env, timeout=3600)
    points = parse(result.stdout, kit, corner)
    if not points:
        sys.exit(f"{kit} {corner} {size['name']}: no points\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return points


def parse(stdout, kit, corner):
    _, _, vdd = KITS[kit]["corners"][corner]
    span = KITS[kit]["span"]
    points = []
    for line in stdout.splitlines():
        fields = line.split()
        if not fields or fields[0] != "point":
            continue
        values = [float(field) for field in fields[1:]]
        vbn, vbp, level, gain, current = values[:5]
        vds = dict(zip(DEVICES, values[5:9]))
        vdsat = dict(zip(DEVICES, values[9:13]))
        vov = dict(zip(DEVICES, values[13:17]))
        target = vdd / 2 + level * span
        # A failed operating point leaves the stack voltages off the target.
        settled = abs(vds["n1"] + vds["n2"] - target) < 0.01 and abs(vds["p1"] + vds["p2"] - (vdd - target)) < 0.01
        points.append({
            "vbn": round(vbn, 4), "vbp": round(vbp, 4), "level": int(level), "gain": gain,
            "current": current, "vds": vds, "vdsat": vdsat, "vov": vov, "settled": settled,
        })
    return points


def by_bias(points):
    table = {}
    for point in points:
        table.setdefault((point["vbn"], point["vbp"]), {})[point["level"]] = point
    return {bias: levels for bias, levels in table.items()
            if len(levels) == len(LEVELS) and all(point["settled"] for point in levels.values())}


def best_bias(table):
    # Only biases that keep the VCOM current within 10 % of the highest on the
    # grid are taken. Below that an input device is in triode and a cascode has
    # become the current source, which buys gain at the cost of almost all gm.
    full_current = max(levels[0]["current"] for levels in table.values())
    allowed = [bias for bias, levels in table.items() if levels[0]["current"] >= CURRENT_SHARE * full_current]
    return max(allowed, key=lambda bias: min(point["gain"] for point in table[bias].values()))


def study(kit, corner, size):
    _, _, vdd = KITS[kit]["corners"][corner]
    step = KITS[kit]["coarse_step"]
    coarse = (grid_axis(0.2, vdd, step), grid_axis(0.0, vdd - 0.2, step))
    points = run_grid(kit, corner, size, coarse)
    vbn, vbp = best_bias(by_bias(points))

    fine = 0.01
    refine = (grid_axis(max(0.0, vbn - 4 * fine), min(vdd, vbn + 4 * fine), fine),
              grid_axis(max(0.0, vbp - 4 * fine), min(vdd, vbp + 4 * fine), fine))
    points += run_grid(kit, corner, size, refine)
    table = by_bias(points)
    chosen = best_bias(table)
    own_best = {level: max(levels[level]["gain"] for levels in table.values()) for level in LEVELS}
    return {"kit": kit, "corner": corner, "size": size["name"], "bias": chosen,
            "levels": table[chosen], "own_best": own_best, "vdd": vdd}


def db(gain):
    return 20 * math.log10(gain)


def report(results):
    print("GAIN AT THE CHOSEN CASCODE BIAS")
    print(f"{'kit':7} {'size (N, P)':22} {'corner':6} {'VBN':>5} {'VBP':>5} {'I uA':>6} "
          + " ".join(f"{LEVEL_NAMES[level] + ' V/V':>9} {'dB':>5}" for level in LEVELS)
          + f" {'>=2000':>6}")
    for result in results:
        levels = result["levels"]
        vbn, vbp = result["bias"]
        gains = [levels[level]["gain"] for level in LEVELS]
        verdict = "yes" if min(gains) >= TARGET_GAIN else "no"
        print(f"{result['kit']:7} {result['size']:22} {result['corner']:6} {vbn:5.2f} {vbp:5.2f} "
              f"{1e6 * levels[0]['current']:6.1f} "
              + " ".join(f"{gain:9.0f} {db(gain):5.1f}" for gain in gains) + f" {verdict:>6}")

    print()
    print("BEST GAIN AT EACH LEVEL WITH ITS OWN CASCODE BIAS, ANY CURRENT")
    print(f"{'kit':7} {'size (N, P)':22} {'corner':6} " + " ".join(f"{LEVEL_NAMES[level] + ' V/V':>9}" for level in LEVELS))
    for result in results:
        print(f"{result['kit']:7} {result['size']:22} {result['corner']:6} "
              + " ".join(f"{result['own_best'][level]:9.0f}" for level in LEVELS))

    print()
    print("VDS - VDSAT IN mV AT THE CHOSEN BIAS (P1 input PMOS, P2 cascode PMOS, N2 cascode NMOS, N1 input NMOS)")
    print(f"{'kit':7} {'size (N, P)':22} {'corner':6} {'level':5} "
          + " ".join(f"{device.upper() + ' Vds':>7} {'margin':>6} {'Vov':>5}" for device in DEVICES))
    for result in results:
        for level in LEVELS:
            point = result["levels"][level]
            cells = []
            for device in DEVICES:
                vds = point["vds"][device]
                cells.append(f"{1e3 * vds:7.0f} {1e3 * (vds - point['vdsat'][device]):6.0f} "
                             f"{1e3 * point['vov'][device]:5.0f}")
            print(f"{result['kit']:7} {result['size']:22} {result['corner']:6} {LEVEL_NAMES[level]:5} " + " ".join(cells))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--kit", choices=sorted(KITS) + ["all"], default="all")
    parser.add_argument("--first-size-only", action="store_true")
    arguments = parser.parse_args()

    kits = sorted(KITS, reverse=True) if arguments.kit == "all" else [arguments.kit]
    jobs = []
    for kit in kits:
        sizes = SIZES[kit][:1] if arguments.first_size_only else SIZES[kit]
        for size in sizes:
            for corner in ("ss", "tt", "ff"):
                jobs.append((kit, corner, size))

    # Two ngspice processes at most, each one single-threaded.
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: study(*job), jobs))
    report(results)


if __name__ == "__main__":
    main()
