"""Common-centroid cap_cmim arrays and the xo_ccap cell."""

import math
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from conftest import apply_fault, copy_tree, draw, drawn_gds
from dasher_quartz import kit, spice
from dasher_quartz.blocks import xo_ccap
from dasher_quartz.checks import centroid
from dasher_quartz.primitives import capacitors
from dasher_quartz.primitives.capacitors import CapGroup, cap_array, unit_capacitance, unit_side
from dasher_quartz.primitives.part import region

ROOT = Path(__file__).resolve().parents[1]

PAIR = {"a": CapGroup("ca", "ta", "bottom", 4), "b": CapGroup("cb", "tb", "bottom", 4)}


@pytest.fixture
def layout():
    return kit.new_layout(kit.KIT)


# Unit size

def test_unit_side_follows_the_kit_densities():
    # 1.5 fF/um2 times 12.86 um squared, plus 0.04 fF/um around the 51.44 um edge
    assert unit_side(0.25e-12) == 12.86
    assert unit_capacitance(12.86) == pytest.approx(248.0694e-15 + 2.0576e-15, rel=1e-6)
    assert unit_side(0.125e-12) == 9.08


@pytest.mark.parametrize("capacitance", [0, -1e-12, "0.5p", True, math.nan, None])
def test_unit_side_refuses(capacitance):
    with pytest.raises(ValueError):
        unit_side(capacitance)


# Orders and groups

@pytest.mark.parametrize("groups, order", [
    (PAIR, ["abba"]),
    (PAIR, ["abba", "baa"]),
    (PAIR, ["abxa", "baab"]),
    (PAIR, ["abbb", "baab"]),
    (PAIR, "abbabaab"),
    (PAIR, []),
    ({"a": CapGroup("ca", "t", "bottom", 4), "b": CapGroup("cb", "t", "bottom", 4)}, ["abba", "baab"]),
    ({"a": CapGroup("ca", "vss", "bottom", 4), "b": PAIR["b"]}, ["abba", "baab"]),
    ({"a": CapGroup("ca", "t", "t", 4), "b": PAIR["b"]}, ["abba", "baab"]),
    ({"A": PAIR["a"], "b": PAIR["b"]}, ["AbbA", "bAAb"]),
    ({"a": ("ta", "bottom", 4), "b": PAIR["b"]}, ["abba", "baab"]),
    ({"a": CapGroup("ca", "ta", "bottom", 0), "b": PAIR["b"]}, ["bbbb"]),
    ({}, ["abba", "baab"]),
])
def test_cap_array_refuses(layout, groups, order):
    with pytest.raises(ValueError):
        cap_array(layout, groups, 8.0, order)


@pytest.mark.parametrize("side", [5.99, 70.01, 8.003, "8"])
def test_cap_array_refuses_sides(layout, side):
    with pytest.raises(ValueError):
        cap_array(layout, PAIR, side, ["abba", "baab"])


def test_cap_array_refuses_a_taken_name(layout):
    cap_array(layout, PAIR, 8.0, ["abba", "baab"], name="caps")
    with pytest.raises(ValueError, match="already has a cell"):
        cap_array(layout, PAIR, 8.0, ["abba", "baab"], name="caps")


# Drawn array

def test_array_has_a_dummy_ring_of_equal_units(layout):
    part = cap_array(layout, PAIR, 8.0, ["abba", "baab"])
    units = part.info["units"]
    print(f"  {len(units)} units, {sum(letter is None for letter, _ in units)} dummies")
    assert len(units) == 6 * 4
    assert {(box.width(), box.height()) for _, box in units} == {(8000, 8000)}

    # Check that the dummies are exactly the outer ring
    xs = sorted({box.left for _, box in units})
    ys = sorted({box.bottom for _, box in units})
    for letter, box in units:
        outer = box.left in (xs[0], xs[-1]) or box.bottom in (ys[0], ys[-1])
        assert (letter is None) == outer

    # Check the MIM layer holds one rectangle for each unit
    mim = region(part.cell, "MIM")
    assert mim.count() == len(units)


def test_every_unit_has_the_kit_vias(layout):
    part = cap_array(layout, PAIR, 8.0, ["abba", "baab"])
    vias = region(part.cell, "Vmim")
    for _, box in part.info["units"]:
        inside = vias.interacting(db.Region(box))
        assert inside.count() > 1


def test_rows_alternate_their_plate_channels(layout):
    part = cap_array(layout, PAIR, 8.0, ["abba", "baab"])
    print("  channels", part.info["channels"])
    assert part.info["channels"] == [["bottom"], ["ta", "tb"], ["bottom"]]


def test_nets_sit_between_shields(layout):
    part = cap_array(layout, PAIR, 8.0, ["abba", "baab"])
    shields = part.info["shields"]
    for (number, net), y in part.info["tracks"].items():
        assert y - capacitors.TRACK_PITCH in shields and y + capacitors.TRACK_PITCH in shields, net


def test_array_labels_nothing_itself(layout):
    part = cap_array(layout, PAIR, 8.0, ["abba", "baab"])
    for name in ("Metal3.text", "Metal4.text", "Metal5.text", "TopMetal1.text"):
        assert part.cell.begin_shapes_rec(kit.layer(layout, name)).at_end(), name
    assert set(part.pins) == {"ta", "tb", "bottom", "vss"}


# xo_ccap

@pytest.fixture(scope="module")
def ccap():
    layout = kit.new_layout(kit.KIT)
    top = xo_ccap.build(layout)
    array = next(instance.cell for instance in top.each_inst())
    return layout, top, array


def test_schematic_is_the_generator():
    assert (ROOT / "cells" / "xo_ccap.spice").read_text() == xo_ccap.netlist()


def test_groups_take_the_coupling_capacitance():
    side = xo_ccap.side()
    print(f"  unit side {side} um, {2 * unit_capacitance(side) * 1e15:.2f} fF a group")
    assert 2 * unit_capacitance(side) == pytest.approx(xo_ccap.CAPACITANCE, rel=1e-3)
    assert xo_ccap.side(0.7e-12) > side


def test_groups_join_the_right_nets():
    groups = {group.name: (group.top, group.bottom) for group in xo_ccap.GROUPS.values()}
    assert groups == {"ccna": ("gna", "xb"), "ccpa": ("gpa", "xb"), "ccnb": ("gnb", "xa"), "ccpb": ("gpb", "xa")}


def test_every_group_has_the_same_wiring_length():
    layout = kit.new_layout(kit.KIT)
    part = cap_array(layout, xo_ccap.GROUPS, xo_ccap.side(), xo_ccap.ORDER)
    wiring = part.info["wiring"]
    print("  wiring in um", wiring)
    tops = {wiring[group.top] for group in xo_ccap.GROUPS.values()}
    bottoms = {wiring[group.bottom] for group in xo_ccap.GROUPS.values()}
    assert len(tops) == 1
    assert len(bottoms) == 1

    # Add up gna by hand: two TopMetal1 straps of 2.84 um, the lower unit's Metal5 stub from its
    # landing 0.30 um above the plate to the track 1.05 um above it, the upper unit's from 0.30 um
    # below its plate to the same track 5.70 um - 1.05 um lower, and the track across the cell
    width = part.info["size"][0] / 1000
    lower = 1.05 + 0.15 - 0.30
    upper = 5.70 - 0.30 - (1.05 - 0.15)
    assert wiring["gna"] == pytest.approx(2 * 2.84 + lower + upper + width, abs=1e-9)


def test_order_is_a_half_turn_image_of_itself():
    rotated = ["".join(reversed(line)) for line in reversed(xo_ccap.ORDER)]
    assert rotated == xo_ccap.ORDER


def test_every_port_is_labelled_once_on_metal(ccap):
    layout, top, _ = ccap
    found = []
    for name in ("Metal3.text", "Metal4.text", "Metal5.text"):
        found += [shape.text.string for shape in top.shapes(kit.layer(layout, name)).each()]
    print("  labels", sorted(found))
    assert sorted(found) == sorted(xo_ccap.PORTS)


def test_area_against_the_estimate(ccap):
    _, top, _ = ccap
    box = top.dbbox()
    area = box.width() * box.height()
    print(f"  xo_ccap {box.width():.1f} um x {box.height():.1f} um = {area:.0f} um2, estimate 4500 um2")
    assert area < 7000


# Capacitance bench

FIGURES = ("cna_pf", "cpa_pf", "cnb_pf", "cpb_pf", "n_match_pct", "p_match_pct", "pins_ff")


def bench_on_schematic(folder, corner="tt"):
    """The ccap bench on the schematic, with the kit's models of one corner."""
    title, body = (ROOT / "benches" / "ccap.sp").read_text().split("\n", 1)
    deck = f"{title}\n{spice.header(corner)}.include {ROOT / 'cells' / 'xo_ccap.spice'}\n{body}"
    return spice.run(deck, folder / corner, figures=FIGURES)


def test_ccap_bench_reads_the_hand_value_on_the_schematic(tmp_path):
    values = bench_on_schematic(tmp_path)
    hand = 2 * unit_capacitance(xo_ccap.side()) * 1e12
    print(f"  hand {hand:.5f} pF, bench {[values[name] for name in FIGURES[:4]]}")
    for name in FIGURES[:4]:
        assert values[name] == pytest.approx(hand, rel=2e-4)
    assert abs(values["n_match_pct"]) < 1e-3
    assert abs(values["p_match_pct"]) < 1e-3
    assert values["pins_ff"] < 1e-3


# Centroids of the drawn xo_ccap

@pytest.fixture(scope="module")
def ccap_gds(tmp_path_factory):
    """xo_ccap drawn by the klayout binary from this tree."""
    return drawn_gds(tmp_path_factory, "xo_ccap")


def declared():
    return {group.name: (group.top, group.bottom) for group in xo_ccap.GROUPS.values()}


def test_drawn_xo_ccap_holds_every_group_on_the_centre(ccap_gds, capsys):
    found = centroid.cap_groups(ccap_gds, "xo_ccap", declared(), report=print)
    assert found.dummies == 16
    for group in found.groups.values():
        assert group.units == 2
        assert group.offset == (0, 0)
    assert centroid.main([str(ccap_gds), "xo_ccap"]) == 0
    assert "CENTROID PASS xo_ccap" in capsys.readouterr().out


def test_order_rotated_by_one_unit_leaves_the_centre(tmp_path, capsys):
    # Rotate the reading order abcd dcba right by one place, to aabc ddcb
    text = "".join(xo_ccap.ORDER)
    rotated = text[-1] + text[:-1]
    order = [rotated[:4], rotated[4:]]
    layout = kit.new_layout(kit.KIT)
    xo_ccap.build(layout, order=order)
    path = tmp_path / "rotated.gds"
    layout.write(str(path))
    found = centroid.cap_groups(path, "xo_ccap", declared(), report=print)

    # Work out the hand offsets from the unit pitches: a sits at columns 0 and 1 of the top row
    drawn = cap_array(kit.new_layout(kit.KIT), xo_ccap.GROUPS, xo_ccap.side(), order)
    units = [box for letter, box in drawn.info["units"] if letter is not None]
    pitch_x = units[1].left - units[0].left
    pitch_y = max(box.bottom for box in units) - min(box.bottom for box in units)
    print(f"  pitches {pitch_x} and {pitch_y} dbu")
    assert found.groups["ccna"].offset == (-pitch_x, Fraction(pitch_y, 2))
    assert centroid.main([str(path), "xo_ccap"]) == 1
    assert "CENTROID FAIL xo_ccap" in capsys.readouterr().out


@pytest.mark.parametrize("axis", ["x", "y"])
def test_one_live_unit_moved_by_one_dbu_leaves_the_centre(ccap_gds, tmp_path, axis):
    layout = db.Layout()
    layout.read(str(ccap_gds))
    array = layout.cell("xo_ccap_array")
    mim = kit.layer(layout, "MIM")

    # Move the cmim instance of the bottom-left live unit, the one at the second column and row
    instances = sorted(array.each_inst(), key=lambda instance: (instance.trans.disp.y, instance.trans.disp.x))
    columns = len({instance.trans.disp.x for instance in instances})
    moved = instances[columns + 1]
    assert not moved.cell.shapes(mim).is_empty()
    moved.transform(db.Trans(1, 0) if axis == "x" else db.Trans(0, 1))
    path = tmp_path / f"moved_{axis}.gds"
    layout.write(str(path))

    found = centroid.cap_groups(path, "xo_ccap", declared(), report=print)
    off = {name: group.offset for name, group in found.groups.items() if group.offset != (0, 0)}
    half = Fraction(1, 2)
    assert off == {"ccnb": (half, 0) if axis == "x" else (0, half)}
    assert centroid.main([str(path), "xo_ccap"]) == 1


def test_missing_or_garbled_xo_ccap_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbled")
    assert centroid.main([str(tmp_path / "absent.gds"), "xo_ccap"]) == 2
    assert centroid.main([str(garbled), "xo_ccap"]) == 2


# Planted fault

def open_top_plate(path):
    """The top net of the bottom-left live unit: its TopMetal1 shapes and the labels on it."""
    layout = db.Layout()
    layout.read(str(path))
    flat, top = centroid.flat_copy(layout, "xo_ccap")
    extractor, layers = centroid.trace_stack(flat, top, centroid.CAP_STACK)
    named, _ = centroid.label_nets(layout, "xo_ccap", extractor, layers)
    boxes = sorted((polygon.bbox() for polygon in db.Region(top.begin_shapes_rec(kit.layer(flat, "MIM"))).merged().each()),
                   key=lambda box: (box.bottom, box.left))
    columns = len({box.left for box in boxes})
    unit = boxes[columns + 1]
    net = extractor.probe_net(layers["MIM"], unit.center())
    metal = extractor.shapes_of_net(net, layers["TopMetal1"], True)
    labels = sorted(label for label, nets in named.items() if net.cluster_id in nets)
    vias = db.Region(top.begin_shapes_rec(kit.layer(flat, "Vmim"))).interacting(db.Region(unit)).count()
    print(f"  unit at {unit}: {vias} Vmim, {metal.count()} TopMetal1 shapes, labels {labels}")
    return vias, metal.count(), labels


def test_plate_open_fault_leaves_one_top_plate_open(ccap_gds, tmp_path):
    assert (ROOT / "tests" / "faults" / "cmim_plate_open.patch").read_text().startswith("Deliberate test bug")
    vias, metal, labels = open_top_plate(ccap_gds)
    assert vias > 1 and metal > 0 and labels == ["gnb"]

    tree = apply_fault(copy_tree(tmp_path / "tree"), "cmim_plate_open")
    output = tmp_path / "open.gds"
    result = draw(tree, "xo_ccap", output)
    assert result.returncode == 0, result.stdout + result.stderr
    vias, metal, labels = open_top_plate(output)
    assert (vias, metal, labels) == (0, 0, [])

    # Check that the centroid check refuses the floating unit too
    with pytest.raises(ValueError, match="unlabelled net"):
        centroid.cap_groups(output, "xo_ccap", declared())


def test_schematic_writer_refuses_an_unknown_cell(tmp_path):
    before = sorted(path.name for path in (ROOT / "cells").iterdir())
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "schematics.py"), "nocell"],
                            capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode == 1 and "nocell" in result.stderr
    assert sorted(path.name for path in (ROOT / "cells").iterdir()) == before
