"""Common-centroid check of capacitor arrays and transistor rows."""

import os
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from conftest import run_main, shifted, write_gds
from dasher_quartz import blocks, kit
from dasher_quartz.checks import centroid
from dasher_quartz.primitives import Channel, mirror, pair, row, wire

ROOT = Path(__file__).resolve().parents[1]


def wired(order, shift=None):
    """A row in a top cell with each device's pins joined by a channel, one device's units moved by shift."""
    return placed(lambda layout: row(layout, "nmos", 1.0, 0.5, order, name="row"), shift)


def placed(build, shift=None):
    """A part drawn by build, placed in a top cell and wired as wired() does."""
    layout = kit.new_layout()
    part = build(layout)
    if shift:
        part = shifted(layout, part, *shift)
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(part.cell.cell_index(), db.Trans()))

    # Join every terminal of a device, and every dummy terminal to one net
    pins = [(box, label) for label, boxes in part.pins.items() for box in boxes]
    channel = Channel("join", bottom=part.cell.bbox().top + 1000, below=pins)
    channel.assign()
    wire(top, channel)
    return layout, part


def offsets(layout, part):
    found = centroid.row_devices(layout, "top", part.cell.name)
    for device, offset in zip(found.devices, found.offsets()):
        print(f"  {len(device.gates)} gates, diode {device.diode()}: {offset} dbu")
    return found


@pytest.mark.parametrize("order", ["DabbaD", "DbaabD", "DababbabaD"])
def test_common_centroid_row_is_exact(order):
    layout, part = wired(order)
    found = offsets(layout, part)
    assert len(found.devices) == 3
    assert all(offset == 0 for offset in found.offsets())


@pytest.mark.parametrize("key", ["a", "b"])
def test_one_dbu_shift_is_seen(key):
    layout, part = wired("DabbaD", shift=(key, 1))
    found = offsets(layout, part)
    moved = [offset for device, offset in zip(found.devices, found.offsets()) if offset != 0]
    assert moved == [1]


@pytest.mark.parametrize("order", ["DbabaD", "DababD"])
def test_one_pitch_shift_is_seen_in_either_order(order):
    layout, part = wired(order)
    found = offsets(layout, part)
    half = Fraction(part.info["pitch"], 2)
    live = sorted((device for device in found.devices if not device.diode()), key=lambda device: device.gates[0].left)
    assert len(live) == 2
    assert [device.centroid() - found.centre() for device in live] == [-half, half]


def test_dummies_sit_on_one_net():
    layout, _ = wired("DabbaD")
    found = centroid.row_devices(layout, "top", "row")
    dummies = [device for device in found.devices if len(device.gates) == 2 and device.diode()]
    assert len(dummies) == 1
    assert dummies[0].diffusion == (dummies[0].gate, dummies[0].gate)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        centroid.row_devices(tmp_path / "absent.gds", "top", "row")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n")
    with pytest.raises(ValueError):
        centroid.row_devices(garbled, "top", "row")


def test_unknown_cells_fail():
    layout, _ = wired("DabbaD")
    with pytest.raises(ValueError, match="no cell named 'nocell'"):
        centroid.row_devices(layout, "nocell", "row")
    with pytest.raises(ValueError, match="no cell named 'nocell'"):
        centroid.row_devices(layout, "top", "nocell")


def test_row_placed_twice_or_without_gates_fails():
    layout, part = wired("DabbaD")
    top = layout.cell("top")
    empty = layout.create_cell("empty")
    top.insert(db.CellInstArray(empty.cell_index(), db.Trans(0, -100000)))
    empty.shapes(kit.layer(layout, "Metal1")).insert(db.Box(0, 0, 1000, 1000))
    with pytest.raises(ValueError, match="has no drawn gate"):
        centroid.row_devices(layout, "top", "empty")
    top.insert(db.CellInstArray(part.cell.cell_index(), db.Trans(0, 100000)))
    with pytest.raises(ValueError, match="placed 2 times"):
        centroid.row_devices(layout, "top", "row")


# Cap array grid, and each net's metal, lane above a row of units and spine left of the array, in dbu
PITCH = 10000
METAL = {"ta": "Metal4", "tb": "Metal3", "ba": "Metal2", "bb": "Metal1"}
LANE = {"ta": 6200, "tb": 7000, "ba": 7800, "bb": 8600}
SPINE = {"ta": -2000, "tb": -3000, "ba": -4000, "bb": -5000}
METALS = ("Metal5", "Metal4", "Metal3", "Metal2", "Metal1")
CUTS = ("Via4", "Via3", "Via2", "Via1")
GROUPS = {"a": ("ta", "ba"), "b": ("tb", "bb")}
SPECS = ["caps:a=ta/ba", "caps:b=tb/bb"]


def box(cell, layer_name, left, bottom, right, top):
    cell.shapes(kit.layer(cell.layout(), layer_name)).insert(db.Box(left, bottom, right, top))


def text(cell, metal, net, x, y):
    cell.shapes(kit.layer(cell.layout(), f"{metal}.text")).insert(db.Text(net, db.Trans(x, y)))


def stack(cell, net, x, y):
    """Islands and cuts from Metal5 down to a net's own metal, at one point."""
    for metal, cut in zip(METALS, CUTS + (None,)):
        box(cell, metal, x - 300, y - 300, x + 300, y + 300)
        if metal == METAL[net]:
            return
        box(cell, cut, x - 150, y - 150, x + 150, y + 150)


def cap_array(order, moves=None):
    """cmim units in rows of letters, bottom row first, in a dummy ring, with each net's plates joined.

    Group a joins ta on top to ba below, and b joins tb to bb. Each net has its own metal with a finger in the
    gap above every row, reached by a via stack from a tab of each plate. Moves shifts single units of order,
    given by (row, column), by (dx, dy) in dbu while their tabs stay put.
    """
    layout = kit.new_layout()
    unit = kit.pcell(layout, "cmim", w="5u", l="5u")
    top = layout.create_cell("top")
    rows = len(order) + 2
    columns = len(order[0]) + 2
    moves = moves or {}
    labelled = False
    for grid_row in range(rows):
        for column in range(columns):
            x = column * PITCH
            y = grid_row * PITCH
            inner = 0 < grid_row < rows - 1 and 0 < column < columns - 1
            letter = order[grid_row - 1][column - 1] if inner else "D"
            dx, dy = moves.get((grid_row - 1, column - 1), (0, 0))
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(x + dx, y + dy)))

            # Tie a dummy's top plate to its bottom plate beside the MIM
            if letter == "D":
                box(top, "TopMetal1", x + 4800, y + 2000, x + 5400, y + 2600)
                box(top, "TopVia1", x + 5100, y + 2150, x + 5300, y + 2450)
                continue

            # Run the top plate up to its lane and down to its metal
            upper, lower = f"t{letter}", f"b{letter}"
            box(top, "TopMetal1", x + 1000, y + 4000, x + 1600, y + LANE[upper] + 300)
            box(top, "TopVia1", x + 1150, y + LANE[upper] - 150, x + 1450, y + LANE[upper] + 150)
            stack(top, upper, x + 1300, y + LANE[upper])

            # Run the bottom plate up to its lane and down to its metal
            box(top, "Metal5", x + 3400, y + 5000, x + 4000, y + LANE[lower] + 300)
            stack(top, lower, x + 3700, y + LANE[lower])

            # Name group a's nets on its first unit's plates too
            if letter == "a" and not labelled:
                text(top, "TopMetal1", upper, x + 2500, y + 2500)
                text(top, "Metal5", lower, x - 300, y - 300)
                labelled = True

    # Draw each net's spine and fingers, and name it on the spine
    for net, metal in METAL.items():
        for grid_row in range(1, rows - 1):
            lane = grid_row * PITCH + LANE[net]
            box(top, metal, SPINE[net] - 200, lane - 200, columns * PITCH, lane + 200)
        box(top, metal, SPINE[net] - 200, PITCH + LANE[net] - 200,
            SPINE[net] + 200, (rows - 2) * PITCH + LANE[net] + 200)
        text(top, metal, net, SPINE[net], PITCH + LANE[net])
    return layout


def rotated(order):
    """The rows of an order with its units rotated right by one place, read row after row."""
    flat = "".join(order)
    flat = flat[-1] + flat[:-1]
    width = len(order[0])
    return [flat[index:index + width] for index in range(0, len(flat), width)]


def places(order, letter):
    return [(grid_row, column) for grid_row, line in enumerate(order)
            for column, key in enumerate(line) if key == letter]


def measure_caps(layout_or_path, groups=GROUPS):
    found = centroid.cap_groups(layout_or_path, "top", groups, report=print)
    for group in found.groups.values():
        print(f"  {group.name}: {group.units} units, offset {group.offset} dbu")
    return found


def run(capsys, *arguments):
    return run_main(centroid.main, capsys, *arguments)


@pytest.mark.parametrize("order", [["ab", "ba"], ["abba", "baab"]])
def test_drawn_array_keeps_its_nets_apart(order):
    layout = cap_array(order)
    flat, top = centroid.flat_copy(layout, "top")
    extractor, layers = centroid.trace_stack(flat, top, centroid.CAP_STACK)
    named, stray = centroid.label_nets(layout, "top", extractor, layers)
    print({label: sorted(nets) for label, nets in named.items()})
    assert not stray
    assert set(named) == set(METAL)
    assert all(len(nets) == 1 for nets in named.values())
    assert len(set.union(*named.values())) == 4


@pytest.mark.parametrize("order", [["ab", "ba"], ["abba", "baab"]])
def test_common_centroid_array_is_exact(order, tmp_path, capsys):
    found = measure_caps(cap_array(order))
    count = len(order) * len(order[0]) // 2
    assert {name: group.units for name, group in found.groups.items()} == {"a": count, "b": count}
    assert all(group.offset == (0, 0) for group in found.groups.values())
    assert found.dummies == 2 * (len(order) + len(order[0])) + 4
    width, height = len(order[0]) + 2, len(order) + 2
    assert found.centre == (Fraction((width - 1) * PITCH + 5000, 2), Fraction((height - 1) * PITCH + 5000, 2))

    # Pass the same array through the command
    path = write_gds(cap_array(order), tmp_path / "array.gds")
    code, lines, errors = run(capsys, path, "top", *SPECS)
    assert code == 0 and not errors
    assert f"  a: {count} units, x offset 0 dbu, y offset 0 dbu" in lines
    assert f"  b: {count} units, x offset 0 dbu, y offset 0 dbu" in lines
    assert lines[-1].startswith("CENTROID PASS top: 2 groups")


@pytest.mark.parametrize("order, wanted", [
    (["ab", "ba"], {"a": (0, -PITCH // 2), "b": (0, PITCH // 2)}),
    (["abba", "baab"], {"a": (0, PITCH // 4), "b": (0, -PITCH // 4)}),
])
def test_order_rotated_by_one_unit_fails_by_the_hand_offset(order, wanted, tmp_path, capsys):
    turned = rotated(order)
    print(f"{order} rotated to {turned}")
    found = measure_caps(cap_array(turned))
    assert {name: group.offset for name, group in found.groups.items()} == wanted

    path = write_gds(cap_array(turned), tmp_path / "rotated.gds")
    code, lines, _ = run(capsys, path, "top", *SPECS)
    assert code == 1
    for name, (x, y) in wanted.items():
        assert f"  {name}: {len(places(order, name))} units, x offset {x} dbu, y offset {y} dbu" in lines
    assert lines[-1].startswith("CENTROID FAIL top:")
    assert "a in top off by" in lines[-1] and "b in top off by" in lines[-1]


@pytest.mark.parametrize("moved", [1, 4])
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("name", ["a", "b"])
def test_units_moved_by_one_dbu_fail_by_their_share(name, axis, moved, tmp_path, capsys):
    order = ["abba", "baab"]
    step = (1, 0) if axis == "x" else (0, 1)
    moves = {place: step for place in places(order, name)[:moved]}
    found = measure_caps(cap_array(order, moves))
    share = Fraction(moved, 4)
    wanted = (share, 0) if axis == "x" else (0, share)
    other = "b" if name == "a" else "a"
    assert found.groups[name].offset == wanted
    assert found.groups[other].offset == (0, 0)

    path = write_gds(cap_array(order, moves), tmp_path / "moved.gds")
    code, lines, _ = run(capsys, path, "top", *SPECS)
    assert code == 1
    x, y = (centroid.decimal(value) for value in wanted)
    assert f"  {name}: 4 units, x offset {x} dbu, y offset {y} dbu" in lines
    assert f"{name} in top off by x {x}, y {y} dbu" in lines[-1]
    assert f"{other} in top" not in lines[-1]


@pytest.mark.parametrize("shift_a, shift_b", [(1, 0), (0, 1), (2, 1), (1, 2)])
def test_unequal_offsets_name_the_group_that_is_off(shift_a, shift_b, tmp_path, capsys):
    order = ["abba", "baab"]
    moves = {places(order, "a")[0]: (shift_a, 0), places(order, "b")[0]: (shift_b, 0)}
    found = measure_caps(cap_array(order, moves))
    assert found.groups["a"].offset == (Fraction(shift_a, 4), 0)
    assert found.groups["b"].offset == (Fraction(shift_b, 4), 0)

    path = write_gds(cap_array(order, moves), tmp_path / "unequal.gds")
    code, lines, _ = run(capsys, path, "top", *SPECS)
    assert code == 1
    for name, shift in (("a", shift_a), ("b", shift_b)):
        named = f"{name} in top off by x {centroid.decimal(Fraction(shift, 4))}, y 0 dbu" in lines[-1]
        assert named == (shift != 0)


@pytest.mark.parametrize("tolerance, code", [("0.5", 0), ("1/2", 0), ("0.4999", 1), ("0", 1)])
def test_cap_tolerance_holds_at_its_value_and_fails_past_it(tolerance, code, tmp_path, capsys):
    order = ["ab", "ba"]
    path = write_gds(cap_array(order, {places(order, "a")[0]: (0, 1)}), tmp_path / "moved.gds")
    found, lines, _ = run(capsys, path, "top", *SPECS, "--tolerance", tolerance)
    assert "  a: 2 units, x offset 0 dbu, y offset 0.5 dbu" in lines
    assert found == code
    assert lines[-1].startswith("CENTROID PASS top" if code == 0 else "CENTROID FAIL top")


def test_declared_group_without_units_fails_with_1_as_a_layout_fault(tmp_path, capsys):
    """Group c joins ta to bb, both labelled nets, but no unit joins them.

    The layout reads and every label names one net, so the check runs, and the missing group is a fault
    of the drawing. That is a failure with exit 1, not an error.
    """
    path = write_gds(cap_array(["ab", "ba"]), tmp_path / "array.gds")
    found = measure_caps(path, dict(GROUPS, c=("ta", "bb")))
    assert found.groups["c"].units == 0 and found.groups["c"].offset is None
    code, lines, errors = run(capsys, path, "top", *SPECS, "caps:c=ta/bb")
    assert code == 1 and not errors
    assert "  c: no unit" in lines
    assert lines[-1].startswith("CENTROID FAIL top: c in top has no unit")


def test_blocks_declaration_is_read_when_no_spec_is_given(tmp_path, capsys, monkeypatch):
    monkeypatch.setitem(blocks.CENTROIDS, "top", SPECS)
    path = write_gds(cap_array(["ab", "ba"]), tmp_path / "array.gds")
    code, lines, _ = run(capsys, path, "top")
    assert code == 0
    assert lines[0] == "specs from dasher_quartz.blocks.CENTROIDS['top']: caps:a=ta/ba caps:b=tb/bb"
    assert lines[-1].startswith("CENTROID PASS top")


def broken(kind, tmp_path, monkeypatch):
    """A GDS and specs that the check can't run on, and the text the error holds."""
    path = tmp_path / "array.gds"
    layout = cap_array(["ab", "ba"])
    if kind == "missing GDS":
        return tmp_path / "absent.gds", "top", SPECS, "no layout file"
    if kind == "garbled GDS":
        path.write_bytes(b"not a layout\n")
        return path, "top", SPECS, "can't read"
    if kind == "label named twice":
        text(layout.cell("top"), "Metal3", "ta", SPINE["tb"], PITCH + LANE["tb"])
        return write_gds(layout, path), "top", SPECS, "names 2 different nets"
    if kind == "no MIM":
        layout.delete_cell(layout.cell("cmim").cell_index())
        return write_gds(layout, path), "top", SPECS, "has no MIM"
    if kind == "MIM without Metal5":
        box(layout.cell("top"), "MIM", -20000, 0, -15000, 5000)
        return write_gds(layout, path), "top", SPECS, "no Metal5 bottom plate"
    write_gds(layout, path)
    if kind == "unknown top cell":
        return path, "nocell", SPECS, "no cell named 'nocell'"
    if kind == "absent label":
        return path, "top", ["caps:a=ta/ba", "caps:b=tb/nonet"], "names the net 'nonet'"
    if kind == "undeclared pair":
        return path, "top", ["caps:a=ta/ba"], "joins 'tb' on top and 'bb' below"
    if kind == "no declaration":
        monkeypatch.delitem(blocks.CENTROIDS, "top", raising=False)
        return path, "top", [], "has no entry for top"
    if kind == "empty declaration":
        monkeypatch.setitem(blocks.CENTROIDS, "top", [])
        return path, "top", [], "declares no group"
    raise AssertionError(kind)


@pytest.mark.parametrize("kind", ["missing GDS", "garbled GDS", "unknown top cell", "absent label",
                                  "label named twice", "undeclared pair", "no MIM", "MIM without Metal5",
                                  "no declaration", "empty declaration"])
def test_check_that_cannot_run_exits_2(kind, tmp_path, capsys, monkeypatch):
    path, top, specs, reason = broken(kind, tmp_path, monkeypatch)
    code, lines, errors = run(capsys, path, top, *specs)
    assert code == 2
    assert not any(line.startswith("CENTROID PASS") or line.startswith("CENTROID FAIL") for line in lines)
    assert errors[-1].startswith(f"CENTROID ERROR {top}:") and reason in errors[-1]


@pytest.mark.parametrize("kind, error", [("missing GDS", FileNotFoundError), ("garbled GDS", ValueError),
                                         ("unknown top cell", ValueError), ("absent label", ValueError),
                                         ("label named twice", ValueError), ("undeclared pair", ValueError),
                                         ("no MIM", ValueError), ("MIM without Metal5", ValueError)])
def test_cap_groups_raises_when_it_cannot_run(kind, error, tmp_path, monkeypatch):
    path, top, specs, reason = broken(kind, tmp_path, monkeypatch)
    groups, _ = centroid.read_specs(specs)
    with pytest.raises(error, match=reason):
        centroid.cap_groups(path, top, groups)


@pytest.mark.parametrize("spec", ["caps:a=ta", "caps:a=ta/ba/x", "caps:=ta/ba", "caps:a=/ba", "a=ta/ba",
                                  "row:row=", "row:=DabbaD", "row:row=DAbbaD", "row:row=DDD", "line:row=DabbaD"])
def test_garbled_spec_exits_2(spec, tmp_path, capsys):
    path = write_gds(cap_array(["ab", "ba"]), tmp_path / "array.gds")
    code, lines, errors = run(capsys, path, "top", "caps:a=ta/ba", spec)
    assert code == 2
    assert errors[-1].startswith("CENTROID ERROR top:")
    assert not any(line.startswith("reading") for line in lines)


@pytest.mark.parametrize("specs", [["caps:a=ta/ba", "caps:a=tb/bb"], ["row:row=DabbaD", "row:row=DababD"]])
def test_group_declared_twice_exits_2(specs, tmp_path, capsys):
    path = write_gds(cap_array(["ab", "ba"]), tmp_path / "array.gds")
    code, _, errors = run(capsys, path, "top", *specs)
    assert code == 2 and "declared twice" in errors[-1]


@pytest.mark.parametrize("tolerance", ["-1", "wide", "1/0", "nan"])
def test_unreadable_tolerance_exits_2(tolerance, tmp_path, capsys):
    path = write_gds(cap_array(["ab", "ba"]), tmp_path / "array.gds")
    code, _, errors = run(capsys, path, "top", *SPECS, "--tolerance", tolerance)
    assert code == 2 and "tolerance" in errors[-1]


def test_command_runs_as_module(tmp_path):
    order = ["ab", "ba"]
    path = write_gds(cap_array(order, {places(order, "b")[0]: (1, 0)}), tmp_path / "moved.gds")
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    result = subprocess.run([sys.executable, "-m", "dasher_quartz.checks.centroid", str(path), "top", *SPECS],
                            capture_output=True, text=True, env=environment, timeout=120)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert "  b: 2 units, x offset 0.5 dbu, y offset 0 dbu" in result.stdout
    assert result.stdout.strip().splitlines()[-1].startswith("CENTROID FAIL top: b in top off by x 0.5, y 0 dbu")
    assert "Warning" not in result.stderr


def mirror_row(layout):
    return mirror(layout, "nmos", 1.0, 0.5, {"a": 1, "b": 8}, name="row")


def pair_row(layout):
    return pair(layout, "nmos", 1.0, 0.5, fingers=4, name="row")


def measure_row(layout_or_path, order, name="row"):
    found = centroid.row_groups(layout_or_path, "top", name, order, report=print)
    for group in found.groups.values():
        print(f"  {group.name}: {group.units} units, offset {group.offset} dbu")
    print(f"  unmatched: {found.unmatched}")
    return found


@pytest.mark.parametrize("build, order, units", [(mirror_row, "DbbbbabbbbD", {"a": 1, "b": 8}),
                                                 (pair_row, "DabbaabbaD", {"a": 4, "b": 4})])
def test_mirror_and_pair_rows_pass(build, order, units, tmp_path, capsys):
    layout, part = placed(build)
    assert part.info["order"] == order
    found = measure_row(layout, order)
    assert {name: group.units for name, group in found.groups.items()} == units
    assert all(group.offset == (0, 0) for group in found.groups.values())
    assert found.dummies == 2 and not found.unmatched

    code, lines, _ = run(capsys, write_gds(layout, tmp_path / "row.gds"), "top", f"row:row={order}")
    assert code == 0
    assert lines[-1].startswith("CENTROID PASS top: 2 groups")


@pytest.mark.parametrize("build, declared", [(mirror_row, "DbbbbbabbbD"), (pair_row, "DababbabaD")])
def test_row_declared_in_another_order_fails(build, declared, tmp_path, capsys):
    layout, part = placed(build)
    print(f"drawn {part.info['order']}, declared {declared}")
    found = measure_row(layout, declared)
    assert [group.name for group in found.groups.values() if group.missing()] == ["a", "b"]
    assert len(found.unmatched) == 2

    code, lines, _ = run(capsys, write_gds(layout, tmp_path / "row.gds"), "top", f"row:row={declared}")
    assert code == 1
    assert "a in row has no unit" in lines[-1] and "b in row has no unit" in lines[-1]
    assert "row has a device on gates" in lines[-1] and "that fits no declared letter" in lines[-1]


def test_row_off_centre_fails_by_half_a_pitch(tmp_path, capsys):
    layout, part = wired("DababD")
    half = Fraction(part.info["pitch"], 2)
    found = measure_row(layout, "DababD")
    assert found.groups["a"].offset == (-half, 0) and found.groups["b"].offset == (half, 0)

    code, lines, _ = run(capsys, write_gds(layout, tmp_path / "row.gds"), "top", "row:row=DababD")
    assert code == 1
    assert f"  a: 2 units, x offset {centroid.decimal(-half)} dbu, y offset 0 dbu" in lines


def test_row_with_a_gate_more_declared_fails(tmp_path, capsys):
    layout, _ = wired("DabbaD")
    code, lines, _ = run(capsys, write_gds(layout, tmp_path / "row.gds"), "top", "row:row=DabbaDD")
    assert code == 1
    assert "row has 6 drawn gates for 7 declared places" in lines[-1]


@pytest.mark.parametrize("build, order, key", [(None, "DabbaD", "a"), (None, "DabbaD", "b"),
                                               (mirror_row, "DbbbbabbbbD", "a"), (pair_row, "DabbaabbaD", "b")])
def test_row_device_moved_by_one_dbu_fails(build, order, key, tmp_path, capsys):
    layout, part = placed(build or (lambda layout: row(layout, "nmos", 1.0, 0.5, order, name="row")), (key, 1))
    name = part.cell.name
    found = measure_row(layout, order, name)
    assert {letter: group.offset for letter, group in found.groups.items()} == {
        letter: ((1, 0) if letter == key else (0, 0)) for letter in ("a", "b")}

    code, lines, _ = run(capsys, write_gds(layout, tmp_path / "row.gds"), "top", f"row:{name}={order}")
    assert code == 1
    other = "b" if key == "a" else "a"
    assert f"{key} in {name} off by x 1, y 0 dbu" in lines[-1] and f"{other} in {name}" not in lines[-1]


@pytest.mark.parametrize("tolerance, code", [("1", 0), ("0.999", 1)])
def test_row_tolerance_holds_at_its_value_and_fails_past_it(tolerance, code, tmp_path, capsys):
    layout, part = wired("DabbaD", shift=("b", 1))
    path = write_gds(layout, tmp_path / "row.gds")
    found, lines, _ = run(capsys, path, "top", f"row:{part.cell.name}=DabbaD", "--tolerance", tolerance)
    assert "  b: 2 units, x offset 1 dbu, y offset 0 dbu" in lines
    assert found == code
    assert lines[-1].startswith("CENTROID PASS top" if code == 0 else "CENTROID FAIL top")


def test_caps_and_row_in_one_command(tmp_path, capsys):
    layout, _ = wired("DabbaD")
    array = cap_array(["ab", "ba"])
    cell = layout.create_cell("array")
    cell.copy_tree(array.cell("top"))
    layout.cell("top").insert(db.CellInstArray(cell.cell_index(), db.Trans(0, -100000)))
    top = layout.cell("top")
    for index in array.layer_indexes():
        info = array.get_info(index)
        if info.datatype == 25:
            for shape in array.cell("top").shapes(index).each():
                moved = db.Text(shape.text.string, db.Trans(shape.text.x, shape.text.y - 100000))
                top.shapes(layout.layer(info)).insert(moved)
    code, lines, _ = run(capsys, write_gds(layout, tmp_path / "both.gds"), "top", *SPECS, "row:row=DabbaD")
    assert code == 0
    assert lines[-1].startswith("CENTROID PASS top: 4 groups")
