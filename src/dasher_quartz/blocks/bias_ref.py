"""bias_ref layout."""

import klayout.db as db

from .. import kit
from ..primitives import mirror, mos, pair, ring_nwell, ring_sub, serpentine
from ..primitives import channel as wiring

PORTS = ("vdd", "vss", "g1a", "g1b", "g2a", "g2b", "cm", "reg", "buf", "ptat", "ceiling")

# Unit NMOS of both gate lines, narrow and long for V_GS of 4 U_T at ff_hot
NMOS_UNIT = (0.3, 20.0)

# PTAT gate line: device letter, units, and drain, gate, source nets
PTAT_LINE = {
    "a": ("mn1", 1, "nbias", "nbias", "vss"),
    "b": ("mn2", 8, "pcasc", "nbias", "rsource"),
    "c": ("mptat", 1, "ptat", "nbias", "vss"),
    "e": ("mn4a", 1, "loop", "nbias", "stack4a"),
    "f": ("mn4b", 1, "stack4a", "nbias", "stack4b"),
    "g": ("mn4c", 1, "stack4b", "nbias", "stack4c"),
    "h": ("mn4d", 1, "stack4c", "nbias", "vss"),
}

# Ceiling gate line
CEILING_LINE = {
    "a": ("mnf", 1, "ceiling", "ceiling", "vss"),
    "b": ("mg1a", 1, "g1a", "ceiling", "vss"),
    "c": ("mg1b", 1, "g1b", "ceiling", "vss"),
    "e": ("mbuf", 1, "buf", "ceiling", "vss"),
    "f": ("mcma", 1, "cm", "ceiling", "cmstack"),
    "g": ("mcmb", 1, "cmstack", "ceiling", "vss"),
    "h": ("mrga", 1, "reg", "ceiling", "regstack"),
    "i": ("mrgb", 1, "regstack", "ceiling", "vss"),
    "j": ("mnpa", 1, "g2casc", "ceiling", "copya"),
    "k": ("mnpb", 1, "copya", "ceiling", "copyb"),
    "m": ("mnpc", 1, "copyb", "ceiling", "copyc"),
    "n": ("mnpd", 1, "copyc", "ceiling", "vss"),
}

# Single NMOS beside the PTAT line: w, l, drain, gate, source
STARTUP = {
    "msu": (0.3, 0.5, "pcasc", "start", "nbias"),
    "mst": (0.3, 2.0, "start", "nbias", "vss"),
}

# PMOS mirror of the PTAT core, a common-centroid pair
CORE_PAIR = {
    "a": ("mp1", "ptop", "pbias", "vdd"),
    "b": ("mp2", "pbias", "pbias", "vdd"),
}

# G2 mirror, one diode unit and four units a side
G2_LINE = {
    "a": ("mpc", 1, "g2gate", "g2gate", "vdd"),
    "b": ("mg2a", 4, "g2atop", "g2gate", "vdd"),
    "c": ("mg2b", 4, "g2btop", "g2gate", "vdd"),
}

# Single PMOS in the VDD well
PMOS_SINGLES = {
    "mp1c": (2.0, 2.0, "nbias", "pcasc", "ptop"),
    "mp2c": (2.0, 2.0, "pcasc", "pcasc", "pbias"),
    "mp4": (1.0, 2.5, "loop", "sense", "vdd"),
    "mp5": (1.0, 1.0, "ceiling", "loop", "sense"),
    "mpcc": (0.5, 5.0, "g2casc", "g2casc", "g2gate"),
    "mg2ac": (2.0, 5.0, "g2a", "g2casc", "g2atop"),
    "mg2bc": (2.0, 5.0, "g2b", "g2casc", "g2btop"),
}

# Start-up capacitor, a PMOS in accumulation in a well of its own
START_CAP = (5.0, 5.0, "start", "vdd", "start")

# Resistors: kind, squares, end a, end b
RESISTORS = {
    "r1": ("rppd", 22000, "rsource", "vss"),
    "r2": ("rhigh", 10400, "vdd", "sense"),
}
SEGMENT = 45.0

# Spacing in dbu
GAP = 2000
WELL_GAP = 3000
RING_GAP = 1000


def line_units(line):
    return {letter: entry[1] for letter, entry in line.items()}


def line_nets(part, line, dummy_net):
    """Pin boxes of a mirror row with the nets they join."""
    pins = []
    for letter, entry in line.items():
        drain, gate, source = entry[-3:]
        for terminal, net in (("d", drain), ("g", gate), ("s", source)):
            pins += [(box, net) for box in part.pins[f"{letter}.{terminal}"]]
    pins += [(box, dummy_net) for box in part.pins.get("dummy", [])]
    return pins


def clear_of(ring_pins, pins):
    """Ring pins whose stubs keep a full pitch from every other stub in the group."""
    taken = [box.center().x for box, _ in pins]
    chosen = [box for box in ring_pins
              if all(abs(box.center().x - x) >= 2 * wiring.PITCH for x in taken)]
    if not chosen:
        raise RuntimeError("no ring pin is clear of the stubs above it")
    return chosen


def single_nets(part, drain, gate, source):
    return [(box, net) for terminal, net in (("d", drain), ("g", gate), ("s", source))
            for box in part.pins[terminal]]


class Row:
    """Parts placed left to right, each with its pins and nets."""

    def __init__(self, top_cell):
        self.top = top_cell
        self.entries = []

    def add(self, part, pins, gap=GAP):
        self.entries.append((part, pins, gap))

    def width(self):
        return sum(part.cell.bbox().width() + gap for part, _, gap in self.entries)

    def height(self):
        return max(part.cell.bbox().height() for part, _, _ in self.entries)

    def place(self, x, y, flip=False):
        """Insert the parts; a flipped row hangs down from y with its pins at the bottom."""
        placed = []
        for part, pins, gap in self.entries:
            box = part.cell.bbox()
            if flip:
                trans = db.Trans(db.Trans.M0, x - box.left, y + box.top)
            else:
                trans = db.Trans(x - box.left, y - box.bottom)
            self.top.insert(db.CellInstArray(part.cell.cell_index(), trans))
            placed += [(pin.transformed(trans), net) for pin, net in pins]
            x += box.width() + gap
        return placed


def build(layout, name="bias_ref"):
    """Draw bias_ref into a layout and return its top cell."""
    top = layout.create_cell(name)

    # Draw the NMOS rows, with mn1 on the centre of the PTAT line and mn2 spread about it
    ptat = mirror(layout, "nmos", *NMOS_UNIT, line_units(PTAT_LINE), centre="a", name=f"{name}_ptat_line")
    lower = Row(top)
    lower.add(ptat, line_nets(ptat, PTAT_LINE, "vss"))
    for device, (w, l, drain, gate, source) in STARTUP.items():
        part = mos(layout, "nmos", w, l, name=f"{name}_{device}")
        lower.add(part, single_nets(part, drain, gate, source))

    ceiling = mirror(layout, "nmos", *NMOS_UNIT, line_units(CEILING_LINE), name=f"{name}_ceiling_line")
    upper = Row(top)
    upper.add(ceiling, line_nets(ceiling, CEILING_LINE, "vss"))

    # Draw the PMOS group
    pmos = Row(layout.create_cell(f"{name}_pmos"))
    core = pair(layout, "pmos", 1.0, 2.0, fingers=2, name=f"{name}_core_pair")
    pmos.add(core, line_nets(core, CORE_PAIR, "vdd"))
    g2 = mirror(layout, "pmos", 0.5, 5.0, line_units(G2_LINE), name=f"{name}_g2_line")
    pmos.add(g2, line_nets(g2, G2_LINE, "vdd"))
    for device, (w, l, drain, gate, source) in PMOS_SINGLES.items():
        part = mos(layout, "pmos", w, l, name=f"{name}_{device}")
        pmos.add(part, single_nets(part, drain, gate, source))
    pmos_pins = pmos.place(0, 0)
    well = ring_nwell(layout, pmos.top.bbox(), name=f"{name}_pmos_ring")
    pmos.top.insert(db.CellInstArray(well.cell.cell_index(), db.Trans()))
    pmos_pins += [(box, "vdd") for box in clear_of(well.pins["vdd"], pmos_pins)]

    # Draw the start-up capacitor in its own well
    capacitor = Row(layout.create_cell(f"{name}_start_cap"))
    w, l, drain, gate, source = START_CAP
    device = mos(layout, "pmos", w, l, name=f"{name}_mcst")
    capacitor.add(device, single_nets(device, drain, gate, source))
    cap_pins = capacitor.place(0, 0)
    cap_well = ring_nwell(layout, capacitor.top.bbox(), name=f"{name}_start_ring")
    capacitor.top.insert(db.CellInstArray(cap_well.cell.cell_index(), db.Trans()))
    cap_pins += [(box, "start") for box in clear_of(cap_well.pins["vdd"], cap_pins)]

    middle = Row(top)
    middle.add(_Group(pmos.top), pmos_pins, gap=WELL_GAP)
    middle.add(_Group(capacitor.top), cap_pins)

    # Draw the resistors
    resistors = Row(top)
    for label, (kind, squares, end_a, end_b) in RESISTORS.items():
        part = serpentine(layout, kind, squares, segment=SEGMENT, name=f"{name}_{label}")
        resistors.add(part, [(box, end_a) for box in part.pins["a"]] + [(box, end_b) for box in part.pins["b"]])

    # Stack rows and channels from the bottom, counting nets before the upper rows are placed
    first = wiring.Channel("lower")
    second = wiring.Channel("upper")
    first.bottom = lower.height()
    first.below = lower.place(0, 0)
    first.above = _preview(upper)
    second.below = _preview(middle)
    second.above = _preview(resistors)

    # Find the nets that both channels carry
    first_nets = {net for _, net in first.below + first.above}
    second_nets = {net for _, net in second.below + second.above}
    spine_nets = sorted((first_nets & second_nets) - {"vss", "vdd"})

    # Reserve the spine columns right of every row
    right = max(lower.width(), upper.width(), middle.width(), resistors.width()) + GAP
    columns = {net: right + index * wiring.PITCH for index, net in enumerate(spine_nets)}
    for net, x in columns.items():
        first.extra[net] = [x]
        second.extra[net] = [x]

    # Keep both ground tracks reaching the ring on the left
    ground_x = -RING_GAP - 2 * wiring.PITCH
    first.extra.setdefault("vss", []).append(ground_x)
    second.extra.setdefault("vss", []).append(ground_x)

    first.assign()
    upper_base = first.top()
    first.above = upper.place(0, upper_base, flip=True)
    middle_base = upper_base + GAP
    second.below = middle.place(0, middle_base)
    second.bottom = middle_base + middle.height()
    second.assign()
    second.above = resistors.place(0, second.top(), flip=True)

    wiring.wire(top, first)
    wiring.wire(top, second)
    for net, x in columns.items():
        wiring.riser(top, x, first.tracks[net], second.tracks[net])

    # Enclose everything in the substrate ring and tie the ground tracks to it
    inner = top.bbox()
    inner = db.Box(min(inner.left, ground_x - wiring.PITCH), inner.bottom, inner.right, inner.top)
    ring = ring_sub(layout, inner, name=f"{name}_ring")
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    band_x = (ring.info["tie"].left + ring.info["hole"].left) // 2
    for lane in (first, second):
        track = lane.tracks["vss"]
        wiring.drop(top, band_x, track)
        wiring.draw(top, "Metal3", db.Box(band_x - wiring.WIRE, track - wiring.WIRE // 2,
                                          ground_x, track + wiring.WIRE // 2))

    # Label every port once, on its track
    labelled = set()
    for lane in (first, second):
        for net, track in lane.tracks.items():
            if net in PORTS and net not in labelled:
                wiring.label(top, net, _label_x(lane, net), track)
                labelled.add(net)
    missing = set(PORTS) - labelled
    if missing:
        raise RuntimeError(f"bias_ref ports without a track: {sorted(missing)}")
    return top


class _Group:
    """A placed group cell that rows can treat as a part."""

    def __init__(self, cell):
        self.cell = cell


def _preview(row):
    """Pins of a row before placement, to count its nets."""
    return [pin for _, entries, _ in row.entries for pin in entries]


def _label_x(lane, net):
    """A point on a net's track where its pin label goes."""
    points = [box.center().x for box, name in lane.below + lane.above if name == net]
    points += lane.extra.get(net, [])
    return min(points)
