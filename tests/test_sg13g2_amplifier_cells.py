import importlib.util
import math
import os
import pathlib
import subprocess

import klayout.db as kdb
import pytest

from isecap.circuits import bias_mirror, cascode_inverter
from isecap.circuits.common import Device
from isecap.layout import bias_mirror as mirror_layout
from isecap.layout import cascode_inverter as core_layout
from tests import needs
from tests.layout_scan import labels, off_grid_points
from tests.spice import sg13g2_header

pytestmark = pytest.mark.kit("sg13g2")

ROOT = pathlib.Path(__file__).resolve().parent.parent
TEXTS = {"nmos", "pmos"}  # kept by the PCells


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("inverter_bench", "benches/inverter.py")
study = load("core_sg13g2", "studies/core_sg13g2/run.py")


# CORE
def test_core_is_the_boosted_stack():
    params = cascode_inverter.DEFAULTS["sg13g2"]
    assert params.topology == "boosted"
    entries = {name: (kind, drain, gate, source) for name, kind, drain, gate, source, _ in cascode_inverter.branches(params)}
    assert entries["pmos"][2:] == ("G", "VDD") and entries["nmos"][2:] == ("G", "VSS")
    assert entries["pcascode"][1] == entries["ncascode"][1] == "N"
    # Each cascode gate is driven by the amplifier whose follower senses the node under that cascode.
    for side, kind in (("n", "n"), ("p", "p")):
        _, _, cascode_gate, cascode_source = entries[f"{side}cascode"]
        _, amplifier_drain, amplifier_gate, _ = entries[f"amplifier_{side}"]
        follower_kind, follower_drain, follower_gate, follower_source = entries[f"follower_{side}"]
        assert amplifier_drain == cascode_gate and amplifier_gate == follower_source
        assert follower_gate == cascode_source and follower_kind != kind
        assert follower_drain == ("VSS" if side == "n" else "VDD")


def test_core_ports():
    text = cascode_inverter.netlist("sg13g2")
    assert bench.subcircuit(text, "cascode_inverter")[0] == list(cascode_inverter.PORTS["boosted"])
    assert bench.roles(text + bias_mirror.netlist("sg13g2")).topology == "boosted"


def test_study_sizes_are_the_cell_sizes():
    sizes = study.TOPOLOGIES["boosted"]["size"]
    core = cascode_inverter.DEFAULTS["sg13g2"]
    for name in cascode_inverter.device_names("boosted"):
        assert Device(*sizes[name]) == getattr(core, name), name
    mirror = bias_mirror.DEFAULTS["sg13g2"]
    assert Device(*sizes["reference"]) == mirror.reference and Device(*sizes["pdiode"]) == mirror.pdiode


@pytest.mark.parametrize(
    "change, message",
    [
        ({"limit": "header"}, "no current limit"),
        ({"header": Device(8, 1, 1)}, "no header"),
        ({"load_p": None}, "load_p device is missing"),
        ({"amplifier_n": Device(0.1, 12, 1)}, "minimum"),
    ],
)
def test_bad_boosted_parameters(change, message):
    params = cascode_inverter.DEFAULTS["sg13g2"]
    values = {name: getattr(params, name) for name in ("topology",) + cascode_inverter.device_names("boosted")}
    values.update(change)
    with pytest.raises(ValueError, match=message):
        cascode_inverter.netlist("sg13g2", values)


# MIRROR
def test_mirror_keeps_ibias_on_its_reference_alone():
    params = bias_mirror.DEFAULTS["sg13g2"]
    entries = {name: (kind, drain, gate, source) for name, kind, drain, gate, source, _ in bias_mirror.branches(params)}
    assert entries["reference"] == ("n", "IBIAS", "IBIAS", "VSS")
    assert [name for name, entry in entries.items() if "IBIAS" in (entry[1], entry[3])] == ["reference"]
    assert entries["pdiode"][1:3] == ("VBP", "VBP") and entries["ndiode"][1:3] == ("VBN", "VBN")
    text = bias_mirror.netlist("sg13g2")
    assert bench.subcircuit(text, "bias_mirror")[0] == list(bias_mirror.PORTS["boosted"])


def test_mirror_of_the_boosted_core_has_no_follower():
    with pytest.raises(ValueError, match="no follower"):
        bias_mirror.BiasMirrorParams(topology="boosted", reference=Device(2, 4), pdiode=Device(2, 4), follower=Device(8, 1))


# LAYOUT
@pytest.fixture(scope="module")
def core():
    needs.variable("PDK_ROOT")
    return core_layout.draw("sg13g2")


def trunk(painter, net):
    """The metal3 trunk that carries the label of net."""
    [text] = [text for text in kdb.Texts(painter.cell.shapes(painter.index("metal3.label"))).each() if text.string == net]
    region = kdb.Region(painter.cell.begin_shapes_rec(painter.index("metal3"))).merged()
    [found] = [polygon.bbox() for polygon in region.each() if polygon.inside(kdb.Point(text.x, text.y))]
    return found


def test_core_layout_pins_and_grid(core):
    assert labels(core) == set(cascode_inverter.PORTS["boosted"]) | TEXTS
    assert off_grid_points(core.layout) == []


def test_g_and_n_trunks_on_opposite_sides(core):
    gates = kdb.Region(core.cell.begin_shapes_rec(core.index("gatpoly"))).bbox()
    assert trunk(core, "G").left > gates.right
    assert trunk(core, "N").right < gates.left


def test_mirror_layout_pins_and_grid():
    needs.variable("PDK_ROOT")
    painter = mirror_layout.draw("sg13g2")
    assert labels(painter) == set(bias_mirror.PORTS["boosted"]) | TEXTS
    assert off_grid_points(painter.layout) == []


# AGAINST THE STUDY
# The bench on the schematic cells at tt against the study's figure at the same sizes and bias.
def test_bench_gain_against_the_study(tmp_path):
    needs.tool("ngspice")
    (tmp_path / "header.spice").write_text(sg13g2_header())
    (tmp_path / "cells.spice").write_text(cascode_inverter.netlist("sg13g2") + bias_mirror.netlist("sg13g2"))
    environment = dict(
        os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
        SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2", OMP_NUM_THREADS="1",
    )
    result = subprocess.run(
        [os.sys.executable, str(ROOT / "benches/inverter.py")], env=environment, capture_output=True, text=True,
        timeout=600,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert "c_gn_ff" not in values  # a schematic holds no capacitance to report
    reference = study.measure("boosted", study.TOPOLOGIES["boosted"]["size"], "tt")
    assert float(values["gain_min_db"]) == pytest.approx(20 * math.log10(reference["gain_min"]), abs=1.0)
    assert float(values["vm_v"]) == pytest.approx(reference["vm"], abs=0.002)
