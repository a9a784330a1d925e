"""Guard ring and shield check."""

import re
import sys
from dataclasses import dataclass

import klayout.db as db

from .. import kit
from . import layout_parser
from .centroid import flat_copy, label_nets, trace_stack
from ..primitives.rings import side_stretches
from .latchup import layer_region, open_layout

KINDS = ("substrate", "nwell")

# Conductors from a ring's tie Activ up to the highest label metal, each joined only to its neighbours
RING_STACK = ("Activ", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
              "Via4", "Metal5", "TopVia1", "TopMetal1")

# Metals and vias alone, for the shields
METAL_STACK = RING_STACK[2:]
METALS = METAL_STACK[::2]

# Layers of a group's devices, resistor bodies included, since SG13G2 draws them in GatPoly
DEVICE_LAYERS = ("Activ", "GatPoly")

SIDES = ("left", "bottom", "right", "top")

# Most gaps or faulty shapes named in one reason
SHOWN = 3

# Command-line specs
RING_SPEC = re.compile(r"ring:([^\s/=]+)/([^\s/=]+)=([^\s=]+)")
SHIELD_SPEC = re.compile(r"shield:([^\s/=]+)/([^\s/=]+)=([^\s/=]+)/([^\s/=]+)/([^\s/=]+)")


@dataclass(frozen=True)
class Ring:
    """A guard ring around the devices of a group of placed cells.

    Kind is "substrate" for a P+ tie (Activ under pSD, outside NWell) or "nwell" for an N+ tie (Activ inside
    NWell, not under pSD). Net is the text of the top-cell label that the ring must be tied to, and cells
    names the cells placed in the top cell, at any depth, whose Activ and GatPoly the ring must enclose.
    """

    kind: str
    net: str
    cells: tuple

    def name(self):
        more = len(self.cells) - 1
        if more <= 0:
            return f"{self.kind} ring around {self.cells[0]}"
        return f"{self.kind} ring around {self.cells[0]} and {more} more {'cell' if more == 1 else 'cells'}"


@dataclass(frozen=True)
class Shield:
    """A net on one metal, covered below and above by a shield net.

    Every shape of the net on its layer must lie under shapes of the shield net on the layer above and
    over shapes of the shield net on the layer below. Nets are named by the texts of top-cell labels.
    """

    net: str
    layer: str
    shield: str
    below: str
    above: str

    def name(self):
        return f"shield of {self.net!r} on {self.layer}"


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def counted(declarations):
    """The number of rings and of shields, in words."""
    rings = sum(isinstance(item, Ring) for item in declarations)
    return f"{plural(rings, 'ring')} and {plural(len(declarations) - rings, 'shield')}"


def text(value):
    return isinstance(value, str) and value != "" and value == value.strip()


def read_declarations(declarations, top_name):
    """The declared rings and shields of a top cell as a list, or ValueError for a garbled declaration."""
    if isinstance(declarations, (str, bytes)) or not isinstance(declarations, (tuple, list)):
        raise ValueError(f"the guards of {top_name} must be a tuple of Ring and Shield, not {declarations!r}")
    checked = []
    for item in declarations:
        if isinstance(item, Ring):
            cells = item.cells
            if item.kind not in KINDS:
                raise ValueError(f"a ring's kind must be 'substrate' or 'nwell', not {item.kind!r}")
            if not text(item.net):
                raise ValueError(f"a ring's net must be a label text, not {item.net!r}")
            if isinstance(cells, str) or not isinstance(cells, (tuple, list)) or not cells:
                raise ValueError(f"a ring's cells must be a tuple of cell names, not {cells!r}")
            if not all(text(cell) for cell in cells) or len(set(cells)) != len(cells):
                raise ValueError(f"a ring's cells must be distinct cell names, not {cells!r}")
        elif isinstance(item, Shield):
            names = (item.net, item.layer, item.shield, item.below, item.above)
            if not all(text(name) for name in names):
                raise ValueError(f"every field of a shield must be text: {item!r}")
            if item.net == item.shield:
                raise ValueError(f"the shield of {item.net!r} names its own net as the shield")
            for layer_name in (item.layer, item.below, item.above):
                if layer_name not in METALS:
                    raise ValueError(f"a shield's layers must be among {', '.join(METALS)}, not {layer_name!r}")
            if not METALS.index(item.below) < METALS.index(item.layer) < METALS.index(item.above):
                raise ValueError(f"the shield of {item.net!r} needs {item.below} below {item.layer} "
                                 f"and {item.above} above it")
        else:
            raise ValueError(f"the guards of {top_name} hold {item!r}, which is neither a Ring nor a Shield")
        if item in checked:
            raise ValueError(f"{item.name()} is declared twice")
        checked.append(item)
    return checked


def block_guards(top_name):
    """The rings and shields that dasher_quartz.blocks declares for a top cell."""
    from .. import blocks

    if top_name not in blocks.GUARDS:
        raise ValueError(f"dasher_quartz.blocks.GUARDS has no entry for {top_name}, so its guards are undeclared")
    return blocks.GUARDS[top_name]


def read_specs(specs):
    """Rings and shields from command-line specs."""
    declarations = []
    for spec in specs:
        ring = RING_SPEC.fullmatch(spec)
        shield = SHIELD_SPEC.fullmatch(spec)
        if ring:
            kind, net, cells = ring.groups()
            declarations.append(Ring(kind, net, tuple(cells.split(","))))
        elif shield:
            declarations.append(Shield(*shield.groups()))
        else:
            raise ValueError(f"can't read the spec {spec!r}, write ring:KIND/NET=CELL,CELL "
                             f"or shield:NET/LAYER=SHIELD/BELOW/ABOVE")
    return declarations


def at(box, dbu):
    """A box in um, as the reasons give it."""
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def square_um(region, dbu):
    """The area of a region in um2, exact to the square dbu, with at least three decimals."""
    digits = f"{region.area() * dbu * dbu:.6f}".rstrip("0")
    return digits + "0" * (3 - len(digits.split(".")[1]))


def outline(polygon):
    """The outer contour of a polygon, holes filled."""
    return db.Polygon(list(polygon.each_point_hull()))


def encloses(polygon, group):
    """Whether the polygon's outer contour holds the whole group and the polygon touches none of it."""
    return ((group - db.Region(outline(polygon))).is_empty()
            and group.interacting(db.Region(polygon)).is_empty())


class Scene:
    """One top cell, flattened, with the regions that every declaration reads."""

    def __init__(self, layout, top_name):
        self.layout = layout
        self.top_name = top_name
        self.dbu = layout.dbu
        self.flat, self.top = flat_copy(layout, top_name)
        self.activ = layer_region(self.top, "Activ")
        self.implant = layer_region(self.top, "pSD")
        self.well = layer_region(self.top, "NWell")
        self.contacts = layer_region(self.top, "Cont")
        self.metal1 = layer_region(self.top, "Metal1")
        self.metal_nets = None

    def where(self, box):
        return at(box, self.dbu)

    def group(self, cells):
        """The merged Activ and GatPoly of every placement of the cells, at any depth under the top cell."""
        layout = self.layout
        group = db.Region()
        activ = db.Region()
        for name in cells:
            places = []
            if layout.has_cell(name):
                iterator = layout.cell(self.top_name).begin_instances_rec()
                while not iterator.at_end():
                    if iterator.inst_cell().name == name:
                        places.append(iterator.trans() * iterator.inst_trans())
                    iterator.next()
            if not places:
                raise ValueError(f"{name} is not placed in {self.top_name}")
            cell = layout.cell(name)
            for layer_name in DEVICE_LAYERS:
                index = layout.find_layer(*kit.LAYERS[layer_name])
                if index is None:
                    continue
                shapes = db.Region(cell.begin_shapes_rec(index))
                for trans in places:
                    group += shapes.transformed(trans)
                    if layer_name == "Activ":
                        activ += shapes.transformed(trans)
        if group.is_empty():
            raise ValueError(f"{', '.join(cells)} in {self.top_name} hold no Activ or GatPoly to guard")
        return group.merged(), activ.merged()

    def trace_ring(self, activ):
        """The stack traced from the ring's Activ alone, with the label nets of the top cell.

        Trace from the ring rather than from all Activ, because device Activ runs on under the gates and
        would join every source and drain to the ring.
        """
        index = kit.layer(self.flat, "Activ")
        self.top.shapes(index).clear()
        self.top.shapes(index).insert(activ)
        extractor, layers = trace_stack(self.flat, self.top, RING_STACK)
        named, stray = label_nets(self.layout, self.top_name, extractor, layers)
        return extractor, layers, named, stray

    def trace_metals(self):
        """The metal stack traced once, with the label nets of the top cell."""
        if self.metal_nets is None:
            extractor, layers = trace_stack(self.flat, self.top, METAL_STACK)
            named, stray = label_nets(self.layout, self.top_name, extractor, layers)
            self.metal_nets = extractor, layers, named, stray
        return self.metal_nets


def candidates(activ, group, group_activ):
    """Activ polygons with holes that enclose the whole group, innermost first, and those that hold part of it.

    The part rings come most of the group first.
    """
    closed = []
    partial = []
    for polygon in activ.each():
        if polygon.holes() == 0 or (db.Region(polygon) - group_activ).is_empty():
            continue
        contour = outline(polygon)
        if encloses(polygon, group):
            closed.append((contour.area(), polygon))
            continue
        held = (group & db.Region(contour)).area()
        if held:
            partial.append((-held, contour.area(), polygon))
    closed.sort(key=lambda item: item[0])
    partial.sort(key=lambda item: item[:2])
    return [item[-1] for item in closed], [item[-1] for item in partial]


def bare_sides(pieces, box):
    """The sides of a box beyond which no Activ lies across the box's span."""
    far = (pieces.bbox() + box).enlarged(1, 1)
    bands = {
        "left": db.Box(far.left, box.bottom, box.left, box.top),
        "bottom": db.Box(box.left, far.bottom, box.right, box.bottom),
        "right": db.Box(box.right, box.bottom, far.right, box.top),
        "top": db.Box(box.left, box.top, box.right, far.top),
    }
    return [side for side, band in bands.items() if (pieces & db.Region(band)).is_empty()]


def find_gaps(pieces, group):
    """The pieces that the smallest closing of the Activ adds to make a ring around the group, or None.

    Close by sizing up and back down, doubling the size from 1 dbu, so that the first closing that rings
    the group fills little more than the gaps. A Manhattan ring closes without its corners filled.
    """
    span = pieces.bbox()
    size = 1
    while size <= max(span.width(), span.height()):
        closed = pieces.sized(size).sized(-size)
        for polygon in closed.each():
            if polygon.holes() and encloses(polygon, group):
                added = (db.Region(polygon) - pieces).merged()
                return sorted((piece.bbox() for piece in added.each()), key=lambda box: (-box.area(), box.left))
        size *= 2
    return None


def gap_places(scene, gaps):
    """The gaps of a ring in um, the widest first."""
    shown = ", ".join(f"{scene.where(gap)} ({gap.width() * scene.dbu:.3f} x {gap.height() * scene.dbu:.3f} um)"
                      for gap in gaps[:SHOWN])
    return shown + (f" and {len(gaps) - SHOWN} more" if len(gaps) > SHOWN else "")


def missing_ring(scene, pieces, group):
    """Why no ring closes around the group when no gap explains it."""
    box = group.bbox()
    bare = bare_sides(pieces, box)
    if bare:
        sides = " and ".join(bare) + (" side" if len(bare) == 1 else " sides")
        return (f"is missing: no Activ ring encloses the group at {scene.where(box)}, "
                f"and no Activ lies beyond its {sides}")
    return f"is missing: Activ lies on all four sides of the group at {scene.where(box)} but closes into no ring"


def nearer_ring(scene, polygon, pieces, group, group_activ):
    """A ring of Activ inside the one found that holds part of the group or would hold it but for a gap."""
    inside = (pieces & db.Region(outline(polygon))) - db.Region(polygon)
    if inside.is_empty():
        return None
    _, partial = candidates(inside.merged(), group, group_activ)
    if partial:
        return f"the nearer ring at {scene.where(partial[0].bbox())} holds only part of the group"
    if bare_sides(inside, group.bbox()):
        return None
    gaps = find_gaps(inside, group)
    return f"the Activ inside it is open at {gap_places(scene, gaps)}" if gaps else None


def implant_faults(scene, ring, activ):
    """What the ring's Activ is drawn on, when that is not the declared tie."""
    if ring.kind == "substrate":
        wrong = (activ - scene.implant) + (activ & scene.well)
        wanted = "P+ Activ outside NWell"
    else:
        wrong = (activ - scene.well) + (activ & scene.implant)
        wanted = "N+ Activ inside NWell"
    if wrong.is_empty():
        return []
    kinds = {
        "P+ Activ outside NWell": (activ & scene.implant) - scene.well,
        "N+ Activ outside NWell": activ - scene.implant - scene.well,
        "P+ Activ inside NWell": activ & scene.implant & scene.well,
        "N+ Activ inside NWell": (activ & scene.well) - scene.implant,
    }
    drawn = ", ".join(f"{name} over {square_um(region, scene.dbu)} um2"
                      for name, region in kinds.items() if not region.is_empty())
    return [f"is drawn on {drawn}, where a {ring.kind} tie needs {wanted} alone"]


def tie_faults(scene, ring, activ, say):
    """Contacts with Metal1 on each side within LU.d or LU.d1, and the ring's net against its declared label."""
    faults = []
    contacts = scene.contacts.inside(activ)
    covered = contacts.inside(scene.metal1)
    rule = "LU.d1" if ring.kind == "substrate" else "LU.d"
    longest = kit.to_dbu(kit.rule(rule))
    counts = []
    for side, (owned, stretch) in side_stretches(activ, contacts).items():
        counts.append(f"{side} {len(owned)}")
        if not owned:
            faults.append(f"has no contact on its {side} side")
        elif not any(covered.interacting(db.Region(box)).count() for box in owned):
            faults.append(f"has no Metal1 over the contacts of its {side} side")
        elif stretch > longest:
            faults.append(f"has tie Activ {stretch * scene.dbu:.3f} um beyond the contacts of its {side} side, "
                          f"more than the {kit.rule(rule):g} um of {rule}")
    say(f"  contacts: {', '.join(counts)}, {covered.count()} of {contacts.count()} under Metal1")
    if covered.is_empty():
        faults.append(f"is untied: no contact with Metal1 joins its Activ to {ring.net!r}")
        return faults

    # Probe the ring's net at one of its covered contacts
    extractor, layers, named, stray = scene.trace_ring(activ)
    net = extractor.probe_net(layers["Activ"], next(iter(covered.each())).bbox().center()).cluster_id
    wanted = named.get(ring.net, set())
    if not wanted:
        if ring.net in stray:
            faults.append(f"is untied: the text {ring.net!r} in {scene.top_name} sits on no metal of its layer")
        else:
            faults.append(f"is untied: no text in {scene.top_name} names the net {ring.net!r}")
    elif net not in wanted:
        others = sorted(label for label, nets in named.items() if net in nets)
        joined = " and ".join(repr(label) for label in others) if others else "no label"
        faults.append(f"is untied: its Activ joins {joined}, not {ring.net!r}")
    else:
        say(f"  tied to {ring.net!r} through Cont and the metal stack")
    return faults


def enclosure_faults(scene, polygon, group):
    """Group shapes outside the ring's outer contour or touching the ring."""
    faults = []
    outside = group.not_inside(db.Region(outline(polygon)))
    touching = group.interacting(db.Region(polygon))
    for region, lead, verbs in ((outside, "encloses only part of the group", ("lies outside", "lie outside")),
                                (touching, "touches the group", ("touches", "touch"))):
        if region.is_empty():
            continue
        boxes = sorted((shape.bbox() for shape in region.each()), key=lambda box: (box.left, box.bottom))
        shown = ", ".join(scene.where(box) for box in boxes[:SHOWN])
        more = f" and {len(boxes) - SHOWN} more" if len(boxes) > SHOWN else ""
        verb = verbs[0] if len(boxes) == 1 else verbs[1]
        faults.append(f"{lead}: {len(boxes)} of {group.count()} group shapes {verb} the ring at "
                      f"{scene.where(polygon.bbox())}: {shown}{more}")
    return faults


def ring_faults(scene, ring, say):
    """The reasons that one declared ring fails, empty when it is drawn as declared."""
    group, group_activ = scene.group(ring.cells)
    say(f"  group: {plural(group.count(), 'shape')} in {scene.where(group.bbox())}")
    closed, partial = candidates(scene.activ, group, group_activ)
    pieces = scene.activ - group_activ

    # Take the innermost closed ring, or else find the gaps of an open one
    if closed:
        polygon = closed[0]
        faults = []
    else:
        gaps = None if bare_sides(pieces, group.bbox()) else find_gaps(pieces, group)
        if gaps:
            return [f"has a gap: the Activ around the group is open at {gap_places(scene, gaps)}"]
        if not partial:
            return [missing_ring(scene, pieces, group)]

        # Judge the ring that holds most of the group
        polygon = partial[0]
        faults = enclosure_faults(scene, polygon, group)
    activ = db.Region(polygon) - group_activ
    say(f"  ring: Activ at {scene.where(polygon.bbox())} with {plural(polygon.holes(), 'hole')}, "
        f"{len(closed)} closed {'ring' if len(closed) == 1 else 'rings'} around the whole group")

    # Judge the implant, and point at a nearer ring when the one found is of the other kind
    # Leave the ties of a ring on the wrong implant unjudged, since it is most likely another group's ring.
    wrong = implant_faults(scene, ring, activ)
    if wrong:
        hint = nearer_ring(scene, polygon, pieces, group, group_activ) if closed else None
        return faults + ([f"{wrong[0]}, and {hint}"] if hint else wrong)
    say(f"  implant: {'P+ Activ outside NWell' if ring.kind == 'substrate' else 'N+ Activ inside NWell'}")
    return faults + tie_faults(scene, ring, activ, say)


def shield_faults(scene, shield, say):
    """The reasons that one declared shield fails, empty when it covers the net as declared."""
    extractor, layers, named, stray = scene.trace_metals()
    circuit = extractor.netlist().circuit_by_name(scene.top_name)

    def nets(label, what):
        found = named.get(label, set())
        if found:
            return found, None
        if label in stray:
            return found, f"has no {what}: the text {label!r} in {scene.top_name} sits on no metal of its layer"
        return found, f"has no {what}: no text in {scene.top_name} names {label!r}"

    def shapes(ids, layer_name):
        region = db.Region()
        for cluster in ids:
            region += extractor.shapes_of_net(circuit.net_by_cluster_id(cluster), layers[layer_name], True)
        return region.merged()

    signal, missing = nets(shield.net, "net")
    if missing:
        return [missing]
    guard, missing = nets(shield.shield, "shield net")
    if missing:
        return [missing]
    if signal & guard:
        return [f"joins {shield.net!r} to its shield {shield.shield!r}"]
    line = shapes(signal, shield.layer)
    if line.is_empty():
        return [f"has no shape of {shield.net!r} on {shield.layer}"]
    say(f"  {shield.net!r} on {shield.layer}: {plural(line.count(), 'shape')}, "
        f"{square_um(line, scene.dbu)} um2 in {scene.where(line.bbox())}")

    # Cover the line from below and from above
    faults = []
    for side, layer_name in (("below", shield.below), ("above", shield.above)):
        cover = shapes(guard, layer_name)
        bare = (line - cover).merged()
        if bare.is_empty():
            say(f"  covered by {shield.shield!r} on {layer_name} {side}")
            continue
        boxes = sorted((piece.bbox() for piece in bare.each()), key=lambda box: (-box.area(), box.left))
        shown = ", ".join(f"{box.width() * scene.dbu:.3f} x {box.height() * scene.dbu:.3f} um at {scene.where(box)}"
                          for box in boxes[:SHOWN])
        more = f" and {len(boxes) - SHOWN} more" if len(boxes) > SHOWN else ""
        faults.append(f"leaves {square_um(bare, scene.dbu)} um2 of {shield.net!r} without {shield.shield!r} "
                      f"on {layer_name} {side}, in {plural(len(boxes), 'piece')}: {shown}{more}")
    return faults


def guard_faults(layout_or_path, top_name, declarations, *, report=None):
    """Check every declared ring and shield of a top cell from its layout alone.

    Returns one reason for each fault, each led by the declaration it belongs to, and an empty list when
    everything is drawn as declared or nothing is declared. Raises ValueError or FileNotFoundError when
    the check can't run: an unreadable layout, an unknown top cell, a garbled declaration or a declared
    cell that is not placed.
    """
    say = report or (lambda line: None)
    declarations = read_declarations(declarations, top_name)
    layout = open_layout(layout_or_path)
    if not isinstance(top_name, str) or not layout.has_cell(top_name):
        raise ValueError(f"the layout has no cell named {top_name!r}")
    scene = Scene(layout, top_name)
    say(f"{top_name}: {plural(scene.activ.count(), 'Activ polygon')}, "
        f"{sum(polygon.holes() > 0 for polygon in scene.activ.each())} with holes")

    faults = []
    for number, item in enumerate(declarations, 1):
        if isinstance(item, Ring):
            say(f"ring {number}: {item.kind} tie to {item.net!r} around {', '.join(item.cells)}")
            found = ring_faults(scene, item, say)
        else:
            say(f"shield {number}: {item.net!r} on {item.layer} between {item.shield!r} on {item.below} "
                f"and {item.above}")
            found = shield_faults(scene, item, say)
        for reason in found:
            say(f"  fault: {reason}")
        say(f"  {item.name()}: {'PASS' if not found else plural(len(found), 'fault')}")
        faults += [f"{item.name()} {reason}" for reason in found]
    return faults


def main(argv=None):
    parser = layout_parser(
        "guards", "Check that the guard rings and shields a block declares are drawn, from its GDS alone.")
    parser.add_argument("specs", nargs="*", metavar="SPEC",
                        help="ring:KIND/NET=CELL,CELL or shield:NET/LAYER=SHIELD/BELOW/ABOVE, "
                             "by default those of dasher_quartz.blocks.GUARDS[TOP]")
    arguments = parser.parse_args(argv)

    def say(line):
        print(line, flush=True)

    try:
        # Read the declarations
        if arguments.specs:
            declarations = read_declarations(read_specs(arguments.specs), arguments.top)
            say(f"declarations from the command line: {counted(declarations)}")
        else:
            declarations = read_declarations(block_guards(arguments.top), arguments.top)
            say(f"declarations from dasher_quartz.blocks.GUARDS[{arguments.top!r}]: {counted(declarations)}")

        # Check the layout against them
        say(f"reading {arguments.gds}")
        faults = guard_faults(open_layout(arguments.gds), arguments.top, declarations, report=say)
    except Exception as error:
        print(f"GUARDS ERROR {arguments.top}: {error}", file=sys.stderr, flush=True)
        return 2

    if faults:
        print(f"GUARDS FAIL {arguments.top}: {'; '.join(faults)}", flush=True)
        return 1
    if not declarations:
        print(f"GUARDS PASS {arguments.top}: nothing to guard, the block declares no ring and no shield", flush=True)
        return 0
    print(f"GUARDS PASS {arguments.top}: {counted(declarations)} as declared", flush=True)
    return 0


if __name__ == "__main__":
    # Run main() of the module imported by its name, since python3 -m loads this file a second time as
    # __main__, and the Ring and Shield of the blocks' declarations are the classes of the named module
    from dasher_quartz.checks import guards

    sys.exit(guards.main())
