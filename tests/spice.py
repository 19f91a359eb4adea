import os
import pathlib
import re
import subprocess

from tests import needs

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")
BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"


def sky130_header(vdd=1.8, temp=27, span=0.3):
    """The whole library at tt, and the kit's span as build/sky130/kit.sp gives it. Its ss and ff
    sections keep the passives nominal, unlike signoff's corners."""
    library = pathlib.Path(needs.variable("PDK_ROOT")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    return f'.lib "{library}" tt\n.temp {temp}\n.param vdd={vdd}\n.param span={span}\n'


def bare_header(vdd=1.8, temp=27, span=0.3):
    """No models, for benches run on a stand-in cell of ideal elements."""
    return f".temp {temp}\n.param vdd={vdd}\n.param span={span}\n"


def capacitor_header(vdd=1.8, temp=27):
    """Only what the MiM model needs at tt, which loads in a fraction of the time of the whole library."""
    combined = pathlib.Path(needs.variable("PDK_ROOT")) / "sky130A/libs.tech/combined/continuous"
    switches = "".join(f".param {name}=0\n" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH"))
    factors = "".join(f".param {name}=1\n" for name in ("corner_factor", "process_mc_factor", "mismatch_factor"))
    files = [
        "parameters_fet_tt.spice",
        "parameters_res_nom.spice",
        "parameters_cap_nom.spice",
        "models_global.spice",
        "models_capacitors.spice",
    ]
    includes = "".join(f'.include "{combined / name}"\n' for name in files)
    return switches + factors + includes + f".temp {temp}\n.param vdd={vdd}\n"


def run_bench(folder, bench, cells, header):
    """Run a bench deck the way signoff composes it, and return its printed figures."""
    lines = (BENCHES / bench).read_text().splitlines(keepends=True)
    deck = lines[0] + header + cells + "".join(lines[1:])
    path = pathlib.Path(folder) / "run.sp"
    path.write_text(deck)
    result = subprocess.run(
        [needs.tool("ngspice"), "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=300,
        env=dict(os.environ, OMP_NUM_THREADS="1"),
    )
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures
