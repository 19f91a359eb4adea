import math
import numbers
import re
from dataclasses import dataclass
from fractions import Fraction

from isecap import kits
from isecap.circuits import common

DUMMY = "dummy"
_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9]*$")


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class CapArrayParams:
    groups: tuple = (("C1", 8), ("C2", 8), ("C3", 24))
    rows: int = 5  # core, without the dummy ring
    columns: int = 8
    unit_ff: float = 125.0

    def __post_init__(self):
        validate(self)

    @property
    def counts(self):
        return dict(self.groups)

    @property
    def names(self):
        return [name for name, _ in self.groups]

    @property
    def dummies(self):
        return 2 * (self.rows + self.columns) + 4


def _count(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise PlacementError(f"{what} must be a whole number, not {value!r}")
    if value <= 0:
        raise PlacementError(f"{what} must be positive, not {value}")
    return int(value)


def validate(params):
    rows = _count(params.rows, "rows")
    columns = _count(params.columns, "columns")
    if not isinstance(params.unit_ff, numbers.Real) or isinstance(params.unit_ff, bool):
        raise PlacementError(f"unit_ff must be a number, not {params.unit_ff!r}")
    if not params.unit_ff > 0:
        raise PlacementError(f"unit_ff must be positive, not {params.unit_ff}")
    if not params.groups:
        raise PlacementError("at least one group is needed")

    seen = set()
    for entry in params.groups:
        if not isinstance(entry, tuple) or len(entry) != 2:
            raise PlacementError(f"a group is a (name, count) pair, not {entry!r}")
        name, count = entry
        if not isinstance(name, str) or not _NAME.match(name) or name.upper() in ("VSS", "DUMMY"):
            raise PlacementError(f"bad group name {name!r}")
        if name in seen:
            raise PlacementError(f"group {name} is given twice")
        seen.add(name)
        _count(count, f"the unit count of {name}")

    total = sum(count for _, count in params.groups)
    if total != rows * columns:
        raise PlacementError(
            f"the groups hold {total} units but the {rows} x {columns} core has {rows * columns} places"
        )

    # A unit maps onto its mirror through the centre. Only an odd by odd core has a place
    # that maps onto itself, and that place can take the odd unit of one group.
    odd = [name for name, count in params.groups if count % 2]
    centre_places = 1 if rows % 2 and columns % 2 else 0
    if len(odd) > centre_places:
        raise PlacementError(
            f"{', '.join(odd)} cannot be placed with point symmetry in a {rows} x {columns} core: "
            f"{'one group' if centre_places else 'no group'} may have an odd count"
        )


def place(params):
    """Return {(row, column): name} over the whole array, ring included."""
    rows, columns = params.rows, params.columns
    grid = {}
    for row in range(rows + 2):
        for column in range(columns + 2):
            if row in (0, rows + 1) or column in (0, columns + 1):
                grid[row, column] = DUMMY

    # Walk one half of the core row by row; the other half is its mirror image.
    pairs = []
    for row in range(rows):
        for column in range(columns):
            mirror = (rows - 1 - row, columns - 1 - column)
            if (row, column) <= mirror:
                pairs.append(((row, column), mirror))
    pairs.sort(key=lambda pair: pair[0] == pair[1], reverse=True)

    remaining = dict(params.groups)
    if pairs and pairs[0][0] == pairs[0][1]:
        odd = next(name for name, count in params.groups if count % 2)
        centre, _ = pairs.pop(0)
        grid[centre[0] + 1, centre[1] + 1] = odd
        remaining[odd] -= 1

    # Each pair goes to the group that is furthest behind its share, which spreads
    # every group evenly over the half.
    wanted = {name: remaining[name] // 2 for name in remaining}
    given = {name: 0 for name in remaining}
    total = len(pairs)
    for index, (first, second) in enumerate(pairs):
        name = max(
            (name for name in params.names if given[name] < wanted[name]),
            key=lambda name: Fraction(wanted[name] * (index + 1), total) - given[name],
        )
        given[name] += 1
        for row, column in (first, second):
            grid[row + 1, column + 1] = name
    return grid


def check_placement(params, grid):
    """Raise PlacementError unless the grid holds every group about the centre and a full ring."""
    rows, columns = params.rows + 2, params.columns + 2
    expected = {(row, column) for row in range(rows) for column in range(columns)}
    if set(grid) != expected:
        missing = sorted(expected - set(grid))
        extra = sorted(set(grid) - expected)
        raise PlacementError(f"placement does not fill the array: missing {missing}, outside {extra}")

    for (row, column), name in grid.items():
        on_ring = row in (0, rows - 1) or column in (0, columns - 1)
        if on_ring and name != DUMMY:
            raise PlacementError(f"{name} at ({row}, {column}) sits in the dummy ring")

    dummies = sum(1 for name in grid.values() if name == DUMMY)
    if dummies != params.dummies:
        raise PlacementError(f"{dummies} dummy units where the ring needs {params.dummies}")

    for name, count in params.groups:
        places = [place for place, owner in grid.items() if owner == name]
        if len(places) != count:
            raise PlacementError(f"{name} has {len(places)} units, not {count}")
        # Twice the coordinate sum against count times the array span keeps this exact.
        row_sum = sum(2 * row for row, _ in places)
        column_sum = sum(2 * column for _, column in places)
        if row_sum != count * (rows - 1) or column_sum != count * (columns - 1):
            offset = (
                Fraction(row_sum - count * (rows - 1), 2 * count),
                Fraction(column_sum - count * (columns - 1), 2 * count),
            )
            raise PlacementError(
                f"centroid of {name} lies {float(offset[0]):+.3f} rows and "
                f"{float(offset[1]):+.3f} columns off the array centre"
            )

    unknown = set(grid.values()) - set(params.names) - {DUMMY}
    if unknown:
        raise PlacementError(f"unknown group {sorted(unknown)} in the placement")


def unit_side_um(kit, unit_ff):
    """Side of a square plate whose model capacitance is unit_ff, on the kit's grid.

    The model gives area * (a + grow)^2 + perimeter * 4 (a + grow) for a drawn side a."""
    area, perimeter = kit.mim_ff_per_um2, kit.mim_ff_per_um
    side = (math.sqrt(4 * perimeter**2 + area * unit_ff) - 2 * perimeter) / area - kit.mim_grow_um
    grid = kit.grid_nm / 1000
    return round(side / grid) * grid


def unit_ff(kit, side_um):
    """Model capacitance of a square plate of side side_um."""
    grown = side_um + kit.mim_grow_um
    return kit.mim_ff_per_um2 * grown**2 + 4 * kit.mim_ff_per_um * grown


def port_names(params):
    names = []
    for name in params.names:
        names += [f"{name}_TOP", f"{name}_BOT"]
    return names + ["VSS"]


def module(kit_name, params=None):
    import hdl21 as h

    kit = kits.get(kit_name)
    params = params or CapArrayParams()
    side = common.to_nm(unit_side_um(kit, params.unit_ff))

    cell = h.Module(name="cap_array")
    for port in port_names(params):
        cell.add(h.Port(name=port))

    index = 0
    for name, count in params.groups:
        top = getattr(cell, f"{name}_TOP")
        bottom = getattr(cell, f"{name}_BOT")
        for _ in range(count):
            cell.add(common.capacitor(kit, side, side)(p=top, n=bottom), name=f"c{index}")
            index += 1
    for _ in range(params.dummies):
        cell.add(common.capacitor(kit, side, side)(p=cell.VSS, n=cell.VSS), name=f"c{index}")
        index += 1
    return cell


def netlist(kit_name, params=None):
    return common.write(kits.get(kit_name), module(kit_name, params))
