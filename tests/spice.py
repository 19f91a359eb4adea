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


def sg13g2_header(process="tt", vdd=1.2, temp=27, span=0.2):
    """The MOS models of one process corner, as signoff loads them, and the kit's span."""
    models = pathlib.Path(needs.variable("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/models"
    return (
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}\n"
        f".temp {temp}\n.param vdd={vdd}\n.param span={span}\n"
    )


def run_deck(folder, deck, kit="sky130"):
    """Run ngspice on a deck in folder; SG13G2 decks get the kit's .spiceinit beside them."""
    folder = pathlib.Path(folder)
    path = folder / "run.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if kit == "sg13g2":
        init = pathlib.Path(needs.variable("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        (folder / ".spiceinit").write_text(init.read_text())
        environment["PDK"] = "ihp-sg13g2"
    result = subprocess.run(
        [needs.tool("ngspice"), "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=300,
        env=environment,
    )
    return result


def run_bench(folder, bench, cells, header, kit="sky130"):
    """Run a bench deck the way signoff composes it, and return its printed figures."""
    lines = (BENCHES / bench).read_text().splitlines(keepends=True)
    result = run_deck(folder, lines[0] + header + cells + "".join(lines[1:]), kit)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures
