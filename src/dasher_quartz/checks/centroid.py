"""Gate centroids of a drawn row."""

from dataclasses import dataclass
from fractions import Fraction

import klayout.db as db

from .. import kit
from .latchup import open_layout

# Cuts and metals above poly and diffusion, from the bottom up
STACK = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")


@dataclass
class Device:
    """Gates that share one gate net and one pair of diffusion nets, in dbu."""

    gate: int
    diffusion: tuple
    gates: list

    def centroid(self):
        """Mean gate centre along x, exact."""
        return Fraction(sum(box.left + box.right for box in self.gates), 2 * len(self.gates))

    def diode(self):
        return self.gate in self.diffusion


@dataclass
class Row:
    """The devices of one row and the centre of its gate span, in dbu."""

    cell: str
    devices: list

    def centre(self):
        boxes = [box for device in self.devices for box in device.gates]
        return Fraction(min(box.left for box in boxes) + max(box.right for box in boxes), 2)

    def offsets(self):
        """Each device's centroid less the row centre, exact, in dbu."""
        centre = self.centre()
        return [device.centroid() - centre for device in self.devices]


def flat_copy(layout, top_name):
    """A copy of the layout with the named cell flattened, so every net is a top net."""
    if not layout.has_cell(top_name):
        raise ValueError(f"the layout has no cell named {top_name!r}")
    copy = layout.dup()
    top = copy.cell(top_name)
    top.flatten(True)
    return copy, top


def trace(layout, top):
    """Extract the connectivity of a flat cell from diffusion and poly to Metal4."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(kit.layer(layout, name), name)
              for name in ("Activ", "GatPoly", "PolyRes") + STACK}

    # Split poly from diffusion at each gate and leave resistor bodies open
    poly = layers["GatPoly"] - layers["PolyRes"]
    diffusion = layers["Activ"] - layers["GatPoly"]
    extractor.register(poly, "poly")
    extractor.register(diffusion, "diffusion")

    # Join each conductor to its neighbours
    for name in ("poly", "diffusion") + STACK:
        extractor.connect(extractor.layer_by_name(name))
    for below in ("poly", "diffusion"):
        extractor.connect(extractor.layer_by_name(below), extractor.layer_by_name("Cont"))
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(extractor.layer_by_name(lower), extractor.layer_by_name(upper))
    extractor.extract_netlist()
    return extractor, poly, diffusion


def net_at(extractor, layer, point, what):
    """The id of the net that a layer carries at a point."""
    net = extractor.probe_net(layer, point)
    if net is None:
        raise ValueError(f"no {what} at {point}")
    return net.cluster_id


def row_devices(layout_or_path, top_name, row_name):
    """Group the gates inside every placement of a row cell by their nets."""
    layout = open_layout(layout_or_path)
    if not layout.has_cell(row_name):
        raise ValueError(f"the layout has no cell named {row_name!r}")

    # Find the row's placements in the top cell
    if not layout.has_cell(top_name):
        raise ValueError(f"the layout has no cell named {top_name!r}")
    top = layout.cell(top_name)
    places = [inst.bbox() for inst in top.each_inst() if inst.cell.name == row_name]
    if len(places) != 1:
        raise ValueError(f"{row_name} is placed {len(places)} times in {top_name}")
    window = places[0]

    # Trace the flat top cell
    flat, cell = flat_copy(layout, top_name)
    extractor, poly, diffusion = trace(flat, cell)
    gates = (db.Region(cell.begin_shapes_rec(kit.layer(flat, "GatPoly")))
             & db.Region(cell.begin_shapes_rec(kit.layer(flat, "Activ")))).merged()
    inside = [polygon.bbox() for polygon in gates.each() if window.contains(polygon.bbox().center())]
    if not inside:
        raise ValueError(f"{row_name} in {top_name} has no drawn gate")

    # Probe each gate and the diffusion just beside it
    groups = {}
    for box in sorted(inside, key=lambda box: box.left):
        middle = box.center().y
        gate = net_at(extractor, poly, box.center(), "gate poly")
        left = net_at(extractor, diffusion, db.Point(box.left - 1, middle), "diffusion left of the gate")
        right = net_at(extractor, diffusion, db.Point(box.right + 1, middle), "diffusion right of the gate")
        key = (gate, tuple(sorted((left, right))))
        groups.setdefault(key, []).append(box)
    devices = [Device(gate, diffusion_nets, boxes) for (gate, diffusion_nets), boxes in groups.items()]
    return Row(row_name, sorted(devices, key=lambda device: device.gates[0].left))
