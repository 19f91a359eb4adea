import pathlib
import re
import subprocess

import pytest

from isecap import kits
from tests import needs
from tests.spice import capacitor_header, run_bench, sky130_header

ROOT = pathlib.Path(__file__).resolve().parent.parent
SIDE = 7.755
KIT = kits.get("sky130")
UNIT_FF = KIT.mim_ff_per_um2 * (SIDE + KIT.mim_grow_um) ** 2  # tt, as the kit's model grows the plate
X = ("C1_TOP", "C2_TOP", "C3_BOT")  # the summing node in P2


@pytest.fixture(scope="module")
def schematic():
    needs.package("sky130_hdl21")
    from isecap.circuits.cap_array import netlist

    return netlist("sky130")


@pytest.fixture(scope="module")
def extracted():
    signoff = needs.tool("signoff")
    result = subprocess.run(
        [signoff, "extract", "signoff/primitives_sky130.toml", "cap_array"],
        cwd=ROOT, capture_output=True, text=True, timeout=600,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return (ROOT / "build/extracted/cap_array.spice").read_text()


def scaled(text, group_sizes):
    """Give the units of each group (in netlist order C1, C2, C3) their own plate side."""
    sides = iter([size for size, count in group_sizes for _ in range(count)])
    return re.sub(r"w='7\.755' l='7\.755'", lambda _: "w='{0}' l='{0}'".format(next(sides, SIDE)), text)


def side_for(ratio):
    return (SIDE + KIT.mim_grow_um) * ratio ** 0.5 - KIT.mim_grow_um


def coupled(text, couplings):
    """Add capacitors, in fF, between ports inside the cap_array subcircuit."""
    lines = "".join(
        f"ccoupling{index} {first} {second} {value}f\n" for index, ((first, second), value) in enumerate(couplings.items())
    )
    head, tail = text.rsplit(".ENDS", 1)
    return head + lines + ".ENDS" + tail


def hand_figures(text):
    """C1, C2, the loop pair and the G couplings from unit count, plate size and the listed couplings."""
    plates = {}
    couplings = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends"):
            continue
        if words[0].startswith("X") and words[3] == KIT.mim:
            size = dict(word.split("=") for word in words[4:])
            area = (float(size["w"]) + KIT.mim_grow_um) * (float(size["l"]) + KIT.mim_grow_um)
            plates[words[1], words[2]] = plates.get((words[1], words[2]), 0.0) + KIT.mim_ff_per_um2 * area
        elif words[0].startswith("Cw"):
            couplings[frozenset(words[1:3])] = float(words[3]) * 1e15
        elif words[0] in ("Rfloat0", "Rsubstrate"):
            continue
        else:
            raise ValueError(f"unread line in the extracted netlist: {line}")

    def between(first, second):
        return couplings.get(frozenset((first, second)), 0.0)

    def total(nets):
        inside = set(nets)
        plate = sum(value for pins, value in plates.items() if len(inside & set(pins)) == 1)
        return plate + sum(value for pins, value in couplings.items() if len(inside & pins) == 1)

    figures = {}
    for group in ("C1", "C2"):
        top, bottom = f"{group}_TOP", f"{group}_BOT"
        figures[f"{group.lower()}_ff"] = plates[top, bottom] + between(top, bottom)
        figures[f"{group.lower()}_loop_ff"] = plates[top, bottom] + sum(between(bottom, net) for net in X)
    figures["loop_error_pct"] = 100 * (figures["c1_loop_ff"] / figures["c2_loop_ff"] - 1)
    figures["g_a_ff"] = between("C3_TOP", "C1_BOT")
    figures["g_y_ff"] = between("C3_TOP", "C2_BOT")
    figures["g_coupling_ff"] = max(figures["g_a_ff"], figures["g_y_ff"])
    figures["a_y_ff"] = between("C1_BOT", "C2_BOT")
    figures["y_total_ff"] = total(["C2_BOT"])
    figures["x_total_ff"] = total(X)
    figures["x_g_ff"] = plates["C3_TOP", "C3_BOT"] + sum(between("C3_TOP", net) for net in X)
    gain = figures["x_total_ff"] / figures["x_g_ff"]
    ratio = (figures["c1_loop_ff"] + gain * figures["g_a_ff"]) / (figures["c2_loop_ff"] + gain * figures["g_y_ff"])
    figures["step_error_pct"] = 100 * (figures["a_y_ff"] / figures["y_total_ff"] + ratio - 1)
    return figures


def bench(folder, cells, header=None):
    result, figures = run_bench(folder, "ratio.sp", cells, header or capacitor_header())
    assert result.returncode == 0, result.stdout + result.stderr
    return figures


# PLATE TO PLATE


def test_against_the_plate_area(tmp_path, schematic):
    figures = bench(tmp_path, schematic)
    assert figures["c1_ff"] == pytest.approx(8 * UNIT_FF, rel=0.01)
    assert figures["c2_ff"] == pytest.approx(8 * UNIT_FF, rel=0.01)
    assert figures["c3_ff"] == pytest.approx(24 * UNIT_FF, rel=0.01)
    assert figures["error_pct"] < 0.01
    assert figures["loop_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["g_coupling_ff"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize(
    "c2, c3, expected",
    [(1.006, 1.002, 0.6), (1.002, 1.006, 0.6), (1.004, 1.0, 0.4)],
)
def test_worst_group_either_way(tmp_path, schematic, c2, c3, expected):
    text = scaled(schematic, [(SIDE, 8), (side_for(c2), 8), (side_for(c3), 24)])
    figures = bench(tmp_path, text)
    assert figures["error_pct"] == pytest.approx(expected, abs=0.01)
    assert (figures["error_pct"] > 0.5) == (expected > 0.5)


# SUMMING NODE


@pytest.mark.parametrize(
    "bottom, member, sign",
    [
        ("C1_BOT", "C2_TOP", 1),
        ("C1_BOT", "C3_BOT", 1),
        ("C1_BOT", "C1_TOP", 1),
        ("C2_BOT", "C1_TOP", -1),
        ("C2_BOT", "C3_BOT", -1),
        ("C2_BOT", "C2_TOP", -1),
    ],
)
def test_loop_counts_every_member_of_x_on_its_own_side(tmp_path, schematic, bottom, member, sign):
    couplings = {
        (bottom, member): 10.0,
        # none of these reach X in P2
        ("C1_BOT", "C2_BOT"): 20.0,
        ("C3_TOP", "C2_TOP"): 30.0,
        ("C1_BOT", "VSS"): 40.0,
        ("C2_BOT", "C3_TOP"): 1.0,
    }
    text = coupled(schematic, couplings)
    figures = bench(tmp_path, text)
    plates = 8 * UNIT_FF
    expected = 100 * ((plates + 10.0) / plates - 1) if sign > 0 else 100 * (plates / (plates + 10.0) - 1)
    assert figures["loop_error_pct"] == pytest.approx(expected, rel=1e-3)
    assert figures["loop_error_pct"] * sign > 0


@pytest.mark.parametrize(
    "couplings, expected, outside",
    [
        ({("C1_BOT", "C3_BOT"): 5.10}, 0.51, True),
        ({("C2_BOT", "C3_BOT"): 5.13}, -0.51, True),
        ({("C1_BOT", "C3_BOT"): 4.90}, 0.49, False),
        ({("C2_BOT", "C1_TOP"): 4.90}, -0.488, False),
    ],
)
def test_loop_just_past_either_limit(tmp_path, schematic, couplings, expected, outside):
    figures = bench(tmp_path, coupled(schematic, couplings))
    assert figures["loop_error_pct"] == pytest.approx(expected, abs=0.002)
    assert (abs(figures["loop_error_pct"]) > 0.5) == outside


# G COUPLING


@pytest.mark.parametrize(
    "to_a, to_y, expected",
    [(3.1, 1.0, 3.1), (1.0, 3.1, 3.1), (2.9, 0.5, 2.9), (0.5, 2.9, 2.9)],
)
def test_g_coupling_takes_the_larger_either_way(tmp_path, schematic, to_a, to_y, expected):
    couplings = {
        ("C3_TOP", "C1_BOT"): to_a,
        ("C3_TOP", "C2_BOT"): to_y,
        # G to X, to B and to VSS are not G coupling
        ("C3_TOP", "C3_BOT"): 50.0,
        ("C3_TOP", "C1_TOP"): 20.0,
        ("C3_TOP", "VSS"): 10.0,
    }
    figures = bench(tmp_path, coupled(schematic, couplings))
    assert figures["g_a_ff"] == pytest.approx(to_a, rel=1e-3)
    assert figures["g_y_ff"] == pytest.approx(to_y, rel=1e-3)
    assert figures["g_coupling_ff"] == pytest.approx(expected, rel=1e-3)
    assert (figures["g_coupling_ff"] > 3.0) == (expected > 3.0)


# STEP OF THE INTEGRATOR


def test_a_to_y_enters_the_step_and_not_the_loop(tmp_path, schematic):
    figures = bench(tmp_path, coupled(schematic, {("C1_BOT", "C2_BOT"): 50.0}))
    plates = 8 * UNIT_FF
    assert figures["a_y_ff"] == pytest.approx(50.0, rel=1e-3)
    assert figures["y_total_ff"] == pytest.approx(plates + 50.0, rel=1e-3)
    assert figures["loop_error_pct"] == pytest.approx(0, abs=1e-6)
    # the ideal-switch transient of studies/array_in_the_loop stepped 4.763 % high on this case at tt
    assert figures["step_error_pct"] == pytest.approx(100 * 50.0 / (plates + 50.0), rel=1e-3)
    assert figures["step_error_pct"] == pytest.approx(4.763, abs=0.002)


@pytest.mark.parametrize(
    "couplings, sign",
    [({("C3_TOP", "C2_BOT"): 10.0}, -1), ({("C3_TOP", "C1_BOT"): 10.0}, 1)],
)
def test_g_coupling_reaches_the_step_through_c3(tmp_path, schematic, couplings, sign):
    figures = bench(tmp_path, coupled(schematic, couplings))
    plates = 8 * UNIT_FF
    gain = (5 * plates) / (3 * plates)  # C1 + C2 + C3 over C3, no wiring
    expected = 100 * ((plates + gain * 10.0) / plates - 1) if sign > 0 else 100 * (plates / (plates + gain * 10.0) - 1)
    assert figures["x_total_ff"] == pytest.approx(5 * plates, rel=1e-3)
    assert figures["x_g_ff"] == pytest.approx(3 * plates, rel=1e-3)
    assert figures["step_error_pct"] == pytest.approx(expected, rel=1e-3)
    assert figures["loop_error_pct"] == pytest.approx(0, abs=1e-6)


# THE DRAWN ARRAY


def test_extracted_array_against_a_hand_calculation(tmp_path, extracted):
    hand = hand_figures(extracted)
    figures = bench(tmp_path, extracted, sky130_header())
    for name in ("c1_ff", "c2_ff", "c1_loop_ff", "c2_loop_ff"):
        assert figures[name] == pytest.approx(hand[name], rel=1e-4), name
    assert figures["loop_error_pct"] == pytest.approx(hand["loop_error_pct"], abs=1e-3)
    for name in ("g_a_ff", "g_y_ff", "g_coupling_ff", "a_y_ff"):
        assert figures[name] == pytest.approx(hand[name], abs=1e-3), name
    for name in ("y_total_ff", "x_total_ff", "x_g_ff"):
        assert figures[name] == pytest.approx(hand[name], rel=1e-4), name
    assert figures["step_error_pct"] == pytest.approx(hand["step_error_pct"], abs=1e-3)


def test_hand_calculation_refuses_an_unread_line(extracted):
    with pytest.raises(ValueError, match="unread line"):
        hand_figures(extracted.replace(".ends", "L1 C1_TOP C1_BOT 1n\n.ends"))


# BROKEN INPUT


@pytest.mark.parametrize(
    "cells",
    [
        "",
        ".SUBCKT cap_array C1_TOP C1_BOT C2_TOP C2_BOT C3_TOP C3_BOT\n.ENDS\n",
        ".SUBCKT cap_array C1_TOP C1_BOT C2_TOP C2_BOT C3_TOP C3_BOT VSS\ncbroken C1_TOP\n.ENDS\n",
    ],
    ids=["missing", "a port short", "garbled device"],
)
def test_broken_array_voids_the_run(tmp_path, cells):
    result, figures = run_bench(tmp_path, "ratio.sp", cells, capacitor_header())
    for name in ("error_pct", "loop_error_pct", "g_coupling_ff", "step_error_pct"):
        assert name not in figures
