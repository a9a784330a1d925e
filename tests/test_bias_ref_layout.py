"""bias_ref layout: ports, rings and common-centroid rows."""

from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from conftest import apply_fault, copy_tree, draw
from dasher_quartz import kit
from dasher_quartz.blocks import bias_ref
from dasher_quartz.blocks.bias_ref_devices import devices
from dasher_quartz.checks import centroid
from dasher_quartz.primitives import channel as wiring
from dasher_quartz.primitives import ring_gaps, untied_sides

ROOT = Path(__file__).resolve().parents[1]
DEVICES = {device.name: device for device in devices()}
PMOS_ROWS = ("bias_ref_pmos_core", "bias_ref_g2", "bias_ref_pmos_cascodes")

# Area of the block as drawn with shared channel tracks, in um2
AREA_LIMIT = 27200


@pytest.fixture(scope="module")
def drawn():
    print("drawing bias_ref")
    layout = kit.new_layout(kit.KIT)
    top = bias_ref.build(layout)
    box = top.dbbox()
    print(f"bias_ref {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    return layout, top


@pytest.fixture(scope="module", params=["layout", "gds"])
def source(request, drawn, bias_ref_gds):
    """The drawn layout in memory and the GDS that the klayout binary writes."""
    return drawn[0] if request.param == "layout" else bias_ref_gds


def children(top, name):
    """The instances of a named cell in the top cell."""
    return [inst for inst in top.each_inst() if inst.cell.name == name]


def child(layout, top, name):
    """The one instance of a named cell in the top cell."""
    found = children(top, name)
    assert len(found) == 1, f"{name} placed {len(found)} times"
    return found[0]


def placed(layout, inst, layer_name):
    """The shapes of one layer in a placed instance, in top cell coordinates."""
    shapes = db.Region(inst.cell.begin_shapes_rec(kit.layer(layout, layer_name)))
    return shapes.transformed(inst.cplx_trans)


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
    band = placed(layout, ring, "Activ")
    hole = db.Region(band.bbox()) - band
    assert hole.count() == 1
    others = db.Box()
    for inst in top.each_inst():
        if inst.cell.name != "bias_ref_ring":
            others += inst.bbox()
    print(f"ring hole {hole.bbox().to_dtype(layout.dbu)} around {others.to_dtype(layout.dbu)}")
    assert hole.bbox().contains(others.p1) and hole.bbox().contains(others.p2)

    # Keep the tie band clear of everything it encloses
    assert (band & db.Region(others)).is_empty()


def test_pmos_sit_inside_their_well_ring(drawn):
    layout, top = drawn
    ring = child(layout, top, "bias_ref_pmos_ring")
    assert ring_gaps(ring.cell, "Activ") == []
    well = placed(layout, ring, "NWell")
    gates = db.Region()
    for name in PMOS_ROWS:
        inst = child(layout, top, name)
        gates += placed(layout, inst, "GatPoly") & placed(layout, inst, "Activ")
    units = sum(device.series * device.parallel for device in DEVICES.values() if device.kind == "pmos")
    print(f"{gates.count()} PMOS gates for {units} units and their dummies")
    assert gates.count() > units
    assert (gates - well).is_empty()

    # Find no gate in an NWell outside the ring
    everything = db.Region(top.begin_shapes_rec(kit.layer(layout, "GatPoly"))) & \
        db.Region(top.begin_shapes_rec(kit.layer(layout, "Activ")))
    all_wells = db.Region(top.begin_shapes_rec(kit.layer(layout, "NWell")))
    assert (everything & all_wells).count() == gates.count()


def stacks(row):
    """Series stacks of a row: gate groups joined through the inner nets of their drains and sources.

    row_devices groups gates by gate net and diffusion nets, so each series position of a
    stack is one group. A unit whose drain or source is an inner net of a stack belongs to
    that stack, so groups that share a diffusion net join, except on the rail of the dummies
    and on the row's gate nets, which tie a diode stack's drain to every gate of the line.
    """
    rails = {net for device in row.devices if device.diffusion == (device.gate, device.gate)
             for net in device.diffusion}
    gates = {device.gate for device in row.devices} - rails
    kept = [device for device in row.devices if device.diffusion != (device.gate, device.gate)]
    owner = list(range(len(kept)))

    def find(index):
        while owner[index] != index:
            index = owner[index]
        return index

    for first, one in enumerate(kept):
        for second, other in enumerate(kept[:first]):
            shared = (set(one.diffusion) & set(other.diffusion)) - rails - gates
            if shared:
                owner[find(first)] = find(second)
    found = {}
    for index, device in enumerate(kept):
        found.setdefault(find(index), []).append(device)
    return list(found.values())


def stack_offset(stack, centre):
    gates = [box for device in stack for box in device.gates]
    return Fraction(sum(box.left + box.right for box in gates), 2 * len(gates)) - centre


def shape(stack):
    """Series positions and units per position of a stack."""
    return len(stack), len(stack[0].gates)


def measure(layout_or_path, row_name):
    """The stacks of a drawn row with each one's offset from the row centre, in dbu."""
    row = centroid.row_devices(layout_or_path, "bias_ref", row_name)
    centre = row.centre()
    found = [(stack, stack_offset(stack, centre)) for stack in stacks(row)]
    print(f"{row_name}: {sum(len(d.gates) for d in row.devices)} gates, centre at {float(centre)} dbu")
    for stack, offset in found:
        diode = " diode" if any(device.diode() for device in stack) else ""
        print(f"  {shape(stack)[0]} in series x {shape(stack)[1]}{diode}: {offset} dbu from the centre")
    return row, found


def expected_shapes(names):
    return sorted((DEVICES[name].series, DEVICES[name].parallel) for name in names)


def test_core_row_holds_mn1_and_mn2_on_the_centre(source):
    row, found = measure(source, "bias_ref_core")
    assert sorted(shape(stack) for stack, _ in found) == expected_shapes(["mn1", "mn2", "mss"])
    mn1 = [(stack, offset) for stack, offset in found
           if shape(stack) == (2, 1) and any(device.diode() for device in stack)]
    mn2 = [(stack, offset) for stack, offset in found if shape(stack) == (2, 4)]
    assert len(mn1) == 1 and len(mn2) == 1
    print(f"mn1 {mn1[0][1]} dbu, mn2 {mn2[0][1]} dbu off the centre")
    assert mn1[0][1] == 0 and mn2[0][1] == 0

    # Hold each series position of mn2 on the centre too
    centre = row.centre()
    for device in mn2[0][0]:
        assert device.centroid() - centre == 0


def regulated_offsets(layout_or_path):
    """mnr's offset and the three five-unit stacks' offsets (mg1a, mg1b, mnq) in the regulated array."""
    _, found = measure(layout_or_path, "bias_ref_regulated")
    assert sorted(shape(stack) for stack, _ in found) == expected_shapes(["mnr", "mg1a", "mg1b", "mnq"])
    diodes = [offset for stack, offset in found if any(device.diode() for device in stack)]
    outputs = sorted(offset for stack, offset in found if not any(device.diode() for device in stack))
    assert len(diodes) == 1 and len(outputs) == 3
    return diodes[0], outputs


def test_regulated_array_holds_every_device_on_the_centre(source):
    mnr, outputs = regulated_offsets(source)
    print(f"mnr {mnr} dbu, mg1a, mg1b and mnq {outputs} dbu off the centre")
    assert mnr == 0 and outputs == [0, 0, 0]


def test_g2_array_holds_mg2a_and_mg2b_mirror_symmetric(source):
    _, found = measure(source, "bias_ref_g2")
    assert sorted(shape(stack) for stack, _ in found) == expected_shapes(["mpq", "mg2a", "mg2b"])
    outputs = [offset for stack, offset in found if not any(device.diode() for device in stack)]
    assert len(outputs) == 2
    print(f"mg2a and mg2b {outputs} dbu off the centre")
    assert outputs[0] == -outputs[1]


def test_pmos_core_array_holds_every_device_on_the_centre(source):
    _, found = measure(source, "bias_ref_pmos_core")
    assert sorted(shape(stack) for stack, _ in found) == expected_shapes(["mp1", "mp2", "mpr"])
    assert [offset for _, offset in found] == [0, 0, 0]


@pytest.mark.parametrize("row_name", ["bias_ref_core", "bias_ref_unregulated", "bias_ref_regulated",
                                      "bias_ref_pmos_core", "bias_ref_g2"])
def test_rows_end_in_tied_dummies(drawn, row_name):
    layout, _ = drawn
    row = centroid.row_devices(layout, "bias_ref", row_name)
    gates = sorted((box for device in row.devices for box in device.gates), key=lambda box: box.left)
    for end in (gates[0], gates[-1]):
        owner = next(device for device in row.devices if end in device.gates)
        print(f"{row_name} end gate at {end.left} dbu: gate net {owner.gate}, diffusion {owner.diffusion}")
        assert owner.diffusion == (owner.gate, owner.gate)


def rotated_offsets(pitch):
    """Offsets in dbu that the regulated array takes with its order rotated right by one place."""
    order, letters = bias_ref.REGULATED_ROW
    inner = order[1:-1]
    inner = inner[-1] + inner[:-1]
    middle = (len(inner) - 1) / 2
    offsets = {}
    for letter, (name, _) in letters.items():
        places = [index - middle for index, key in enumerate(inner) if key == letter]
        offsets[name] = Fraction(sum(Fraction(place) for place in places) * pitch, len(places))
    return offsets


def test_regulated_order_rotated_by_one_place_is_caught(tmp_path):
    tree = apply_fault(copy_tree(tmp_path / "tree"), "regulated_order_rotated")
    output = tmp_path / "bias_ref.gds"
    result = draw(tree, "bias_ref", output)
    assert result.returncode == 0, result.stdout + result.stderr
    mnr, outputs = regulated_offsets(output)
    print(f"rotated: mnr {mnr} dbu, mg1a, mg1b and mnq {outputs} dbu off the centre")

    # The centroid check fails, with the offsets that the rotated order predicts
    assert not (mnr == 0 and outputs == [0, 0, 0])
    row = centroid.row_devices(output, "bias_ref", "bias_ref_regulated")
    lefts = sorted(box.left for device in row.devices for box in device.gates)
    pitches = {second - first for first, second in zip(lefts, lefts[1:])}
    assert len(pitches) == 1
    wanted = rotated_offsets(pitches.pop())
    print(f"predicted: {wanted}")
    assert mnr == wanted["mnr"]
    assert outputs == sorted(wanted[name] for name in ("mg1a", "mg1b", "mnq"))



def ring_spaces(path):
    """The least space from the substrate ring's tie Activ and from its pSD to the N+ Activ of any device, in dbu."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("bias_ref")

    def shapes(name):
        return db.Region(top.begin_shapes_rec(kit.layer(layout, name))).merged()

    activ, implant, well, poly = (shapes(name) for name in ("Activ", "pSD", "NWell", "GatPoly"))
    ties = activ & implant
    ring = max(ties.each(), key=lambda polygon: polygon.bbox().area())
    ring_region = db.Region(ring)
    ring_implant = implant.interacting(ring_region)
    devices = (activ - implant - well).interacting(poly)

    def least(first, second):
        pairs = first.separation_check(second, 5000, False, db.Metrics.Euclidian)
        return min(pair.distance() for pair in pairs.each())

    return least(ring_region, devices), least(ring_implant, devices)


def test_ring_spacing_fault_draws_the_ring_closer_than_the_rules(bias_ref_gds, tmp_path):
    assert (ROOT / "tests" / "faults" / "ring_spacing.patch").read_text().startswith("Deliberate test bug")
    activ_rule, implant_rule = (kit.to_dbu(kit.rule(name)) for name in ("Act.b", "pSD.d"))
    activ, implant = ring_spaces(bias_ref_gds)
    print(f"drawn: ring Activ {activ} dbu and ring pSD {implant} dbu from device N+ Activ")
    assert activ >= activ_rule and implant >= implant_rule

    # Measure the patched ring, which signoff's drc must then refuse
    tree = apply_fault(copy_tree(tmp_path / "tree"), "ring_spacing")
    output = tmp_path / "bias_ref.gds"
    result = draw(tree, "bias_ref", output)
    assert result.returncode == 0, result.stdout + result.stderr
    activ, implant = ring_spaces(output)
    print(f"patched: ring Activ {activ} dbu against Act.b {activ_rule} dbu, "
          f"ring pSD {implant} dbu against pSD.d {implant_rule} dbu")
    assert (activ, implant) == (130, 100)
    assert activ < activ_rule and implant < implant_rule

def densest(lane):
    """The most spans that any x of a channel lies in, each widened on the right by the Metal3 space."""
    spans = [wiring.track_ends(points) for points in lane.points().values()]
    return max(sum(1 for left, right in spans if left <= x < right + wiring.SPACE["Metal3"]) for x, _ in spans)


def test_channels_take_as_many_tracks_as_their_densest_column(monkeypatch):
    lanes = []
    wire = wiring.wire

    def keep(cell, lane):
        lanes.append(lane)
        return wire(cell, lane)

    monkeypatch.setattr(wiring, "wire", keep)
    layout = kit.new_layout(kit.KIT)
    top = bias_ref.build(layout)
    box = top.dbbox()
    print(f"bias_ref {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    assert [lane.name for lane in lanes] == ["lower", "middle", "upper"]
    for lane in lanes:
        tracks = len(set(lane.tracks.values()))
        print(f"{lane.name}: {len(lane.nets())} nets on {tracks} tracks, densest column {densest(lane)}, "
              f"{lane.height() * layout.dbu:.2f} um high")
        assert tracks == densest(lane) < len(lane.nets())
    assert box.width() * box.height() <= AREA_LIMIT
