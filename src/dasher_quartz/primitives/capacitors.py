"""Common-centroid cap_cmim arrays."""

import math
from dataclasses import dataclass

import klayout.db as db

from .. import kit
from .part import Part, add_box, cell_name, length_string, size

SIDE_RANGE = (6.0, 70.0)
MAX_UNITS = 256

# Kit geometry, in dbu
ENCLOSURE = 600         # Metal5 beyond MIM (MIM.c)
COLUMN_GAP = 600        # Metal5 plate to plate, above M5.f for wide plates
TOP_VIA = 420           # TopVia1 side (TV1.a)
TOP_VIA_BELOW = 100     # Metal5 around TopVia1 (TV1.c)
TOP_VIA_ABOVE = 420     # TopMetal1 around TopVia1 (TV1.d)
STRAP = 1640            # TopMetal1 width (TM1.a)
LANDING = TOP_VIA + 2 * TOP_VIA_BELOW
VIA = 190               # Via3 and Via4 side

# Wiring, in dbu
TRACK = 300             # Metal4 track and Metal3 strap width
TRACK_PITCH = 600
TRACK_MARGIN = 450      # plate edge to the nearest track centre
STUB = 300              # Metal5 stub width
ISLAND_SPACE = 300      # plate edge to the TopVia1 landing
STRAP_INSET = 1000      # TopMetal1 strap overlap with the top plate
TAB_VIA = 800           # MIM edge to a dummy's TopVia1
MIN_CHANNEL = 2700      # clears the TopMetal1 straps of both rows (TM1.b)
TAB_REACH = TAB_VIA + TOP_VIA + TOP_VIA_ABOVE - ENCLOSURE    # a dummy's tie beyond its plate
BRIDGE = 2000           # Metal5 bridge between dummy plates


@dataclass(frozen=True)
class CapGroup:
    """One capacitor of an array: its name, its plate nets and its unit count."""

    name: str
    top: str
    bottom: str
    units: int


def unit_side(capacitance):
    """Side in um of a square cap_cmim unit of a capacitance in farad, on a 10 nm step."""
    if isinstance(capacitance, bool) or not isinstance(capacitance, (int, float)) or not capacitance > 0:
        raise ValueError(f"a capacitance must be a positive number of farad, not {capacitance!r}")
    area = kit.CMIM_AREA * 1e-12
    edge = kit.CMIM_PERIMETER * 1e-6

    # Solve area s^2 + 4 edge s = C for the side s in um
    side = (-4 * edge + math.sqrt(16 * edge * edge + 4 * area * capacitance)) / (2 * area)
    return round(side, 2)


def unit_capacitance(side):
    """Capacitance in farad of a square cap_cmim unit of a side in um, from the kit's densities."""
    return kit.CMIM_AREA * 1e-12 * side * side + kit.CMIM_PERIMETER * 1e-6 * 4 * side


def read_order(groups, order, dummy):
    """Check the groups and the unit order, and return the rows from the bottom up."""
    if not isinstance(groups, dict) or not groups:
        raise ValueError("give the groups as a dict from a letter to a CapGroup")
    nets = set()
    for letter, group in groups.items():
        if not (isinstance(letter, str) and len(letter) == 1 and letter.islower()):
            raise ValueError(f"group keys are single lowercase letters, not {letter!r}")
        if not isinstance(group, CapGroup):
            raise ValueError(f"group {letter} must be a CapGroup, not {group!r}")
        if isinstance(group.units, bool) or not isinstance(group.units, int) or group.units < 1:
            raise ValueError(f"group {letter} needs a positive unit count, not {group.units!r}")
        for net in (group.top, group.bottom):
            if not isinstance(net, str) or not net:
                raise ValueError(f"group {letter} has a net that is not a name: {net!r}")
        if group.top == group.bottom:
            raise ValueError(f"group {letter} has both plates on {group.top}")
        nets |= {group.top, group.bottom}
    if dummy in nets:
        raise ValueError(f"the dummy net {dummy!r} is also a plate net of a group")
    tops = [group.top for group in groups.values()]
    if len(set(tops)) != len(tops):
        raise ValueError("two groups share a top plate net")

    # Read the rows, given top row first as they read on the page
    if isinstance(order, str) or not isinstance(order, (list, tuple)) or not order:
        raise ValueError(f"give the order as a list of equal rows, top row first, not {order!r}")
    if not all(isinstance(line, str) and line for line in order) or len({len(line) for line in order}) != 1:
        raise ValueError(f"the rows of the order must be non-empty strings of one length, not {order!r}")
    if len(order) % 2:
        raise ValueError(f"the order needs an even number of rows, not {len(order)}")
    text = "".join(order)
    unknown = sorted(set(text) - set(groups))
    if unknown:
        raise ValueError(f"the order holds letters that no group has: {unknown}")
    for letter, group in groups.items():
        if text.count(letter) != group.units:
            raise ValueError(f"group {letter} has {group.units} units but the order places {text.count(letter)}")
    if len(text) > MAX_UNITS:
        raise ValueError(f"{len(text)} units is more than {MAX_UNITS}")
    return list(reversed(order))


def cap_array(layout, groups, side, order, dummy="vss", name=None):
    """A common-centroid array of square cap_cmim units in a ring of tied dummies, with its plate wiring.

    groups maps a letter to a CapGroup, side is the MIM side of a unit in um, and order lists
    the rows of letters, top row first. The top plates of even rows, counted from the bottom,
    leave upwards and their bottom plates downwards, and odd rows the other way round, so
    each channel between two rows holds only top-plate tracks or only bottom-plate tracks.
    """
    rows = read_order(groups, order, dummy)
    unit = size("side", side, *SIDE_RANGE)
    columns = len(rows[0])
    cell = layout.create_cell(cell_name(layout, name, f"cap_array_{len(rows)}x{columns}"))
    device = kit.pcell(layout, "cmim", w=length_string(unit), l=length_string(unit))

    # Find the channels and the nets that each one carries
    # Channel k lies below active row k, and channel len(rows) above the last row.
    channels = [[] for _ in range(len(rows) + 1)]
    for index, line in enumerate(rows):
        up, down = index + 1, index
        top_channel, bottom_channel = (up, down) if index % 2 == 0 else (down, up)
        for letter in line:
            group = groups[letter]
            if group.top not in channels[top_channel]:
                channels[top_channel].append(group.top)
            if group.bottom not in channels[bottom_channel]:
                channels[bottom_channel].append(group.bottom)

    # Sort the nets of every channel the same way up. A bottom net near its row in the lower
    # outer channel then lies far from its row in the upper one, and the other way round, so
    # every bottom net gets the same stub length.
    for nets in channels:
        nets.sort()

    # Size the grid, each channel holding its nets between grounded shield tracks
    plate = unit + 2 * ENCLOSURE
    pitch_x = plate + COLUMN_GAP
    heights = [max(MIN_CHANNEL, 2 * TRACK_MARGIN + 2 * len(nets) * TRACK_PITCH) for nets in channels]
    offset = 5 * round(pitch_x / 4 / 5)

    # Give each net joined across channels a Metal3 strap in a side margin
    spread = {}
    for number, nets in enumerate(channels):
        for net in nets:
            spread.setdefault(net, []).append(number)
    strapped = [net for net in sorted(spread) if len(spread[net]) > 1]
    sides = {"left": strapped[0::2], "right": strapped[1::2]}
    margin = {side_name: max(TAB_REACH, TRACK_MARGIN + len(nets) * TRACK_PITCH + COLUMN_GAP)
              for side_name, nets in sides.items()}
    first_mim_x = margin["left"] + ENCLOSURE
    mim_y = [TAB_REACH + ENCLOSURE]
    for height in heights:
        mim_y.append(mim_y[-1] + plate + height)

    def mim_origin(column, row):
        return first_mim_x + column * pitch_x, mim_y[row]

    width = margin["left"] + (columns + 2) * pitch_x - COLUMN_GAP + margin["right"]
    height = mim_y[-1] + unit + ENCLOSURE + TAB_REACH

    # Place the units, the dummy ring around the live ones
    units = []
    for row in range(len(rows) + 2):
        for column in range(columns + 2):
            live = 0 < row <= len(rows) and 0 < column <= columns
            letter = rows[row - 1][column - 1] if live else None
            x, y = mim_origin(column, row)
            cell.insert(db.CellInstArray(device.cell_index(), db.Trans(x, y)))
            units.append((letter, column, row, db.Box(x, y, x + unit, y + unit)))

    # Track heights in each channel: shield, net, shield, net, ..., shield
    tracks = {}
    shields = []
    for number, nets in enumerate(channels):
        start = mim_y[number] + unit + ENCLOSURE + TRACK_MARGIN
        for position in range(2 * len(nets) + 1):
            y = start + position * TRACK_PITCH
            if position % 2:
                tracks[(number, nets[position // 2])] = y
            else:
                shields.append(y)

    wiring = {net: 0 for net in spread}

    def wire(layer_name, box, net):
        add_box(cell, layer_name, box)
        wiring[net] += max(box.width(), box.height())

    def via(layer_name, x, y):
        add_box(cell, layer_name, db.Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))

    # Join each live unit's plates to the tracks of its two channels
    for letter, column, row, mim in units:
        if letter is None:
            continue
        group = groups[letter]
        index = row - 1
        upward = index % 2 == 0
        top_channel, bottom_channel = (index + 1, index) if upward else (index, index + 1)
        centre = mim.center().x
        strap_x = centre + offset if upward else centre - offset
        stub_x = centre - offset if upward else centre + offset

        # Top plate: a TopMetal1 strap out of the plate, a TopVia1 on a Metal5 landing,
        # and a Metal5 stub to the track
        track = tracks[(top_channel, group.top)]
        if upward:
            edge = mim.top + ENCLOSURE
            landing = db.Box(strap_x - LANDING // 2, edge + ISLAND_SPACE, strap_x + LANDING // 2,
                             edge + ISLAND_SPACE + LANDING)
            strap = db.Box(strap_x - STRAP // 2, mim.top - STRAP_INSET, strap_x + STRAP // 2,
                           landing.top - TOP_VIA_BELOW + TOP_VIA_ABOVE)
        else:
            edge = mim.bottom - ENCLOSURE
            landing = db.Box(strap_x - LANDING // 2, edge - ISLAND_SPACE - LANDING, strap_x + LANDING // 2,
                             edge - ISLAND_SPACE)
            strap = db.Box(strap_x - STRAP // 2, landing.bottom + TOP_VIA_BELOW - TOP_VIA_ABOVE,
                           strap_x + STRAP // 2, mim.bottom + STRAP_INSET)
        cut = landing.enlarged(-TOP_VIA_BELOW, -TOP_VIA_BELOW)
        wire("TopMetal1", strap, group.top)
        add_box(cell, "TopVia1", cut)
        add_box(cell, "Metal5", landing)
        stub = db.Box(strap_x - STUB // 2, min(landing.bottom, track - TRACK // 2),
                      strap_x + STUB // 2, max(landing.top, track + TRACK // 2))
        wire("Metal5", stub, group.top)
        via("Via4", strap_x, track)

        # Bottom plate: a Metal5 stub from under the MIM edge straight out to the track
        track = tracks[(bottom_channel, group.bottom)]
        if upward:
            stub = db.Box(stub_x - STUB // 2, track - TRACK // 2, stub_x + STUB // 2, mim.bottom)
        else:
            stub = db.Box(stub_x - STUB // 2, mim.top, stub_x + STUB // 2, track + TRACK // 2)
        wire("Metal5", stub, group.bottom)
        via("Via4", stub_x, track)

    # Run every track across the whole cell, so that every net has the same track length
    for (number, net), y in tracks.items():
        wire("Metal4", db.Box(0, y - TRACK // 2, width, y + TRACK // 2), net)
    for y in shields:
        add_box(cell, "Metal4", db.Box(0, y - TRACK // 2, width, y + TRACK // 2))

    # Join the tracks of a net in several channels by its strap
    pins = {}
    pin_layers = {}
    for side_name, nets in sides.items():
        for position, net in enumerate(nets):
            distance = TRACK_MARGIN + position * TRACK_PITCH
            x = distance if side_name == "left" else width - distance
            heights = [tracks[(number, net)] for number in spread[net]]
            strap = db.Box(x - TRACK // 2, min(heights) - TRACK // 2, x + TRACK // 2, max(heights) + TRACK // 2)
            wire("Metal3", strap, net)
            for y in heights:
                via("Via3", x, y)
            pins[net] = [strap]
            pin_layers[net] = "Metal3"
    for (number, net), y in sorted(tracks.items(), key=lambda item: item[1]):
        if net not in pins:
            pins[net] = [db.Box(0, y - TRACK // 2, TRACK_PITCH, y + TRACK // 2)]
            pin_layers[net] = "Metal4"

    # Tie each dummy's top plate to its own bottom plate on its outer side
    last_row = len(rows) + 1
    for letter, column, row, mim in units:
        if letter is not None:
            continue
        across_rows = row in (0, last_row)
        if across_rows:
            sign, edge, middle = (-1, mim.bottom, mim.center().x) if row == 0 else (1, mim.top, mim.center().x)
        else:
            sign, edge, middle = (-1, mim.left, mim.center().y) if column == 0 else (1, mim.right, mim.center().y)

        def outward(start, stop, half):
            low, high = sorted((edge + sign * start, edge + sign * stop))
            if across_rows:
                return db.Box(middle - half, low, middle + half, high)
            return db.Box(low, middle - half, high, middle + half)

        add_box(cell, "TopVia1", outward(TAB_VIA, TAB_VIA + TOP_VIA, TOP_VIA // 2))
        add_box(cell, "Metal5", outward(ENCLOSURE, TAB_VIA + TOP_VIA + TOP_VIA_BELOW, TOP_VIA // 2 + TOP_VIA_BELOW))
        add_box(cell, "TopMetal1", outward(-STRAP_INSET, TAB_VIA + TOP_VIA + TOP_VIA_ABOVE, STRAP // 2))

    # Bridge neighbouring dummy plates with Metal5
    ring = {(column, row): mim for letter, column, row, mim in units if letter is None}
    for (column, row), mim in ring.items():
        right = ring.get((column + 1, row))
        if right is not None:
            middle = mim.center().y
            add_box(cell, "Metal5", db.Box(mim.right + ENCLOSURE, middle - BRIDGE // 2,
                                          right.left - ENCLOSURE, middle + BRIDGE // 2))
        above = ring.get((column, row + 1))
        if above is not None:
            middle = mim.center().x
            add_box(cell, "Metal5", db.Box(middle - BRIDGE // 2, mim.top + ENCLOSURE,
                                          middle + BRIDGE // 2, above.bottom - ENCLOSURE))

    # Ground the shields under the bridges of both dummy columns
    for column in (0, columns + 1):
        x = ring[(column, 0)].center().x
        for y in shields:
            via("Via4", x, y)
    corner = ring[(0, last_row)]
    pins[dummy] = [db.Box(corner.left, corner.top - TRACK_PITCH, corner.left + TRACK_PITCH, corner.top)]
    pin_layers[dummy] = "Metal5"

    # Record what the array was drawn from
    info = {
        "order": list(order),
        "groups": dict(groups),
        "side": unit / 1000,
        "unit_capacitance": unit_capacitance(unit / 1000),
        "units": [(letter, mim) for letter, column, row, mim in units],
        "pitch": pitch_x,
        "channels": channels,
        "tracks": tracks,
        "shields": shields,
        "wiring": {net: length / 1000 for net, length in wiring.items()},
        "pin_layers": pin_layers,
        "size": (width, height),
    }
    return Part(cell, pins, info)
