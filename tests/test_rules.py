import math
import pathlib
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass

import klayout.db as kdb
import pytest

from isecap import kits
from tests import needs
from tests.cases import rules as cases

pytestmark = pytest.mark.kit("sg13g2")

ROOT = pathlib.Path(__file__).resolve().parent.parent
RULES = ROOT / "rules"
if str(RULES) not in sys.path:
    sys.path.insert(0, str(RULES))

import lu_b  # noqa: E402
import wide_space  # noqa: E402

KIT = kits.get("sg13g2")
GRID = KIT.grid_nm
LIMIT = KIT.rule("latchup.tie_distance")
DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc"
AREA = cases.AREA
DIAGONAL = GRID * round(LIMIT / math.sqrt(2) / GRID) + 700  # the near corner lies 20.28 um out at 45 degrees


def lu_result(case, folder):
    result, _ = lu_b.measure(cases.write(case, folder))
    return result


def finding(path, deck):
    findings, _ = wide_space.measure(path)
    return next(found for found in findings if found.rule.deck == deck)


# CASES
# Each case holds its expected verdict under the rule it was drawn for.

GAPS = {"lu_inside": LIMIT - 100, "lu_at_limit": LIMIT, "lu_beyond": LIMIT + 100, "lu_clear": LIMIT + 100 + AREA}
LATCHUP = {name: (cases.tie_gap(name, gap), gap <= LIMIT) for name, gap in GAPS.items()}
LATCHUP |= {
    "lu_far_end": (cases.bar("lu_far_end", LIMIT // 5, LIMIT), False),
    "lu_bridge_inside": (cases.bridge("lu_bridge_inside", 2 * LIMIT), True),
    "lu_bridge_beyond": (cases.bridge("lu_bridge_beyond", 2 * LIMIT + 3000), False),
    "lu_diagonal_45": (cases.diagonal("lu_diagonal_45", DIAGONAL, DIAGONAL), False),
    # 17 degrees off the x axis, the near corner 20.4 um from the tie's corner
    "lu_diagonal_17": (cases.diagonal("lu_diagonal_17", LIMIT, 6500), False),
    "lu_nwell": (cases.in_nwell("lu_nwell"), True),
    "lu_no_tie": (cases.Case("lu_no_tie", cases.nplus(0, 0, 1000, 1000)), False),
}

CLASSES = {
    "M1.e": ("metal1", "metal1.space", "metal1.space_width", "metal1.space_run"),
    **{f"M{n}.e": (f"metal{n}", f"metal{n}.space", f"metal{n}.space_width", f"metal{n}.space_run") for n in range(2, 6)},
    **{f"M{n}.f": (f"metal{n}", f"metal{n}.wide_space", f"metal{n}.wide_width", f"metal{n}.wide_run") for n in range(1, 6)},
    "TM2.bR": ("topmetal2", "topmetal2.wide_space", "topmetal2.wide_width", "topmetal2.wide_run"),
}


@dataclass(frozen=True)
class Spacing:
    deck: str
    metal: str
    space: int
    width: int
    run: int

    @property
    def tag(self):
        return self.deck.replace(".", "_")

    @property
    def wide(self):
        return 2 * self.width

    @property
    def length(self):
        return 2 * self.run


def spacing(deck):
    metal, *names = CLASSES[deck]
    return Spacing(deck, metal, *(KIT.rule(name) for name in names))


def spacing_cases(rule):
    close = rule.space - GRID
    drawn = {
        "space_below": (rule.wide, close, rule.length, False),
        "space_at": (rule.wide, rule.space, rule.length, True),
        "run_below": (rule.wide, close, rule.run - GRID, True),
        "run_above": (rule.wide, close, rule.run + GRID, False),
        "width_at": (rule.width, close, rule.length, True),
        "width_above": (rule.width + GRID, close, rule.length, False),
    }
    found = {}
    for kind, (width, gap, run, passes) in drawn.items():
        name = f"{rule.tag}_{kind}"
        found[name] = (cases.lines(name, rule.metal, width, gap, run, rule.length), passes)
    return found


def order_cases(rule):
    near, far = rule.space + 10 * GRID, rule.space + 20 * GRID
    found = {}
    for near_left in (True, False):
        for right_first in (True, False):
            name = f"{rule.tag}_near_{'left' if near_left else 'right'}_{'right' if right_first else 'left'}_first"
            left, right = (near, far) if near_left else (far, near)
            found[name] = (cases.two_neighbours(name, rule.metal, rule.wide, left, right, rule.length, right_first), near_left)
    return found


SPACING = {name: (deck, case, passes) for deck in CLASSES for name, (case, passes) in spacing_cases(spacing(deck)).items()}


# LATCH-UP

@pytest.mark.parametrize("name", list(GAPS))
def test_tie_distance_against_the_limit(tmp_path, capsys, name):
    case, passes = LATCHUP[name]
    distance = GAPS[name]
    result = lu_result(case, tmp_path)
    assert result.areas == 1
    assert result.farthest.distance == pytest.approx(distance, abs=lu_b.TOLERANCE)
    assert result.passed is passes

    assert lu_b.main([str(tmp_path / f"{name}.gds")]) == (0 if passes else 1)
    output = capsys.readouterr().out
    assert f"largest distance to a substrate tie: {distance / 1000:.3f} um" in output
    assert f"{name}.gds: {'pass' if passes else 'fail'}" in output


@pytest.mark.parametrize("near_left", [True, False], ids=["near_left", "near_right"])
@pytest.mark.parametrize("near_first", [True, False], ids=["near_first", "near_second"])
def test_the_nearer_of_two_ties_is_reported(tmp_path, near_left, near_first):
    near, far, width = 3000, 8000, AREA
    result = lu_result(cases.two_ties("two_ties", near, far, near_left, near_first, width), tmp_path)
    assert result.farthest.distance == pytest.approx(near + width, abs=lu_b.TOLERANCE)
    tie = result.nearest_tie().bbox()
    if near_left:
        assert tie.right == -near
    else:
        assert tie.left == width + near


def test_the_far_end_of_an_area_counts(tmp_path):
    case, _ = LATCHUP["lu_far_end"]
    result = lu_result(case, tmp_path)
    assert result.farthest.distance == pytest.approx(LIMIT // 5 + LIMIT, abs=lu_b.TOLERANCE)
    assert result.farthest.x == pytest.approx(cases.TIE + LIMIT // 5 + LIMIT)
    assert not result.passed


def test_worst_point_between_two_ties_is_mid_edge(tmp_path):
    # The bar's top edge runs 1.5 um above both tie corners, so its middle lies
    # hypot(20 - 1, 1.5) um from either.
    rise, inset = 1500, 2000
    result = lu_result(cases.bridge("bridge_inside", 2 * LIMIT, rise=rise, inset=inset), tmp_path)
    expected = math.hypot(LIMIT - cases.TIE, rise)
    assert result.farthest.distance == pytest.approx(expected, abs=1)
    assert result.farthest.x == pytest.approx(LIMIT, abs=1)
    assert result.farthest.y == cases.TIE + rise
    vertices = {cases.TIE + inset, 2 * LIMIT - cases.TIE - inset}
    assert all(abs(result.farthest.x - x) > 1000 for x in vertices)
    assert result.passed

    result = lu_result(cases.bridge("bridge_beyond", 2 * LIMIT + 3000, rise=rise, inset=inset), tmp_path)
    assert result.farthest.distance == pytest.approx(math.hypot(LIMIT + 1500 - cases.TIE, rise), abs=1)
    assert not result.passed


def test_diagonal_distance_is_euclidean(tmp_path):
    dx, dy = 13000, 11000
    result = lu_result(cases.diagonal("diagonal", dx, dy), tmp_path)
    assert result.farthest.distance == pytest.approx(math.hypot(dx, dy), abs=1)
    assert result.nearest_point() == (cases.TIE, cases.TIE)


def test_nplus_in_an_nwell_is_not_measured(tmp_path, capsys):
    case, _ = LATCHUP["lu_nwell"]
    result = lu_result(case, tmp_path)
    assert result.areas == 1
    assert result.farthest.distance == pytest.approx(3 * cases.TIE, abs=lu_b.TOLERANCE)

    path = cases.write(cases.in_nwell("nwell_only", with_tie=False), tmp_path)
    assert lu_b.main([str(path)]) == 0
    output = capsys.readouterr().out
    assert "N+ areas outside an n-well measured: 0" in output
    assert "pass, no N+ area outside an n-well" in output


def test_an_area_without_any_tie_fails(tmp_path, capsys):
    case, _ = LATCHUP["lu_no_tie"]
    assert lu_b.main([str(cases.write(case, tmp_path))]) == 1
    assert "fail, 1 N+ area(s) and no substrate tie" in capsys.readouterr().out


def test_metal_only_cell_passes_with_no_area(tmp_path, capsys):
    rule = spacing("M5.e")
    path = cases.write(cases.lines("metal_only", rule.metal, rule.wide, rule.space, rule.length, rule.length), tmp_path)
    assert lu_b.main([str(path)]) == 0
    assert "N+ areas outside an n-well measured: 0, substrate ties: 0" in capsys.readouterr().out


# WIDE-LINE SPACING

@pytest.mark.parametrize("name", list(SPACING))
def test_wide_line_space(tmp_path, name):
    deck, case, passes = SPACING[name]
    rule = spacing(deck)
    found = finding(cases.write(case, tmp_path), deck)
    assert found.passed is passes
    if name.endswith(("run_below", "width_at")):
        assert found.smallest is None
    else:
        gap = rule.space if name.endswith("space_at") else rule.space - GRID
        assert found.smallest.space == gap
        assert found.smallest.run > rule.run


@pytest.mark.parametrize("deck", list(CLASSES))
def test_smallest_of_two_spaces_is_reported(tmp_path, deck):
    rule = spacing(deck)
    for name, (case, near_left) in order_cases(rule).items():
        found = finding(cases.write(case, tmp_path), deck)
        assert found.passed, name
        assert found.smallest.space == rule.space + 10 * GRID, name
        assert (found.smallest.x < 0) is near_left, name


def test_wide_space_is_the_drawn_gap(tmp_path, capsys):
    rule = spacing("M2.e")
    gap, run = 1235, 2 * rule.run + 5 * GRID
    path = cases.write(cases.lines("drawn_gap", rule.metal, rule.wide, gap, run, run), tmp_path)
    found = finding(path, "M2.e")
    assert (found.smallest.space, found.smallest.run) == (gap, run)
    assert (found.smallest.x, found.smallest.y) == (rule.wide + gap / 2, run / 2)

    assert wide_space.main([str(path)]) == 0
    assert "metal2 space beside lines over 0.39 um (deck M2.e): smallest 1.235 um" in capsys.readouterr().out


def test_a_notch_in_a_wide_line_is_measured(tmp_path):
    rule = spacing("M1.e")
    notch = rule.space - GRID
    depth = rule.length
    body = ("metal1", (0, 0, 2 * rule.wide + notch, rule.wide))
    arms = (("metal1", (0, 0, rule.wide, rule.wide + depth)), ("metal1", (rule.wide + notch, 0, 2 * rule.wide + notch, rule.wide + depth)))
    found = finding(cases.write(cases.Case("notch", (body,) + arms), tmp_path), "M1.e")
    assert found.smallest.space == notch
    assert found.smallest.run == depth
    assert not found.passed


# INPUTS THAT CANNOT BE CHECKED

def unreadable(tmp_path, kind):
    if kind == "missing":
        return tmp_path / "missing.gds"
    path = tmp_path / f"{kind}.gds"
    if kind == "not_gds":
        path.write_text("* a SPICE deck, not a layout\n")
        return path
    layout = cases.new_layout()
    cell = layout.create_cell(kind)
    if kind == "no_kit_layer":
        cell.shapes(layout.layer(99, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    elif kind == "slanted":
        for name in ("activ", "metal1"):
            cell.shapes(layout.layer(*KIT.layer(name))).insert(kdb.Polygon([kdb.Point(0, 0), kdb.Point(1000, 1000), kdb.Point(2000, 0)]))
    elif kind == "two_tops":
        layout.create_cell("other").shapes(layout.layer(*KIT.layer("metal1"))).insert(kdb.Box(0, 0, 1000, 1000))
        cell.shapes(layout.layer(*KIT.layer("metal1"))).insert(kdb.Box(0, 0, 1000, 1000))
    layout.write(str(path))
    return path


MESSAGES = {
    "missing": "no such file",
    "not_gds": "not a GDS file",
    "no_kit_layer": "holds no shape on any sg13g2 layer",
    "slanted": "non-Manhattan polygon",
    "two_tops": "holds 2 top cells",
}


@pytest.mark.parametrize("script", ["lu_b", "wide_space"])
@pytest.mark.parametrize("kind", list(MESSAGES))
def test_unreadable_input_is_never_a_pass(tmp_path, script, kind):
    path = unreadable(tmp_path, kind)
    result = subprocess.run(
        [sys.executable, str(RULES / f"{script}.py"), str(path)], capture_output=True, text=True, timeout=60
    )
    assert result.returncode == 2, result.stdout + result.stderr
    assert MESSAGES[kind] in result.stderr
    assert f"{script}: {path}: not checked" in result.stdout
    assert not re.search(r": pass\b", result.stdout)


def test_one_unreadable_file_fails_the_run(tmp_path, capsys):
    case, _ = LATCHUP["lu_inside"]
    assert lu_b.main([str(cases.write(case, tmp_path)), str(tmp_path / "missing.gds")]) == 2
    assert "lu_inside.gds: pass" in capsys.readouterr().out


def test_make_rules_without_built_cells_fails(tmp_path):
    result = subprocess.run(["make", "-f", str(ROOT / "Makefile"), "rules"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no built SG13G2 cell" in result.stderr
    assert "=== stage rules:" in result.stdout


# COMPARISON WITH THE KIT'S DECK
# The deck's LU.b keeps an N+ area when any part of it touches the tie grown by 20 um in
# 0.5 um octagon steps, so it misses an area that only partly reaches beyond the limit
# and reaches up to 20 / cos(22.5 deg) um off the axes and diagonals.

LISTED_MISSES = {
    "lu_beyond": "listed miss: the deck passes an N+ area whose far edge is 20.1 um from the tie, "
    "because its near edge is 19.6 um from it",
    "lu_far_end": "listed miss: the deck passes an N+ bar whose near end is within 20 um of a tie, "
    "though its far end is 24 um from it",
    "lu_bridge_beyond": "listed miss: the deck passes a bar whose ends lie near two ties, "
    "though its middle is 20.55 um from both",
    "lu_diagonal_17": "listed miss: the deck's octagon reaches past 20 um at 17 degrees, "
    "so it passes an N+ area 20.4 to 21.0 um from the tie",
}

DECK_CASES = {name: ("LU.b", case) for name, (case, _) in LATCHUP.items()}
DECK_CASES.update({name: (deck, case) for name, (deck, case, _) in SPACING.items()})
DECK_CASES.update(
    {name: (deck, case) for deck in ("M1.e", "M3.e", "M1.f", "TM2.bR") for name, (case, _) in order_cases(spacing(deck)).items()}
)
# Both count the whole run of a pair with a short line between its edges.
DECK_CASES["M1_f_shielded"] = ("M1.f", cases.shielded("M1_f_shielded", "metal1"))


def deck_items(report):
    """Deck rule names and the first point of each marker, in um."""
    items = []
    for item in ElementTree.parse(report).getroot().iter("item"):
        category = item.findtext("category", "").strip("'")
        value = item.findtext("values/value", "")
        numbers = re.findall(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", value.split(":", 1)[-1])
        if len(numbers) < 2:
            raise AssertionError(f"marker of {category} has no point: {value!r}")
        items.append((category, float(numbers[0]), float(numbers[1])))
    return items


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    klayout = needs.tool("klayout")
    script = pathlib.Path(needs.variable("PDK_ROOT")) / DECK
    if not script.is_file():
        pytest.fail(f"the kit's deck {script} is missing, so the comparison cannot run", pytrace=False)

    folder = tmp_path_factory.mktemp("deck")
    layout = folder / "cases.gds"
    report = folder / "cases.lyrdb"
    extents = cases.write_together([case for _, case in DECK_CASES.values()], layout)

    # The tables run alone only with FEOL and BEOL switched off: with FEOL on, the deck's
    # connectivity section needs derivations that only its main table makes, and stops.
    command = [
        klayout, "-b", "-r", str(script),
        "-rd", f"input={layout}", "-rd", f"report={report}", "-rd", "topcell=RULES",
        "-rd", "run_mode=flat", "-rd", "no_recommended=false", "-rd", "no_feol=true", "-rd", "no_beol=true",
        "-rd", "tables=latchup metal1 metaln topmetal2", "-rd", "thr=1", "-rd", f"log={folder / 'deck.log'}",
    ]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not report.is_file():
        pytest.fail(f"the kit's deck did not run (exit {result.returncode}): {result.stdout[-2000:]}", pytrace=False)

    counts = {name: {} for name in extents}
    margin = 1000
    for category, x, y in deck_items(report):
        point = kdb.Point(round(x * 1000), round(y * 1000))
        owners = [name for name, box in extents.items() if box.enlarged(margin, margin).contains(point)]
        if len(owners) != 1:
            raise AssertionError(f"{category} marker at ({x}, {y}) um lies in no single case")
        counts[owners[0]][category] = counts[owners[0]].get(category, 0) + 1
    return folder, counts


def deck_params():
    for name in DECK_CASES:
        marks = []
        if name in LISTED_MISSES:
            marks.append(pytest.mark.xfail(strict=False, raises=AssertionError, reason=LISTED_MISSES[name]))
        yield pytest.param(name, marks=marks, id=name)


@pytest.mark.parametrize("name", list(deck_params()))
def test_deck_agrees(deck, name):
    folder, counts = deck
    rule, case = DECK_CASES[name]
    path = cases.write(case, folder)
    found = counts[name]
    if rule == "LU.b":
        result, _ = lu_b.measure(path)
        assert result.passed == (found.get("LU.b", 0) == 0), f"ours {result.passed}, deck markers {found}"
        return

    # Every wide-line rule is compared, not only the one the case was drawn for.
    findings, _ = wide_space.measure(path)
    ours = {item.rule.deck: item.passed for item in findings}
    theirs = {deck_rule: found.get(deck_rule, 0) == 0 for deck_rule in ours}
    assert ours == theirs, f"deck markers {found}"
