import os
import re
import subprocess
import xml.etree.ElementTree as ET
from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

from divvy_cells.checks import ihp_rules
from divvy_cells.checks.klayout_lvs import interpreter
from divvy_cells.checks.ihp_rules import check_cell, main
from divvy_cells.checks.layout import CheckError
from divvy_cells.kit import load_kit

KIT = load_kit("sg13g2")
DECK = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"


def draw(path, boxes, name="cell"):
    """A one-cell GDS of (layer, (x0, y0, x1, y1)) boxes in nm."""
    library = gdstk.Library()
    cell = library.new_cell(name)
    for layer, (x0, y0, x1, y1) in boxes:
        number, datatype = KIT.layer(layer)
        cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))
    library.write_gds(str(path))
    return path


def tie(x=0, y=0):
    """A contacted substrate tie of 1 um by 1 um."""
    return [("diff", (x, y, x + 1000, y + 1000)), ("pplus", (x - 100, y - 100, x + 1100, y + 1100)),
            ("cont", (x + 420, y + 420, x + 580, y + 580))]


def nplus_right(distance, y=0):
    """An N+ area of 1 um by 1 um whose far side lies distance right of the tie at the origin."""
    far = 1000 + distance
    return [("diff", (far - 1000, y, far, y + 1000))]


def nplus_left(distance, y=0):
    return [("diff", (-distance, y, -distance + 1000, y + 1000))]


# latch-up
def test_nplus_exactly_20um_from_its_tie_passes(tmp_path):
    result = check_cell(KIT, draw(tmp_path / "lu.gds", tie() + nplus_right(20000)))
    assert result.failures == []
    assert result.figures["LU.b"] == pytest.approx(20000)


def test_nplus_20_005um_from_its_tie_fails(tmp_path):
    result = check_cell(KIT, draw(tmp_path / "lu.gds", tie() + nplus_right(20005)))
    assert result.figures["LU.b"] == pytest.approx(20005)
    assert len(result.failures) == 1
    assert result.failures[0].startswith("LU.b") and "20.005 um" in result.failures[0]


def test_farthest_corner_off_the_axis_is_euclidean(tmp_path):
    # far corner 19.995 um along x and 0.5 um above the tie's top: 20.001 um away
    boxes = tie() + [("diff", (2000, 1000, 20995, 1500))]
    result = check_cell(KIT, draw(tmp_path / "lu.gds", boxes))
    assert result.figures["LU.b"] == pytest.approx((19995 ** 2 + 500 ** 2) ** 0.5)
    assert result.failures


def ring(x0, y0, x1, y1, width=300):
    """A contacted tie ring whose inner edges are the box given, in nm."""
    sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
             (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
    boxes = []
    for a, b, c, d in sides:
        boxes += [("diff", (a, b, c, d)), ("pplus", (a - 100, b - 100, c + 100, d + 100)),
                  ("cont", (a + 70, b + 70, a + 230, b + 230))]
    return boxes


def test_midway_between_two_ties_is_found(tmp_path):
    # inner edges 40.01 um apart: the N+ area is 20.005 um from the ring all along a stretch of the
    # line midway, which lies 75 nm off the halving of the area
    boxes = ring(570, 570, 50570, 40580) + [("diff", (780, 1000, 50360, 40000))]
    result = check_cell(KIT, draw(tmp_path / "lu.gds", boxes))
    assert result.figures["LU.b"] == pytest.approx(20005, abs=0.01)
    assert result.failures


def test_search_that_does_not_settle_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ihp_rules, "BUDGET", 1)
    boxes = ring(570, 570, 50570, 40580) + [("diff", (780, 1000, 50360, 40000))]
    with pytest.raises(CheckError, match="not settled"):
        check_cell(KIT, draw(tmp_path / "lu.gds", boxes))


@pytest.mark.parametrize("right, left", [(10000, 15000), (15000, 10000)])
def test_farthest_of_two_areas_is_reported(tmp_path, right, left):
    boxes = tie() + nplus_right(right) + nplus_left(left)
    result = check_cell(KIT, draw(tmp_path / "lu.gds", boxes))
    assert result.figures["LU.b"] == pytest.approx(15000)
    assert result.failures == []


@pytest.mark.parametrize("ties", [
    [],
    [("diff", (0, 0, 1000, 1000)), ("pplus", (-100, -100, 1100, 1100))],
    tie() + [("nwell", (-1000, -1000, 2000, 2000))],
], ids=["no tie", "tie without a contact", "tie in an N-well"])
def test_nplus_without_a_substrate_tie_fails(tmp_path, ties):
    result = check_cell(KIT, draw(tmp_path / "lu.gds", ties + nplus_right(3000)))
    assert any(message.startswith("LU.b") and "no contacted substrate tie" in message for message in result.failures)


@pytest.mark.parametrize("cover", ["nwell", "pwell_block", "nsd_block"])
def test_nplus_outside_the_pwell_or_without_nsd_is_not_judged(tmp_path, cover):
    boxes = nplus_right(3000) + [(cover, (2000, -1000, 6000, 2000))]
    result = check_cell(KIT, draw(tmp_path / "lu.gds", boxes))
    assert result.failures == []
    assert result.figures["LU.b"] is None


# wide lines: rule, layer, wider than, run longer than, least space, width of the neighbour
WIDE = [
    ("M1.e", "met1", 300, 1000, 220, 160),
    ("M1.f", "met1", 10000, 10000, 600, 160),
    ("Mn.e", "met2", 390, 1000, 240, 200),
    ("Mn.e", "met5", 390, 1000, 240, 200),
    ("Mn.f", "met3", 10000, 10000, 600, 200),
    ("TM2.bR", "topmetal2", 5000, 50000, 5000, 2000),
]
STEP = KIT.grid


def pair(layer, width, run, space, neighbour, x=0, vertical=False):
    """A line of the given width and a narrower one beside it, both run long."""
    boxes = [(x, 0, x + width, run), (x + width + space, 0, x + width + space + neighbour, run)]
    if vertical:
        boxes = [(y0, x0, y1, x1) for x0, y0, x1, y1 in boxes]
    return [(layer, box) for box in boxes]


@pytest.mark.parametrize("rule, layer, width, run, space, neighbour", WIDE)
def test_wide_line_at_the_space_passes(tmp_path, rule, layer, width, run, space, neighbour):
    boxes = pair(layer, width + STEP, run + STEP, space, neighbour)
    result = check_cell(KIT, draw(tmp_path / "wide.gds", boxes))
    assert result.failures == []
    assert result.figures[rule] == 0


@pytest.mark.parametrize("rule, layer, width, run, space, neighbour", WIDE)
def test_wide_line_a_step_under_the_space_fails(tmp_path, rule, layer, width, run, space, neighbour):
    boxes = pair(layer, width + STEP, run + STEP, space - STEP, neighbour)
    result = check_cell(KIT, draw(tmp_path / "wide.gds", boxes))
    assert result.figures[rule] == -STEP
    assert [message.split(":")[0] for message in result.failures] == [rule]


@pytest.mark.parametrize("rule, layer, width, run, space, neighbour", WIDE)
def test_line_not_wider_than_the_rule_passes(tmp_path, rule, layer, width, run, space, neighbour):
    boxes = pair(layer, width, run + STEP, space - STEP, neighbour)
    result = check_cell(KIT, draw(tmp_path / "wide.gds", boxes))
    assert result.failures == []


@pytest.mark.parametrize("rule, layer, width, run, space, neighbour", WIDE)
def test_run_not_longer_than_the_rule_passes(tmp_path, rule, layer, width, run, space, neighbour):
    boxes = pair(layer, width + STEP, run, space - STEP, neighbour)
    result = check_cell(KIT, draw(tmp_path / "wide.gds", boxes))
    assert result.failures == []


def test_topmetal2_pair_inside_ind_is_not_judged(tmp_path):
    boxes = pair("topmetal2", 5005, 50005, 4995, 2000) + [("ind", (-1000, -1000, 15000, 51000))]
    result = check_cell(KIT, draw(tmp_path / "wide.gds", boxes))
    assert result.failures == []


def test_vertical_pair_a_step_under_the_space_fails(tmp_path):
    boxes = pair("met1", 305, 1005, 215, 160, vertical=True)
    result = check_cell(KIT, draw(tmp_path / "wide.gds", boxes))
    assert [message.split(":")[0] for message in result.failures] == ["M1.e"]


@pytest.mark.parametrize("first, second", [(250, 230), (230, 250)])
def test_least_of_two_spaces_is_reported(tmp_path, first, second):
    boxes = pair("met1", 305, 1005, first, 160) + pair("met1", 305, 1005, second, 160, x=5000)
    result = check_cell(KIT, draw(tmp_path / "wide.gds", boxes))
    assert result.figures["M1.e"] == 10
    assert result.failures == []


@pytest.mark.parametrize("first, second", [("met2", "met4"), ("met4", "met2")])
def test_least_space_over_the_metals_of_one_rule_is_reported(tmp_path, first, second):
    boxes = pair(first, 395, 1005, 250, 200) + pair(second, 395, 1005, 245, 200)
    result = check_cell(KIT, draw(tmp_path / "wide.gds", boxes))
    assert result.figures["Mn.e"] == 5


# inputs
def test_missing_file_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        check_cell(KIT, tmp_path / "absent.gds")


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    with pytest.raises(CheckError, match="cannot be read"):
        check_cell(KIT, path)


def test_empty_cell_fails(tmp_path):
    with pytest.raises(CheckError, match="empty"):
        check_cell(KIT, draw(tmp_path / "empty.gds", []))


def test_other_kit_is_refused(tmp_path):
    path = draw(tmp_path / "lu.gds", tie())
    with pytest.raises(CheckError, match="refused"):
        check_cell(load_kit("sky130"), path)


def test_unknown_kit_fails_the_command(tmp_path, capsys):
    path = draw(tmp_path / "lu.gds", tie() + nplus_right(3000))
    assert main(["--kit", "nokit", str(path)]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().out


def test_command_prints_the_figures_and_fails_a_cell(tmp_path, capsys):
    good = draw(tmp_path / "good.gds", tie() + nplus_right(3000))
    bad = draw(tmp_path / "bad.gds", tie() + nplus_right(20005))
    assert main(["--kit", "sg13g2", str(good)]) == 0
    assert "pass sg13g2 good  LU.b 3.000  M1.e n/a" in capsys.readouterr().out
    assert main(["--kit", "sg13g2", str(good), str(bad)]) == 1
    out = capsys.readouterr().out
    assert "FAIL sg13g2 bad: LU.b" in out and "2 checked, 1 failed" in out


# the kit's own deck on the same cases, in one run: structures 100 um apart, each with its own tie
DECK_CASES = {"at 20 um": nplus_right(20000), "at 20.005 um": nplus_right(20005),
              "wholly beyond": [("diff", (21005, 0, 22005, 1000))]}
PITCH = 100000


@pytest.fixture(scope="module")
def deck_markers(tmp_path_factory):
    """Bands of the deck's LU.b markers, or a failure when the deck did not run the rule."""
    folder = tmp_path_factory.mktemp("deck")
    boxes = []
    for index, case in enumerate(DECK_CASES.values()):
        boxes += [(layer, (x0, y0 + index * PITCH, x1, y1 + index * PITCH))
                  for layer, (x0, y0, x1, y1) in tie() + case]
    path = draw(folder / "lu.gds", boxes, name="lu")
    if not os.environ.get("PDK_ROOT") or not DECK.is_file():
        raise RuntimeError(f"the kit's DRC deck {DECK} is missing (PDK_ROOT must name the kits)")
    python, _ = interpreter()
    run = subprocess.run([python, str(DECK), f"--path={path}", "--table=latchup", "--mp=1",
                          "--density_thr=1", f"--run_dir={folder / 'run'}"],
                         cwd=folder, capture_output=True, text=True)
    reports = list((folder / "run").glob("*.lyrdb"))
    if len(reports) != 1:
        raise RuntimeError(f"the deck left {len(reports)} reports (exit {run.returncode}): {run.stderr[-2000:]}")
    root = ET.parse(reports[0]).getroot()
    if "LU.b" not in [name.text for name in root.iter("name")]:
        raise RuntimeError("the deck's report has no LU.b category, so the rule did not run")
    bands = set()
    for item in root.iter("item"):
        if item.findtext("category").strip("'") != "LU.b":
            continue
        for value in item.iter("value"):
            ys = [float(y) for y in re.findall(r"[-\d.]+,([-\d.]+)", value.text)]
            bands.add(round(min(ys) * 1000 / PITCH))
    return bands


def deck_fails(deck_markers, case):
    return list(DECK_CASES).index(case) in deck_markers


def script_fails(tmp_path, case):
    return bool(check_cell(KIT, draw(tmp_path / "lu.gds", tie() + DECK_CASES[case])).failures)


@pytest.mark.parametrize("case", ["at 20 um", "wholly beyond"])
def test_kit_deck_agrees(deck_markers, tmp_path, case):
    assert deck_fails(deck_markers, case) == script_fails(tmp_path, case)


# The deck flags N+Activ that does not touch the ties grown by 20 um, so an area with only part of
# itself beyond 20 um passes there.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="miss:ihp-rules:kit-deck-lu-b in signoff/pending")
def test_kit_deck_agrees_just_past_20um(deck_markers, tmp_path):
    assert deck_fails(deck_markers, "at 20.005 um") == script_fails(tmp_path, "at 20.005 um")


def test_cases_hold_every_threshold_of_the_kit_file():
    # the cases above hold the rules document's values as literals; the script reads the kit file
    kit_rules = {(rule.name, rule.width, rule.run, rule.space) for rule in ihp_rules.wide_rules(KIT)}
    assert kit_rules == {(rule, width, run, space) for rule, _, width, run, space, _ in WIDE}
    assert {layer for rule in ihp_rules.wide_rules(KIT) for layer in rule.layers} >= {layer for _, layer, *_ in WIDE}
    assert KIT.rule("substrate_tie_reach") == 20000


def test_wide_rule_read_from_the_kit_file(tmp_path):
    # a kit file whose Mn.e space is one step larger fails the pair that the document's value passes
    table = tuple({**entry, "space": entry["space"] + STEP} if entry["rule"] == "Mn.e" else entry
                  for entry in KIT.wide)
    wider = replace(KIT, wide=table)
    boxes = pair("met2", 390 + STEP, 1000 + STEP, 240, 200)
    assert check_cell(KIT, draw(tmp_path / "wide.gds", boxes)).failures == []
    assert [m.split(":")[0] for m in check_cell(wider, draw(tmp_path / "wide.gds", boxes)).failures] == ["Mn.e"]
