import pathlib
import shutil

import pytest

from isecap import kit_lvs, kits
from isecap.kit_lvs import LvsError, deck_netlist, verdict
from tests import needs

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = kits.get("sg13g2")

HDL21 = """* Anonymous `circuit.Package`

.SUBCKT pair
+ A B VSS 
* No parameters

xc0
+ A B 
+ cap_cmim
+ w='9.075u' l='9.075u' m='1' 

xn0
+ A B A VSS 
+ sg13_lv_nmos
+ w='4u' l='0.13u' ng='1' m='1' 

xc1
+ VSS VSS 
+ cap_cmim
+ w='9.075u' l='9.075u' m='1' 

.ENDS
"""


# NETLIST FOR THE DECK

def test_devices_become_element_lines():
    assert deck_netlist(KIT, HDL21).splitlines() == [
        ".subckt pair A B VSS",
        "Cc0 A B cap_cmim w=9.075u l=9.075u",
        "Mn0 A B A VSS sg13_lv_nmos w=4u l=0.13u",
        ".ends",
    ]


@pytest.mark.parametrize(
    "change, words",
    [
        (("cap_cmim\n+ w='9.075u' l='9.075u' m='1' \n\nxn0", "cap_cmim\n+ w='9.075u' l='9.075u' m='2' \n\nxn0"), "m=2"),
        (("ng='1'", "ng='2'"), "ng=2"),
        (("sg13_lv_nmos", "nokit_nmos"), "nokit_nmos"),
        (("xc0", "rc0"), "'rc0' is not read"),
        (("\n.ENDS\n", "\n"), "no .ends"),
        (("\n+ A B \n+ cap_cmim", "\n+ cap_cmim"), "has no model"),
    ],
)
def test_garbled_netlists_fail(change, words):
    with pytest.raises(LvsError, match=words):
        deck_netlist(KIT, HDL21.replace(*change))


def test_extra_devices_go_inside_the_subcircuit():
    lines = deck_netlist(KIT, HDL21, ["D0 A NBULAY0 VSS isolbox a=96.76p p=39.4u"]).splitlines()
    assert lines[-2:] == ["D0 A NBULAY0 VSS isolbox a=96.76p p=39.4u", ".ends"]


def test_a_schematic_without_devices_is_refused():
    # The deck extracts nothing from a cell without devices, such as guard_ring, and would
    # report a mismatch that says nothing about its nets.
    ring = ".SUBCKT guard_ring\n+ VSS VDD \n* No parameters\n\n.ENDS\n"
    with pytest.raises(LvsError, match="no device"):
        deck_netlist(KIT, ring)
    shorted = HDL21.replace("xn0\n+ A B A VSS", "xn0\n+ A A A A").replace("xc0\n+ A B ", "xc0\n+ A A ")
    with pytest.raises(LvsError, match="no device"):
        deck_netlist(KIT, shorted)


def test_kit_without_a_deck_is_refused():
    with pytest.raises(LvsError, match="no KLayout LVS deck"):
        deck_netlist(kits.get("sky130"), HDL21)


# VERDICT

@pytest.mark.parametrize(
    "text, matched",
    [("INFO : Congratulations! Netlists match.\n", True), ("ERROR : Netlists don't match\n", False)],
)
def test_verdict_is_read_from_the_text(text, matched):
    assert verdict(text) is matched


@pytest.mark.parametrize("text", ["", "Run Time (s) 2.4\n", "Congratulations! Netlists match.\nNetlists don't match\n"])
def test_no_single_verdict_fails(text):
    with pytest.raises(LvsError):
        verdict(text)


# THE KIT'S DECK ON THE BUILT CELLS

def built(tmp_path, cell):
    needs.variable("PYTHON_EXE")
    needs.variable("PDK_ROOT")
    source = ROOT / "build/sg13g2"
    for suffix in (".gds", ".spice", ".deck.spice"):
        if not (source / f"{cell}{suffix}").is_file():
            pytest.fail(f"build/sg13g2/{cell}{suffix} is missing; run make first", pytrace=False)
        shutil.copy(source / f"{cell}{suffix}", tmp_path / f"{cell}{suffix}")
    return tmp_path / f"{cell}.gds", tmp_path / f"{cell}.spice"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.kit("sg13g2")
@pytest.mark.parametrize("cell", ["cap_array", "transmission_gate"])
def test_deck_matches_the_built_cell(tmp_path, cell):
    layout, schematic = built(tmp_path, cell)
    assert kit_lvs.run(KIT, layout, schematic, tmp_path / "run")


@pytest.mark.kit("sg13g2")
def test_deck_sees_a_unit_of_another_size(tmp_path):
    layout, schematic = built(tmp_path, "cap_array")
    edit(schematic, "w='9.075u' l='9.075u'", "w='9.075u' l='9.5u'")
    assert not kit_lvs.run(KIT, layout, schematic, tmp_path / "run")


@pytest.mark.kit("sg13g2")
def test_deck_sees_a_dummy_on_the_wrong_clock(tmp_path):
    layout, schematic = built(tmp_path, "transmission_gate")
    edit(schematic, "xdn0\n+ B CKB B NBODY", "xdn0\n+ B CK B NBODY")
    assert not kit_lvs.run(KIT, layout, schematic, tmp_path / "run")


@pytest.mark.kit("sg13g2")
def test_deck_needs_the_isolbox_the_layout_drew(tmp_path):
    layout, schematic = built(tmp_path, "transmission_gate")
    deck = schematic.with_name("transmission_gate.deck.spice")
    deck.write_text("* no device\n")
    assert not kit_lvs.run(KIT, layout, schematic, tmp_path / "run")
    deck.unlink()
    with pytest.raises(LvsError, match="deck.spice is missing"):
        kit_lvs.run(KIT, layout, schematic, tmp_path / "run")


@pytest.mark.kit("sg13g2")
def test_missing_layout_fails(tmp_path):
    _, schematic = built(tmp_path, "cap_array")
    with pytest.raises(LvsError, match="missing"):
        kit_lvs.run(KIT, tmp_path / "nothing.gds", schematic, tmp_path / "run")


def test_without_a_python_for_the_deck_it_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    with pytest.raises(LvsError, match="PYTHON_EXE"):
        kit_lvs.run(KIT, tmp_path / "cell.gds", tmp_path / "cell.spice", tmp_path / "run")


def test_command_exits_2_when_it_cannot_run(tmp_path, capsys):
    status = kit_lvs.main(["--kit", "sg13g2", "--out", str(tmp_path / "runs"), str(tmp_path / "missing.gds")])
    assert status == 2
    assert "cannot run" in capsys.readouterr().err
