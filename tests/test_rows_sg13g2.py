import klayout.db as kdb
import pytest

from isecap import kits
from isecap.circuits.common import Device
from isecap.layout import rows
from isecap.layout.draw import Painter
from tests import needs
from tests.layout_scan import labels, off_grid_points

pytestmark = pytest.mark.kit("sg13g2")

KIT = kits.get("sg13g2")
PORTS = ("G", "N", "VBN", "VBP", "VDD", "VSS")
TEXTS = {"nmos", "pmos"}  # kept by the PCells

# TRIAL STACK
# A cascoded inverter whose cascode gates are driven by gain-boosting amplifiers, each a
# follower, its bias device, an amplifier and a load. Name, kind, drain, gate, source, then
# width and length in um and fingers. The bodies sit on the rails.
STACK = (
    ("pmos", "p", "p_drain", "G", "VDD", 4, 1, 4),
    ("pcascode", "p", "N", "gp", "p_drain", 4, 1, 4),
    ("ncascode", "n", "N", "gn", "n_drain", 4, 1, 2),
    ("nmos", "n", "n_drain", "G", "VSS", 2, 2, 2),
    ("follower_n", "p", "VSS", "n_drain", "ns", 1, 1, 1),
    ("source_n", "p", "ns", "VBP", "VDD", 1, 2, 1),
    ("amplifier_n", "n", "gn", "ns", "VSS", 1, 2, 1),
    ("load_n", "p", "gn", "VBP", "VDD", 1, 2, 1),
    ("follower_p", "n", "VDD", "p_drain", "ps", 1, 1, 1),
    ("sink_p", "n", "ps", "VBN", "VSS", 1, 2, 1),
    ("amplifier_p", "p", "gp", "ps", "VDD", 2, 2, 1),
    ("load_p", "n", "gp", "VBN", "VSS", 1, 2, 1),
)


def branches():
    return [(name, kind, drain, gate, source, Device(*size)) for name, kind, drain, gate, source, *size in STACK]


def draw(name, right=()):
    needs.variable("PDK_ROOT")
    painter = Painter.new(KIT, name)
    stack = [
        rows.Row(device, kind, size.width_nm, size.length_nm, size.fingers, drain, gate, source)
        for device, kind, drain, gate, source, size in branches()
    ]
    rows.draw(painter, stack, PORTS, right=right)
    return painter


@pytest.fixture(scope="module")
def cells():
    return {"default": draw("trial"), "split": draw("trial_split", right=("G",))}


def region(painter, name):
    return kdb.Region(painter.cell.begin_shapes_rec(painter.index(name))).merged()


def trunk(painter, net):
    """The metal3 trunk that carries the label of net."""
    [text] = [text for text in kdb.Texts(painter.cell.shapes(painter.index("metal3.label"))).each() if text.string == net]
    found = [polygon.bbox() for polygon in region(painter, "metal3").each() if polygon.inside(kdb.Point(text.x, text.y))]
    assert len(found) == 1, f"the label {net} sits on {len(found)} metal3 shapes"
    return found[0]


# DRAWING

@pytest.mark.parametrize("name", ["default", "split"])
def test_ports_labelled_on_their_trunks(cells, name):
    painter = cells[name]
    assert labels(painter) == set(PORTS) | TEXTS
    for net in PORTS:
        trunk(painter, net)


@pytest.mark.parametrize("name", ["default", "split"])
def test_drawing_on_grid(cells, name):
    assert off_grid_points(cells[name].layout) == []


def test_every_trunk_left_by_default(cells):
    painter = cells["default"]
    gates = region(painter, "gatpoly").bbox()
    for net in PORTS:
        assert trunk(painter, net).right < gates.left, net


def test_g_and_n_trunks_on_opposite_sides(cells):
    painter = cells["split"]
    gates = region(painter, "gatpoly").bbox()
    assert trunk(painter, "G").left > gates.right
    assert trunk(painter, "N").right < gates.left


def test_a_right_trunk_needs_its_net():
    painter = Painter.new(KIT, "probe")
    with pytest.raises(ValueError, match="OUT"):
        rows.draw(painter, [rows.Row("device", "n", 2000, 1000, 1, "D", "G", "VSS")], ("D", "G", "VSS"), right=("OUT",))
