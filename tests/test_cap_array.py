import pytest

from isecap.circuits.cap_array import (
    DUMMY,
    CapArrayParams,
    PlacementError,
    check_placement,
    place,
    port_names,
)
from tests import needs


def centroid(grid, name):
    places = [place for place, owner in grid.items() if owner == name]
    return (sum(row for row, _ in places) / len(places), sum(column for _, column in places) / len(places))


def test_default_groups_sit_on_the_centre():
    params = CapArrayParams()
    grid = place(params)
    check_placement(params, grid)
    centre = ((params.rows + 1) / 2, (params.columns + 1) / 2)
    for name in params.names:
        assert centroid(grid, name) == centre
    assert sum(owner == DUMMY for owner in grid.values()) == 30


def test_unit_moved_by_one_place_fails():
    params = CapArrayParams()
    grid = place(params)
    # swap a C1 unit with its right-hand neighbour of another group
    row, column = next(p for p, owner in sorted(grid.items()) if owner == "C1" and grid[p[0], p[1] + 1] == "C3")
    grid[row, column], grid[row, column + 1] = "C3", "C1"
    with pytest.raises(PlacementError, match="centroid of C1"):
        check_placement(params, grid)


@pytest.mark.parametrize(
    "groups",
    [(("A", 6), ("B", 14)), (("B", 14), ("A", 6))],
)
def test_unequal_groups_in_both_orders(groups):
    params = CapArrayParams(groups=groups, rows=4, columns=5)
    grid = place(params)
    check_placement(params, grid)
    assert params.counts == {"A": 6, "B": 14}
    assert sum(owner == "A" for owner in grid.values()) == 6


def test_odd_group_takes_the_centre_of_an_odd_core():
    params = CapArrayParams(groups=(("A", 3), ("B", 12)), rows=3, columns=5)
    grid = place(params)
    check_placement(params, grid)
    assert grid[2, 3] == "A"


def test_dummy_count_one_short_fails():
    params = CapArrayParams()
    grid = place(params)
    del grid[0, 0]
    with pytest.raises(PlacementError):
        check_placement(params, grid)


def test_ring_unit_taken_by_a_group_fails():
    params = CapArrayParams()
    grid = place(params)
    grid[0, 4] = "C3"
    with pytest.raises(PlacementError, match="dummy ring"):
        check_placement(params, grid)


@pytest.mark.parametrize("count", [0, -8, 2.5, "8", True, None])
def test_bad_counts_fail(count):
    with pytest.raises(PlacementError):
        CapArrayParams(groups=(("C1", count), ("C2", 8), ("C3", 24)))


def test_odd_count_without_a_centre_place_fails():
    with pytest.raises(PlacementError, match="point symmetry"):
        CapArrayParams(groups=(("C1", 7), ("C2", 9), ("C3", 24)))


def test_two_odd_counts_in_an_odd_core_fail():
    with pytest.raises(PlacementError, match="point symmetry"):
        CapArrayParams(groups=(("A", 3), ("B", 5), ("C", 7)), rows=3, columns=5)


def test_counts_that_do_not_fill_the_core_fail():
    with pytest.raises(PlacementError, match="39 units"):
        CapArrayParams(groups=(("C1", 8), ("C2", 8), ("C3", 23)))


@pytest.mark.parametrize("groups", [(), (("C1", 20), ("C1", 20)), (("VSS", 40),), (("1x", 40),), ("C1",)])
def test_bad_groups_fail(groups):
    with pytest.raises(PlacementError):
        CapArrayParams(groups=groups)


def test_top_plate_comes_first():
    assert port_names(CapArrayParams()) == [
        "C1_TOP", "C1_BOT", "C2_TOP", "C2_BOT", "C3_TOP", "C3_BOT", "VSS",
    ]


def test_schematic_units_and_dummies():
    needs.package("sky130_hdl21")
    from isecap.circuits.cap_array import netlist

    text = netlist("sky130")
    lines = text.splitlines()
    pins = [lines[index + 1].split()[1:] for index, line in enumerate(lines) if line.startswith("xc")]
    counts = {}
    for top, bottom in pins:
        assert bottom == top.replace("_TOP", "_BOT")
        counts[top] = counts.get(top, 0) + 1
    assert counts == {"C1_TOP": 8, "C2_TOP": 8, "C3_TOP": 24, "VSS": 30}
    assert text.count("w='7.755' l='7.755'") == 70
