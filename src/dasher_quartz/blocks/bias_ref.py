"""bias_ref layout."""

import klayout.db as db

from .. import kit
from ..checks.guards import Ring
from ..primitives import ring_nwell, ring_sub, row, serpentine
from ..primitives import channel as wiring
from ..primitives.part import add_box
from ..primitives.rings import spread
from .bias_ref_devices import PORTS, R1_SEGMENT, R1_SEGMENTS, R1_SQUARES, R1_WIDTH, devices

DEVICES = {device.name: device for device in devices()}

# Rows of equal units: the order left to right ('D' a dummy), and for each letter the device
# and the series position (0 at the drain) of its units from left to right. Each row takes
# its kind and unit size from the device table.
# Core NMOS row: mss on the centre, mn1 at -3 and +3, mn2's first units at -5, -1, 1, 5 and its
# second units at -4, -2, 2, 4, so mn1, mn2 and each series position of mn2 sit on the centre.
CORE_ROW = ("DbcacbsbcacbD", {
    "a": ("mn1", [0, 1]),
    "b": ("mn2", [0, 0, 0, 0]),
    "c": ("mn2", [1, 1, 1, 1]),
    "s": ("mss", [0]),
})

# Unregulated outputs on the core's gate line, each device mirrored about the centre
UNREGULATED_ROW = ("DabceabccbaecbaD", {
    "a": ("mloopa", [0, 1, 2, 3]),
    "b": ("mloopb", [0, 1, 2, 3]),
    "c": ("mreg", [0, 1, 2, 3]),
    "e": ("mbuf", [0, 1]),
})

# Regulated array: 19 units at -9..9, each device's centroid on the centre
# (mnr at -9, -5, 5, 9; mg1a at -8, -4, 0, 4, 8; mg1b at -6, -3, 1, 2, 6; mnq at -7, -2, -1, 3, 7)
REGULATED_ROW = ("DabdcabcddbccdbacdbaD", {
    "a": ("mnr", [0, 1, 2, 3]),
    "b": ("mg1a", [0, 1, 2, 3, 4]),
    "c": ("mg1b", [0, 1, 2, 3, 4]),
    "d": ("mnq", [0, 1, 2, 3, 4]),
})

# PMOS core array: mp2 at 0 and +-4, mp1 at -3, 1, 2, mpr at 3, -1, -2
PMOS_CORE_ROW = ("DbaccbaacbD", {
    "a": ("mp1", [0, 1, 2]),
    "b": ("mp2", [0, 1, 2]),
    "c": ("mpr", [0, 1, 2]),
})

# G2 array in the same pattern, mpq in the middle, mg2a and mg2b mirror images
G2_ROW = ("DbaccbaacbD", {
    "a": ("mg2a", [0, 1, 2]),
    "b": ("mpq", [0, 1, 2]),
    "c": ("mg2b", [0, 1, 2]),
})

# Single cascode PMOS, side by side in one small row
PMOS_CASCODES = ("abcdef", {
    "a": ("mp1c", [0]),
    "b": ("mp2c", [0]),
    "c": ("mprc", [0]),
    "d": ("mpqc", [0]),
    "e": ("mg2ac", [0]),
    "f": ("mg2bc", [0]),
})

# Cascode NMOS of the regulated line
NMOS_CASCODES = ("abcd", {
    "a": ("mnrc", [0]),
    "b": ("mg1ac", [0]),
    "c": ("mg1bc", [0]),
    "d": ("mnqc", [0]),
})
STARTUP_LEAK = ("a", {"a": ("msp", [0])})
STARTUP_SWITCH = ("a", {"a": ("msi", [0])})

# Guard rings that the guard check holds: the substrate ring around every device, and the
# NWell ring around the PMOS group inside it
GUARDS = (
    Ring("substrate", "vss", ("bias_ref_core", "bias_ref_msp", "bias_ref_msi", "bias_ref_nmos_cascodes",
                              "bias_ref_regulated", "bias_ref_unregulated", "bias_ref_r1",
                              "bias_ref_pmos_core", "bias_ref_g2", "bias_ref_pmos_cascodes")),
    Ring("nwell", "vdd", ("bias_ref_pmos_core", "bias_ref_g2", "bias_ref_pmos_cascodes")),
)

# Spacing in dbu
GAP = 2000
TIGHT_GAP = 1000
RING_GAP = 1000

# Substrate tie bar between the two middle NMOS rows: Activ height and space to the rows
BAR = 300
BAR_SPACE = 700


def draw_row(layout, spec, name):
    """A row part and its pin boxes with nets, dummies tied to the body rail."""
    order, letters = spec
    sizes = {(DEVICES[device].kind, DEVICES[device].w, DEVICES[device].l) for device, _ in letters.values()}
    if len(sizes) != 1:
        raise RuntimeError(f"row {name} mixes units {sorted(sizes)}")
    kind, w, l = sizes.pop()
    part = row(layout, kind, w, l, order, name=name)
    pins = []
    units = []
    for letter, (device_name, positions) in letters.items():
        device = DEVICES[device_name]
        drains, gates, sources = (part.pins[f"{letter}.{terminal}"] for terminal in "dgs")
        if len(positions) != len(gates):
            raise RuntimeError(f"row {name}: {len(gates)} units of {letter} for {len(positions)} positions")
        nodes = device.nodes()
        for index, position in enumerate(positions):
            pins += [(drains[index], nodes[position]), (gates[index], device.gate),
                     (sources[index], nodes[position + 1])]
            units.append((device_name, position))
    rail = "vdd" if kind == "pmos" else "vss"
    pins += [(box, rail) for box in part.pins.get("dummy", [])]
    return part, pins, units


def check_units(drawn):
    """Refuse a layout whose units differ from the schematic's."""
    wanted = sorted((device.name, position) for device in DEVICES.values()
                    for position in range(device.series) for _ in range(device.parallel))
    if sorted(drawn) != wanted:
        raise RuntimeError("bias_ref rows do not hold the units of the schematic")


def clear_of(ring_pins, pins):
    """Ring pins whose stubs keep a full pitch from every other stub in the group."""
    taken = [box.center().x for box, _ in pins]
    chosen = [box for box in ring_pins
              if all(abs(box.center().x - x) >= 2 * wiring.PITCH for x in taken)]
    if not chosen:
        raise RuntimeError("no ring pin is clear of the stubs above it")
    return chosen


class Row:
    """Parts placed left to right, each with its pins and nets."""

    def __init__(self, top_cell):
        self.top = top_cell
        self.entries = []

    def add(self, part, pins, gap=GAP):
        self.entries.append((part, pins, gap))

    def width(self):
        return sum(part.cell.bbox().width() + gap for part, _, gap in self.entries) - self.entries[-1][2]

    def height(self):
        return max(part.cell.bbox().height() for part, _, _ in self.entries)

    def transforms(self, x, y, flip=False):
        """Each part's placement; a flipped row stands on y with its pins at the bottom."""
        found = []
        for part, _, gap in self.entries:
            box = part.cell.bbox()
            if flip:
                found.append(db.Trans(db.Trans.M0, x - box.left, y + box.top))
            else:
                found.append(db.Trans(x - box.left, y - box.bottom))
            x += box.width() + gap
        return found

    def pins_at(self, x, y, flip=False):
        """The pins that place() would give, without inserting anything."""
        return [(pin.transformed(trans), net)
                for (_, pins, _), trans in zip(self.entries, self.transforms(x, y, flip))
                for pin, net in pins]

    def place(self, x, y, flip=False):
        """Insert the parts and return their placed pins."""
        for (part, _, _), trans in zip(self.entries, self.transforms(x, y, flip)):
            if isinstance(part, _Group):
                # Place a group's own parts, so that each row cell sits in the top cell
                for inst in part.cell.each_inst():
                    self.top.insert(db.CellInstArray(inst.cell_index, trans * inst.trans))
            else:
                self.top.insert(db.CellInstArray(part.cell.cell_index(), trans))
        return self.pins_at(x, y, flip)


class _Group:
    """Parts gathered in a cell that a row places one by one."""

    def __init__(self, cell):
        self.cell = cell


def tie_bar(layout, hole, y, name):
    """A P+ substrate tie across the hole of the substrate ring, Activ from y to y + BAR."""
    cell = layout.create_cell(name)
    contact = kit.to_dbu(kit.rule("Cnt.a"))
    step = contact + kit.to_dbu(kit.rule("Cnt.b"))
    implant = kit.to_dbu(kit.rule("pSD.c1"))
    strip = db.Box(hole.left, y, hole.right, y + BAR)
    add_box(cell, "Activ", strip)
    add_box(cell, "Metal1", strip)
    add_box(cell, "pSD", db.Box(hole.left, y - implant, hole.right, y + BAR + implant))
    bottom = y + (BAR - contact) // 2
    for x in spread(hole.left + BAR, hole.right - BAR, contact, step):
        add_box(cell, "Cont", db.Box(x, bottom, x + contact, bottom + contact))
    return cell


def add_ground(lanes, ground_x):
    """Stretch the ground track of each channel that carries vss out to ground_x."""
    for lane in lanes:
        if "vss" in {net for _, net in lane.below + lane.above}:
            lane.extra.setdefault("vss", []).append(ground_x)


def riser_columns(lanes, spans, left, right):
    """The x of each riser column and of the ground tracks' end.

    Columns start at left going left and at right going right. Each net in
    turn moves to the left side when that takes fewer tracks in all channels
    together, since a net whose stubs sit near the left edge would otherwise
    hold a track across the whole block.
    """
    def arrange(on_left):
        lefts = [net for net in spans if net in on_left]
        rights = [net for net in spans if net not in on_left]
        columns = {net: left - index * wiring.PITCH for index, net in enumerate(lefts)}
        columns.update({net: right + index * wiring.PITCH for index, net in enumerate(rights)})
        return columns, -RING_GAP - (len(lefts) + 2) * wiring.PITCH

    def tracks(on_left):
        columns, ground_x = arrange(on_left)
        trials = [wiring.Channel(lane.name, below=lane.below, above=lane.above,
                                 extra={net: [x] for net, x in columns.items() if index in spans[net]})
                  for index, lane in enumerate(lanes)]
        add_ground(trials, ground_x)
        return sum(len(set(trial.rows().values())) for trial in trials)

    # Move nets to the left one by one while that saves tracks
    on_left = set()
    fewest = tracks(on_left)
    for net in sorted(spans):
        count = tracks(on_left | {net})
        if count < fewest:
            on_left.add(net)
            fewest = count
    return arrange(on_left)


def build(layout, name="bias_ref"):
    """Draw bias_ref into a layout and return its top cell."""
    top = layout.create_cell(name)
    drawn = []

    def part_of(spec, label):
        part, pins, units = draw_row(layout, spec, f"{name}_{label}")
        drawn.extend(units)
        return part, pins

    # Core row with the start-up devices and the NMOS cascodes beside it
    core_row = Row(top)
    for spec, label in ((CORE_ROW, "core"), (STARTUP_LEAK, "msp"), (STARTUP_SWITCH, "msi"),
                        (NMOS_CASCODES, "nmos_cascodes")):
        core_row.add(*part_of(spec, label))

    # Regulated array
    regulated_row = Row(top)
    regulated_row.add(*part_of(REGULATED_ROW, "regulated"))

    # PMOS group: both arrays and the cascodes in one NWell ring
    group = Row(layout.create_cell(f"{name}_pmos"))
    for spec, label in ((PMOS_CORE_ROW, "pmos_core"), (G2_ROW, "g2"), (PMOS_CASCODES, "pmos_cascodes")):
        group.add(*part_of(spec, label), gap=TIGHT_GAP)
    group_pins = group.place(0, 0)
    well = ring_nwell(layout, group.top.bbox(), name=f"{name}_pmos_ring")
    group.top.insert(db.CellInstArray(well.cell.cell_index(), db.Trans()))
    group_pins += [(box, "vdd") for box in clear_of(well.pins["vdd"], group_pins)]
    pmos_row = Row(top)
    pmos_row.add(_Group(group.top), group_pins)

    # Unregulated outputs
    unregulated_row = Row(top)
    unregulated_row.add(*part_of(UNREGULATED_ROW, "unregulated"))
    check_units(drawn)

    # Core resistor in the segments of the schematic
    # Keep the schematic's segment count, because every segment's heads add to the body
    # and the iref bench reads the core current through a replica of one segment.
    resistor = serpentine(layout, "rppd", R1_SQUARES, w=R1_WIDTH, segment=R1_SEGMENT, name=f"{name}_r1")
    if resistor.info["segments"] != R1_SEGMENTS or resistor.info["segment"] != R1_SEGMENT:
        raise RuntimeError(f"r1 drawn as {resistor.info['segments']} segments of {resistor.info['segment']} um, "
                           f"the schematic has {R1_SEGMENTS} of {R1_SEGMENT} um")
    resistor_row = Row(top)
    resistor_row.add(resistor, [(box, "rsource") for box in resistor.pins["a"]]
                     + [(box, "vss") for box in resistor.pins["b"]])

    # Stack from the bottom: resistor, channel, core row, tie bar, regulated row, channel,
    # PMOS group, unregulated row, channel
    lanes = [wiring.Channel("lower"), wiring.Channel("middle"), wiring.Channel("upper")]
    lanes[0].below, lanes[0].above = resistor_row.pins_at(0, 0), core_row.pins_at(0, 0, flip=True)
    lanes[1].below, lanes[1].above = regulated_row.pins_at(0, 0), pmos_row.pins_at(0, 0, flip=True)
    lanes[2].below = unregulated_row.pins_at(0, 0)

    # Find the channels that each net shared by several channels passes
    carried = [{net for _, net in lane.below + lane.above} for lane in lanes]
    spine_nets = sorted(set.union(*[a & b for i, a in enumerate(carried) for b in carried[i + 1:]]) - {"vss"})
    spans = {}
    for net in spine_nets:
        used = [index for index, nets in enumerate(carried) if net in nets]
        spans[net] = range(min(used), max(used) + 1)

    # Reserve a riser column beside the rows for each of those nets
    rows = (resistor_row, core_row, regulated_row, pmos_row, unregulated_row)
    right = max(part.width() for part in rows) + TIGHT_GAP
    columns, ground_x = riser_columns(lanes, spans, -TIGHT_GAP, right)
    for net, x in columns.items():
        for index in spans[net]:
            lanes[index].extra[net] = [x]
    add_ground(lanes, ground_x)

    # Place the rows and route the channels
    # The tracks depend only on the x of the stubs, so each channel takes its tracks while its
    # upper row still stands at y = 0, and then that row moves onto the channel's top.
    lanes[0].bottom = resistor_row.height()
    lanes[0].below = resistor_row.place(0, 0)
    lanes[0].assign()
    core_base = lanes[0].top()
    lanes[0].above = core_row.place(0, core_base, flip=True)
    bar_y = core_base + core_row.height() + BAR_SPACE
    regulated_base = bar_y + BAR + BAR_SPACE
    lanes[1].below = regulated_row.place(0, regulated_base)
    lanes[1].bottom = regulated_base + regulated_row.height()
    lanes[1].assign()
    pmos_base = lanes[1].top()
    pmos_height = pmos_row.height()
    lanes[1].above = pmos_row.place(0, pmos_base, flip=True)
    layout.delete_cell(group.top.cell_index())
    unregulated_base = pmos_base + pmos_height + TIGHT_GAP
    lanes[2].below = unregulated_row.place(0, unregulated_base)
    lanes[2].bottom = unregulated_base + unregulated_row.height()
    lanes[2].assign()

    for lane in lanes:
        wiring.wire(top, lane)
    for net, x in columns.items():
        for lower, upper in zip(spans[net], list(spans[net])[1:]):
            wiring.riser(top, x, lanes[lower].tracks[net], lanes[upper].tracks[net])

    # Enclose everything in the substrate ring and tie the ground tracks to it
    inner = top.bbox()
    inner = db.Box(min(inner.left, ground_x - wiring.PITCH), inner.bottom, inner.right, lanes[2].top())
    ring = ring_sub(layout, inner, name=f"{name}_ring")
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    band_x = (ring.info["tie"].left + ring.info["hole"].left) // 2
    for lane in lanes:
        if "vss" in lane.tracks:
            track = lane.tracks["vss"]
            wiring.drop(top, band_x, track)
            wiring.draw(top, "Metal3", db.Box(band_x - wiring.WIRE, track - wiring.WIRE // 2,
                                              ground_x, track + wiring.WIRE // 2))

    # Tie the substrate between the core row and the regulated array, far from the ring
    bar = tie_bar(layout, ring.info["hole"], bar_y, f"{name}_ties")
    top.insert(db.CellInstArray(bar.cell_index(), db.Trans()))

    # Label every port once, on its track
    labelled = set()
    for lane in lanes:
        for net, track in lane.tracks.items():
            if net in PORTS and net not in labelled:
                wiring.label(top, net, _label_x(lane, net), track)
                labelled.add(net)
    missing = set(PORTS) - labelled
    if missing:
        raise RuntimeError(f"bias_ref ports without a track: {sorted(missing)}")
    return top


def _label_x(lane, net):
    """A point on a net's track where its pin label goes."""
    points = [box.center().x for box, name in lane.below + lane.above if name == net]
    points += lane.extra.get(net, [])
    return min(points)
