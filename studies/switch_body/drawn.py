import json
import sys

import klayout.db as db

DIFF = (65, 20)
POLY = (66, 20)
IMPLANTS = {"n": (93, 44), "p": (94, 20)}

# CONDUCTORS
# licon, li1, mcon, met1, via, met2, from the diffusion up
STACK = [(66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)]
LABELS = {(67, 5): (67, 20), (68, 5): (68, 20), (69, 5): (69, 20)}


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labelled(layout, cell, net):
    for text_layer, metal_layer in LABELS.items():
        index = layout.find_layer(*text_layer)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            if shape.text_string == net:
                point = shape.text.trans.disp
                probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                return STACK.index(metal_layer) + 1, region(layout, cell, metal_layer).interacting(probe)
    sys.exit(f"drawn.py: no label {net} on li1, met1 or met2")


def main():
    path, net = sys.argv[1], sys.argv[2]
    layout = db.Layout()
    layout.read(path)
    cell = layout.top_cell()
    scale = layout.dbu

    # Source and drain islands are the diffusion outside the gates.
    islands = (region(layout, cell, DIFF) - region(layout, cell, POLY)).merged()
    gates = region(layout, cell, DIFF) & region(layout, cell, POLY)
    layers = [islands] + [region(layout, cell, pair) for pair in STACK]

    # NET
    level, start = labelled(layout, cell, net)
    found = [db.Region() for _ in layers]
    found[level] = start
    changed = True
    while changed:
        changed = False
        for lower in range(len(layers) - 1):
            for here, there in ((lower, lower + 1), (lower + 1, lower)):
                grown = (layers[there].interacting(found[here]) + found[there]).merged()
                if grown.count() != found[there].count():
                    found[there] = grown
                    changed = True

    # ISLANDS BY IMPLANT
    result = {}
    for kind, implant in IMPLANTS.items():
        mine = found[0] & region(layout, cell, implant)
        pieces = list(mine.each())
        result[kind] = {
            "islands": len(pieces),
            "area_um2": sum(piece.area() for piece in pieces) * scale * scale,
            "perimeter_um": sum(piece.perimeter() for piece in pieces) * scale,
            "gate_edge_um": (mine.edges() & gates.edges()).length() * scale,
        }
    print(json.dumps(result))


if __name__ == "__main__":
    main()
