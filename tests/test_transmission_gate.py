import re
from decimal import Decimal

import pytest

from isecap.circuits.transmission_gate import TransmissionGateParams
from tests import needs

PORTS = ["A", "B", "CK", "CKB", "VDD", "VSS"]
WELL_PORTS = ["A", "B", "CK", "CKB", "NBODY", "PBODY", "VSS"]
SIZE = {"wn": 2.0, "wp": 4.0, "fingers": 3}


def subckt(text):
    """Ports and devices of the first .SUBCKT, continuation lines joined."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    header = next(line for line in lines if line.upper().startswith(".SUBCKT"))
    devices = []
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("x"):
            values = dict(re.findall(r"(\w+)='?([^'\s]+)'?", line))
            drain, gate, source, body, model = words[1:6]
            devices.append(
                {"d": drain, "g": gate, "s": source, "b": body, "model": model, "w": Decimal(values["w"])}
            )
    return header.split()[2:], devices


def netlist(**values):
    needs.package("sky130_hdl21")
    from isecap.circuits.transmission_gate import netlist

    return netlist("sky130", values)


def width(devices, kind, dummy):
    return sum(device["w"] for device in devices if kind in device["model"] and (device["d"] == device["s"]) == dummy)


def test_port_order():
    ports, _ = subckt(netlist(**SIZE))
    assert ports == PORTS


def test_port_order_with_wells():
    ports, _ = subckt(netlist(**SIZE, body="wells"))
    assert ports == WELL_PORTS


@pytest.mark.parametrize("body, nbody, pbody", [("rails", "VSS", "VDD"), ("wells", "NBODY", "PBODY")])
def test_every_device_has_the_body_of_its_well(body, nbody, pbody):
    _, devices = subckt(netlist(**SIZE, body=body))
    assert len(devices) == 4 * SIZE["fingers"]
    assert {device["b"] for device in devices if "nfet" in device["model"]} == {nbody}
    assert {device["b"] for device in devices if "pfet" in device["model"]} == {pbody}


@pytest.mark.parametrize("node", ["A", "B"])
def test_dummies_are_half_size_on_their_node(node):
    _, devices = subckt(netlist(**SIZE, dummies=node))
    dummies = [device for device in devices if device["d"] == device["s"]]
    assert dummies and all(device["d"] == node for device in dummies)
    assert {device["g"] for device in dummies if "nfet" in device["model"]} == {"CKB"}
    assert {device["g"] for device in dummies if "pfet" in device["model"]} == {"CK"}
    for kind in ("nfet", "pfet"):
        assert width(devices, kind, dummy=True) * 2 == width(devices, kind, dummy=False)


def test_no_dummies():
    _, devices = subckt(netlist(**SIZE, dummies=None))
    assert len(devices) == 2 * SIZE["fingers"]
    assert all(device["d"] == "B" and device["s"] == "A" for device in devices)


@pytest.mark.parametrize(
    "change",
    [
        {"wn": None},
        {"wn": "wide"},
        {"wp": -1.0},
        {"fingers": 0},
        {"fingers": 1.5},
        {"dummies": "C"},
        {"l": 0.1502},
        {"wn": 0.845},
        {"body": "substrate"},
        {"body": None},
    ],
)
def test_bad_parameter(change):
    with pytest.raises(ValueError):
        TransmissionGateParams(**{**SIZE, **change})


def test_missing_and_unknown_parameters():
    with pytest.raises(ValueError, match="wp is missing"):
        TransmissionGateParams(wn=1.0, fingers=1)
    with pytest.raises(ValueError, match="unknown"):
        TransmissionGateParams.from_mapping({**SIZE, "width": 1.0})


def test_default_layout_pins():
    needs.package("klayout")
    from isecap.layout.transmission_gate import draw
    from tests.layout_scan import labels

    assert labels(draw("sky130")) == set(WELL_PORTS)


def test_layout_pins_on_the_rails():
    needs.package("klayout")
    from isecap.layout.transmission_gate import draw
    from tests.layout_scan import labels

    assert labels(draw("sky130", {**SIZE, "body": "rails"})) == set(PORTS)


def diffusions(painter, implant):
    import klayout.db as kdb

    def region(name):
        return kdb.Region(painter.cell.begin_shapes_rec(painter.index(name))).merged()

    return region("diff") & region(implant), region("nwell"), region("dnwell")


def test_nmos_sits_in_the_isolated_p_well():
    needs.package("klayout")
    from isecap.layout.transmission_gate import draw

    nmos, nwell, dnwell = diffusions(draw("sky130", {**SIZE, "body": "wells"}), "nsdm")
    assert not nmos.is_empty()
    assert (nmos - dnwell).is_empty()
    assert (nmos & nwell).is_empty()
    hole = dnwell - nwell
    assert hole.count() == 1
    assert (nmos - hole).is_empty()


def test_rails_draw_no_deep_well():
    needs.package("klayout")
    from isecap.layout.transmission_gate import draw

    nmos, _, dnwell = diffusions(draw("sky130", {**SIZE, "body": "rails"}), "nsdm")
    assert not nmos.is_empty() and dnwell.is_empty()
