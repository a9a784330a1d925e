"""Tests of the wide-metal spacing check."""

import os
import random
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

from conftest import drawn_gds, write_gds
from dasher_quartz import kit
from dasher_quartz.checks.wide_metal import LAYER_RULES, main, um, wide_metal_spacing

ROOT = Path(__file__).resolve().parents[1]

# Every rule on every layer it covers
LAYER_RULE_PAIRS = [(layer, rule) for layer, rules in LAYER_RULES for rule in rules]

# Neighbour widths in um, narrow enough never to count as wide themselves
NEIGHBOUR = {"Metal1": 0.2, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal2": 2.0}

# Wide line length beyond each end of the neighbour, in um
OVERHANG = 1.0

# Switches that keep the kit deck to the Metal1 table, flat and on one thread
DECK_SWITCHES = ["run_mode=flat", "no_feol=true", "no_beol=true", "tables=metal1", "no_offgrid=true",
                 "no_angle=true", "no_pin=true", "no_forbidden=true", "threads=1"]


def units(value_um):
    """Micrometres to whole database units, without the 5 nm snap of kit.to_dbu."""
    count = round(value_um / kit.DBU)
    assert abs(count * kit.DBU - value_um) < 1e-9, f"{value_um} um is not a whole number of dbu"
    return count


def new_cell(name="TOP"):
    layout = db.Layout()
    layout.dbu = kit.DBU
    return layout, layout.create_cell(name)


def draw(cell, layer, left, bottom, right, top, trans=db.Trans()):
    """A box given in um, placed by a transformation in dbu."""
    box = db.Box(units(left), units(bottom), units(right), units(top)).transformed(trans)
    cell.shapes(kit.layer(cell.layout(), layer)).insert(box)


def outline(cell, layer, points):
    cell.shapes(kit.layer(cell.layout(), layer)).insert(db.Polygon([db.Point(units(x), units(y)) for x, y in points]))


def beside(cell, layer, width, space, run, x=0.0, y=0.0, trans=db.Trans()):
    """A wide line with a narrow neighbour above it, and the centre of the gap between them, in um."""
    draw(cell, layer, x, y, x + run + 2 * OVERHANG, y + width, trans)
    bottom = y + width + space
    draw(cell, layer, x + OVERHANG, bottom, x + OVERHANG + run, bottom + NEIGHBOUR[layer], trans)
    return x + OVERHANG + run / 2, y + width + space / 2


def check(layout, name="TOP"):
    violations, summary = wide_metal_spacing(layout, name, report=print)
    print(f"{len(violations)} violations")
    return violations, summary


def rule_summary(summary, layer, rule):
    found = [item for item in summary.rules if (item.layer, item.rule) == (layer, rule)]
    assert len(found) == 1
    return found[0]


def limits(rule):
    """Space, width and run of a rule in dbu."""
    return units(kit.rule(rule)), units(kit.rule(f"{rule}.width")), units(kit.rule(f"{rule}.run"))


# Cases around each limit, as changes in dbu to the width, space and run limits
FAILING = {
    "10 dbu wider, 1 dbu closer, 10 dbu longer": (10, -1, 10),
    "1 dbu wider, 1 dbu closer, 1 dbu longer": (1, -1, 1),
}
PASSING = {
    "at the space": (10, 0, 10),
    "at the width": (0, -1, 10),
    "at the width, 10 dbu closer": (0, -10, 10),
    "10 dbu narrower, 20 dbu closer": (-10, -20, 10),
    "at the run": (10, -1, 0),
    "10 dbu shorter run": (10, -1, -10),
}


def drawn_case(rule, changes):
    """Width, space and run in um of a case, as changes in dbu to the rule's limits."""
    space, width, run = limits(rule)
    more_width, more_space, more_run = changes
    return (width + more_width) * kit.DBU, (space + more_space) * kit.DBU, (run + more_run) * kit.DBU


@pytest.mark.parametrize("case", list(FAILING))
@pytest.mark.parametrize("layer, rule", LAYER_RULE_PAIRS)
def test_space_just_past_every_limit_fails(layer, rule, case):
    drawn = drawn_case(rule, FAILING[case])
    print(f"{layer} {rule}: {drawn[1]:.3f} um beside a {drawn[0]:.3f} um line over {drawn[2]:.3f} um")
    layout, cell = new_cell()
    centre = beside(cell, layer, *drawn)
    violations, summary = check(layout)

    # Expect the one gap, measured exactly, and nothing from the layer's other rule
    assert [(item.layer, item.rule) for item in violations] == [(layer, rule)]
    assert violations[0].space == pytest.approx(drawn[1], abs=1e-9)
    assert violations[0].run == pytest.approx(drawn[2], abs=1e-9)
    assert (violations[0].x, violations[0].y) == pytest.approx(centre, abs=1e-9)
    assert violations[0].box.height() == pytest.approx(drawn[1], abs=1e-9)
    found = rule_summary(summary, layer, rule)
    assert found.wide == 1 and found.violations == 1
    assert found.least == pytest.approx(drawn[1], abs=1e-9)


@pytest.mark.parametrize("case", list(PASSING))
@pytest.mark.parametrize("layer, rule", LAYER_RULE_PAIRS)
def test_space_short_of_any_limit_passes(layer, rule, case):
    drawn = drawn_case(rule, PASSING[case])
    print(f"{layer} {rule}: {drawn[1]:.3f} um beside a {drawn[0]:.3f} um line over {drawn[2]:.3f} um")
    layout, cell = new_cell()
    beside(cell, layer, *drawn)
    violations, summary = check(layout)
    assert violations == []

    # Report the least space only where the rule applies
    found = rule_summary(summary, layer, rule)
    more_width, _, more_run = PASSING[case]
    applies = more_width > 0 and more_run > 0
    assert found.wide == (1 if more_width > 0 else 0)
    if applies:
        assert found.least == pytest.approx(drawn[1], abs=1e-9)
    else:
        assert found.least is None


# Figures of the rule table, width, space and run in um, and the rule each one breaks
EXAMPLES = [
    ("Metal1", 0.31, 0.219, 1.01, "M1.e"),
    ("Metal1", 0.31, 0.22, 1.01, None),
    ("Metal1", 0.29, 0.2, 1.01, None),
    ("Metal1", 0.30, 0.2, 1.01, None),
    ("Metal1", 0.31, 0.219, 1.0, None),
    ("Metal1", 10.01, 0.59, 10.01, "M1.f"),
    ("Metal1", 10.01, 0.6, 10.01, None),
    ("Metal1", 10.0, 0.59, 10.01, None),
    ("Metal1", 10.01, 0.59, 10.0, None),
    *[(f"Metal{number}", *figures) for number in (2, 3, 4, 5) for figures in [
        (0.40, 0.239, 1.01, "Mn.e"),
        (0.40, 0.24, 1.01, None),
        (0.39, 0.23, 1.01, None),
        (0.40, 0.239, 1.0, None),
        (10.01, 0.59, 10.01, "Mn.f"),
        (10.01, 0.6, 10.01, None),
        (10.0, 0.59, 10.01, None),
        (10.01, 0.59, 10.0, None),
    ]],
    ("TopMetal2", 5.01, 4.99, 50.01, "TM2.bR"),
    ("TopMetal2", 5.01, 5.0, 50.01, None),
    ("TopMetal2", 5.0, 4.99, 50.01, None),
    ("TopMetal2", 5.01, 4.99, 50.0, None),
]


@pytest.mark.parametrize("layer, width, space, run, broken", EXAMPLES)
def test_rule_table_figures(layer, width, space, run, broken):
    print(f"{layer}: {space} um beside a {width} um line over {run} um")
    layout, cell = new_cell()
    beside(cell, layer, width, space, run)
    violations, summary = check(layout)
    assert [item.rule for item in violations] == ([broken] if broken else [])
    if broken:
        assert violations[0].space == pytest.approx(space, abs=1e-9)
        assert violations[0].run == pytest.approx(run, abs=1e-9)


@pytest.mark.parametrize("width, run", [(10.0, 10.01), (10.01, 10.0)])
def test_very_wide_limits_fall_back_to_the_wide_space(width, run):
    layout, cell = new_cell()
    beside(cell, "Metal1", width, 0.59, run)
    violations, summary = check(layout)

    # Only M1.e's 0.22 um applies, which 0.59 um meets by more than M1.e's reach of 0.44 um
    assert violations == []
    assert rule_summary(summary, "Metal1", "M1.e").wide == 1
    assert rule_summary(summary, "Metal1", "M1.e").least is None
    assert rule_summary(summary, "Metal1", "M1.f").least is None


@pytest.mark.parametrize("mirror", [False, True])
@pytest.mark.parametrize("angle", [0, 1, 2, 3])
def test_every_direction_of_the_gap(angle, mirror):
    layout, cell = new_cell()
    trans = db.Trans(angle, mirror, 0, 0)
    centre = beside(cell, "Metal1", 0.31, 0.219, 1.01, trans=trans)
    violations, summary = check(layout)
    expected = db.DTrans(angle, mirror, 0, 0) * db.DPoint(*centre)
    assert len(violations) == 1
    assert violations[0].space == pytest.approx(0.219, abs=1e-9)
    assert violations[0].run == pytest.approx(1.01, abs=1e-9)
    assert (violations[0].x, violations[0].y) == pytest.approx((expected.x, expected.y), abs=1e-9)


def two_gaps(near, far, order):
    """Two 0.31 um Metal1 lines with neighbours at two spaces, drawn in the given order, and each gap's centre."""
    layout, cell = new_cell()
    cases = [(near, 0.0), (far, 10.0)]
    if order == "far first":
        cases.reverse()
    return layout, {space: beside(cell, "Metal1", 0.31, space, 1.01, x=x) for space, x in cases}


@pytest.mark.parametrize("order", ["near first", "far first"])
@pytest.mark.parametrize("near, far", [(0.2, 0.21), (0.21, 0.2)])
def test_least_violation_wins_in_either_order(near, far, order):
    layout, centres = two_gaps(near, far, order)
    violations, summary = check(layout)

    # Sort the violations least first, the least at its own gap
    least = min(near, far)
    assert [round(item.space, 6) for item in violations] == sorted((near, far))
    assert (violations[0].x, violations[0].y) == pytest.approx(centres[least], abs=1e-9)
    found = rule_summary(summary, "Metal1", "M1.e")
    assert found.least == pytest.approx(least, abs=1e-9)
    assert (found.least_x, found.least_y) == pytest.approx(centres[least], abs=1e-9)


@pytest.mark.parametrize("order", ["near first", "far first"])
@pytest.mark.parametrize("near, far", [(0.25, 0.3), (0.3, 0.25)])
def test_least_space_of_a_passing_layout_in_either_order(near, far, order):
    layout, centres = two_gaps(near, far, order)
    violations, summary = check(layout)
    least = min(near, far)
    found = rule_summary(summary, "Metal1", "M1.e")
    assert violations == []
    assert found.least == pytest.approx(least, abs=1e-9)
    assert (found.least_x, found.least_y) == pytest.approx(centres[least], abs=1e-9)


@pytest.mark.parametrize("order", ["Metal1 first", "Metal2 first"])
@pytest.mark.parametrize("metal1, metal2", [(0.219, 0.2), (0.2, 0.23)])
def test_least_violation_across_layers_in_either_order(metal1, metal2, order, capsys, tmp_path):
    layout, cell = new_cell("block")
    cases = [("Metal1", metal1, 0.31, 0.0), ("Metal2", metal2, 0.4, 10.0)]
    if order == "Metal2 first":
        cases.reverse()
    centres = {layer: beside(cell, layer, width, space, 1.01, x=x) for layer, space, width, x in cases}

    # Name the least space in the last line, whichever layer holds it
    assert main([str(write_gds(layout, tmp_path / "block.gds")), "block"]) == 1
    last = capsys.readouterr().out.strip().splitlines()[-1]
    print(last)
    layer, rule, space = ("Metal1", "M1.e", metal1) if metal1 < metal2 else ("Metal2", "Mn.e", metal2)
    x, y = centres[layer]
    assert last == (f"WIDE-METAL FAIL block: 2 violations, least space {um(space)} um on {layer} ({rule}) "
                    f"at ({um(x)}, {um(y)})")


def test_wide_pair_is_one_violation():
    layout, cell = new_cell()
    draw(cell, "Metal1", 0.0, 0.0, 5.0, 0.4)
    draw(cell, "Metal1", 0.0, 0.61, 5.0, 1.01)
    violations, summary = check(layout)

    # Both lines measure the gap, which counts once
    assert rule_summary(summary, "Metal1", "M1.e").wide == 2
    assert len(violations) == 1
    assert violations[0].space == pytest.approx(0.21, abs=1e-9)
    assert violations[0].run == pytest.approx(5.0, abs=1e-9)


# A U of a 0.31 um arm and a 0.2 um arm, 3 um long, with a 0.2 um gap between them
U_SHAPE = [(0, 0), (0.71, 0), (0.71, 3.4), (0.51, 3.4), (0.51, 0.4), (0.31, 0.4), (0.31, 3.4), (0, 3.4)]


def test_notch_inside_one_polygon_is_left_to_the_plain_space():
    layout, cell = new_cell()
    outline(cell, "Metal1", U_SHAPE)
    violations, summary = check(layout)
    found = rule_summary(summary, "Metal1", "M1.e")
    assert violations == []
    assert found.notches == 1
    assert found.least is None


def test_same_arms_as_two_polygons_fail():
    layout, cell = new_cell()
    draw(cell, "Metal1", 0.0, 0.0, 0.31, 3.4)
    draw(cell, "Metal1", 0.51, 0.4, 0.71, 3.4)
    violations, summary = check(layout)
    assert len(violations) == 1
    assert violations[0].space == pytest.approx(0.2, abs=1e-9)
    assert violations[0].run == pytest.approx(3.0, abs=1e-9)
    assert rule_summary(summary, "Metal1", "M1.e").notches == 0


@pytest.mark.parametrize("depth, notches", [(1.0, 0), (1.5, 1)])
def test_slot_in_a_wide_line_is_a_notch(depth, notches):
    layout, cell = new_cell()
    outline(cell, "Metal1", [(0, 0), (5.0, 0), (5.0, 2.0), (2.6, 2.0), (2.6, 2.0 - depth), (2.4, 2.0 - depth),
                             (2.4, 2.0), (0, 2.0)])
    violations, summary = check(layout)
    assert violations == []
    assert rule_summary(summary, "Metal1", "M1.e").notches == notches


@pytest.mark.parametrize("reach, fails", [("narrow part", False), ("whole line", True)])
def test_line_that_narrows_is_wide_only_where_it_is_wide(reach, fails):
    layout, cell = new_cell()
    outline(cell, "Metal1", [(0, 0), (6.0, 0), (6.0, 0.2), (3.0, 0.2), (3.0, 0.31), (0, 0.31)])
    if reach == "narrow part":
        draw(cell, "Metal1", 3.3, 0.4, 6.0, 0.6)
    else:
        draw(cell, "Metal1", 0.0, 0.529, 6.0, 0.729)
    violations, summary = check(layout)
    assert rule_summary(summary, "Metal1", "M1.e").wide == 1
    if fails:
        assert len(violations) == 1
        assert violations[0].space == pytest.approx(0.219, abs=1e-9)
        assert violations[0].run == pytest.approx(3.0, abs=1e-9)
    else:
        assert violations == []


def slanted(cell, bottom):
    """A 0.4 um bar and a neighbour whose lower edge falls at a slope of one half to a corner at bottom."""
    draw(cell, "Metal1", 0.0, 0.0, 5.0, 0.4)
    outline(cell, "Metal1", [(1.0, bottom + 1.0), (3.0, bottom), (3.2, bottom), (3.2, bottom + 1.2)])


@pytest.mark.parametrize("bottom, fails", [(0.62, False), (0.619, True)])
def test_slanted_edge_measures_at_its_nearest_corner(bottom, fails):
    layout, cell = new_cell()
    slanted(cell, bottom)
    violations, summary = check(layout)

    # The corner (3.0, bottom) is nearest, and the slanted edge spans 2 um along the bar
    assert rule_summary(summary, "Metal1", "M1.e").least == pytest.approx(bottom - 0.4, abs=1e-9)
    if fails:
        assert len(violations) == 1
        assert violations[0].space == pytest.approx(0.219, abs=1e-9)
        assert violations[0].run == pytest.approx(2.0, abs=1e-9)
    else:
        assert violations == []


def test_hierarchy_is_flattened():
    layout, top = new_cell()
    child = layout.create_cell("wide")
    draw(child, "Metal2", 0.0, 0.0, 3.01, 0.4)
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(1, False, units(5.0), units(1.0))))

    # Place the neighbour left of the rotated line, at 0.239 um
    draw(top, "Metal2", 5.0 - 0.4 - 0.239 - 0.2, 2.0, 5.0 - 0.4 - 0.239, 4.0)
    violations, summary = check(layout)
    assert [(item.layer, item.rule) for item in violations] == [("Metal2", "Mn.e")]
    assert violations[0].space == pytest.approx(0.239, abs=1e-9)
    assert violations[0].run == pytest.approx(2.0, abs=1e-9)


def test_finer_database_unit_keeps_the_limits(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.0005
    cell = layout.create_cell("TOP")
    layer = kit.layer(layout, "Metal1")
    cell.shapes(layer).insert(db.DBox(0.0, 0.0, 3.01, 0.31))
    cell.shapes(layer).insert(db.DBox(1.0, 0.5295, 2.01, 0.7295))
    violations, summary = check(write_gds(layout, tmp_path / "fine.gds"))
    assert len(violations) == 1
    assert violations[0].space == pytest.approx(0.2195, abs=1e-9)


def test_path_and_layout_agree(tmp_path):
    layout, cell = new_cell()
    beside(cell, "Metal3", 0.4, 0.239, 1.01)
    from_layout = check(layout)
    from_path = check(write_gds(layout, tmp_path / "metal3.gds"))
    assert [(item.space, item.run, item.x, item.y) for item in from_layout[0]] == \
        [(item.space, item.run, item.x, item.y) for item in from_path[0]]
    assert len(from_path[0]) == 1


def test_layers_without_metal_pass_and_are_named(tmp_path, capsys):
    layout, cell = new_cell()
    beside(cell, "Metal1", 0.31, 0.22, 1.01)
    assert main([str(write_gds(layout, tmp_path / "metal1.gds")), "TOP"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "Metal2: no metal, nothing to check" in out
    assert out.strip().splitlines()[-1] == (
        "WIDE-METAL PASS TOP: 2 rules on Metal1, 1 wide piece, no space below the limits, "
        "no metal on Metal2, Metal3, Metal4, Metal5, TopMetal2")


def test_cell_without_metal_passes_and_says_so(tmp_path, capsys):
    layout, cell = new_cell()
    draw(cell, "Activ", 0.0, 0.0, 1.0, 1.0)
    assert main([str(write_gds(layout, tmp_path / "bare.gds")), "TOP"]) == 0
    last = capsys.readouterr().out.strip().splitlines()[-1]
    print(last)
    assert last == "WIDE-METAL PASS TOP: no metal on any checked layer"


def test_fail_line_and_exit(tmp_path, capsys):
    layout, cell = new_cell()
    beside(cell, "Metal1", 0.31, 0.219, 1.01)
    assert main([str(write_gds(layout, tmp_path / "planted.gds")), "TOP"]) == 1
    last = capsys.readouterr().out.strip().splitlines()[-1]
    print(last)
    assert last == "WIDE-METAL FAIL TOP: 1 violation, least space 0.219 um on Metal1 (M1.e) at (1.505, 0.4195)"


def error_of(capsys, arguments):
    status = main(arguments)
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    assert "WIDE-METAL PASS" not in captured.out and "WIDE-METAL FAIL" not in captured.out
    return status, captured.err.strip().splitlines()[-1]


def test_missing_gds_is_an_error(tmp_path, capsys):
    status, line = error_of(capsys, [str(tmp_path / "absent.gds"), "TOP"])
    assert status == 2
    assert line.startswith("WIDE-METAL ERROR TOP: no layout file")


def test_garbled_gds_is_an_error(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    status, line = error_of(capsys, [str(path), "TOP"])
    assert status == 2
    assert line.startswith("WIDE-METAL ERROR TOP: can't read")


def test_truncated_gds_is_an_error(tmp_path, capsys):
    layout, cell = new_cell()
    beside(cell, "Metal1", 0.31, 0.219, 1.01)
    data = write_gds(layout, tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[: len(data) // 2])
    status, line = error_of(capsys, [str(path), "TOP"])
    assert status == 2
    assert line.startswith("WIDE-METAL ERROR TOP:")


def test_unknown_top_cell_is_an_error(tmp_path, capsys):
    layout, cell = new_cell()
    beside(cell, "Metal1", 0.31, 0.219, 1.01)
    status, line = error_of(capsys, [str(write_gds(layout, tmp_path / "top.gds")), "ELSEWHERE"])
    assert status == 2
    assert line == "WIDE-METAL ERROR ELSEWHERE: the layout has no cell named 'ELSEWHERE'"


@pytest.mark.parametrize("space, status, verdict", [(0.219, 1, "FAIL"), (0.22, 0, "PASS")])
def test_command_as_a_process(tmp_path, space, status, verdict):
    layout, cell = new_cell("bias_ref")
    beside(cell, "Metal1", 0.31, space, 1.01)
    path = write_gds(layout, tmp_path / "bias_ref.gds")
    command = [sys.executable, "-m", "dasher_quartz.checks.wide_metal", str(path), "bias_ref"]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, timeout=120, cwd=ROOT,
                            env=dict(os.environ, PYTHONPATH=str(ROOT / "src")))
    print(result.stdout, result.stderr)
    lines = result.stdout.strip().splitlines()
    assert result.returncode == status
    assert lines[0] == f"reading {path}"
    assert any(line.startswith("Metal1 M1.e: 1 wide piece wider than 0.3 um") for line in lines)
    assert lines[-1].startswith(f"WIDE-METAL {verdict} bias_ref:")


@pytest.fixture(scope="module")
def xo_ccap_gds(tmp_path_factory):
    """xo_ccap drawn by the klayout binary from this tree."""
    return drawn_gds(tmp_path_factory, "xo_ccap")


@pytest.mark.parametrize("cell", ["bias_ref", "xo_ccap"])
def test_blocks_keep_the_wide_metal_spaces(cell, request, capsys):
    path = request.getfixturevalue(f"{cell}_gds")
    status = main([str(path), cell])
    out = capsys.readouterr().out
    print(out)
    last = out.strip().splitlines()[-1]
    assert status == 0, last
    assert last.startswith(f"WIDE-METAL PASS {cell}:")


def run_deck(gds, report):
    """Run the kit's DRC deck on a GDS with the klayout binary and return its M1.e edge pairs."""
    deck = kit.pdk_root() / "libs.tech" / "klayout" / "tech" / "drc" / "ihp-sg13g2.drc"
    command = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", "topcell=TOP",
               "-rd", f"report={report}"]
    for switch in DECK_SWITCHES:
        command += ["-rd", switch]
    print("running", " ".join(command))
    start = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True, timeout=50)
    print(f"deck finished in {time.monotonic() - start:.1f} s with status {result.returncode}")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "Executing rule M1.e" in result.stdout, result.stdout[-2000:]
    assert Path(report).is_file(), f"the deck wrote no report to {report}"

    # Read the M1.e items of the report database
    pairs = []
    for item in ElementTree.parse(report).getroot().iter("item"):
        if item.findtext("category", "").strip("'") != "M1.e":
            continue
        for value in item.iter("value"):
            text = value.text or ""
            assert text.startswith("edge-pair: "), text
            pairs.append(db.DEdgePair.from_s(text.removeprefix("edge-pair: ")))
    for pair in pairs:
        print(f"  deck M1.e {pair} at {pair.distance():.3f} um")
    return pairs


@pytest.mark.parametrize("space, fails", [(0.219, True), (0.22, False)])
def test_kit_deck_agrees_at_the_m1e_limit(tmp_path, space, fails):
    layout, cell = new_cell()
    beside(cell, "Metal1", 0.31, space, 1.01)
    gds = write_gds(layout, tmp_path / f"m1e_{units(space)}.gds")
    pairs = run_deck(gds, tmp_path / "deck.lyrdb")
    violations, summary = check(gds)
    if fails:
        assert len(pairs) == 1 and pairs[0].distance() == pytest.approx(space, abs=1e-9)
        assert len(violations) == 1 and violations[0].space == pytest.approx(space, abs=1e-9)
    else:
        assert pairs == []
        assert violations == []


# Cases beside each other, 20 um apart, each with whether the deck and this check flag it
DECK_CASES = {
    "notch in one polygon": (lambda cell: outline(cell, "Metal1", U_SHAPE), False, False),
    "same arms apart": (lambda cell: (draw(cell, "Metal1", 0.0, 0.0, 0.31, 3.4),
                                      draw(cell, "Metal1", 0.51, 0.4, 0.71, 3.4)), True, True),
    "slanted at 0.219": (lambda cell: slanted(cell, 0.619), True, True),
    "slanted at 0.22": (lambda cell: slanted(cell, 0.62), False, False),
    "two wide lines at 0.21": (lambda cell: (draw(cell, "Metal1", 0.0, 0.0, 5.0, 0.4),
                                             draw(cell, "Metal1", 0.0, 0.61, 5.0, 1.01)), False, True),
}


def test_kit_deck_on_notches_slants_and_wide_pairs(tmp_path):
    layout, top = new_cell()
    for number, (name, (build, _, _)) in enumerate(DECK_CASES.items()):
        cell = layout.create_cell(f"case{number}")
        build(cell)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(number * units(20.0), 0)))
    gds = write_gds(layout, tmp_path / "cases.gds")
    pairs = run_deck(gds, tmp_path / "deck.lyrdb")
    violations, summary = check(gds)

    # Sort the findings of both into their cases by position
    for number, (name, (_, deck_flags, check_flags)) in enumerate(DECK_CASES.items()):
        left, right = number * 20.0 - 5.0, number * 20.0 + 15.0
        deck = [pair for pair in pairs if left < pair.bbox().center().x < right]
        ours = [item for item in violations if left < item.x < right]
        print(f"{name}: deck {len(deck)}, check {len(ours)}")
        assert bool(deck) == deck_flags, name
        assert bool(ours) == check_flags, name
        if deck and ours:
            assert min(pair.distance() for pair in deck) == pytest.approx(ours[0].space, abs=1e-9)
