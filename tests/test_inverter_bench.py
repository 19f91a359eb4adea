import importlib.util
import math
import os
import pathlib
import re
import subprocess
import tomllib

import pytest

from tests import needs
from tests.spice import sky130_header

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("inverter_bench", ROOT / "benches" / "inverter.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

LEVELS = 61
OLD_LEVELS = (0, 30, 60)  # VCOM - span, VCOM, VCOM + span, all that the first bench sampled


def row(name):
    rows = []
    for path in (ROOT / "signoff/primitives_sky130.limits.toml", ROOT / "signoff/primitives_sky130.toml"):
        rows += tomllib.loads(path.read_text())["spec"]
    return next(item for item in rows if item["name"] == name)


def output(gains=None, unity=None, margins=None, currents=None, working=3, limits=2, drop=None, garble=None):
    """Echoed lines as the deck prints them, with every figure given per level."""
    gains = gains or [10000.0] * LEVELS
    unity = unity or [20e6] * LEVELS
    margins = margins or [[0.1] * working for _ in range(LEVELS)]
    currents = currents or [18e-6] * LEVELS
    lines = []
    for index in range(LEVELS):
        level = -0.3 + index * 0.01
        point = [level, 0.65, 0.9 + level, currents[index]] + margins[index] + [-0.5] * limits
        lines.append("point " + " ".join(f"{value:.9g}" for value in point))
        lines.append(f"small_signal {level:.9g} {gains[index]:.9g} {unity[index]:.9g}")
    lines += [
        "trip 0.65 0.03 1.8e-05 2e-05",
        "natural 5e-05",
        "limits 0.05 -0.8",
        "bias 0.8 0.33 0.99 1.8",
    ]
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    if garble is not None:
        lines[garble] = lines[garble].replace("0.65", "0.6.5")
    return "\n".join(lines)


def figures(text, working=3, limits=2):
    return bench.figures(text, working, limits, 0.3, 1.8, bench.BIASES["limited"])


def dipped(index, low):
    gains = [20000.0] * LEVELS
    gains[index] = low
    return gains


# LOWEST GAIN OVER THE SPAN
@pytest.mark.parametrize("index", [0, LEVELS - 1, 43])
def test_dip_anywhere_on_the_grid_is_the_lowest_gain(index):
    values = figures(output(gains=dipped(index, 3000.0)))
    assert values["gain_min_db"] == pytest.approx(20 * math.log10(3000.0))
    assert values["gain_min_offset_mv"] == pytest.approx(-300 + 10 * index)


def test_dip_between_the_old_three_levels_is_seen():
    index = 43  # VCOM + 130 mV
    assert index not in OLD_LEVELS
    values = figures(output(gains=dipped(index, 1500.0)))
    old = min(dipped(index, 1500.0)[level] for level in OLD_LEVELS)
    assert 20 * math.log10(old) > row("inverter_gain")["min"]
    assert values["gain_min_db"] < row("inverter_gain")["min"]


@pytest.mark.parametrize("gain, fails", [(1990.0, True), (2000.0, False)])
def test_just_past_66_db_fails(gain, fails):
    values = figures(output(gains=dipped(10, gain)))
    assert (values["gain_min_db"] < row("inverter_gain")["min"]) == fails


@pytest.mark.parametrize("gain, fails", [(4515.0, True), (4525.0, False)])
def test_just_past_the_own_target_fails(gain, fails):
    values = figures(output(gains=dipped(50, gain)))
    assert (values["gain_min_db"] < row("inverter_gain_target")["min"]) == fails


def test_gain_at_both_ends():
    gains = [20000.0] * LEVELS
    gains[0], gains[-1] = 5000.0, 7000.0
    values = figures(output(gains=gains))
    assert values["gain_low_db"] == pytest.approx(20 * math.log10(5000.0))
    assert values["gain_high_db"] == pytest.approx(20 * math.log10(7000.0))


# LEAST AND GREATEST, EITHER WAY
@pytest.mark.parametrize("first, second", [(9e6, 12e6), (12e6, 9e6)])
def test_weakest_gm_either_way(first, second):
    unity = [20e6] * LEVELS
    unity[5], unity[55] = first, second
    values = figures(output(unity=unity))
    assert values["gm_min_us"] == pytest.approx(2 * math.pi * min(first, second) * 1.6e-12 * 1e6)
    assert values["gm_min_offset_mv"] == pytest.approx(-250 if first < second else 250)


def test_gm_just_past_its_limit_fails():
    unity = [20e6] * LEVELS
    unity[30] = 79.9e-6 / (2 * math.pi * 1.6e-12)
    values = figures(output(unity=unity))
    assert values["gm_min_us"] < row("inverter_gm")["min"]


@pytest.mark.parametrize("first, second", [(0.02, -0.001), (-0.001, 0.02)])
def test_least_saturation_margin_either_way(first, second):
    margins = [[0.1, 0.1, 0.1] for _ in range(LEVELS)]
    margins[3][1], margins[57][2] = first, second
    values = figures(output(margins=margins))
    assert values["sat_margin_mv"] == pytest.approx(1000 * min(first, second))
    assert values["sat_margin_offset_mv"] == pytest.approx(-270 if first < second else 270)
    assert values["sat_margin_mv"] < row("inverter_saturation")["min"]


def test_header_and_footer_are_not_held_to_saturation():
    values = figures(output())
    assert values["sat_margin_mv"] == pytest.approx(100)
    assert values["header_margin_mv"] == pytest.approx(50)


@pytest.mark.parametrize("first, second", [(30e-6, 40.1e-6), (40.1e-6, 30e-6)])
def test_largest_current_either_way(first, second):
    currents = [18e-6] * LEVELS
    currents[0], currents[-1] = first, second
    values = figures(output(currents=currents))
    assert values["core_max_ua"] == pytest.approx(40.1)
    assert values["core_max_ua"] > row("inverter_current")["max"]


# TRIP POINT AGAINST VCOM
@pytest.mark.parametrize("vm, inside", [(0.9 + 0.1005, False), (0.9 + 0.0995, True), (0.9 - 0.0995, True), (0.9 - 0.1005, False)])
def test_trip_point_just_either_side_of_the_window(vm, inside):
    values = figures(output().replace("trip 0.65 ", f"trip {vm!r} "))
    assert values["vm_offset_mv"] == pytest.approx(1000 * (vm - 0.9))
    assert (abs(values["vm_offset_mv"]) <= 100) == inside


def test_limited_core_needs_its_natural_current():
    with pytest.raises(bench.BenchError):
        figures(output(drop="natural"))


def test_boosted_core_prints_no_limit_figures():
    text = "\n".join(line for line in output(limits=0).splitlines() if not line.startswith(("natural", "limits", "bias")))
    values = bench.figures(text + "\nbias 0.45 0.38", 3, 0, 0.3, 1.8, bench.BIASES["boosted"])
    assert "header_margin_mv" not in values and "natural_ua" not in values
    assert values["vbn_v"] == pytest.approx(0.45) and values["vbp_v"] == pytest.approx(0.38)


# MISSING OR GARBLED OUTPUT
@pytest.mark.parametrize("tag", ["point", "small_signal", "trip", "natural", "limits", "bias"])
def test_missing_lines_fail(tag):
    with pytest.raises(bench.BenchError):
        figures(output(drop=tag))


def test_garbled_number_fails():
    with pytest.raises(bench.BenchError):
        figures(output(garble=0))


def test_wrong_number_of_margins_fails():
    with pytest.raises(bench.BenchError):
        figures(output(), working=4)


def test_servo_off_target_fails():
    text = output().replace("point -0.3 0.65 0.6 ", "point -0.3 0.65 0.61 ")
    with pytest.raises(bench.BenchError):
        figures(text)


def test_empty_output_fails():
    with pytest.raises(bench.BenchError):
        figures("")


# DEVICE ROLES FROM THE NETLIST
def cells():
    from isecap.circuits import bias_mirror, cascode_inverter

    return cascode_inverter.netlist("sky130") + bias_mirror.netlist("sky130")


def test_roles_of_the_generated_core():
    from isecap.circuits import cascode_inverter

    core = bench.roles(cells())
    assert core.topology == "limited" and core.span == 0.3
    for name in cascode_inverter.device_names("limited"):
        assert len(core.found[name]) == getattr(cascode_inverter.DEFAULTS["sky130"], name).fingers


EXTRACTED = """\
.subckt cascode_inverter G N VBH VBP VBN VBF VDD VSS
X0 a VBH VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=8 l=1
X1 b G a VDD sky130_fd_pr__pfet_01v8 w=8 l=1
X2 N VBP b VDD sky130_fd_pr__pfet_01v8 w=8 l=1
X3 N VBN c VSS sky130_fd_pr__nfet_01v8 w=8 l=1
X4 c G d VSS sky130_fd_pr__nfet_01v8 w=4 l=1
X5 d VBF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1
C0 N VSS 1f
.ends
"""


def test_roles_of_an_extracted_core():
    core = bench.roles(EXTRACTED)
    assert core.found["nmos"] == [("x4", "sky130_fd_pr__nfet_01v8")]
    assert core.found["header"] == [("x0", "sky130_fd_pr__pfet_01v8")]


@pytest.mark.parametrize(
    "change",
    [
        ("X5 d VBF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1\n", ""),  # no footer
        ("X3 N VBN", "X3 N VBQ"),  # gate on no known net
        ("X2 N VBP b VDD sky130_fd_pr__pfet_01v8", "X2 N VBP b VDD sky130_fd_pr__nfet_01v8"),  # wrong kind
        ("C0 N VSS 1f", "M0 N G VSS VSS nmos"),  # a line of an unknown kind
        (".ends\n", ""),  # unterminated
        ("G N VBH VBP VBN VBF VDD VSS", "G N VBH VBP VBN VBF VDD"),  # ports
        (".ends\n", ".ends\n" + EXTRACTED),  # defined twice
    ],
)
def test_bad_netlists_fail(change):
    with pytest.raises(bench.BenchError):
        bench.roles(EXTRACTED.replace(*change))


# CAPACITANCE FROM G TO N
@pytest.mark.parametrize("nets", ["G N", "N G"])
def test_g_to_n_sums_every_capacitor_either_way_round(nets):
    text = EXTRACTED.replace("C0 N VSS 1f", f"C0 N VSS 1f\nC1 {nets} 0.03f\nC2 G N 2.5e-17\nC3 G VSS 5f")
    assert bench.coupling(bench.roles(text), "G", "N") == pytest.approx(0.055e-15)


@pytest.mark.parametrize("value, farads", [("4.75e-18", 4.75e-18), ("0.02f", 2e-17), ("0.02fF", 2e-17), ("1p", 1e-12)])
def test_capacitor_values(value, farads):
    assert bench.capacitor(f"C9 G N {value}")[2] == pytest.approx(farads)


@pytest.mark.parametrize("line", ["C9 G N", "C9 G N 0.0.2f", "C9 G N 2x"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(bench.BenchError):
        bench.roles(EXTRACTED.replace("C0 N VSS 1f", line))


def test_schematic_core_gives_no_coupling():
    assert bench.coupling(bench.roles(EXTRACTED.replace("C0 N VSS 1f\n", "")), "G", "N") is None


def test_extracted_core_without_g_to_n_capacitor_reads_zero():
    assert bench.coupling(bench.roles(EXTRACTED), "G", "N") == 0


BOOSTED = """\
.subckt cascode_inverter G N VBN VBP VDD VSS
X0 N a b VDD sg13_lv_pmos w=8u l=1u
X1 b G VDD VDD sg13_lv_pmos w=3u l=1u
X2 VSS c d VDD sg13_lv_pmos w=8u l=1u
X3 d VBP VDD VDD sg13_lv_pmos w=1u l=8u
X4 e VBP VDD VDD sg13_lv_pmos w=1u l=3u
X5 a f VDD VDD sg13_lv_pmos w=3u l=4u
X6 N e c VSS sg13_lv_nmos w=8u l=2u
X7 c G VSS VSS sg13_lv_nmos w=1u l=1u
X8 e d VSS VSS sg13_lv_nmos w=1u l=12u
X9 VDD b f VSS sg13_lv_nmos w=4u l=1u
X10 f VBN VSS VSS sg13_lv_nmos w=1u l=8u
X11 a VBN VSS VSS sg13_lv_nmos w=1u l=8u
Cw0 G N 4.75e-18
.ends
"""


def test_roles_of_an_extracted_boosted_core():
    core = bench.roles(BOOSTED)
    assert core.topology == "boosted" and core.span == 0.2
    assert core.found["pmos"] == [("x1", "sg13_lv_pmos")] and core.found["nmos"] == [("x7", "sg13_lv_nmos")]
    assert core.found["pcascode"] == [("x0", "sg13_lv_pmos")] and core.found["ncascode"] == [("x6", "sg13_lv_nmos")]
    assert len(core.found["auxiliary"]) == 8 and core.limits == []
    assert bench.probe("xdut", "x7", "sg13_lv_nmos", "vdsat") == "@n.xdut.x7.nsg13_lv_nmos[vdss]"


@pytest.mark.parametrize(
    "change",
    [
        ("X6 N e c VSS", "X6 M e c VSS"),  # no NMOS cascode on N
        ("X0 N a b VDD sg13_lv_pmos", "X0 N a b VDD sky130_fd_pr__pfet_01v8"),  # two kits
        ("G N VBN VBP VDD VSS", "G N VBN VBP VDD"),  # ports
    ],
)
def test_bad_boosted_netlists_fail(change):
    with pytest.raises(bench.BenchError):
        bench.roles(BOOSTED.replace(*change))


# AGAINST A SECOND SIMULATION
@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    needs.tool("ngspice")
    folder = tmp_path_factory.mktemp("inverter")
    (folder / "header.spice").write_text(sky130_header())
    (folder / "cells.spice").write_text(cells())
    environment = dict(
        os.environ, SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
        SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8", OMP_NUM_THREADS="1",
    )
    result = subprocess.run(
        [os.sys.executable, str(ROOT / "benches/inverter.py")], env=environment, capture_output=True, text=True,
        timeout=600,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return folder, values


def point(folder, index):
    lines = [line for line in (folder / "inverter_sweep.out").read_text().splitlines() if line.startswith("point ")]
    return [float(word) for word in lines[index].split()[1:]]


def core_on_mirror(folder):
    """The schematic core on its mirror at tt, fed as the bench feeds them, without load or servo."""
    return (
        f".include {folder / 'header.spice'}\n"
        f".include {folder / 'cells.spice'}\n"
        "vsupply vdd 0 dc 1.8\n"
        "ibias vdd ibias dc 5u\n"
        "xmirror ibias vbh vbp vbn vbf vdd 0 bias_mirror\n"
        "xdut g n vbh vbp vbn vbf vdd 0 cascode_inverter\n"
    )


def run_deck(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(
        [needs.tool("ngspice"), "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=300,
        env=dict(os.environ, OMP_NUM_THREADS="1"),
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_gain_against_a_dc_sweep_of_the_input(schematic_run):
    folder, values = schematic_run
    gate = point(folder, 0)[1]  # G that puts N near VCOM - span, printed to six digits
    step = 0.5e-6
    reach = 100e-6
    deck = f"""dc sweep of the input
{core_on_mirror(folder)}vinput g 0 dc {gate}
.options reltol=1e-7 vntol=1e-9 gmin=1e-15
.control
set numdgt=12
dc vinput {gate - reach} {gate + reach} {step}
print v(n)
.endc
.end
"""
    text = run_deck(folder, "sweep", deck)
    output = [float(match) for match in re.findall(r"^\d+\s+\S+\s+(\S+)\s*$", text, re.M)]
    assert len(output) == round(2 * reach / step) + 1
    # Central difference where the output crosses VCOM - span
    index = next(index for index in range(1, len(output) - 1) if output[index] <= 0.6 < output[index - 1])
    slope = (output[index - 1] - output[index + 1]) / (2 * step)
    assert values["gain_low_db"] == pytest.approx(20 * math.log10(slope), abs=0.5)


def test_gm_against_the_working_input_device(schematic_run):
    folder, values = schematic_run
    from isecap.circuits import cascode_inverter

    fingers = cascode_inverter.DEFAULTS["sky130"].nmos.fingers
    level = values["gm_min_offset_mv"] / 1000
    probes = "\n".join(
        f"let gm{index} = @m.xdut.xnmos{index}.msky130_fd_pr__nfet_01v8[gm]" for index in range(fingers)
    )
    total = " + ".join(f"gm{index}" for index in range(fingers))
    deck = f"""operating point of the input nmos
{core_on_mirror(folder)}vtarget target 0 dc {0.9 + level}
bservo g 0 v={{0.9 + 0.4*tanh(1e4*(v(n) - v(target))/0.4)}}
.nodeset v(g)=0.9 v(n)=0.9
.options reltol=1e-6
.control
op
{probes}
let gm = {total}
echo "gm $&gm"
.endc
.end
"""
    text = run_deck(folder, "gm", deck)
    gm = float(re.search(r"^gm (\S+)", text, re.M).group(1))
    # The PMOS input sits on the saturated header, so the NMOS carries nearly all of Gm; the
    # parasitic load at N adds a few percent to the 1.6 pF that the bench divides by.
    assert values["gm_min_us"] == pytest.approx(1e6 * gm, rel=0.15)
