import pytest

from isecap import geometry
from isecap.build import build

pytestmark = pytest.mark.kit("sg13g2")

CELLS = ["guard_ring", "cap_array", "transmission_gate"]


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sg13g2")
    build("sg13g2", folder, CELLS)
    return {cell: geometry.check(folder / f"{cell}.gds", "sg13g2", cell) for cell in CELLS}


@pytest.mark.parametrize("cell", CELLS)
def test_built_cells_have_no_miss(cells, cell):
    assert cells[cell].misses == []


def test_cap_array_holds_its_ring_and_centred_groups(cells):
    report = cells["cap_array"]
    assert report.value("mim.units") == 70
    assert report.value("mim.core") == "5 x 8"
    assert report.value("mim.dummies") == "30 of 30"
    for name in ("C1", "C2", "C3"):
        assert report.value(f"centroid.{name}").endswith("offset (0, 0) dbu, 0 um")


def test_transmission_gate_rings_and_dummies(cells):
    report = cells["transmission_gate"]

    # NBODY and PBODY rings, the contact ring of the isolbox on PBODY, and the substrate ring
    assert report.value("rings") == 4
    assert report.value("gates.NMOS") == "4, 0 outside a closed p+ ring"
    assert report.value("gates.PMOS") == "4, 0 outside a closed n+ ring"
    dummies = [value for name, value in report.figures if name.startswith("mos.dummy.")]
    assert len(dummies) == 4
    assert sum("NMOS" in value and "gate on CKB" in value for value in dummies) == 2
    assert sum("PMOS" in value and "gate on CK" in value for value in dummies) == 2
    assert all("source and drain on B" in value for value in dummies)


def test_a_cut_in_the_nbody_ring_is_seen(tmp_path):
    import klayout.db as kdb

    from isecap import kits

    build("sg13g2", tmp_path, ["transmission_gate"])
    path = tmp_path / "transmission_gate.gds"
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell("transmission_gate")
    cell.flatten(True)
    kit = kits.get("sg13g2")

    # Cut the bottom side of the innermost p+ ring, which holds the NMOS gates.
    def region(name):
        return kdb.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()

    gates = region("activ") & region("gatpoly")
    rings = (region("activ").not_interacting(region("gatpoly")) & region("psd")).merged()
    inner = min((polygon for polygon in rings.each() if polygon.holes() == 1), key=lambda polygon: polygon.area())
    box = inner.bbox()
    centre = box.center().x
    cut = kdb.Box(centre - 500, box.bottom - 100, centre + 500, box.bottom + 400)
    for name in ("activ", "psd", "cont", "metal1"):
        shapes = cell.shapes(layout.layer(*kit.layer(name)))
        kept = kdb.Region(shapes) - kdb.Region(cut)
        shapes.clear()
        shapes.insert(kept)
    layout.write(str(path))

    report = geometry.check(path, "sg13g2", "transmission_gate")
    assert gates.count() == 8
    assert report.misses == ["the p+ tap at (-0.86, -1.03; 6.22, 3.03) um is not a closed loop"]

    # The substrate ring on VSS still closes around the NMOS gates, so they are not reported:
    # the check asks for a closed p+ ring, not for one on the body net.
    assert report.value("gates.NMOS") == "4, 0 outside a closed p+ ring"
