import pathlib
from dataclasses import dataclass

import klayout.db as kdb

from isecap import kits

KIT = kits.get("sg13g2")
PITCH = 300000  # nm between cases laid side by side, well past the 20 um tie reach
TIE = 1000  # side of a square substrate tie
AREA = 500  # side of a small N+ area


@dataclass(frozen=True)
class Case:
    name: str
    shapes: tuple  # (layer, (left, bottom, right, top)) in nm

    def cell(self, layout):
        cell = layout.create_cell(self.name)
        for name, box in self.shapes:
            cell.shapes(layout.layer(*KIT.layer(name))).insert(kdb.Box(*box))
        return cell


def new_layout():
    layout = kdb.Layout()
    layout.dbu = KIT.dbu_nm / 1000
    return layout


def write(case, folder):
    path = pathlib.Path(folder) / f"{case.name}.gds"
    layout = new_layout()
    case.cell(layout)
    layout.write(str(path))
    return path


def write_together(cases, path, top="RULES", columns=8):
    """All cases in one file under one top cell, for a single run of the kit's deck.

    Returns the placed extent of each case in nm, by name.
    """
    layout = new_layout()
    parent = layout.create_cell(top)
    extents = {}
    for number, case in enumerate(cases):
        child = case.cell(layout)
        bbox = child.bbox()
        row, column = divmod(number, columns)
        shift = kdb.Trans(column * PITCH - bbox.left, row * PITCH - bbox.bottom)
        parent.insert(kdb.CellInstArray(child.cell_index(), shift))
        extents[case.name] = bbox.transformed(shift)
    layout.write(str(path))
    return extents


# LATCH-UP

def tie(left, bottom, right, top):
    margin = KIT.rule("psd.activ_enclosure")
    return (("activ", (left, bottom, right, top)), ("psd", (left - margin, bottom - margin, right + margin, top + margin)))


def nplus(left, bottom, right, top):
    return (("activ", (left, bottom, right, top)),)


def tie_gap(name, distance, width=AREA):
    """An N+ area beside a tall tie, its far edge at the given distance from the tie."""
    return Case(name, tie(0, 0, TIE, 10 * TIE) + nplus(TIE + distance - width, 4 * TIE, TIE + distance, 6 * TIE))


def two_ties(name, near, far, near_left, near_first, width=AREA):
    """An N+ area between two tall ties at different clearances."""
    left_gap, right_gap = (near, far) if near_left else (far, near)
    left_tie = tie(-left_gap - TIE, -5 * TIE, -left_gap, 5 * TIE)
    right_tie = tie(width + right_gap, -5 * TIE, width + right_gap + TIE, 5 * TIE)
    near_tie, far_tie = (left_tie, right_tie) if near_left else (right_tie, left_tie)
    ties = near_tie + far_tie if near_first else far_tie + near_tie
    return Case(name, ties + nplus(0, -TIE, width, TIE))


def bar(name, near, length):
    """A long N+ bar running away from a tall tie, its near end the given clearance away."""
    return Case(name, tie(0, 0, TIE, 10 * TIE) + nplus(TIE + near, 4 * TIE, TIE + near + length, 6 * TIE))


def bridge(name, span, rise=1500, height=500, inset=2000):
    """A bar between two square ties, worst at its middle, away from any vertex.

    The ties sit at the ends of the span, and the bar runs from inset past one tie to inset
    short of the other, its top edge rise above the ties' tops.
    """
    shapes = tie(0, 0, TIE, TIE) + tie(span - TIE, 0, span, TIE)
    return Case(name, shapes + nplus(TIE + inset, TIE + rise - height, span - TIE - inset, TIE + rise))


def diagonal(name, dx, dy, size=AREA):
    """A square N+ area beyond a square tie's corner, its far corner dx and dy away."""
    return Case(name, tie(0, 0, TIE, TIE) + nplus(TIE + dx - size, TIE + dy - size, TIE + dx, TIE + dy))


def in_nwell(name, with_tie=True):
    """An n-tap far from any tie inside an n-well, and an N+ area near the tie outside it."""
    margin = KIT.rule("nwell.ntap_enclosure")
    tap = (40 * TIE, 4 * TIE, 41 * TIE, 6 * TIE)
    well = (tap[0] - margin, tap[1] - margin, tap[2] + margin, tap[3] + margin)
    shapes = nplus(*tap) + (("nwell", well),)
    if with_tie:
        shapes += tie(0, 0, TIE, 10 * TIE) + nplus(3 * TIE, 4 * TIE, 4 * TIE, 6 * TIE)
    return Case(name, shapes)


# WIDE-LINE SPACING

def lines(name, metal, width, gap, run, length, neighbour=None):
    """A wide line and a narrow neighbour on its right, overlapping by the given run."""
    neighbour = neighbour or KIT.rule(f"{metal}.width")
    left = gap + width
    return Case(name, ((metal, (0, 0, width, length)), (metal, (left, length - run, left + neighbour, 2 * length - run))))


def two_neighbours(name, metal, width, left_gap, right_gap, length, right_first):
    """A wide line with a narrow neighbour on each side, over its whole length."""
    neighbour = KIT.rule(f"{metal}.width")
    centre = (metal, (0, 0, width, length))
    left = (metal, (-left_gap - neighbour, 0, -left_gap, length))
    right = (metal, (width + right_gap, 0, width + right_gap + neighbour, length))
    sides = (right, left) if right_first else (left, right)
    return Case(name, (centre,) + sides)


def shielded(name, metal):
    """A long line facing a wide line across a short narrow one.

    The wide line and the long line overlap by 10.5 um at 0.56 um, and the narrow line
    between them covers 9 um of that run.
    """
    wide = (metal, (0, 0, 12000, 12000))
    narrow = (metal, (0, 12220, 9000, 12380))
    long = (metal, (0, 12560, 10500, 12760))
    return Case(name, (wide, narrow, long))
