"""bias_ref layout: ports, rings and unit order."""

from pathlib import Path

import klayout.db as db
import pytest

from conftest import apply_fault, copy_tree, draw
from dasher_quartz import kit
from dasher_quartz.blocks import bias_ref
from dasher_quartz.checks import centroid
from dasher_quartz.primitives import ring_gaps, untied_sides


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


def ptat_pair(row):
    """mn1 and mn2 of the PTAT line, told apart by their drawn nets."""
    for device, offset in zip(row.devices, row.offsets()):
        print(f"  {len(device.gates)} gates, nets {device.gate} and {device.diffusion}: "
              f"{float(offset):+.1f} dbu from the row centre")
    units = bias_ref.PTAT_LINE["b"][1]
    mirrors = [device for device in row.devices if len(device.gates) == units]
    assert len(mirrors) == 1, f"{len(mirrors)} devices of {units} units"
    references = [device for device in row.devices if device.gate == mirrors[0].gate and device.diode()]
    assert len(references) == 1, f"{len(references)} diodes on the PTAT gate line"
    return references[0], mirrors[0]


def ptat_offsets(layout_or_path):
    """Exact offsets of mn1 and mn2 from the centre of the drawn PTAT line, in dbu."""
    row = centroid.row_devices(layout_or_path, "bias_ref", "bias_ref_ptat_line")
    print(f"PTAT line of {sum(len(device.gates) for device in row.devices)} gates, centre at {float(row.centre())} dbu")
    reference, mirror = ptat_pair(row)
    centre = row.centre()
    return reference.centroid() - centre, mirror.centroid() - centre


def test_ptat_pair_sits_on_the_row_centre(drawn, bias_ref_gds):
    layout, _ = drawn
    for source in (layout, bias_ref_gds):
        reference, mirror = ptat_offsets(source)
        print(f"mn1 {reference} dbu, mn2 {mirror} dbu off the centre")
        assert reference == 0 and mirror == 0


def test_ptat_line_ends_in_tied_dummies(drawn):
    layout, _ = drawn
    row = centroid.row_devices(layout, "bias_ref", "bias_ref_ptat_line")
    gates = sorted((box for device in row.devices for box in device.gates), key=lambda box: box.left)
    for end in (gates[0], gates[-1]):
        owner = next(device for device in row.devices if end in device.gates)
        print(f"end gate at {end.left} dbu: gate net {owner.gate}, diffusion {owner.diffusion}")
        assert owner.diffusion == (owner.gate, owner.gate)


def test_ptat_order_shifted_by_one_unit_is_caught(tmp_path):
    tree = apply_fault(copy_tree(tmp_path / "tree"), "ptat_order_shifted")
    output = tmp_path / "bias_ref.gds"
    result = draw(tree, "bias_ref", output)
    assert result.returncode == 0, result.stdout + result.stderr
    reference, mirror = ptat_offsets(output)
    print(f"shifted: mn1 {reference} dbu, mn2 {mirror} dbu off the centre")
    assert reference != 0 and mirror != 0
