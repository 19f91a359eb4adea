#!/usr/bin/env python3
import os
import pathlib
import re
import subprocess
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from isecap import kits  # noqa: E402
from isecap.circuits.transmission_gate import netlist  # noqa: E402

KIT = kits.get("sg13g2")
FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)

# CORNERS
# name: process, temperature, VDD
CORNERS = {"ss": ("ss", 0, KIT.vdd_min), "ff": ("ff", 85, KIT.vdd_max)}

# SIZES
# wn and wp of each finger, l, in um; dummies on B or none
SIZES = [
    (4, 6, 0.13, "B"),
    (3, 4.5, 0.13, "B"),
    (2, 3, 0.13, "B"),
    (1, 1.5, 0.13, "B"),
    (2, 3, 0.2, "B"),
    (2, 3, 0.3, "B"),
    (2, 3, 0.5, "B"),
    (4, 6, 0.5, "B"),
    (2, 3, 0.13, None),
]


def run(cells, corner, folder):
    process, temperature, vdd = CORNERS[corner]
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    bench = (ROOT / "benches/switch.sp").read_text().splitlines(keepends=True)
    header = (
        f".lib {models / 'models/cornerMOSlv.lib'} mos_{process}\n"
        f".temp {temperature}\n.param vdd={vdd}\n.param span={KIT.span}\n"
    )
    (folder / ".spiceinit").write_text((models / ".spiceinit").read_text())
    (folder / "run.sp").write_text(bench[0] + header + cells + "".join(bench[1:]))
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
        env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"),
    )
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    if result.returncode or "levels" not in figures:
        sys.exit(f"ngspice failed at {corner}:\n{result.stdout}{result.stderr}")
    return figures


def main():
    rows = ["| wn, wp (um) | L (um) | dummies | Ron max at ss (kohm, at) | leak max at ff (pA, at) |", "|---|---:|---|---|---|"]
    for wn, wp, length, dummies in SIZES:
        cells = netlist("sg13g2", {"wn": wn, "wp": wp, "l": length, "fingers": 2, "dummies": dummies, "body": "wells"})
        with tempfile.TemporaryDirectory() as scratch:
            folder = pathlib.Path(scratch)
            slow = run(cells, "ss", folder)
            fast = run(cells, "ff", folder)
        rows.append(
            f"| {wn}, {wp} | {length} | {dummies or 'none'} "
            f"| {slow['ron_max_kohm']:.2f}, {slow['ron_max_offset_mv']:+.0f} mV "
            f"| {fast['leak_max_pa']:.1f}, {fast['leak_max_offset_mv']:+.0f} mV |"
        )
    text = "\n".join(rows) + "\n"
    (HERE / "results.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
