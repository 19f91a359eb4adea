from isecap import kits

GRID = kits.get("sky130").grid_nm


def off_grid_points(layout):
    bad = []
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    points = [shape.text.trans.disp]
                else:
                    points = list(shape.polygon.each_point_hull())
                bad += [(layout.get_info(index).to_s(), point) for point in points if point.x % GRID or point.y % GRID]
        for instance in cell.each_inst():
            displacement = instance.trans.disp
            if displacement.x % GRID or displacement.y % GRID:
                bad.append(("instance", displacement))
    return bad


def labels(painter):
    found = set()
    for index in painter.layout.layer_indexes():
        for shape in painter.cell.shapes(index).each():
            if shape.is_text():
                found.add(shape.text.string)
    return found
