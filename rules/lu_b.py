import heapq
import itertools
import math
import sys
from dataclasses import dataclass, field

import klayout.db as kdb

import reading
from reading import KIT

PROGRAM = "lu_b"
DECK_RULE = "LU.b"
LIMIT = KIT.rule("latchup.tie_distance")
TOLERANCE = 0.5  # nm, how close the search comes to the true farthest distance
LAYERS = ("activ", "psd", "nsd.block", "nwell")


@dataclass
class Farthest:
    distance: float  # nm
    x: float
    y: float
    tie: int  # index of the tie rectangle nearest to the point


@dataclass
class Result:
    areas: int = 0
    ties: list = field(default_factory=list)  # merged tie polygons
    tie_boxes: list = field(default_factory=list)  # (left, bottom, right, top) in nm
    tie_owner: list = field(default_factory=list)  # polygon index of each tie box
    farthest: Farthest = None
    beyond: int = 0

    @property
    def passed(self):
        if self.areas == 0:
            return True
        return bool(self.ties) and self.beyond == 0

    def nearest_tie(self):
        return self.ties[self.tie_owner[self.farthest.tie]]

    def nearest_point(self):
        left, bottom, right, top = self.tie_boxes[self.farthest.tie]
        return min(max(self.farthest.x, left), right), min(max(self.farthest.y, bottom), top)


# DISTANCES

def distance(x, y, box):
    left, bottom, right, top = box
    return math.hypot(max(left - x, 0.0, x - right), max(bottom - y, 0.0, y - top))


def clearance(area, box):
    dx = max(box[0] - area[2], 0.0, area[0] - box[2])
    dy = max(box[1] - area[3], 0.0, area[1] - box[3])
    return math.hypot(dx, dy)


def reach(area, box):
    # The distance to a rectangle is convex, so its largest value over a box is at a corner.
    left, bottom, right, top = area
    return max(distance(x, y, box) for x, y in ((left, bottom), (left, top), (right, bottom), (right, top)))


def rectangles(polygon):
    boxes = [piece.bbox() for piece in kdb.Region(polygon).decompose_trapezoids_to_region().each()]
    return [(float(box.left), float(box.bottom), float(box.right), float(box.top)) for box in boxes]


# SEARCH

def farthest(pieces, ties):
    # Branch and bound over sub-boxes of the area. A box's bound is the smaller of its
    # centre distance plus half its diagonal and, over the ties, its farthest corner from
    # each one, and a box is dropped once that bound cannot beat the best point by more
    # than the tolerance.
    best = Farthest(-1.0, 0.0, 0.0, -1)
    heap = []
    order = itertools.count()

    def visit(area, candidates):
        nonlocal best
        left, bottom, right, top = area
        centre = ((left + right) / 2, (bottom + top) / 2)
        for x, y in (centre, (left, bottom), (left, top), (right, bottom), (right, top)):
            value, index = min((distance(x, y, ties[index]), index) for index in candidates)
            if (x, y) == centre:
                centre_distance = value
            if value > best.distance:
                best = Farthest(value, x, y, index)

        half_diagonal = math.hypot(right - left, top - bottom) / 2
        bound = min(centre_distance + half_diagonal, min(reach(area, ties[index]) for index in candidates))
        if bound <= best.distance + TOLERANCE:
            return
        kept = [index for index in candidates if clearance(area, ties[index]) <= bound]
        heapq.heappush(heap, (-bound, next(order), area, kept))

    everything = range(len(ties))
    for piece in pieces:
        visit(piece, everything)

    while heap:
        negative_bound, _, area, candidates = heapq.heappop(heap)
        if -negative_bound <= best.distance + TOLERANCE:
            break
        left, bottom, right, top = area
        if right - left >= top - bottom:
            middle = (left + right) / 2
            halves = ((left, bottom, middle, top), (middle, bottom, right, top))
        else:
            middle = (bottom + top) / 2
            halves = ((left, bottom, right, middle), (left, middle, right, top))
        for half in halves:
            visit(half, candidates)
    return best


# CHECK

def measure(path, cell_name=None):
    cell, shapes = reading.shapes(path, cell_name, LAYERS)

    # N+ active and substrate ties outside an n-well, as the kit's deck derives them
    nplus = (shapes["activ"] - (shapes["psd"] + shapes["nsd.block"]) - shapes["nwell"]).merged()
    ties = ((shapes["activ"] & shapes["psd"]) - shapes["nwell"]).merged()

    result = Result(areas=nplus.count(), ties=list(ties.each()))
    for owner, polygon in enumerate(result.ties):
        for box in rectangles(polygon):
            result.tie_boxes.append(box)
            result.tie_owner.append(owner)
    if not result.ties:
        return result, cell

    for polygon in nplus.each():
        found = farthest(rectangles(polygon), result.tie_boxes)
        if found.distance > LIMIT:
            result.beyond += 1
        if result.farthest is None or found.distance > result.farthest.distance:
            result.farthest = found
    return result, cell


def check(path, cell_name=None):
    result, cell = measure(path, cell_name)
    print(f"{PROGRAM} (deck {DECK_RULE}): {path}, cell {cell}")
    print(f"  N+ areas outside an n-well measured: {result.areas}, substrate ties: {len(result.ties)}")
    limit = reading.rule_um(LIMIT)

    if result.areas == 0:
        print(f"{PROGRAM}: {path}: pass, no N+ area outside an n-well")
        return True
    if not result.ties:
        print(f"{PROGRAM}: {path}: fail, {result.areas} N+ area(s) and no substrate tie")
        return False

    found = result.farthest
    print(f"  largest distance to a substrate tie: {reading.um(found.distance)} um at {reading.point(found.x, found.y)}")
    print(f"  nearest tie: {reading.span(result.nearest_tie().bbox())}, reached at {reading.point(*result.nearest_point())}")
    print(f"  limit {limit} um, distances found to within {TOLERANCE:g} nm")
    if result.passed:
        print(f"{PROGRAM}: {path}: pass, every N+ area lies within {limit} um of a substrate tie")
    else:
        print(
            f"{PROGRAM}: {path}: fail, {result.beyond} of {result.areas} N+ area(s) reach beyond {limit} um "
            f"of a substrate tie, up to {reading.um(found.distance)} um"
        )
    return result.passed


def main(argv=None):
    parser = reading.parser(
        f"python rules/{PROGRAM}.py",
        f"Largest distance from N+ active outside an n-well to a substrate tie (deck {DECK_RULE}).",
    )
    return reading.run(PROGRAM, parser.parse_args(argv), check)


if __name__ == "__main__":
    sys.exit(main())
