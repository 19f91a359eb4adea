import os
import pathlib
import re
import subprocess

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")
BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"


def sky130_header(corner="tt", vdd=1.8, temp=27):
    library = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    return f'.lib "{library}" {corner}\n.temp {temp}\n.param vdd={vdd}\n'


def run_bench(folder, bench, cells, header):
    """Run a bench deck the way signoff composes it, and return its printed figures."""
    lines = (BENCHES / bench).read_text().splitlines(keepends=True)
    deck = lines[0] + header + cells + "".join(lines[1:])
    path = pathlib.Path(folder) / "run.sp"
    path.write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=300,
        env=dict(os.environ, OMP_NUM_THREADS="1"),
    )
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures
