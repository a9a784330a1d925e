"""Tests of the guard ring and shield check."""

import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import drawn_gds, run_main, write_gds
from dasher_quartz import blocks, kit
from dasher_quartz.checks import guards
from dasher_quartz.checks.guards import Ring, Shield

ROOT = Path(__file__).resolve().parents[1]

# Group of two devices and the hole of the ring around them, in um
DEVICE = (0.0, 0.0, 2.0, 1.0)
PLACES = {"dev_a": (2.0, 2.0), "dev_b": (5.0, 2.0)}
HOLE = (1.0, 1.0, 8.0, 4.0)
WIDTH = 0.3

SUBSTRATE = Ring("substrate", "vss", ("dev_a", "dev_b"))
NWELL = Ring("nwell", "vdd", ("dev_a", "dev_b"))

# Shielded line, its shield plates and the shield net's strap, in um
LINE = (0.0, -0.13, 10.0, 0.13)
PLATE = (-0.5, -1.0, 10.5, 2.5)
STRAP = (-3.0, 2.0, 11.0, 2.26)
SHIELD = Shield("sig", "Metal3", "vss", "Metal1", "Metal5")


def dbox(shape):
    return db.DBox(*shape) if isinstance(shape, tuple) else shape


def draw(cell, layer_name, shape):
    """A box, given in um, or a region, given in dbu, on a kit layer."""
    shapes = cell.shapes(kit.layer(cell.layout(), layer_name))
    if isinstance(shape, db.Region):
        shapes.insert(shape)
    else:
        shapes.insert(dbox(shape))


def label(cell, net, x, y, metal="Metal3"):
    cell.shapes(kit.layer(cell.layout(), f"{metal}.text")).insert(db.DText(net, x, y))


def to_region(shape):
    return db.Region(dbox(shape).to_itype(kit.DBU))


def new_layout():
    layout = db.Layout()
    layout.dbu = kit.DBU
    return layout, layout.create_cell("TOP")


def place_devices(layout, top, pmos=False, places=PLACES):
    """One gate over Activ in each device cell, placed at its spot."""
    for name, (x, y) in places.items():
        cell = layout.create_cell(name)
        draw(cell, "Activ", DEVICE)
        draw(cell, "GatPoly", (0.9, -0.18, 1.1, 1.18))
        draw(cell, "pSD" if pmos else "nSD", dbox(DEVICE).enlarged(0.03, 0.03))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def via_stack(cell, x, y, lowest, highest):
    """Vias and pads from one metal up to another, centred on a point in um."""
    stack = guards.METAL_STACK
    for name in stack[stack.index(lowest):stack.index(highest) + 1]:
        half = 0.2 if name in guards.METALS else 0.095
        draw(cell, name, (round(x - half, 3), round(y - half, 3), round(x + half, 3), round(y + half, 3)))


def draw_ring(layout, top, kind="substrate", hole=HOLE, width=WIDTH, net="vss", cut=None, bare_side=None,
              no_metal_side=None, implant=True, well=True, tie=True, psd_short=0.0):
    """A closed tie ring in its own cell, with contacts along every side and Metal1 over them.

    The ring is tied on its left side through a via stack to a Metal3 line that carries the net's label,
    unless tie is False. Cut removes a box, in um, from the ring's Activ. Bare_side leaves out the contacts
    of one side and no_metal_side the Metal1 of one side.
    """
    cell = layout.create_cell(layout.unique_cell_name("guard"))
    inner = dbox(hole)
    outer = inner.enlarged(width, width)
    activ = to_region(outer) - to_region(inner)
    if cut:
        activ -= to_region(cut)
    draw(cell, "Activ", activ)

    # Place contacts along each side, clear of the corners
    contact = 0.16
    sides = {"left": [], "bottom": [], "right": [], "top": []}
    offset = (width - contact) / 2
    steps = int((inner.width() - contact) / 0.5) + 1
    for index in range(steps):
        x = inner.left + index * 0.5
        sides["bottom"].append((x, outer.bottom + offset))
        sides["top"].append((x, inner.top + offset))
    steps = int((inner.height() - contact) / 0.5) + 1
    for index in range(steps):
        y = inner.bottom + index * 0.5
        sides["left"].append((outer.left + offset, y))
        sides["right"].append((inner.right + offset, y))
    for side, spots in sides.items():
        if side == bare_side:
            continue
        for x, y in spots:
            box = (round(x, 3), round(y, 3), round(x + contact, 3), round(y + contact, 3))
            if (to_region(box) - activ).is_empty():
                draw(cell, "Cont", box)

    # Cover the ring with Metal1, less one side when asked
    metal = to_region(outer) - to_region(inner)
    bands = {
        "left": (outer.left, outer.bottom, inner.left, outer.top),
        "bottom": (outer.left, outer.bottom, outer.right, inner.bottom),
        "right": (inner.right, outer.bottom, outer.right, outer.top),
        "top": (outer.left, inner.top, outer.right, outer.top),
    }
    if no_metal_side:
        metal -= to_region(bands[no_metal_side])
    draw(cell, "Metal1", metal)

    # Implant a substrate ring, or put an NWell ring in its well
    if kind == "substrate" and implant:
        grown = outer.enlarged(0.03, 0.03)
        draw(cell, "pSD", to_region(grown) - to_region(inner.enlarged(-0.03, -0.03)) - to_region(
            (grown.left, grown.bottom, grown.left + 0.03 + psd_short, grown.top)))
    if kind == "nwell" and well:
        draw(cell, "NWell", outer.enlarged(0.31, 0.31))
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))

    # Lead the net's label to the ring's left side
    middle = round((inner.bottom + inner.top) / 2, 3)
    stub = outer.left + width / 2
    end = stub if tie else outer.left - 1.0
    draw(top, "Metal3", (outer.left - 4.0, middle - 0.13, end + 0.2, middle + 0.13))
    label(top, net, outer.left - 3.5, middle)
    if tie:
        via_stack(top, stub, middle, "Metal1", "Metal3")
    return cell


def good(kind):
    """A passing layout of the given ring kind around the two devices."""
    layout, top = new_layout()
    place_devices(layout, top, pmos=(kind == "nwell"))
    draw_ring(layout, top, kind, net="vss" if kind == "substrate" else "vdd")
    return layout


def check(layout, declarations, top="TOP"):
    faults = guards.guard_faults(layout, top, declarations, report=print)
    for fault in faults:
        print("fault:", fault)
    return faults


def run(capsys, *arguments):
    return run_main(guards.main, capsys, *arguments)


# Rings


@pytest.mark.parametrize("kind, ring", [("substrate", SUBSTRATE), ("nwell", NWELL)])
def test_good_ring_passes(kind, ring):
    assert check(good(kind), (ring,)) == []


def test_nested_rings_judge_the_innermost():
    layout, top = new_layout()
    place_devices(layout, top, pmos=True)
    draw_ring(layout, top, "nwell", net="vdd")
    draw_ring(layout, top, "substrate", hole=(-1.0, -1.0, 10.0, 6.0))
    assert check(layout, (NWELL,)) == []

    # Find the inner NWell ring for a substrate declaration, which fails on its implant
    faults = check(layout, (SUBSTRATE,))
    assert len(faults) >= 1
    assert faults[0].startswith("substrate ring around dev_a and 1 more cell is drawn on N+ Activ inside NWell")


@pytest.mark.parametrize("order", ["outer first", "inner first"])
def test_innermost_ring_wins_in_either_order(order):
    layout, top = new_layout()
    place_devices(layout, top)
    holes = [HOLE, (-1.0, -1.0, 10.0, 6.0)]
    if order == "inner first":
        holes.reverse()
    for hole in holes:
        draw_ring(layout, top, "substrate", hole=hole)
    lines = []
    assert guards.guard_faults(layout, "TOP", (SUBSTRATE,), report=lines.append) == []
    print("\n".join(lines))
    assert "  ring: Activ at (0.700, 0.700; 8.300, 4.300) um with 1 hole, 2 closed rings around the whole group" \
        in lines


@pytest.mark.parametrize("drawn", ["no Activ", "ring beside the group"])
def test_missing_ring_fails(drawn):
    layout, top = new_layout()
    place_devices(layout, top)
    if drawn == "ring beside the group":
        draw_ring(layout, top, hole=(20.0, 1.0, 27.0, 4.0))
    faults = check(layout, (SUBSTRATE,))
    assert len(faults) == 1
    assert faults[0].startswith("substrate ring around dev_a and 1 more cell is missing: no Activ ring encloses "
                                "the group at (2.000, 1.820; 7.000, 3.180) um")
    sides = "left and bottom and top sides" if drawn == "ring beside the group" else \
        "left and bottom and right and top sides"
    assert faults[0].endswith(sides)


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
@pytest.mark.parametrize("gap", [kit.rule("Act.a"), 0.005])
def test_ring_with_a_gap_fails_where_it_is_open(gap, side):
    inner = db.DBox(*HOLE)
    outer = inner.enlarged(WIDTH, WIDTH)
    middle_x = 4.5
    middle_y = 2.5
    cuts = {
        "left": (outer.left, middle_y, inner.left, middle_y + gap),
        "bottom": (middle_x, outer.bottom, middle_x + gap, inner.bottom),
        "right": (inner.right, middle_y, outer.right, middle_y + gap),
        "top": (middle_x, inner.top, middle_x + gap, outer.top),
    }
    cut = tuple(round(value, 3) for value in cuts[side])
    layout, top = new_layout()
    place_devices(layout, top)
    draw_ring(layout, top, cut=cut)
    faults = check(layout, (SUBSTRATE,))
    assert len(faults) == 1
    width, height = (round(cut[2] - cut[0], 3), round(cut[3] - cut[1], 3))
    where = f"({cut[0]:.3f}, {cut[1]:.3f}; {cut[2]:.3f}, {cut[3]:.3f}) um ({width:.3f} x {height:.3f} um)"
    assert faults[0] == ("substrate ring around dev_a and 1 more cell has a gap: the Activ around the group is open "
                         f"at {where}")


@pytest.mark.parametrize("widths", [(0.15, 0.3), (0.3, 0.15), (0.05, 0.3, 0.2, 0.1)])
def test_gaps_are_named_widest_first(widths):
    layout, top = new_layout()
    place_devices(layout, top)
    cell = draw_ring(layout, top)

    # Cut the bottom side at 1.5 um steps from x = 1.5 um
    activ = kit.layer(layout, "Activ")
    ring = db.Region(cell.shapes(activ))
    cuts = [(1.5 + 1.5 * index, 0.7, round(1.5 + 1.5 * index + width, 3), 1.0) for index, width in enumerate(widths)]
    for cut in cuts:
        ring -= to_region(cut)
    cell.shapes(activ).clear()
    cell.shapes(activ).insert(ring)
    faults = check(layout, (SUBSTRATE,))

    ranked = sorted(cuts, key=lambda cut: -(cut[2] - cut[0]))
    shown = ", ".join(f"({cut[0]:.3f}, 0.700; {cut[2]:.3f}, 1.000) um ({cut[2] - cut[0]:.3f} x 0.300 um)"
                      for cut in ranked[:3])
    more = " and 1 more" if len(cuts) > 3 else ""
    assert faults == [f"substrate ring around dev_a and 1 more cell has a gap: the Activ around the group is open "
                      f"at {shown}{more}"]


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_ring_without_contacts_on_one_side_fails(side):
    layout, top = new_layout()
    place_devices(layout, top)
    draw_ring(layout, top, bare_side=side)
    faults = check(layout, (SUBSTRATE,))
    assert faults == [f"substrate ring around dev_a and 1 more cell has no contact on its {side} side"]


@pytest.mark.parametrize("gap, passes", [(12.0, True), (12.01, False)])
def test_tie_activ_beyond_its_contacts_just_past_lu_d1(gap, passes):
    # Leave the bottom side two contacts, one at each end, so that the Activ between them reaches
    # gap / 2 beyond each: 6.000 um passes LU.d1 and 6.005 um fails it
    layout, top = new_layout()
    place_devices(layout, top)
    right = round(1.0 + gap - 0.14, 3)
    cell = draw_ring(layout, top, hole=(1.0, 1.0, right, 4.0), bare_side="bottom")
    for left in (0.77, round(0.93 + gap, 3)):
        draw(cell, "Cont", (left, 0.77, round(left + 0.16, 3), 0.93))
    faults = check(layout, (SUBSTRATE,))
    if passes:
        assert faults == []
    else:
        assert faults == ["substrate ring around dev_a and 1 more cell has tie Activ 6.005 um beyond the contacts "
                          "of its bottom side, more than the 6 um of LU.d1"]


@pytest.mark.parametrize("side", ["bottom", "right", "top"])
def test_ring_without_metal1_over_one_side_fails(side):
    """The left side keeps the Metal1 pad of its via stack over one contact, so it is left out."""
    layout, top = new_layout()
    place_devices(layout, top)
    draw_ring(layout, top, no_metal_side=side)
    faults = check(layout, (SUBSTRATE,))
    assert faults == [f"substrate ring around dev_a and 1 more cell has no Metal1 over the contacts of its {side} side"]


@pytest.mark.parametrize("joined", ["no label", "another net"])
def test_ring_not_joined_to_its_label_fails(joined):
    layout, top = new_layout()
    place_devices(layout, top)
    if joined == "no label":
        draw_ring(layout, top, tie=False)
    else:
        draw_ring(layout, top, net="vdd")

        # Draw the vss label on a line of its own
        draw(top, "Metal3", (-10.0, 6.0, -5.0, 6.26))
        label(top, "vss", -9.0, 6.13)
    faults = check(layout, (SUBSTRATE,))
    wanted = "no label" if joined == "no label" else "'vdd'"
    assert faults == [f"substrate ring around dev_a and 1 more cell is untied: its Activ joins {wanted}, not 'vss'"]


def test_ring_tied_to_a_label_that_is_not_drawn_fails():
    faults = check(good("substrate"), (Ring("substrate", "gnd", SUBSTRATE.cells),))
    assert faults == ["substrate ring around dev_a and 1 more cell is untied: no text in TOP names the net 'gnd'"]


def test_label_off_its_metal_fails():
    layout, top = new_layout()
    place_devices(layout, top)
    draw_ring(layout, top, tie=True, net="vss")
    label(top, "gnd", -20.0, -20.0)
    faults = check(layout, (Ring("substrate", "gnd", SUBSTRATE.cells),))
    assert faults == ["substrate ring around dev_a and 1 more cell is untied: the text 'gnd' in TOP sits on no "
                      "metal of its layer"]


@pytest.mark.parametrize("kind, ring, wrong, drawn", [
    ("substrate", SUBSTRATE, {"implant": False}, "N+ Activ outside NWell over 6.360 um2"),
    ("nwell", NWELL, {"well": False}, "N+ Activ outside NWell over 6.360 um2"),
])
def test_ring_on_the_wrong_implant_fails(kind, ring, wrong, drawn):
    layout, top = new_layout()
    place_devices(layout, top, pmos=(kind == "nwell"))
    draw_ring(layout, top, kind, net=ring.net, **wrong)
    faults = check(layout, (ring,))
    wanted = "P+ Activ outside NWell" if kind == "substrate" else "N+ Activ inside NWell"
    assert faults == [f"{kind} ring around dev_a and 1 more cell is drawn on {drawn}, "
                      f"where a {kind} tie needs {wanted} alone"]


@pytest.mark.parametrize("short, passes", [(0.0, True), (0.005, False)])
def test_substrate_ring_needs_pSD_over_every_point(short, passes):
    layout, top = new_layout()
    place_devices(layout, top)
    draw_ring(layout, top, psd_short=short)
    faults = check(layout, (SUBSTRATE,))
    if passes:
        assert faults == []
    else:
        assert len(faults) == 1
        assert "is drawn on P+ Activ outside NWell over 6.342 um2, N+ Activ outside NWell over 0.018 um2" in faults[0]


def test_substrate_ring_in_an_nwell_fails():
    layout = good("substrate")
    draw(layout.cell("TOP"), "NWell", (0.0, 0.0, 4.0, 5.0))
    faults = check(layout, (SUBSTRATE,))
    assert len(faults) == 1
    assert "P+ Activ inside NWell over" in faults[0]


def test_nwell_ring_under_psd_fails():
    layout = good("nwell")
    draw(layout.cell("TOP"), "pSD", (8.0, 0.0, 9.0, 5.0))
    faults = check(layout, (NWELL,))
    assert len(faults) == 1
    assert "is drawn on P+ Activ inside NWell over 1.080 um2, N+ Activ inside NWell over 5.280 um2" in faults[0]


def test_nwell_ring_with_a_gap_inside_a_substrate_ring_is_named():
    layout, top = new_layout()
    place_devices(layout, top, pmos=True)
    draw_ring(layout, top, "nwell", net="vdd", cut=(4.5, 3.995, 4.65, 4.3))
    draw_ring(layout, top, "substrate", hole=(-1.0, -1.0, 10.0, 6.0))
    faults = check(layout, (NWELL,))
    assert len(faults) >= 1
    assert faults[0].startswith("nwell ring around dev_a and 1 more cell is drawn on P+ Activ outside NWell")
    assert "the Activ inside it is open at (4.500, 4.000; 4.650, 4.300) um" in faults[0]


@pytest.mark.parametrize("clearance, passes", [(0.005, True), (0.0, False), (-0.005, False)])
def test_group_must_keep_clear_of_its_ring(clearance, passes):
    """dev_b's GatPoly reaches 0.18 um above its Activ, so the group's top sits at 3.18 um."""
    layout, top = new_layout()
    place_devices(layout, top)
    top_of_group = 3.18
    draw_ring(layout, top, hole=(1.0, 1.0, 8.0, round(top_of_group + clearance, 3)))
    faults = check(layout, (SUBSTRATE,))
    if passes:
        assert faults == []
    else:
        assert faults == ["substrate ring around dev_a and 1 more cell touches the group: 2 of 2 group shapes "
                          f"touch the ring at (0.700, 0.700; 8.300, {3.18 + clearance + WIDTH:.3f}) um: "
                          "(2.000, 1.820; 4.000, 3.180) um, (5.000, 1.820; 7.000, 3.180) um"]


@pytest.mark.parametrize("where", ["across the ring", "outside the ring"])
def test_group_that_pokes_out_of_its_ring_fails(where):
    layout, top = new_layout()
    spots = dict(PLACES)
    spots["dev_b"] = (7.5, 2.0) if where == "across the ring" else (12.0, 2.0)
    place_devices(layout, top, places=spots)
    draw_ring(layout, top)
    faults = check(layout, (SUBSTRATE,))
    if where == "across the ring":
        # Find dev_b's Activ merged into the ring, which widens the ring's box to dev_b's right end
        ring_at = "(0.700, 0.700; 9.500, 4.300) um"
        assert faults == [
            f"substrate ring around dev_a and 1 more cell encloses only part of the group: 1 of 2 group shapes "
            f"lies outside the ring at {ring_at}: (7.500, 1.820; 9.500, 3.180) um",
            f"substrate ring around dev_a and 1 more cell touches the group: 1 of 2 group shapes touches the ring "
            f"at {ring_at}: (7.500, 1.820; 9.500, 3.180) um"]
    else:
        assert faults == [
            "substrate ring around dev_a and 1 more cell encloses only part of the group: 1 of 2 group shapes "
            "lies outside the ring at (0.700, 0.700; 8.300, 4.300) um: (12.000, 1.820; 14.000, 3.180) um"]


@pytest.mark.parametrize("order", ["larger first", "smaller first"])
@pytest.mark.parametrize("larger", ["left", "right"])
def test_ring_holding_most_of_the_group_is_judged(larger, order):
    """Two rings, each around part of the group, lie wider apart than their holes, so no closing joins them."""
    layout, top = new_layout()
    if larger == "left":
        places = dict(PLACES, dev_c=(15.0, 2.0))
        holes = [(1.0, 1.0, 8.0, 4.0), (14.0, 1.0, 18.0, 4.0)]
        ring_at, outside = "(0.700, 0.700; 8.300, 4.300) um", "(15.000, 1.820; 17.000, 3.180) um"
    else:
        places = {"dev_a": (2.0, 2.0), "dev_b": (12.0, 2.0), "dev_c": (15.0, 2.0)}
        holes = [(11.0, 1.0, 18.0, 4.0), (1.0, 1.0, 4.3, 4.0)]
        ring_at, outside = "(10.700, 0.700; 18.300, 4.300) um", "(2.000, 1.820; 4.000, 3.180) um"
    place_devices(layout, top, places=places)
    if order == "smaller first":
        holes.reverse()
    for hole in holes:
        draw_ring(layout, top, hole=hole)
    faults = check(layout, (Ring("substrate", "vss", ("dev_a", "dev_b", "dev_c")),))
    assert faults == [f"substrate ring around dev_a and 2 more cells encloses only part of the group: 1 of 3 group "
                      f"shapes lies outside the ring at {ring_at}: {outside}"]


@pytest.mark.parametrize("outer", ["substrate", "nwell"])
def test_group_out_of_an_inner_ring_is_judged_against_the_outer_ring(outer):
    """dev_b crosses the inner substrate ring, and the outer ring around both devices is the innermost closed one.

    An outer ring of the declared kind, tied to its net, passes the group, since it encloses the group as declared.
    """
    layout, top = new_layout()
    place_devices(layout, top, pmos=(outer == "nwell"), places=dict(PLACES, dev_b=(7.5, 2.0)))
    draw_ring(layout, top, "substrate", hole=(1.0, 1.0, 6.5, 4.0))
    draw_ring(layout, top, outer, hole=(-1.0, -1.0, 11.0, 6.0), net="vss" if outer == "substrate" else "vdd")
    faults = check(layout, (SUBSTRATE,))
    if outer == "substrate":
        assert faults == []
    else:
        assert len(faults) == 1
        assert faults[0].startswith("substrate ring around dev_a and 1 more cell is drawn on N+ Activ inside NWell")
        assert "the nearer ring at (0.700, 0.700; 6.800, 4.300) um holds only part of the group" in faults[0]


def test_rings_side_by_side_read_as_one_ring_with_gaps():
    """Two rings closer than their holes are tall close into one ring by the gap search, which names the space."""
    layout, top = new_layout()
    place_devices(layout, top, places={"dev_a": (2.0, 2.0), "dev_b": (6.0, 2.0)})
    draw_ring(layout, top, hole=(1.0, 1.0, 4.3, 4.0))
    draw_ring(layout, top, hole=(5.5, 1.0, 9.0, 4.0))
    faults = check(layout, (SUBSTRATE,))
    assert faults == ["substrate ring around dev_a and 1 more cell has a gap: the Activ around the group is open "
                      "at (4.600, 0.700; 5.200, 4.300) um (0.600 x 3.600 um)"]


# Shields


def draw_shield(layout, top, below=True, above=True, cut=None, plate_right=PLATE[2], net="vss"):
    """A Metal3 line between two plates that via stacks at both ends join to a strap."""
    draw(top, "Metal3", LINE)
    label(top, "sig", 1.0, 0.0)
    plate = (PLATE[0], PLATE[1], plate_right, PLATE[3])
    if below:
        region = to_region(plate)
        if cut:
            region -= cut if isinstance(cut, db.Region) else to_region(cut)
        draw(top, "Metal1", region)
    if above:
        draw(top, "Metal5", plate)

    # Join both plates to the strap at both ends
    draw(top, "Metal3", STRAP)
    label(top, net, -2.5, 2.13)
    for x in (-0.3, min(10.3, plate_right - 0.25)):
        via_stack(top, x, 2.13, "Metal1" if below else "Metal3", "Metal5" if above else "Metal3")


def test_full_shield_passes():
    layout, top = new_layout()
    draw_shield(layout, top)
    assert check(layout, (SHIELD,)) == []


def test_shield_without_metal5_fails():
    layout, top = new_layout()
    draw_shield(layout, top, above=False)
    faults = check(layout, (SHIELD,))
    assert faults == ["shield of 'sig' on Metal3 leaves 2.600 um2 of 'sig' without 'vss' on Metal5 above, in 1 piece: "
                      "10.000 x 0.260 um at (0.000, -0.130; 10.000, 0.130) um"]


@pytest.mark.parametrize("cut", [(4.9, -1.0, 5.1, 2.5), (4.9, -0.5, 5.1, 0.5)])
def test_shield_with_a_cut_in_metal1_fails_at_the_cut(cut):
    layout, top = new_layout()
    draw_shield(layout, top, cut=cut)
    faults = check(layout, (SHIELD,))
    assert faults == ["shield of 'sig' on Metal3 leaves 0.052 um2 of 'sig' without 'vss' on Metal1 below, in 1 piece: "
                      "0.200 x 0.260 um at (4.900, -0.130; 5.100, 0.130) um"]


@pytest.mark.parametrize("widths", [(0.2, 0.4), (0.4, 0.2)])
def test_shield_pieces_are_named_largest_first(widths):
    layout, top = new_layout()
    cuts = [(3.0, -0.5, 3.0 + widths[0], 0.5), (6.0, -0.5, 6.0 + widths[1], 0.5)]
    region = to_region(cuts[0]) + to_region(cuts[1])
    draw_shield(layout, top, cut=region)
    faults = check(layout, (SHIELD,))
    ranked = sorted(cuts, key=lambda cut: -(cut[2] - cut[0]))
    shown = ", ".join(f"{cut[2] - cut[0]:.3f} x 0.260 um at ({cut[0]:.3f}, -0.130; {cut[2]:.3f}, 0.130) um"
                      for cut in ranked)
    assert faults == [f"shield of 'sig' on Metal3 leaves 0.156 um2 of 'sig' without 'vss' on Metal1 below, "
                      f"in 2 pieces: {shown}"]


@pytest.mark.parametrize("right, passes", [(10.0, True), (9.995, False)])
def test_shield_must_reach_the_line_end(right, passes):
    layout, top = new_layout()
    draw_shield(layout, top, plate_right=right)
    faults = check(layout, (SHIELD,))
    if passes:
        assert faults == []
    else:
        assert [fault.split(", in")[0] for fault in faults] == [
            "shield of 'sig' on Metal3 leaves 0.0013 um2 of 'sig' without 'vss' on Metal1 below",
            "shield of 'sig' on Metal3 leaves 0.0013 um2 of 'sig' without 'vss' on Metal5 above"]
        assert all(fault.endswith("0.005 x 0.260 um at (9.995, -0.130; 10.000, 0.130) um") for fault in faults)


def test_shield_on_another_net_fails():
    layout, top = new_layout()
    draw_shield(layout, top, net="vdd")
    draw(top, "Metal3", (-10.0, 6.0, -5.0, 6.26))
    label(top, "vss", -9.0, 6.13)
    faults = check(layout, (SHIELD,))
    assert len(faults) == 2
    assert faults[0].startswith("shield of 'sig' on Metal3 leaves 2.600 um2 of 'sig' without 'vss' on Metal1 below")
    assert faults[1].startswith("shield of 'sig' on Metal3 leaves 2.600 um2 of 'sig' without 'vss' on Metal5 above")


def test_shield_label_that_names_no_net_fails():
    layout, top = new_layout()
    draw_shield(layout, top, net="vdd")
    assert check(layout, (SHIELD,)) == ["shield of 'sig' on Metal3 has no shield net: no text in TOP names 'vss'"]


def test_shielded_net_without_a_label_fails():
    layout, top = new_layout()
    draw_shield(layout, top)
    faults = check(layout, (Shield("clock", "Metal3", "vss", "Metal1", "Metal5"),))
    assert faults == ["shield of 'clock' on Metal3 has no net: no text in TOP names 'clock'"]


def test_shielded_net_without_shapes_on_its_layer_fails():
    layout, top = new_layout()
    draw_shield(layout, top)
    faults = check(layout, (Shield("sig", "Metal2", "vss", "Metal1", "Metal5"),))
    assert faults == ["shield of 'sig' on Metal2 has no shape of 'sig' on Metal2"]


def test_shield_joined_to_its_net_fails():
    layout, top = new_layout()
    draw_shield(layout, top)
    via_stack(top, 5.0, 0.0, "Metal3", "Metal5")
    assert check(layout, (SHIELD,)) == ["shield of 'sig' on Metal3 joins 'sig' to its shield 'vss'"]


# Declarations and the command


def test_empty_declaration_passes_and_says_so(tmp_path, capsys, monkeypatch):
    monkeypatch.setitem(blocks.GUARDS, "TOP", ())
    path = write_gds(good("substrate"), tmp_path / "top.gds")
    code, lines, errors = run(capsys, path, "TOP")
    assert code == 0 and not errors
    assert lines[-1] == "GUARDS PASS TOP: nothing to guard, the block declares no ring and no shield"


def test_declared_ring_and_shield_pass_through_main(tmp_path, capsys, monkeypatch):
    layout, top = new_layout()
    place_devices(layout, top)
    draw_ring(layout, top)
    draw_shield(layout, top)
    monkeypatch.setitem(blocks.GUARDS, "TOP", (SUBSTRATE, SHIELD))
    code, lines, errors = run(capsys, write_gds(layout, tmp_path / "top.gds"), "TOP")
    assert code == 0 and not errors
    assert lines[0] == "declarations from dasher_quartz.blocks.GUARDS['TOP']: 1 ring and 1 shield"
    assert lines[-1] == "GUARDS PASS TOP: 1 ring and 1 shield as declared"


def test_every_fault_is_joined_on_the_fail_line(tmp_path, capsys, monkeypatch):
    layout, top = new_layout()
    place_devices(layout, top)
    draw_shield(layout, top, above=False)
    monkeypatch.setitem(blocks.GUARDS, "TOP", (SUBSTRATE, SHIELD))
    code, lines, errors = run(capsys, write_gds(layout, tmp_path / "top.gds"), "TOP")
    assert code == 1 and not errors
    assert lines[-1].startswith("GUARDS FAIL TOP: substrate ring around dev_a and 1 more cell is missing: ")
    assert "; shield of 'sig' on Metal3 leaves 2.600 um2 of 'sig' without 'vss' on Metal5 above" in lines[-1]


def broken(kind, tmp_path, monkeypatch):
    """A GDS and top cell that the check can't run on, and the text that the error holds."""
    path = tmp_path / "top.gds"
    monkeypatch.setitem(blocks.GUARDS, "TOP", (SUBSTRATE,))
    if kind == "missing GDS":
        return tmp_path / "absent.gds", "TOP", "no layout file"
    if kind == "garbled GDS":
        path.write_bytes(random.Random(7).randbytes(2048))
        return path, "TOP", "can't read"
    layout = good("substrate")
    if kind == "unknown top cell":
        monkeypatch.setitem(blocks.GUARDS, "ELSEWHERE", (SUBSTRATE,))
        return write_gds(layout, path), "ELSEWHERE", "no cell named 'ELSEWHERE'"
    if kind == "undeclared block":
        monkeypatch.delitem(blocks.GUARDS, "TOP")
        return write_gds(layout, path), "TOP", "has no entry for TOP"
    if kind == "cell not placed":
        layout.create_cell("dev_c")
        monkeypatch.setitem(blocks.GUARDS, "TOP", (Ring("substrate", "vss", ("dev_a", "dev_c")),))
        return write_gds(layout, path), "TOP", "dev_c is not placed in TOP"
    if kind == "cell not drawn":
        monkeypatch.setitem(blocks.GUARDS, "TOP", (Ring("substrate", "vss", ("dev_a", "dev_z")),))
        return write_gds(layout, path), "TOP", "dev_z is not placed in TOP"
    if kind == "empty cell placed":
        empty = layout.create_cell("dev_c")
        layout.cell("TOP").insert(db.CellInstArray(empty.cell_index(), db.Trans()))
        monkeypatch.setitem(blocks.GUARDS, "TOP", (Ring("substrate", "vss", ("dev_c",)),))
        return write_gds(layout, path), "TOP", "dev_c in TOP hold no Activ or GatPoly"
    if kind == "garbled declaration":
        monkeypatch.setitem(blocks.GUARDS, "TOP", (Ring("pwell", "vss", ("dev_a",)),))
        return write_gds(layout, path), "TOP", "kind must be 'substrate' or 'nwell'"
    raise AssertionError(kind)


@pytest.mark.parametrize("kind", ["missing GDS", "garbled GDS", "unknown top cell", "undeclared block",
                                  "cell not placed", "cell not drawn", "empty cell placed", "garbled declaration"])
def test_check_that_cannot_run_exits_2(kind, tmp_path, capsys, monkeypatch):
    path, top, reason = broken(kind, tmp_path, monkeypatch)
    code, lines, errors = run(capsys, path, top)
    assert code == 2
    assert not any(line.startswith(("GUARDS PASS", "GUARDS FAIL")) for line in lines)
    assert errors[-1].startswith(f"GUARDS ERROR {top}:") and reason in errors[-1]


@pytest.mark.parametrize("declarations, reason", [
    ("ring", "must be a tuple of Ring and Shield"),
    ((Ring("substrate", "vss", "dev_a"),), "cells must be a tuple"),
    ((Ring("substrate", "vss", ()),), "cells must be a tuple"),
    ((Ring("substrate", "", ("dev_a",)),), "net must be a label text"),
    ((Ring("substrate", "vss", ("dev_a", "dev_a")),), "distinct cell names"),
    ((SUBSTRATE, SUBSTRATE), "declared twice"),
    ((Shield("sig", "Metal3", "sig", "Metal1", "Metal5"),), "names its own net"),
    ((Shield("sig", "Metal3", "vss", "Metal5", "Metal1"),), "needs Metal5 below Metal3"),
    ((Shield("sig", "Metal9", "vss", "Metal1", "Metal5"),), "not 'Metal9'"),
    (({"kind": "substrate"},), "neither a Ring nor a Shield"),
])
def test_garbled_declaration_raises(declarations, reason):
    with pytest.raises(ValueError, match=reason):
        guards.read_declarations(declarations, "TOP")


def test_command_specs_and_subprocess_run(tmp_path):
    layout, top = new_layout()
    place_devices(layout, top)
    draw_ring(layout, top, cut=(4.5, 0.7, 4.65, 1.0))
    path = write_gds(layout, tmp_path / "gap.gds")
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    command = [sys.executable, "-m", "dasher_quartz.checks.guards", str(path), "TOP", "ring:substrate/vss=dev_a,dev_b"]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=120)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert result.stdout.splitlines()[0] == "declarations from the command line: 1 ring and 0 shields"
    assert result.stdout.strip().splitlines()[-1] == (
        "GUARDS FAIL TOP: substrate ring around dev_a and 1 more cell has a gap: the Activ around the group is "
        "open at (4.500, 0.700; 4.650, 1.000) um (0.150 x 0.300 um)")
    assert "Warning" not in result.stderr


@pytest.mark.parametrize("spec", ["ring:substrate/vss", "ring:substrate=dev_a", "shield:sig/Metal3=vss/Metal1",
                                  "guard:substrate/vss=dev_a", "ring:pwell/vss=dev_a"])
def test_garbled_spec_exits_2(spec, tmp_path, capsys):
    path = write_gds(good("substrate"), tmp_path / "top.gds")
    code, lines, errors = run(capsys, path, "TOP", spec)
    assert code == 2
    assert errors[-1].startswith("GUARDS ERROR TOP:")
    assert not any(line.startswith("reading") for line in lines)


# Blocks


def test_bias_ref_passes(bias_ref_gds, capsys):
    code, lines, errors = run(capsys, bias_ref_gds, "bias_ref")
    assert code == 0 and not errors
    assert "  substrate ring around bias_ref_core and 9 more cells: PASS" in lines
    assert "  nwell ring around bias_ref_pmos_core and 2 more cells: PASS" in lines
    assert lines[-1] == "GUARDS PASS bias_ref: 2 rings and 0 shields as declared"


def without(path, cell_name, tmp_path):
    """bias_ref with every placement of one cell taken out of its top cell."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("bias_ref")
    for instance in list(top.each_inst()):
        if instance.cell.name == cell_name:
            instance.delete()
    return write_gds(layout, tmp_path / f"without_{cell_name}.gds")


def test_bias_ref_without_its_nwell_ring_fails(bias_ref_gds, tmp_path, capsys):
    code, lines, _ = run(capsys, without(bias_ref_gds, "bias_ref_pmos_ring", tmp_path), "bias_ref")
    assert code == 1
    assert "GUARDS FAIL bias_ref: nwell ring around bias_ref_pmos_core and 2 more cells is drawn on P+ Activ " \
           "outside NWell" in lines[-1]
    assert "substrate ring around" not in lines[-1]


def test_bias_ref_without_its_substrate_ring_fails(bias_ref_gds, tmp_path, capsys):
    code, lines, _ = run(capsys, without(bias_ref_gds, "bias_ref_ring", tmp_path), "bias_ref")
    assert code == 1
    # Judge the NWell ring, which holds the PMOS rows alone, as the nearest ring
    assert lines[-1].startswith("GUARDS FAIL bias_ref: substrate ring around bias_ref_core and 9 more cells "
                                "encloses only part of the group: 1472 of 1500 group shapes lie outside the ring at "
                                "(0.240, 42.760; 481.430, 46.480) um: ")
    assert "is drawn on N+ Activ inside NWell over 290.586 um2" in lines[-1]
    assert "nwell ring" not in lines[-1]


def test_bias_ref_with_a_cut_substrate_ring_fails_at_the_cut(bias_ref_gds, tmp_path, capsys):
    layout = db.Layout()
    layout.read(str(bias_ref_gds))
    ring = layout.cell("bias_ref_ring")
    index = kit.layer(layout, "Activ")
    activ = db.Region(ring.shapes(index))
    cut = db.Box(200000, -1000, 200150, 0)
    ring.shapes(index).clear()
    ring.shapes(index).insert(activ - db.Region(cut))
    code, lines, _ = run(capsys, write_gds(layout, tmp_path / "cut.gds"), "bias_ref")
    assert code == 1
    assert "substrate ring around bias_ref_core and 9 more cells has a gap: the Activ around the group is open at " \
           "(200.000, -0.640; 200.150, -0.340) um" in lines[-1]


def test_xo_ccap_passes_with_nothing_declared(tmp_path_factory, capsys):
    code, lines, errors = run(capsys, drawn_gds(tmp_path_factory, "xo_ccap"), "xo_ccap")
    assert code == 0 and not errors
    assert lines[-1] == "GUARDS PASS xo_ccap: nothing to guard, the block declares no ring and no shield"
