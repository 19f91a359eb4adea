import bisect
import sys
from dataclasses import dataclass

import reading
from reading import KIT

PROGRAM = "wide_space"
WINDOW = 20000  # nm, how far in front of a wide line a facing edge is looked for
OPPOSITE = {"up": "down", "down": "up", "left": "right", "right": "left"}


@dataclass(frozen=True)
class Rule:
    metal: str
    deck: str  # the rule's name in the kit's deck
    space: int  # nm, at least this beside a wide line
    width: int  # a line strictly wider than this is wide
    run: int  # only a parallel run strictly longer than this counts

    @property
    def title(self):
        return f"{self.metal} space beside lines over {reading.rule_um(self.width)} um (deck {self.deck})"


@dataclass(frozen=True)
class Pair:
    space: int  # nm
    run: int
    x: float  # middle of the gap
    y: float


@dataclass
class Finding:
    rule: Rule
    drawn: bool = False
    wide: bool = False
    smallest: Pair = None
    violations: int = 0

    @property
    def passed(self):
        return self.violations == 0


NARROW = ("space", "space_width", "space_run")  # kit rule names of M1.e and Mn.e
WIDE = ("wide_space", "wide_width", "wide_run")  # of M1.f, Mn.f and TM2.bR


def kit_rule(metal, deck, names):
    return Rule(metal, deck, *(KIT.rule(f"{metal}.{name}") for name in names))


def kit_rules():
    found = [kit_rule(f"metal{number}", f"M{number}.e", NARROW) for number in range(1, 6)]
    found += [kit_rule(f"metal{number}", f"M{number}.f", WIDE) for number in range(1, 6)]
    found.append(kit_rule("topmetal2", "TM2.bR", WIDE))
    return found


RULES = kit_rules()
METALS = tuple(dict.fromkeys(rule.metal for rule in RULES))


# EDGES

def facing(edge):
    # KLayout orients polygon edges with the inside on the right, so the outside is on the left.
    if edge.dy() == 0:
        return "up" if edge.dx() > 0 else "down"
    return "left" if edge.dy() > 0 else "right"


def span_of(edge, side):
    if side in ("up", "down"):
        return edge.y1, min(edge.x1, edge.x2), max(edge.x1, edge.x2)
    return edge.x1, min(edge.y1, edge.y2), max(edge.y1, edge.y2)


def sorted_edges(edges):
    found = {side: [] for side in OPPOSITE}
    for edge in edges.each():
        side = facing(edge)
        found[side].append(span_of(edge, side))
    for side in found:
        found[side].sort()
    return found


def wide_edges(metal, width):
    # An opening by half the width keeps the parts of lines strictly wider than the width,
    # since a line of exactly that width shrinks to nothing. Only the wide part's edges on
    # the metal's own boundary face a space.
    if width % 2:
        raise ValueError(f"width {width} nm has no whole half in nm")
    half = width // 2
    wide = metal.sized(-half).sized(half)
    return wide.edges() & metal.edges()


# MEASUREMENT

def pairs(rule, metal, wide):
    fronts = sorted_edges(metal.edges())
    keys = {side: [entry[0] for entry in entries] for side, entries in fronts.items()}
    for edge in wide.each():
        side = facing(edge)
        level, low, high = span_of(edge, side)
        other = OPPOSITE[side]
        ahead = side in ("up", "right")
        if ahead:
            start = bisect.bisect_right(keys[other], level)
            stop = bisect.bisect_right(keys[other], level + WINDOW)
        else:
            start = bisect.bisect_left(keys[other], level - WINDOW)
            stop = bisect.bisect_left(keys[other], level)

        for facing_level, facing_low, facing_high in fronts[other][start:stop]:
            run = min(high, facing_high) - max(low, facing_low)
            if run <= rule.run:
                continue
            along = (max(low, facing_low) + min(high, facing_high)) / 2
            across = (level + facing_level) / 2
            x, y = (along, across) if side in ("up", "down") else (across, along)
            yield Pair(abs(facing_level - level), run, x, y)


def measure_rule(rule, metal):
    wide = wide_edges(metal, rule.width)
    finding = Finding(rule, drawn=not metal.is_empty(), wide=not wide.is_empty())
    for pair in pairs(rule, metal, wide):
        if pair.space < rule.space:
            finding.violations += 1
        key = (pair.space, pair.x, pair.y)
        if finding.smallest is None or key < (finding.smallest.space, finding.smallest.x, finding.smallest.y):
            finding.smallest = pair
    return finding


def measure(path, cell_name=None):
    cell, metals = reading.shapes(path, cell_name, METALS)
    return [measure_rule(rule, metals[rule.metal]) for rule in RULES], cell


# REPORT

def describe(finding):
    rule = finding.rule
    needs = f"needs {reading.rule_um(rule.space)} um over runs above {reading.rule_um(rule.run)} um"
    if not finding.drawn:
        return f"no {rule.metal} drawn"
    if not finding.wide:
        return f"no line wider than {reading.rule_um(rule.width)} um"
    if finding.smallest is None:
        return f"no facing edge within {reading.rule_um(WINDOW)} um over a run above {reading.rule_um(rule.run)} um"
    pair = finding.smallest
    verdict = "pass" if finding.passed else f"fail, {finding.violations} pair(s) too close"
    return (
        f"smallest {reading.um(pair.space)} um at {reading.point(pair.x, pair.y)}, run {reading.um(pair.run)} um, "
        f"{needs}: {verdict}"
    )


def check(path, cell_name=None):
    findings, cell = measure(path, cell_name)
    print(f"{PROGRAM}: {path}, cell {cell}")
    for finding in findings:
        print(f"  {finding.rule.title}: {describe(finding)}")

    failed = [finding for finding in findings if not finding.passed]
    if not failed:
        print(f"{PROGRAM}: {path}: pass")
        return True
    names = ", ".join(
        f"{finding.rule.deck} {reading.um(finding.smallest.space)} um < {reading.rule_um(finding.rule.space)} um"
        for finding in failed
    )
    print(f"{PROGRAM}: {path}: fail, {names}")
    return False


def main(argv=None):
    parser = reading.parser(
        f"python rules/{PROGRAM}.py",
        "Smallest space beside wide metal lines over a long parallel run (deck M1.e, Mn.e, M1.f, Mn.f, TM2.bR).",
    )
    return reading.run(PROGRAM, parser.parse_args(argv), check)


if __name__ == "__main__":
    sys.exit(main())
