"""Tests of the substrate tie distance check (LU.b)."""

import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import write_gds
from dasher_quartz import kit
from dasher_quartz.blocks import BLOCKS
from dasher_quartz.checks.latchup import disk, main, substrate_tie_distance

ROOT = Path(__file__).resolve().parents[1]

# Tie strip on the left edge of every small layout, in um
STRIP = (0.0, 0.0, 0.3, 20.0)


def new_cell(name="TOP"):
    layout = db.Layout()
    layout.dbu = kit.DBU
    return layout, layout.create_cell(name)


def draw(cell, layer_name, shape):
    if isinstance(shape, tuple):
        shape = db.DBox(*shape)
    cell.shapes(kit.layer(cell.layout(), layer_name)).insert(shape)


def nmos(cell, shape):
    """N+ Activ under nSD with a gate across its middle."""
    draw(cell, "Activ", shape)
    box = db.DPolygon(shape).bbox() if isinstance(shape, db.DPolygon) else db.DBox(*shape)
    draw(cell, "nSD", box.enlarged(0.03, 0.03))
    middle = box.center().x
    draw(cell, "GatPoly", (middle - 0.25, box.bottom - 0.18, middle + 0.25, box.top + 0.18))


def tie(cell, shape, well=False):
    """P+ Activ under pSD with one contact, in an NWell when asked."""
    box = db.DBox(*shape)
    draw(cell, "Activ", box)
    draw(cell, "pSD", box.enlarged(0.03, 0.03))
    centre = box.center()
    draw(cell, "Cont", (centre.x - 0.08, centre.y - 0.08, centre.x + 0.08, centre.y + 0.08))
    if well:
        draw(cell, "NWell", box.enlarged(0.31, 0.31))


def check(layout, name="TOP", limit=20.0):
    violations, summary = substrate_tie_distance(layout, name, limit, report=print)
    print(f"{len(violations)} violations, worst {summary.worst:.3f} um at ({summary.worst_x:.3f}, {summary.worst_y:.3f})")
    return violations, summary


@pytest.mark.parametrize("distance, passes", [
    (19.9, True), (20.0, True), (20.001, False), (20.005, False), (20.1, False)])
def test_box_at_the_limit(distance, passes):
    layout, cell = new_cell()
    tie(cell, STRIP)
    nmos(cell, (5.0, 3.0, STRIP[2] + distance, 7.0))
    violations, summary = check(layout)
    assert summary.pieces == 1 and summary.ties == 1

    # The whole far edge is farthest, and the check names its lower end
    assert summary.worst == pytest.approx(distance, abs=1e-6)
    assert (summary.worst_x, summary.worst_y) == pytest.approx((STRIP[2] + distance, 3.0), abs=1e-6)
    if passes:
        assert violations == []
    else:
        assert len(violations) == 1
        assert violations[0].distance == pytest.approx(distance, abs=1e-6)
        assert (violations[0].x, violations[0].y) == pytest.approx((STRIP[2] + distance, 3.0), abs=1e-6)
        assert violations[0].uncovered.left == pytest.approx(STRIP[2] + 20.0, abs=0.001)


@pytest.mark.parametrize("run, rise, passes", [
    (12.0, 16.0, True), (16.0, 12.0, True), (2.655, 19.824, False), (12.003, 16.004, False),
    (16.004, 12.003, False)])
def test_far_corner_against_the_limit(run, rise, passes):
    layout, cell = new_cell()
    tie(cell, (0.0, 0.0, 2.0, 2.0))
    corner = (2.0 + run, 2.0 + rise)
    nmos(cell, (round(2.0 + run / 2, 3), round(2.0 + rise / 2, 3), *corner))
    violations, summary = check(layout)

    # Confirm that the offsets give a whole number of nm, 20.000, 20.001 or 20.005 um
    expected = math.hypot(run, rise)
    print(f"far corner ({corner[0]:.3f}, {corner[1]:.3f}) at {expected:.4f} um by hand")
    assert round(expected, 3) in (20.0, 20.001, 20.005)
    assert summary.worst == pytest.approx(expected, abs=1e-6)
    assert (summary.worst_x, summary.worst_y) == pytest.approx(corner, abs=1e-6)
    if passes:
        assert violations == []
    else:
        assert len(violations) == 1
        assert violations[0].distance == pytest.approx(expected, abs=1e-6)
        assert (violations[0].x, violations[0].y) == pytest.approx(corner, abs=1e-6)


@pytest.mark.parametrize("x_sign, y_sign", [(1, 1), (-1, 1), (1, -1), (-1, -1)])
def test_far_corner_in_every_quadrant(x_sign, y_sign):
    def mirror(left, bottom, right, top):
        xs = sorted((x_sign * left, x_sign * right))
        ys = sorted((y_sign * bottom, y_sign * top))
        return (xs[0], ys[0], xs[1], ys[1])

    layout, cell = new_cell()
    tie(cell, mirror(0.0, 0.0, 2.0, 2.0))
    nmos(cell, mirror(10.0, 6.0, 14.0, 10.0))
    violations, summary = check(layout)

    # Mirror the hand figure of 14.422 um at the corner (14, 10)
    assert violations == []
    assert summary.worst == pytest.approx(math.hypot(12.0, 8.0), abs=1e-6)
    assert (summary.worst_x, summary.worst_y) == pytest.approx((x_sign * 14.0, y_sign * 10.0), abs=1e-6)


@pytest.mark.parametrize("where", ["far above", "far below"])
@pytest.mark.parametrize("order", ["near first", "far first"])
@pytest.mark.parametrize("near, far", [(12.0, 18.0), (15.0, 25.0), (22.0, 27.0)])
def test_worst_piece_wins_in_either_order(near, far, order, where):
    layout, cell = new_cell()
    tie(cell, STRIP)
    rows = [(2.0, 6.0), (12.0, 16.0)]
    if where == "far below":
        rows.reverse()
    pieces = [(5.0, rows[0][0], STRIP[2] + near, rows[0][1]), (5.0, rows[1][0], STRIP[2] + far, rows[1][1])]
    if order == "far first":
        pieces.reverse()
    for piece in pieces:
        nmos(cell, piece)
    violations, summary = check(layout)
    assert summary.pieces == 2
    assert summary.worst == pytest.approx(far, abs=1e-6)
    assert (summary.worst_x, summary.worst_y) == pytest.approx((STRIP[2] + far, rows[1][0]), abs=1e-6)

    # Fail the pieces beyond the limit, worst first, each at the lower end of its far edge
    bottoms = {far: rows[1][0], near: rows[0][0]}
    expected = [(distance, bottoms[distance]) for distance in (far, near) if distance > 20.0]
    found = [(round(violation.distance, 3), round(violation.y, 3)) for violation in violations]
    assert found == expected


@pytest.mark.parametrize("mirrored", [False, True])
@pytest.mark.parametrize("order", ["strip first", "block first"])
def test_nearest_tie_counts_in_either_order(order, mirrored):
    def place(left, bottom, right, top):
        return (30.0 - right, bottom, 30.0 - left, top) if mirrored else (left, bottom, right, top)

    layout, cell = new_cell()
    ties = [place(*STRIP), place(23.0, 3.0, 23.5, 7.0)]
    if order == "block first":
        ties.reverse()
    for shape in ties:
        tie(cell, shape)
    nmos(cell, place(5.0, 3.0, 22.3, 7.0))
    violations, summary = check(layout)

    # The strip alone leaves the far end 22 um away, and the block halves that to 11.35 um at x = 11.65
    middle = 30.0 - 11.65 if mirrored else 11.65
    assert summary.ties == 2
    assert violations == []
    assert summary.worst == pytest.approx(11.35, abs=1e-6)
    assert (summary.worst_x, summary.worst_y) == pytest.approx((middle, 3.0), abs=1e-6)


def test_long_bar_fails_at_its_far_end():
    layout, cell = new_cell()
    tie(cell, (0.0, 0.0, 0.3, 2.0))
    nmos(cell, (1.0, 0.5, 40.0, 1.5))
    violations, summary = check(layout)
    assert len(violations) == 1
    assert violations[0].distance == pytest.approx(39.7, abs=0.01)
    assert violations[0].piece.left == pytest.approx(1.0)
    assert violations[0].uncovered.left == pytest.approx(20.3, abs=0.01)
    assert violations[0].uncovered.right == pytest.approx(40.0)


def test_l_shape_fails_at_its_far_corner():
    layout, cell = new_cell()
    tie(cell, (0.0, 0.0, 0.3, 2.0))
    outline = [(2, 0), (15, 0), (15, 25), (14, 25), (14, 1), (2, 1)]
    nmos(cell, db.DPolygon([db.DPoint(x, y) for x, y in outline]))
    violations, summary = check(layout)
    assert len(violations) == 1
    expected = math.hypot(15.0 - 0.3, 25.0 - 2.0)
    assert violations[0].distance == pytest.approx(expected, abs=0.01)
    assert (violations[0].x, violations[0].y) == pytest.approx((15.0, 25.0), abs=1e-6)
    assert violations[0].uncovered.bottom > 1.0


@pytest.mark.parametrize("well", [True, False])
def test_pplus_in_nwell_is_no_tie(well):
    layout, cell = new_cell()
    tie(cell, STRIP)
    nmos(cell, (5.0, 3.0, 30.3, 7.0))
    tie(cell, (31.0, 3.0, 32.0, 7.0), well=well)
    violations, summary = check(layout)
    if well:
        assert summary.ties == 1
        assert summary.worst == pytest.approx(30.0, abs=0.01)
        assert len(violations) == 1
    else:
        assert summary.ties == 2
        assert violations == []


def test_worst_distance_matches_hand_figure():
    layout, cell = new_cell()
    tie(cell, (0.0, 0.0, 2.0, 2.0))
    nmos(cell, (10.0, 6.0, 14.0, 10.0))
    violations, summary = check(layout)

    # The box lies wholly above and right of the tie, so its far corner (14, 10) is worst.
    # That corner is 12 um and 8 um from the tie corner (2, 2), which gives the square root of 208, or 14.422 um.
    hand = math.sqrt(12.0**2 + 8.0**2)
    print(f"hand {hand:.4f} um, check {summary.worst:.4f} um")
    assert violations == []
    assert summary.worst == pytest.approx(hand, abs=0.01)
    assert (summary.worst_x, summary.worst_y) == pytest.approx((14.0, 10.0), abs=0.01)


def test_path_and_layout_agree(tmp_path):
    layout, cell = new_cell()
    tie(cell, STRIP)
    nmos(cell, (5.0, 3.0, 22.3, 7.0))
    from_layout = check(layout)
    from_path = check(write_gds(layout, tmp_path / "bar.gds"))
    assert from_layout == from_path
    assert from_path[1].worst == pytest.approx(22.0, abs=0.01)


def test_missing_cell_raises():
    layout, cell = new_cell()
    tie(cell, STRIP)
    nmos(cell, (5.0, 3.0, 10.0, 7.0))
    with pytest.raises(ValueError, match="no cell named"):
        check(layout, "ELSEWHERE")


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        check(tmp_path / "absent.gds")


def test_garbled_file_raises(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream at all" * 8)
    with pytest.raises(ValueError, match="can't read"):
        check(garbled)


def test_missing_cell_in_file_raises(tmp_path):
    layout, cell = new_cell()
    tie(cell, STRIP)
    nmos(cell, (5.0, 3.0, 10.0, 7.0))
    path = write_gds(layout, tmp_path / "top.gds")
    with pytest.raises(ValueError, match="no cell named"):
        check(path, "ELSEWHERE")


@pytest.mark.parametrize("kind", ["empty", "text", "cut in half"])
def test_unreadable_file_raises(tmp_path, kind):
    path = tmp_path / "broken.gds"
    if kind == "empty":
        path.write_bytes(b"")
    elif kind == "text":
        path.write_text("TOP is not drawn here\n")
    else:
        layout, cell = new_cell()
        tie(cell, STRIP)
        nmos(cell, (5.0, 3.0, 10.0, 7.0))
        whole = write_gds(layout, path).read_bytes()
        path.write_bytes(whole[:len(whole) // 2])
    print(f"{kind} file of {path.stat().st_size} bytes")
    with pytest.raises(ValueError, match="can't read"):
        check(path)
    assert main([str(path), "TOP"]) == 2


def test_disk_holds_the_circle_within_one_dbu():
    radii = [*range(1, 300), 985, 5741, 19999, 20000, 20001, 33461]
    worst = 0.0
    for radius in radii:
        corners = [(point.x, point.y) for point in disk(radius).each_point_hull()]

        # Test each edge line against the circle in whole numbers
        for first, second in zip(corners, corners[1:] + corners[:1]):
            run = second[0] - first[0]
            rise = second[1] - first[1]
            moment = first[0] * second[1] - first[1] * second[0]
            assert moment * moment >= radius * radius * (run * run + rise * rise), (radius, first, second)
        worst = max(worst, max(math.hypot(*corner) for corner in corners) - radius)
    print(f"farthest corner {worst:.4f} dbu beyond its radius over {len(radii)} radii")
    assert worst < 1.0

    # Check that each disk lies inside the next
    for radius in (5, 29, 169, 20000):
        assert (db.Region(disk(radius)) - db.Region(disk(radius + 1))).is_empty()


def test_layout_without_tie_raises():
    layout, cell = new_cell()
    nmos(cell, (5.0, 3.0, 10.0, 7.0))

    # Draw P+ Activ without a contact, which ties nothing
    draw(cell, "Activ", STRIP)
    draw(cell, "pSD", db.DBox(*STRIP).enlarged(0.03, 0.03))
    with pytest.raises(ValueError, match="no substrate tie"):
        check(layout)


def test_layout_without_nplus_raises():
    layout, cell = new_cell()
    tie(cell, STRIP)
    tie(cell, (5.0, 3.0, 10.0, 7.0), well=True)
    with pytest.raises(ValueError, match="no N\\+ Activ"):
        check(layout)


@pytest.mark.parametrize("limit", [0.0, -20.0, float("nan"), "20"])
def test_bad_limit_raises(limit):
    layout, cell = new_cell()
    tie(cell, STRIP)
    nmos(cell, (5.0, 3.0, 10.0, 7.0))
    with pytest.raises(ValueError, match="limit"):
        check(layout, limit=limit)


def test_command_exit_codes(tmp_path):
    passing, cell = new_cell()
    tie(cell, STRIP)
    nmos(cell, (5.0, 3.0, 19.0, 7.0))
    failing, cell = new_cell()
    tie(cell, STRIP)
    nmos(cell, (5.0, 3.0, 21.0, 7.0))
    assert main([str(write_gds(passing, tmp_path / "pass.gds")), "TOP"]) == 0
    assert main([str(write_gds(failing, tmp_path / "fail.gds")), "TOP"]) == 1
    assert main([str(tmp_path / "pass.gds"), "ELSEWHERE"]) == 2
    assert main([str(tmp_path / "absent.gds"), "TOP"]) == 2


def test_command_runs_as_module(tmp_path):
    layout, cell = new_cell()
    tie(cell, STRIP)
    nmos(cell, (5.0, 3.0, 21.0, 7.0))
    path = write_gds(layout, tmp_path / "fail.gds")
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    result = subprocess.run([sys.executable, "-m", "dasher_quartz.checks.latchup", str(path), "TOP"],
                            capture_output=True, text=True, env=environment, timeout=60)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert result.stdout.strip().splitlines()[-1].startswith("LU.b FAIL TOP")
    assert "Warning" not in result.stderr


def test_bias_ref_meets_lu_b(tmp_path):
    print("drawing bias_ref")
    layout = kit.new_layout(kit.KIT)
    top = BLOCKS["bias_ref"](layout)
    violations, summary = check(layout, top.name)
    for violation in violations:
        print(f"beyond LU.b: ({violation.x:.3f}, {violation.y:.3f}) at {violation.distance:.3f} um")
    print(f"bias_ref worst N+ to tie distance {summary.worst:.3f} um at ({summary.worst_x:.3f}, {summary.worst_y:.3f})")

    # Write the cell and check the file too, so the path route sees the same drawing
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    path = tmp_path / "bias_ref.gds"
    layout.write(str(path), options)
    assert check(path, top.name) == (violations, summary)
    assert summary.pieces > 0 and summary.ties > 0
    assert violations == []
