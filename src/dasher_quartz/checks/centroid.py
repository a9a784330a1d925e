"""Common-centroid check."""

import re
import sys
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as db

from .. import kit
from . import layout_parser
from ..primitives.transistors import DUMMY, check_order
from .latchup import open_layout

# Cuts and metals above poly and diffusion, from the bottom up
STACK = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")

# Plates, cuts and metals of a MIM array, from the top plate down
# Each layer joins only its neighbours, so MIM reaches TopMetal1 through Vmim and never touches Metal5.
CAP_STACK = ("MIM", "Vmim", "TopMetal1", "TopVia1", "Metal5", "Via4", "Metal4",
             "Via3", "Metal3", "Via2", "Metal2", "Via1", "Metal1")

# Text layers that name nets, each with the metal it names
LABELS = {f"{metal}.text": metal for metal in ("TopMetal1", "Metal5", "Metal4", "Metal3", "Metal2", "Metal1")}

# Command-line specs
CAPS_SPEC = re.compile(r"caps:([^\s=/:]+)=([^\s/]+)/([^\s/]+)")
ROW_SPEC = re.compile(r"row:([^\s=]+)=(\S+)")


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


@dataclass
class Group:
    """One matched capacitor or device, with its centroid and its offset from the centre, in dbu.

    A group with no unit drawn has no centroid and no offset.
    """

    name: str
    units: int
    centroid: tuple = None
    offset: tuple = None

    def missing(self):
        return self.units == 0

    def beyond(self, tolerance=0):
        """Whether the offset exceeds the tolerance in either axis."""
        return not self.missing() and any(abs(value) > tolerance for value in self.offset)


@dataclass
class Centroids:
    """The groups of one array or row, its dummy units and its centre, in dbu.

    Unmatched describes each drawn device that fits no declared group, and a row whose length differs.
    """

    cell: str
    groups: dict
    dummies: int
    centre: tuple
    unmatched: list = field(default_factory=list)

    def faults(self, tolerance=0):
        """One line for each group that is off the centre or missing, and for each unmatched device."""
        found = []
        for group in self.groups.values():
            if group.missing():
                found.append(f"{group.name} in {self.cell} has no unit")
            elif group.beyond(tolerance):
                x, y = group.offset
                found.append(f"{group.name} in {self.cell} off by x {decimal(x)}, y {decimal(y)} dbu")
        found += [f"{self.cell} has {text}" for text in self.unmatched]
        return found


def decimal(value):
    """An exact fraction as a decimal, with a rounded figure and the fraction when it doesn't end."""
    value = Fraction(value)
    rest = value.denominator
    twos = fives = 0
    while rest % 2 == 0:
        rest //= 2
        twos += 1
    while rest % 5 == 0:
        rest //= 5
        fives += 1
    if rest != 1:
        return f"{float(value):.6f} ({value})"

    # Write out the exact digits
    places = max(twos, fives)
    scaled = abs(value) * 10 ** places
    whole, part = divmod(int(scaled), 10 ** places)
    sign = "-" if value < 0 else ""
    return f"{sign}{whole}.{part:0{places}d}" if places else f"{sign}{whole}"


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


def trace_stack(layout, top, names):
    """Extract the connectivity of a flat cell through a stack of layers, each joined only to its neighbours."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(kit.layer(layout, name), name) for name in names}
    for name in names:
        extractor.connect(layers[name])
    for upper, lower in zip(names, names[1:]):
        extractor.connect(layers[upper], layers[lower])
    extractor.extract_netlist()
    return extractor, layers


def label_nets(layout, top_name, extractor, layers):
    """The net ids that the texts of the top cell name, by text, and the texts that sit on no metal.

    Only texts drawn in the top cell itself count, because a text inside a placed cell names a net of that cell.
    """
    named = {}
    stray = set()
    top = layout.cell(top_name)
    for text_layer, metal in LABELS.items():
        index = layout.find_layer(*kit.LAYERS[text_layer])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.text
            net = extractor.probe_net(layers[metal], db.Point(text.x, text.y))
            if net is None:
                stray.add(text.string)
            else:
                named.setdefault(text.string, set()).add(net.cluster_id)
    return named, stray


def declared_nets(groups, named, stray, top_name):
    """The pair of net ids of each declared group, top plate first."""
    if not isinstance(groups, dict) or not groups:
        raise ValueError(f"no capacitor group declared for {top_name}")
    pairs = {}
    for name, labels in groups.items():
        if not isinstance(name, str) or not name:
            raise ValueError(f"a group name must be a non-empty string, not {name!r}")
        if not isinstance(labels, (tuple, list)) or len(labels) != 2:
            raise ValueError(f"group {name} needs a top and a bottom net label, not {labels!r}")
        nets = []
        for label in labels:
            found = named.get(label, set())
            if not found and label in stray:
                raise ValueError(f"the text {label!r} in {top_name} sits on no metal of its layer")
            if not found:
                raise ValueError(f"no text in {top_name} names the net {label!r} of group {name}")
            if len(found) > 1:
                raise ValueError(f"the label {label!r} in {top_name} names {len(found)} different nets")
            nets.append(next(iter(found)))
        if nets[0] == nets[1]:
            raise ValueError(f"group {name} has one net on both plates, {labels[0]!r} and {labels[1]!r}")
        pair = tuple(nets)
        if pair in pairs.values():
            other = next(key for key, value in pairs.items() if value == pair)
            raise ValueError(f"groups {other} and {name} join the same two nets")
        pairs[name] = pair
    return pairs


def mean_centre(boxes):
    """Exact mean of box centres, x and y, in dbu."""
    count = len(boxes)
    return (Fraction(sum(box.left + box.right for box in boxes), 2 * count),
            Fraction(sum(box.bottom + box.top for box in boxes), 2 * count))


def span_centre(boxes):
    """Exact centre of the bounding box of boxes, in dbu."""
    return (Fraction(min(box.left for box in boxes) + max(box.right for box in boxes), 2),
            Fraction(min(box.bottom for box in boxes) + max(box.top for box in boxes), 2))


def summarise(cell, members, dummies, centre):
    """Centroids for groups given as name and unit boxes."""
    groups = {}
    for name, boxes in members.items():
        if not boxes:
            groups[name] = Group(name, 0)
            continue
        centroid = mean_centre(boxes)
        offset = (centroid[0] - centre[0], centroid[1] - centre[1])
        groups[name] = Group(name, len(boxes), centroid, offset)
    return Centroids(cell, groups, dummies, centre)


def cap_groups(layout_or_path, top_name, groups, *, report=None):
    """Centroids of the cap_cmim groups of a MIM array, from its layout alone.

    Groups maps a name to the labels of its top and bottom plate nets. Each MIM polygon is one unit, with
    its own net on top and the Metal5 net under its centre below. A unit with one net on both plates is a
    dummy. The centre is that of the bounding box of every unit, dummies included. Raises ValueError, or
    FileNotFoundError, when the check can't run.
    """
    say = report or (lambda text: None)
    layout = open_layout(layout_or_path)
    flat, top = flat_copy(layout, top_name)

    # Find the MIM units
    units = db.Region(top.begin_shapes_rec(kit.layer(flat, "MIM"))).merged()
    if units.is_empty():
        raise ValueError(f"{top_name} has no MIM")
    boxes = []
    for polygon in units.each():
        if not polygon.inside(polygon.bbox().center()):
            raise ValueError(f"the MIM at {polygon.bbox()} does not cover its own centre")
        boxes.append(polygon.bbox())
    boxes.sort(key=lambda box: (box.bottom, box.left))

    # Trace the nets and read the labels
    extractor, layers = trace_stack(flat, top, CAP_STACK)
    named, stray = label_nets(layout, top_name, extractor, layers)
    pairs = declared_nets(groups, named, stray, top_name)
    owners = {pair: name for name, pair in pairs.items()}
    names = {}
    for label, nets in named.items():
        for net in nets:
            names.setdefault(net, []).append(label)

    def called(net):
        return " or ".join(repr(label) for label in sorted(names[net])) if net in names else "an unlabelled net"

    # Sort each unit by the nets of its plates
    members = {name: [] for name in pairs}
    dummies = 0
    for box in boxes:
        middle = box.center()
        top_net = net_at(extractor, layers["MIM"], middle, "MIM top plate")
        bottom = extractor.probe_net(layers["Metal5"], middle)
        if bottom is None:
            raise ValueError(f"the MIM at {box} has no Metal5 bottom plate under its centre")
        bottom_net = bottom.cluster_id
        if top_net == bottom_net:
            dummies += 1
            continue
        owner = owners.get((top_net, bottom_net))
        if owner is None:
            raise ValueError(f"the MIM at {box} joins {called(top_net)} on top and {called(bottom_net)} "
                             f"below, which no declared group joins")
        members[owner].append(box)

    centre = span_centre(boxes)
    say(f"{top_name}: {len(boxes)} MIM units, {dummies} dummies, centre at "
        f"({decimal(centre[0])}, {decimal(centre[1])}) dbu")
    return summarise(top_name, members, dummies, centre)


def row_groups(layout_or_path, top_name, row_cell, order, *, report=None):
    """Centroids of the devices of a drawn row, each matched to the letter of the declared order at its places.

    Places count every drawn gate from the left, dummies included. A dummy has one net on its gate and both
    diffusions. A letter whose places hold no single drawn device has no unit, and a drawn device whose places
    fit no letter is unmatched.
    """
    say = report or (lambda text: None)
    check_order(order)
    row = row_devices(layout_or_path, top_name, row_cell)

    # Number the drawn gates from the left
    gates = sorted((box for device in row.devices for box in device.gates), key=lambda box: (box.left, box.bottom))
    place = {(box.left, box.bottom, box.right, box.top): index for index, box in enumerate(gates)}

    # Set the dummies apart and key the rest by their places
    drawn = {}
    dummies = 0
    for device in row.devices:
        if device.diffusion == (device.gate, device.gate):
            dummies += len(device.gates)
            continue
        places = tuple(sorted(place[box.left, box.bottom, box.right, box.top] for box in device.gates))
        drawn[places] = device

    # Match each declared letter by its places
    declared = {}
    for index, letter in enumerate(order):
        if letter != DUMMY:
            declared.setdefault(letter, []).append(index)
    members = {letter: [] for letter in sorted(declared)}
    for letter in members:
        device = drawn.pop(tuple(declared[letter]), None)
        if device is not None:
            members[letter] = device.gates

    # Centre on the span of every gate
    centre = (row.centre(), span_centre(gates)[1])
    result = summarise(row_cell, members, dummies, centre)
    if len(gates) != len(order):
        result.unmatched.append(f"{len(gates)} drawn gates for {len(order)} declared places")
    for places in sorted(drawn):
        numbers = ", ".join(str(index + 1) for index in places)
        gates_word = "gate" if len(places) == 1 else "gates"
        result.unmatched.append(f"a device on {gates_word} {numbers} from the left that fits no declared letter")
    say(f"{row_cell}: {len(gates)} gates, {dummies} dummies, centre at {decimal(centre[0])} dbu")
    return result


def read_specs(specs):
    """Capacitor groups and rows from command-line specs."""
    if not specs:
        raise ValueError("no group is declared")
    caps = {}
    rows = {}
    for spec in specs:
        if not isinstance(spec, str):
            raise ValueError(f"can't read the spec {spec!r}, which is not text")
        cap = CAPS_SPEC.fullmatch(spec)
        line = ROW_SPEC.fullmatch(spec)
        if cap:
            name, top, bottom = cap.groups()
            if name in caps:
                raise ValueError(f"capacitor group {name} is declared twice")
            caps[name] = (top, bottom)
        elif line:
            cell, order = line.groups()
            if cell in rows:
                raise ValueError(f"row {cell} is declared twice")
            try:
                rows[cell] = check_order(order)
            except ValueError as error:
                raise ValueError(f"can't read the spec {spec!r}: {error}") from error
        else:
            raise ValueError(f"can't read the spec {spec!r}, write caps:NAME=TOPNET/BOTTOMNET or row:ROWCELL=ORDER")
    return caps, rows


def block_specs(top_name):
    """The specs that dasher_quartz.blocks declares for a top cell."""
    from .. import blocks

    specs = blocks.CENTROIDS.get(top_name)
    if specs is None:
        raise ValueError(f"dasher_quartz.blocks.CENTROIDS has no entry for {top_name}, so give the specs")
    if isinstance(specs, str) or not isinstance(specs, (list, tuple)) or not specs:
        raise ValueError(f"dasher_quartz.blocks.CENTROIDS[{top_name!r}] declares no group: {specs!r}")
    return list(specs)


def read_tolerance(text):
    """A tolerance in dbu, exact, from 0."""
    try:
        value = Fraction(text)
    except (ValueError, ZeroDivisionError) as error:
        raise ValueError(f"the tolerance must be a number of dbu, not {text!r}") from error
    if value < 0:
        raise ValueError(f"the tolerance must be 0 or more dbu, not {text}")
    return value


def show(result, say):
    """Print each group's units and offsets."""
    for group in result.groups.values():
        if group.missing():
            say(f"  {group.name}: no unit")
        else:
            x, y = group.offset
            units = "1 unit" if group.units == 1 else f"{group.units} units"
            say(f"  {group.name}: {units}, x offset {decimal(x)} dbu, y offset {decimal(y)} dbu")
    for text in result.unmatched:
        say(f"  unmatched: {text}")


def main(argv=None):
    parser = layout_parser(
        "centroid", "Check that matched capacitor groups and transistor rows sit on their common centre.")
    parser.add_argument("specs", nargs="*", metavar="SPEC",
                        help="caps:NAME=TOPNET/BOTTOMNET or row:ROWCELL=ORDER, "
                             "by default those of dasher_quartz.blocks.CENTROIDS[TOP]")
    parser.add_argument("--tolerance", default="0", metavar="DBU",
                        help="largest offset allowed in either axis in dbu, 0 by default")
    arguments = parser.parse_args(argv)

    def say(text):
        print(text, flush=True)

    try:
        # Read the tolerance and the specs
        tolerance = read_tolerance(arguments.tolerance)
        specs = arguments.specs
        if specs:
            say(f"specs from the command line: {' '.join(specs)}")
        else:
            specs = block_specs(arguments.top)
            say(f"specs from dasher_quartz.blocks.CENTROIDS[{arguments.top!r}]: {' '.join(map(str, specs))}")
        caps, rows = read_specs(specs)

        # Measure the capacitor array and each row
        say(f"reading {arguments.gds}")
        layout = open_layout(arguments.gds)
        results = []
        if caps:
            say(f"capacitor groups {', '.join(f'{name}={top}/{bottom}' for name, (top, bottom) in caps.items())}")
            results.append(cap_groups(layout, arguments.top, caps, report=say))
            show(results[-1], say)
        for cell, order in rows.items():
            say(f"row {cell} declared {order}")
            results.append(row_groups(layout, arguments.top, cell, order, report=say))
            show(results[-1], say)
    except Exception as error:
        print(f"CENTROID ERROR {arguments.top}: {error}", file=sys.stderr, flush=True)
        return 2

    faults = [fault for result in results for fault in result.faults(tolerance)]
    if faults:
        print(f"CENTROID FAIL {arguments.top}: {'; '.join(faults)} (tolerance {decimal(tolerance)} dbu)", flush=True)
        return 1
    count = sum(len(result.groups) for result in results)
    print(f"CENTROID PASS {arguments.top}: {count} groups on the centre within {decimal(tolerance)} dbu", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
