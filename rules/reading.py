import pathlib
import sys
import traceback

import klayout.db as kdb

from isecap import kits
from isecap.cli import Parser
from isecap.geometry import GeometryError, read

KIT = kits.get("sg13g2")
NM_PER_UM = 1000


class InputError(ValueError):
    pass


def parser(program, description):
    result = Parser(prog=program, description=description)
    result.add_argument("layouts", nargs="+", help="GDS files, each holding one top cell")
    result.add_argument("--cell", help="the cell to check, when a file holds more than one top cell")
    return result


# LOADING

def load(path, cell_name=None):
    path = pathlib.Path(path)
    try:
        layout = read(path)
    except GeometryError as error:
        raise InputError(str(error)) from None

    # Every figure is in nm, so a file drawn on another grid is refused rather than rescaled.
    if round(layout.dbu * NM_PER_UM, 9) != KIT.dbu_nm:
        raise InputError(f"{path}: database unit {layout.dbu:g} um, where the kit draws in {KIT.dbu_nm} nm")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise InputError(f"{path}: holds no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise InputError(f"{path}: holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise InputError(f"{path}: holds {len(tops)} top cells ({names}); name one with --cell")
    return layout, tops[0]


def region(layout, cell, name):
    index = layout.find_layer(*KIT.layer(name))
    if index is None:
        return kdb.Region()
    result = kdb.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def require_kit_shapes(path, layout, cell):
    for name in KIT.layers:
        if not region(layout, cell, name).is_empty():
            return
    raise InputError(f"{path}: cell {cell.name} holds no shape on any {KIT.name} layer")


def shapes(path, cell_name, names):
    """The name of the cell and its merged shapes on each named layer, all Manhattan."""
    layout, cell = load(path, cell_name)
    require_kit_shapes(path, layout, cell)
    found = {}
    for name in names:
        found[name] = region(layout, cell, name)
        require_manhattan(path, name, found[name])
    return cell.name, found


def require_manhattan(path, name, shapes):
    slanted = shapes.non_rectilinear()
    if slanted.is_empty():
        return
    box = next(iter(slanted.each())).bbox()
    raise InputError(
        f"{path}: {name} holds {slanted.count()} non-Manhattan polygon(s), the first within "
        f"{span(box)}; only Manhattan shapes are measured"
    )


# FIGURES

def um(value):
    return f"{value / NM_PER_UM:.3f}"


def rule_um(value):
    return f"{value / NM_PER_UM:g}"


def point(x, y):
    return f"({um(x)}, {um(y)}) um"


def span(box):
    return f"({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)}) um"


# RUNNING

def run(program, arguments, check):
    status = 0
    for path in arguments.layouts:
        try:
            passed = check(path, arguments.cell)
        except InputError as error:
            print(f"{program}: {error}", file=sys.stderr)
            print(f"{program}: {path}: not checked")
            status = 2
            continue
        except Exception:
            traceback.print_exc()
            print(f"{program}: {path}: not checked, the check stopped on an error")
            status = 2
            continue
        status = max(status, 0 if passed else 1)
    return status
