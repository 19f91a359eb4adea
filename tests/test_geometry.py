import math
import pathlib
import subprocess

import klayout.db as kdb
import pytest

from isecap import geometry
from isecap.build import build
from tests.cases import mutants

CELLS = ["cap_array", "guard_ring", "transmission_gate", "cascode_inverter", "bias_mirror"]


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sky130")
    build("sky130", folder, CELLS)
    return {cell: folder / f"{cell}.gds" for cell in CELLS}


def run(path, cell):
    return geometry.check(path, "sky130", cell)


# BUILT CELLS
@pytest.mark.parametrize("cell", CELLS)
def test_built_cells_have_no_miss(cells, cell):
    assert run(cells[cell], cell).misses == []


def test_cap_array_holds_its_ring_of_30_dummies_and_centred_groups(cells):
    report = run(cells["cap_array"], "cap_array")

    # 5 x 8 core in a 7 x 10 array: 2 * 10 + 2 * 5 places on the ring
    assert report.value("mim.units") == 70
    assert report.value("mim.core") == "5 x 8"
    assert report.value("mim.dummies") == "30 of 30"
    assert report.value("mim.dummy_places").count("(") == 30
    assert report.value("centroid.C1") == "8 units, offset (0, 0) dbu, 0 um"
    assert report.value("centroid.C3") == "24 units, offset (0, 0) dbu, 0 um"


def test_transmission_gate_rings_and_dummies(cells):
    report = run(cells["transmission_gate"], "transmission_gate")
    assert report.value("rings") == 3
    assert report.value("gates.NMOS") == "4, 0 outside a closed p+ ring"
    assert report.value("gates.PMOS") == "4, 0 outside a closed n+ ring"

    # Two fingers of half width on each side, source and drain on B, the gate on the other clock
    assert report.value("mos.dummies") == 4
    dummies = [value for name, value in report.figures if name.startswith("mos.dummy.")]
    assert sum("NMOS" in value and "gate on CKB" in value for value in dummies) == 2
    assert sum("PMOS" in value and "gate on CK" in value for value in dummies) == 2
    assert all("source and drain on B" in value for value in dummies)


def test_guard_ring_box_and_contacts_against_hand_count(cells):
    report = run(cells["guard_ring"], "guard_ring")

    # The p+ ring is 0.29 um wide around the 10 x 10 um box, so its tap spans -0.29 to 10.29 um.
    # The bottom row runs from 120 nm past each end, -170 to 10170 nm, and holds
    # (10340 + 170) // (170 + 170) = 30 contacts. Centred, the first starts at -15 nm and so
    # reaches past the corner into the side. The left row runs between the end rows, 190 nm
    # clear of them, from 190 to 9810 nm: (9620 + 170) // 340 = 28 contacts.
    assert report.value("ring.1") == (
        "p+ on VSS, (-0.29, -0.29; 10.29, 10.29) um, closed, "
        "contacts bottom 30, top 30, left 28, right 28, around 0 gates"
    )
    assert report.value("ring.2").startswith("n+ on VDD, (-0.985, -0.985; 10.985, 10.985) um, closed")


# CAPACITOR CASES
def test_one_dummy_missing_at_ring_place(cells, tmp_path):
    path = mutants.delete_units(cells["cap_array"], tmp_path / "cap_array.gds", [(1, 0)])
    report = run(path, "cap_array")
    assert report.value("mim.dummies") == "29 of 30"
    assert report.misses == ["29 of 30 dummies; missing at (1, 0)"]


def test_all_dummies_deleted(cells, tmp_path):
    path = mutants.delete_units(cells["cap_array"], tmp_path / "cap_array.gds", sorted(geometry.ring_places(5, 8)))
    report = run(path, "cap_array")
    assert report.value("mim.core") == "5 x 8"
    assert report.value("mim.dummies") == "0 of 30"
    assert report.misses[0].startswith("0 of 30 dummies; missing at (0, 0), (0, 1)")


def test_unit_with_a_floating_top_plate(cells, tmp_path):
    # (1, 2) holds C1. Without its via4 the unit drops out of C1, whose centroid moves by
    # one unit's share.
    path = mutants.float_top_plate(cells["cap_array"], tmp_path / "cap_array.gds", (1, 2))
    report = run(path, "cap_array")
    assert report.value("centroid.C1").startswith("7 units")
    assert report.misses[0].endswith("has its plates on no pin and C1_BOT")


# Hand counts of the exchange cases. The unit pitch is 9540 nm across and 9600 nm up.
# - C2 leaves (3, 6) for (5, 4), two rows up and two columns left, as one of 8 units:
#   (-2 * 9540 / 8, 2 * 9600 / 8) = (-2385, 2400) nm, 3383.5 nm off. C3 makes the opposite
#   move as one of 24 units: (2 * 9540 / 24, -2 * 9600 / 24) = (795, -800) nm, 1127.8 nm off.
# - C1 at (1, 2) and C3 at (1, 1) trade places one column apart, the smallest move in the
#   array: C1 moves -9540 / 8 = -1192.5 nm and C3 +9540 / 24 = 397.5 nm.
EXCHANGES = {
    "C2_and_C3_across": (
        (3, 6),
        (5, 4),
        {
            "C1": "8 units, offset (0, 0) dbu, 0 um",
            "C2": "8 units, offset (-2385, 2400) dbu, 3.384 um",
            "C3": "24 units, offset (795, -800) dbu, 1.128 um",
        },
        "C2 3.384 um",
    ),
    "C1_and_C3_neighbours": (
        (1, 2),
        (1, 1),
        {
            "C1": "8 units, offset (-2385/2, 0) dbu, 1.193 um",
            "C2": "8 units, offset (0, 0) dbu, 0 um",
            "C3": "24 units, offset (795/2, 0) dbu, 0.398 um",
        },
        "C1 1.193 um",
    ),
}


def test_hand_count_of_the_largest_offset():
    assert math.isclose(math.hypot(2385, 2400), 3383.5, abs_tol=0.1)
    assert math.isclose(math.hypot(795, 800), 1127.8, abs_tol=0.1)


@pytest.mark.parametrize("first, second, centroids, largest", EXCHANGES.values(), ids=EXCHANGES.keys())
def test_exchanged_connections_keep_counts_and_move_centroids(cells, tmp_path, first, second, centroids, largest):
    path = mutants.exchange_connections(cells["cap_array"], tmp_path / "cap_array.gds", first, second)
    report = run(path, "cap_array")
    assert report.value("mim.pitch_um") == "9.54 x 9.6"
    assert report.value("mim.dummies") == "30 of 30"
    assert {name: report.value(f"centroid.{name}") for name in centroids} == centroids
    assert report.value("centroid.worst") == largest
    moved = sorted(name for name, value in centroids.items() if not value.endswith(" 0 um"))
    assert report.misses == [
        f"the {name} centroid sits {report.value(f'centroid.{name}').split(', ')[-1]} off the array centre" for name in moved
    ]


@pytest.mark.parametrize(
    "offsets", [{"C1": 1.193, "C3": 0.398}, {"C3": 0.398, "C1": 1.193}], ids=["larger_first", "larger_last"]
)
def test_worst_centroid_is_the_larger_offset_in_either_order(offsets):
    assert geometry.worst(offsets) == ("C1", 1.193)


def test_worst_of_no_group_fails():
    with pytest.raises(geometry.GeometryError, match="no group"):
        geometry.worst({})


# RING CASES
def test_ring_opened_by_one_grid_step(cells, tmp_path):
    path = mutants.open_ring(cells["guard_ring"], tmp_path / "guard_ring.gds", "guard_ring", "n")
    report = run(path, "guard_ring")
    assert len(report.misses) == 1
    assert report.misses[0].startswith("the n+ tap at (-0.985, -0.985; 10.985, 10.985) um is not a closed loop")


def test_opened_ring_leaves_its_devices_unguarded(cells, tmp_path):
    path = mutants.open_ring(cells["cascode_inverter"], tmp_path / "cascode_inverter.gds", "cascode_inverter", "p")
    report = run(path, "cascode_inverter")
    assert report.value("gates.NMOS") == "14, 14 outside a closed p+ ring"
    assert report.misses[0].endswith("is not a closed loop")
    assert sum("sits in no closed p+ ring" in miss for miss in report.misses) == 14


def test_inner_ring_opened_inside_the_outer_ring(cells, tmp_path):
    path = mutants.open_ring(cells["transmission_gate"], tmp_path / "transmission_gate.gds", "transmission_gate", "p")
    report = run(path, "transmission_gate")

    # The NMOS pair still sits inside the VSS ring, so only the NBODY ring is named.
    assert report.value("gates.NMOS") == "4, 0 outside a closed p+ ring"
    assert len(report.misses) == 1
    assert report.misses[0].endswith("is not a closed loop")


@pytest.mark.parametrize("side", ["bottom", "left"])
def test_side_without_contact(cells, tmp_path, side):
    path = mutants.drop_side_contacts(cells["guard_ring"], tmp_path / "guard_ring.gds", "guard_ring", "p", side)
    report = run(path, "guard_ring")
    assert f"no contact on its {side} side" in " ".join(report.misses)


# BAD INPUT
def test_missing_file(tmp_path):
    with pytest.raises(geometry.GeometryError, match="no such file"):
        run(tmp_path / "cap_array.gds", "cap_array")


def test_text_file_is_not_gds(tmp_path):
    path = tmp_path / "cap_array.gds"
    path.write_text("cap_array\n")
    with pytest.raises(geometry.GeometryError, match="not a GDS file"):
        run(path, "cap_array")


def test_oasis_file_is_not_gds(cells, tmp_path):
    layout = kdb.Layout()
    layout.read(str(cells["cap_array"]))
    path = tmp_path / "cap_array.gds"
    layout.write(str(tmp_path / "cap_array.oas"))
    path.write_bytes((tmp_path / "cap_array.oas").read_bytes())
    with pytest.raises(geometry.GeometryError, match="not a GDS file"):
        run(path, "cap_array")


def test_truncated_gds(cells, tmp_path):
    path = tmp_path / "cap_array.gds"
    path.write_bytes(cells["cap_array"].read_bytes()[:1000])
    with pytest.raises(geometry.GeometryError, match="not a readable GDS file"):
        run(path, "cap_array")


def test_gds_without_the_cell(cells, tmp_path):
    path = tmp_path / "cap_array.gds"
    path.write_bytes(cells["guard_ring"].read_bytes())
    with pytest.raises(geometry.GeometryError, match="holds no cell cap_array"):
        run(path, "cap_array")


def test_gds_without_pin_labels(cells, tmp_path):
    path = mutants.strip_labels(cells["cap_array"], tmp_path / "cap_array.gds", "cap_array")
    with pytest.raises(geometry.GeometryError, match="holds no pin label"):
        run(path, "cap_array")


def test_kit_not_named_by_the_folder(cells, tmp_path):
    path = tmp_path / "cap_array.gds"
    path.write_bytes(cells["cap_array"].read_bytes())
    with pytest.raises(geometry.GeometryError, match="name the kit with --kit"):
        geometry.check(path)


def test_unknown_kit(cells, capsys):
    assert geometry.main(["--kit", "nokit", str(cells["cap_array"])]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


# COMMAND
def test_command_exit_status_and_messages(cells, tmp_path, capsys):
    assert geometry.main(["--kit", "sky130", str(cells["cap_array"]), str(cells["guard_ring"])]) == 0
    output = capsys.readouterr()
    assert "mim.dummies = 30 of 30" in output.out
    assert output.err == ""

    path = mutants.delete_units(cells["cap_array"], tmp_path / "cap_array.gds", [(1, 0)])
    assert geometry.main(["--kit", "sky130", str(path)]) == 1
    assert "geometry: cap_array: 29 of 30 dummies; missing at (1, 0)" in capsys.readouterr().err

    assert geometry.main(["--kit", "sky130", str(tmp_path / "none.gds"), str(cells["cap_array"])]) == 2
    output = capsys.readouterr()
    assert "no such file" in output.err
    assert "mim.dummies = 30 of 30" in output.out


def test_make_geometry_without_built_cells_fails(tmp_path):
    makefile = pathlib.Path(__file__).resolve().parent.parent / "Makefile"
    result = subprocess.run(["make", "-f", str(makefile), "geometry"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no built cell under build/" in result.stderr
