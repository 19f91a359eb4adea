import klayout.db as kdb
import pytest

from isecap import kits
from isecap.circuits import transmission_gate as circuit
from isecap.layout import transmission_gate
from isecap.layout.devices import sg13g2 as device
from tests import needs
from tests.layout_scan import labels, off_grid_points
from tests.spice import FIGURE, run_bench, run_deck, sg13g2_header

pytestmark = pytest.mark.kit("sg13g2")

PORTS = {"A", "B", "CK", "CKB", "NBODY", "PBODY", "VSS"}


@pytest.fixture(scope="module")
def cell():
    return transmission_gate.draw("sg13g2")


@pytest.fixture(scope="module")
def schematic():
    needs.package("ihp_hdl21")
    return circuit.netlist("sg13g2")


def region(painter, name):
    return kdb.Region(painter.cell.begin_shapes_rec(painter.index(name))).merged()


# SCHEMATIC

def devices(text):
    """Each instance of the netlist as (nets, model, sizes)."""
    found = {}
    for block in text.split("\n\n"):
        if block.startswith("x"):
            name, *words = block.replace("\n+", " ").split()
            sizes = [word for word in words if "=" in word]
            terms = [word for word in words if "=" not in word]
            found[name] = (terms[:-1], terms[-1], sizes[:2])
    return found


def test_switches_and_half_size_dummies(schematic):
    found = devices(schematic)
    assert len(found) == 8
    assert found["xn0"] == (["B", "CK", "A", "NBODY"], "sg13_lv_nmos", ["w='2u'", "l='0.13u'"])
    assert found["xp1"] == (["B", "CKB", "A", "PBODY"], "sg13_lv_pmos", ["w='3u'", "l='0.13u'"])
    assert found["xdn0"] == (["B", "CKB", "B", "NBODY"], "sg13_lv_nmos", ["w='1u'", "l='0.13u'"])
    assert found["xdp1"] == (["B", "CK", "B", "PBODY"], "sg13_lv_pmos", ["w='1.5u'", "l='0.13u'"])


def test_unknown_kit_is_refused():
    with pytest.raises(kits.UnknownKit, match="nokit"):
        circuit.module("nokit")
    with pytest.raises(kits.UnknownKit, match="nokit"):
        transmission_gate.draw("nokit")


@pytest.mark.parametrize(
    "params, words",
    [
        ({"wn": 2.005}, "cannot be halved on the 5 nm grid"),
        ({"wn": 0.25}, "dummy of wn = 0.25 um would be 0.125 um wide, below the 0.15 um minimum"),
        ({"l": 0.12}, "below the 0.13 um minimum of sg13g2"),
    ],
)
def test_bad_sizes_fail_with_a_message(params, words):
    with pytest.raises(ValueError, match=words):
        circuit.module("sg13g2", {"wn": 2, "wp": 3, "l": 0.13, "fingers": 2, **params})


def test_a_switch_too_narrow_for_its_straps_is_refused():
    with pytest.raises(ValueError, match="no room for the A and B straps"):
        transmission_gate.draw("sg13g2", {"wn": 0.8, "wp": 3, "l": 0.13, "fingers": 2})


# LAYOUT

def test_layout_on_grid_with_its_pins(cell):
    assert off_grid_points(cell.layout) == []
    # The PCells keep their device names as texts, and the kit's LVS reads the isolbox by its own.
    assert labels(cell) == PORTS | {"nmos", "pmos", "isolbox"}


def test_nmos_sits_over_the_isolbox(cell):
    activ, gates = region(cell, "activ"), region(cell, "gatpoly")
    nmos = activ.interacting(gates) - region(cell, "nwell")
    assert nmos.count() == 2
    assert (nmos - region(cell, "nbulay")).is_empty()


def test_the_isolbox_is_written_for_the_kit_deck(cell):
    [line] = cell.deck_devices
    words = line.split()
    assert words[1:5] == ["NBODY", "NBULAY0", "VSS", "isolbox"]

    # The nBuLay of the PCell stops 0.4 um inside the outer edge of its n-well.
    outer = region(cell, "nbulay").bbox().enlarged(400, 400)
    width, height = outer.width() / 1000, outer.height() / 1000
    sizes = dict(word.split("=") for word in words[5:])
    assert float(sizes["a"].rstrip("p")) == pytest.approx(width * height, abs=1e-9)
    assert float(sizes["p"].rstrip("u")) == pytest.approx(2 * (width + height), abs=1e-9)


# SWITCH BENCH AGAINST AN OPERATING POINT
# The bench forces 1 uA from A to B and reads the drop. The operating point below puts
# 1 mV across the gate instead and reads the current, at the same level of B.

def on_resistance(tmp_path, cells, offset):
    deck = (
        "* on-resistance from one operating point\n"
        + sg13g2_header("ss", vdd=1.08, temp=0)
        + cells
        + f"""
vsupply vdd 0 dc {{vdd}}
vcom mid 0 dc {{vdd/2}}
vnbody nbody mid dc {{-span}}
vpbody pbody mid dc {{span}}
vb b mid dc {offset}
va a b dc 1m
xon a b vdd 0 nbody pbody 0 transmission_gate
.control
op
let ohms = 1e-3 / abs(i(va))
print ohms
.endc
.end
"""
    )
    result = run_deck(tmp_path, deck, "sg13g2")
    assert result.returncode == 0, result.stdout + result.stderr
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == "ohms":
            return float(match.group(2))
    pytest.fail("the operating point printed no resistance")


def test_switch_bench_against_an_operating_point(tmp_path, schematic):
    (tmp_path / "bench").mkdir()
    result, figures = run_bench(tmp_path / "bench", "switch.sp", schematic, sg13g2_header("ss", 1.08, 0), "sg13g2")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["levels"] == 41

    (tmp_path / "mid").mkdir()
    (tmp_path / "peak").mkdir()
    middle = on_resistance(tmp_path / "mid", schematic, 0) / 1000
    peak = on_resistance(tmp_path / "peak", schematic, figures["ron_max_offset_mv"] / 1000) / 1000
    assert figures["ron_mid_kohm"] == pytest.approx(middle, rel=0.03)
    assert figures["ron_max_kohm"] == pytest.approx(peak, rel=0.03)


# VARIANTS AGAINST THE KIT'S LVS
# signoff builds only the default gate, so the variants of the floorplan meet the kit's deck here.

@pytest.mark.parametrize(
    "params",
    [
        {"fingers": 2, "dummies": "A", "body": "wells"},
        {"fingers": 3, "dummies": "B", "body": "rails"},
        {"fingers": 1, "dummies": None, "body": "wells"},
    ],
    ids=["dummies_on_a", "rails", "bare"],
)
def test_variants_match_the_kit_deck(tmp_path, params):
    from isecap import kit_lvs

    needs.variable("PYTHON_EXE")
    params = {"wn": 2, "wp": 3, "l": 0.13, **params}
    painter = transmission_gate.draw("sg13g2", params)
    painter.write(tmp_path / "transmission_gate.gds")
    (tmp_path / "transmission_gate.spice").write_text(circuit.netlist("sg13g2", params))
    (tmp_path / "transmission_gate.deck.spice").write_text("".join(f"{line}\n" for line in painter.deck_devices))
    kit = kits.get("sg13g2")
    assert kit_lvs.run(kit, tmp_path / "transmission_gate.gds", tmp_path / "transmission_gate.spice", tmp_path / "run")
