import pathlib

import klayout.db as kdb

from isecap import kits
from isecap.build import build
from isecap.circuits.cap_array import CapArrayParams
from isecap.layout import cap_array, guard_ring

KIT = kits.get("sky130")
UNIT_LAYERS = ("capm", "met3", "met4", "via2", "via3", "via4")
FOOTPRINT = 1000  # beyond the plate, far enough for the strip and its via2, short of the neighbours


def built(cell, folder):
    folder = pathlib.Path(folder)
    build("sky130", folder, [cell])
    return folder / f"{cell}.gds"


def flat(path, cell_name):
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    cell.flatten(True)
    return layout, cell


def index(layout, name):
    return layout.layer(*KIT.layer(name))


def plates(layout, cell):
    """The plate box of every MiM unit, keyed by (row, column) of the whole array."""
    boxes = [shape.box for shape in cell.shapes(index(layout, "capm")).each()]
    columns = sorted({box.left for box in boxes})
    rows = sorted({box.bottom for box in boxes})
    return {(rows.index(box.bottom), columns.index(box.left)): box for box in boxes}


def shapes_inside(layout, cell, name, area):
    return [shape for shape in cell.shapes(index(layout, name)).each() if shape.bbox().inside(area)]


# CAP_ARRAY

def delete_units(path, target, places):
    layout, cell = flat(path, "cap_array")
    boxes = plates(layout, cell)
    for place in places:
        area = boxes[place].enlarged(FOOTPRINT, FOOTPRINT)
        for name in UNIT_LAYERS:
            for shape in shapes_inside(layout, cell, name, area):
                shape.delete()
    layout.write(str(target))
    return target


def float_top_plate(path, target, place):
    """Delete the via4 that takes one unit's top plate to its track."""
    layout, cell = flat(path, "cap_array")
    _via4(layout, cell, plates(layout, cell)[place]).delete()
    layout.write(str(target))
    return target


def _landing(layout, cell, box):
    """The via2 that takes a unit's bottom plate down to its track, right of the plate."""
    area = kdb.Box(box.right, box.bottom - FOOTPRINT, box.right + FOOTPRINT, box.top + FOOTPRINT)
    found = shapes_inside(layout, cell, "via2", area)
    assert len(found) == 1, f"expected one via2 beside the plate at {box}, found {len(found)}"
    return found[0]


def _via4(layout, cell, box):
    found = shapes_inside(layout, cell, "via4", box)
    assert len(found) == 1, f"expected one via4 on the plate at {box}, found {len(found)}"
    return found[0]


def exchange_connections(path, target, first, second):
    """The two units swap the places of their via4 and their via2 landing, each relative to its own plate.

    The landing takes its met2 pad, via1 and met1 square along, the roof is closed over the
    old landing and opened around the new one, and the met1 track of the new group is
    drawn on to the new landing where it did not reach it.
    """
    layout, cell = flat(path, "cap_array")
    frame = cap_array.frame(KIT, CapArrayParams())
    boxes = plates(layout, cell)
    units = [boxes[first], boxes[second]]
    landings = [_landing(layout, cell, box) for box in units]
    via4s = [_via4(layout, cell, box) for box in units]
    offsets2 = [landing.bbox().center() - box.p1 for landing, box in zip(landings, units)]
    offsets4 = [via.bbox().p1 - box.p1 for via, box in zip(via4s, units)]
    old = [landing.bbox().center() for landing in landings]
    new = [units[0].p1 + offsets2[1], units[1].p1 + offsets2[0]]

    # TOP PLATES
    for via, box, offset in zip(via4s, units, reversed(offsets4)):
        size = via.bbox().width()
        corner = box.p1 + offset
        cell.shapes(index(layout, "via4")).insert(kdb.Box(corner.x, corner.y, corner.x + size, corner.y + size))
        via.delete()

    # BOTTOM PLATES
    def square(centre, size):
        return kdb.Box(centre.x - size // 2, centre.y - size // 2, centre.x + size // 2, centre.y + size // 2)

    for name in ("via2", "via1"):
        for point in old:
            for shape in shapes_inside(layout, cell, name, square(point, frame.pad)):
                shape.delete()
    met2 = index(layout, "met2")
    roof = kdb.Region(cell.shapes(met2))
    for point in old:
        roof += kdb.Region(square(point, frame.hole))
    for point in new:
        roof -= kdb.Region(square(point, frame.hole))
        roof += kdb.Region(square(point, frame.pad))
    cell.shapes(met2).clear()
    cell.shapes(met2).insert(roof.merged())

    met1 = index(layout, "met1")
    for point in new:
        cell.shapes(index(layout, "via2")).insert(square(point, KIT.rule("via2.size")))
        cell.shapes(index(layout, "via1")).insert(square(point, KIT.rule("via1.size")))
        landing = square(point, frame.track)
        wires = kdb.Region(cell.shapes(met1))
        if wires.interacting(kdb.Region(landing)).is_empty():
            # The new group's track starts right of this unit, so it is drawn on to the landing.
            line = kdb.Region(kdb.Box(point.x, point.y - 1, point.x + 10**8, point.y + 1))
            start = min(polygon.bbox().left for polygon in wires.interacting(line).each() if polygon.bbox().left > point.x)
            cell.shapes(met1).insert(kdb.Box(point.x, point.y - frame.wire // 2, start, point.y + frame.wire // 2))
        cell.shapes(met1).insert(landing)
    layout.write(str(target))
    return target


def strip_labels(path, target, cell_name):
    layout, cell = flat(path, cell_name)
    for layer in layout.layer_indexes():
        for shape in list(cell.shapes(layer).each()):
            if shape.is_text():
                shape.delete()
    layout.write(str(target))
    return target


# RINGS

def _rings(layout, cell, kind):
    """Merged taps of one kind, smallest ring first."""
    return sorted(guard_ring.taps(layout, cell, kind).merged().each(), key=lambda ring: ring.bbox().area())


def open_ring(path, target, cell_name, kind):
    """Cut the tap of the smallest ring of the given kind across its bottom side, one grid step wide."""
    layout, cell = flat(path, cell_name)
    box = _rings(layout, cell, kind)[0].bbox()
    middle = (box.left + box.right) // 2 // KIT.grid_nm * KIT.grid_nm
    cut = kdb.Box(middle, box.bottom, middle + KIT.grid_nm, box.bottom + guard_ring.WIDTH)
    tap = index(layout, "tap")
    remaining = kdb.Region(cell.shapes(tap)) - kdb.Region(cut)
    cell.shapes(tap).clear()
    cell.shapes(tap).insert(remaining)
    layout.write(str(target))
    return target


def drop_side_contacts(path, target, cell_name, kind, side):
    """Delete every contact that reaches into one side of the smallest ring of the given kind."""
    layout, cell = flat(path, cell_name)
    outer = _rings(layout, cell, kind)[0].bbox()
    width = guard_ring.WIDTH
    strips = {
        "bottom": kdb.Box(outer.left + width, outer.bottom, outer.right - width, outer.bottom + width),
        "left": kdb.Box(outer.left, outer.bottom + width, outer.left + width, outer.top - width),
    }
    for shape in list(cell.shapes(index(layout, "licon")).each()):
        if shape.bbox().overlaps(strips[side]):
            shape.delete()
    layout.write(str(target))
    return target
