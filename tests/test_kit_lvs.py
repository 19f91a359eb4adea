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


# THE KIT'S DECK ON THE BUILT ARRAY

@pytest.fixture
def built(tmp_path):
    needs.variable("PYTHON_EXE")
    needs.variable("PDK_ROOT")
    source = ROOT / "build/sg13g2"
    if not (source / "cap_array.gds").is_file():
        pytest.fail("build/sg13g2/cap_array.gds is missing; run make first", pytrace=False)
    for name in ("cap_array.gds", "cap_array.spice"):
        shutil.copy(source / name, tmp_path / name)
    return tmp_path


@pytest.mark.kit("sg13g2")
def test_deck_matches_the_array(built):
    assert kit_lvs.run(KIT, built / "cap_array.gds", built / "cap_array.spice", built / "run")


@pytest.mark.kit("sg13g2")
def test_deck_sees_a_unit_of_another_size(built):
    schematic = built / "cap_array.spice"
    text = schematic.read_text()
    schematic.write_text(text.replace("w='9.075u' l='9.075u'", "w='9.075u' l='9.5u'", 1))
    assert not kit_lvs.run(KIT, built / "cap_array.gds", schematic, built / "run")


@pytest.mark.kit("sg13g2")
def test_missing_layout_fails(built):
    with pytest.raises(LvsError, match="missing"):
        kit_lvs.run(KIT, built / "nothing.gds", built / "cap_array.spice", built / "run")
