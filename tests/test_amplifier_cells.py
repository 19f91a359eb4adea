import pytest

from isecap import kits
from isecap.circuits import bias_mirror, cascode_inverter
from isecap.circuits.common import Device
from isecap.layout import bias_mirror as mirror_layout
from isecap.layout import cascode_inverter as core_layout
from isecap.layout import rows
from isecap.layout.draw import Painter
from tests.layout_scan import labels, off_grid_points


def subckt_ports(text, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.upper().startswith(f".SUBCKT {name.upper()}"))
    ports = []
    for line in lines[start + 1 :]:
        if not line.startswith("+"):
            break
        ports += line[1:].split()
    return ports


# CASCODE INVERTER
def test_core_ports_and_stack():
    text = cascode_inverter.netlist("sky130")
    assert subckt_ports(text, "cascode_inverter") == list(cascode_inverter.PORTS["limited"])
    entries = list(cascode_inverter.devices(cascode_inverter.DEFAULTS["sky130"]))
    chain = {}
    for name, kind, drain, gate, source, body, width, length in entries:
        chain[name.rstrip("0123456789")] = (drain, gate, source)
        assert body == ("VDD" if kind == "p" else "VSS")
    # Each device's drain is the next one's source, from VDD down to VSS.
    assert chain["header"][2] == "VDD" and chain["footer"][2] == "VSS"
    assert chain["header"][0] == chain["pmos"][2] and chain["pmos"][0] == chain["pcascode"][2]
    assert chain["pcascode"][0] == chain["ncascode"][0] == "N"
    assert chain["ncascode"][2] == chain["nmos"][0] and chain["nmos"][2] == chain["footer"][0]
    assert chain["pmos"][1] == chain["nmos"][1] == "G"


def test_core_draws_one_finger_per_device_entry():
    params = cascode_inverter.DEFAULTS["sky130"]
    entries = list(cascode_inverter.devices(params))
    assert len(entries) == sum(getattr(params, name).fingers for name in cascode_inverter.device_names("limited"))


@pytest.mark.parametrize(
    "change, message",
    [
        ({"limit": "both"}, "limit"),
        ({"nmos": None}, "nmos device is missing"),
        ({"nmos": {"width": 4.003, "length": 1, "fingers": 1}}, "grid"),
        ({"nmos": {"width": 4, "length": 1, "fingers": 0}}, "fingers"),
        ({"nmos": {"width": 4, "length": 1, "depth": 2}}, "unknown"),
        ({"header": "wide"}, "Device"),
        ({"topology": "folded"}, "topology"),
        ({"limit": None}, "limit"),
        ({"follower_n": Device(8, 1, 1)}, "no follower_n"),
    ],
)
def test_bad_core_parameters(change, message):
    values = {name: getattr(cascode_inverter.DEFAULTS["sky130"], name) for name in ("topology", "limit") + cascode_inverter.device_names("limited")}
    values.update(change)
    with pytest.raises(ValueError, match=message):
        cascode_inverter.CascodeInverterParams(**values)


def test_finger_below_the_kit_minimum_is_refused():
    values = {name: getattr(cascode_inverter.DEFAULTS["sky130"], name) for name in ("topology", "limit") + cascode_inverter.device_names("limited")}
    values["ncascode"] = Device(0.4, 1, 2)
    with pytest.raises(ValueError, match="minimum"):
        cascode_inverter.netlist("sky130", values)


def test_unknown_kit_is_refused():
    with pytest.raises(kits.UnknownKit):
        cascode_inverter.netlist("nokit")


@pytest.fixture(scope="module")
def core():
    return core_layout.draw("sky130")


def test_core_layout_pins_and_grid(core):
    assert labels(core) == set(cascode_inverter.PORTS["limited"])
    assert off_grid_points(core.layout) == []


def test_core_layout_draws_every_finger(core):
    poly = core.cell.shapes(core.index("poly"))
    params = cascode_inverter.DEFAULTS["sky130"]
    fingers = sum(getattr(params, name).fingers for name in cascode_inverter.device_names("limited"))
    # One poly finger per device finger, and one gate bar per row
    assert poly.size() == fingers + len(cascode_inverter.device_names("limited"))


# BIAS MIRROR
def test_mirror_ports_and_ties():
    text = bias_mirror.netlist("sky130")
    assert subckt_ports(text, "bias_mirror") == list(bias_mirror.PORTS["limited"])
    branches = {name: (kind, drain, gate, source) for name, kind, drain, gate, source, _ in bias_mirror.branches(bias_mirror.DEFAULTS["sky130"])}
    assert branches["reference"][1:3] == ("IBIAS", "IBIAS")
    assert branches["pdiode"][1:3] == ("VBH", "VBH")
    assert branches["tie"] == ("p", "VBF", "VSS", "VDD")  # the footer is driven fully on


def test_mirror_for_a_limiting_footer():
    params = bias_mirror.BiasMirrorParams(
        limit="footer",
        reference=Device(2, 1, 1),
        pdiode=Device(8, 1, 6),
        ndiode=Device(1, 4, 1),
        follower=Device(8, 1, 2),
        tie=Device(1, 1, 1),
        fdiode=Device(2, 1, 1),
    )
    branches = {name: (kind, drain, gate, source) for name, kind, drain, gate, source, _ in bias_mirror.branches(params)}
    assert branches["fdiode"][1:3] == ("VBF", "VBF")
    assert branches["tie"] == ("n", "VBH", "VDD", "VSS")  # the header is driven fully on
    assert labels(mirror_layout.draw("sky130", params)) == set(bias_mirror.PORTS["limited"])


def test_footer_mirror_needs_its_diode():
    with pytest.raises(ValueError, match="fdiode"):
        bias_mirror.BiasMirrorParams(
            limit="footer", reference=Device(2, 1), pdiode=Device(8, 1), ndiode=Device(1, 4),
            follower=Device(8, 1), tie=Device(1, 1),
        )


def test_mirror_layout_pins_and_grid():
    painter = mirror_layout.draw("sky130")
    assert labels(painter) == set(bias_mirror.PORTS["limited"])
    assert off_grid_points(painter.layout) == []


# ROWS
def test_row_too_narrow_for_its_straps():
    painter = Painter.new(kits.get("sky130"), "probe")
    row = rows.Row("narrow", "n", 600, 1000, 1, "D", "G", "VSS")
    with pytest.raises(ValueError, match="too narrow"):
        rows.draw(painter, [row], ("D", "G", "VSS"))


def test_port_that_nothing_reaches():
    painter = Painter.new(kits.get("sky130"), "probe")
    row = rows.Row("device", "n", 2000, 1000, 1, "D", "G", "VSS")
    with pytest.raises(ValueError, match="OUT"):
        rows.draw(painter, [row], ("D", "G", "VSS", "OUT"))
