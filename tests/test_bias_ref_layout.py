"""bias_ref layout: ports, rings and unit order."""

from pathlib import Path

import klayout.db as db
import pytest

from dasher_quartz import kit
from dasher_quartz.blocks import bias_ref
from dasher_quartz.primitives import ring_gaps, unit_order, untied_sides
from dasher_quartz.primitives.transistors import DUMMY


@pytest.fixture(scope="module")
def drawn():
    print("drawing bias_ref")
    layout = kit.new_layout(kit.KIT)
    top = bias_ref.build(layout)
    return layout, top


def child(layout, top, name):
    """The one instance of a named cell in the top cell."""
    found = [inst for inst in top.each_inst() if inst.cell.name == name]
    assert len(found) == 1, f"{name} placed {len(found)} times"
    return found[0]


def test_ports_match_the_schematic():
    schematic = (Path(__file__).resolve().parents[1] / "cells" / "bias_ref.spice").read_text()
    line = next(line for line in schematic.splitlines() if line.startswith(".subckt bias_ref"))
    assert tuple(line.split()[2:]) == bias_ref.PORTS


def test_every_port_is_labelled_once_on_metal(drawn):
    layout, top = drawn
    texts = [shape.text.string for shape in top.shapes(kit.layer(layout, "Metal3.text")).each()]
    print("labels:", sorted(texts))
    assert sorted(texts) == sorted(bias_ref.PORTS)

    # Keep each label on a Metal3 track of the top cell
    metal = db.Region(top.shapes(kit.layer(layout, "Metal3")))
    for shape in top.shapes(kit.layer(layout, "Metal3.text")).each():
        point = shape.text.trans.disp
        assert metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1


def test_substrate_ring_encloses_everything(drawn):
    layout, top = drawn
    ring = child(layout, top, "bias_ref_ring")
    assert ring_gaps(ring.cell, "Activ") == []
    assert untied_sides(ring.cell) == []
    hole = ring.cell.bbox()
    others = db.Box()
    for inst in top.each_inst():
        if inst.cell.name != "bias_ref_ring":
            others += inst.bbox()
    print(f"ring {hole.to_dtype(layout.dbu)} around {others.to_dtype(layout.dbu)}")
    assert hole.contains(others.p1) and hole.contains(others.p2)

    # Keep the tie band clear of everything it encloses
    band = db.Region(ring.cell.begin_shapes_rec(kit.layer(layout, "Activ")))
    assert (band & db.Region(others)).is_empty()


def test_pmos_sit_inside_their_well_rings(drawn):
    layout, top = drawn
    for group, ring_name in (("bias_ref_pmos", "bias_ref_pmos_ring"), ("bias_ref_start_cap", "bias_ref_start_ring")):
        cell = layout.cell(layout.cell_by_name(group))
        ring = layout.cell(layout.cell_by_name(ring_name))
        assert ring_gaps(ring, "Activ") == []
        gates = db.Region(cell.begin_shapes_rec(kit.layer(layout, "GatPoly"))) & \
            db.Region(cell.begin_shapes_rec(kit.layer(layout, "Activ")))
        well = db.Region(ring.begin_shapes_rec(kit.layer(layout, "NWell")))
        print(f"{group}: {gates.count()} gates in its well")
        assert gates.count() > 0
        assert (gates - well).is_empty()


def test_ptat_pair_is_interleaved_with_dummies():
    layout = kit.new_layout()
    line = bias_ref.mirror(layout, "nmos", *bias_ref.NMOS_UNIT, bias_ref.line_units(bias_ref.PTAT_LINE))
    order = unit_order(line)
    print("PTAT line order:", order)
    assert order[0] == DUMMY and order[-1] == DUMMY
    assert order.count("a") == 1 and order.count("b") == 8
    middle = (len(order) - 1) / 2
    positions = [index for index, key in enumerate(order) if key == "b"]
    assert sum(positions) / len(positions) == pytest.approx(middle, abs=1.0)
