"""Shielded route."""

import math

import klayout.db as db

from .. import kit
from .channel import box_around
from .part import Part, add_box, add_region, cell_name, size

SIDES = ("left", "right")

# Via cut side and the metal enclosure at a cut's end, in dbu
CUT = 190
ENDCAP = 50

# Tie pads along the side shields: length along the route, and the clear length kept
# at each route end for the exit stubs, in dbu
PAD = 500
END_CLEAR = 1000

# Exit stub on Metal2 beyond each end of the planes, in dbu
STUB = 1000

# Share the edge fringe by (2 / pi) atan(d / 2 um) of the distance d to the nearest
# Metal3 neighbour or plane edge. The 2 um reach is fitted to Magic's extraction of a
# 100 um route with side shields 2 um away.
FRINGE_REACH = 2.0


def route_points(points):
    """The route's corners in dbu, checked to be a Manhattan path of at least one segment."""
    if isinstance(points, (str, bytes)) or not hasattr(points, "__iter__"):
        raise ValueError(f"points must be a list of (x, y) in um, not {points!r}")
    corners = []
    for point in points:
        if not isinstance(point, (tuple, list)) or len(point) != 2:
            raise ValueError(f"a point must be (x, y) in um, not {point!r}")
        corners.append(db.Point(size("x", point[0], -1e5, 1e5), size("y", point[1], -1e5, 1e5)))
    if len(corners) < 2:
        raise ValueError("a route needs at least two points")
    for first, second in zip(corners, corners[1:]):
        if first == second:
            raise ValueError(f"the route repeats the point {first}")
        if first.x != second.x and first.y != second.y:
            raise ValueError(f"the segment {first} to {second} is neither horizontal nor vertical")
    for before, corner, after in zip(corners, corners[1:], corners[2:]):
        if (before.x == corner.x == after.x) or (before.y == corner.y == after.y):
            raise ValueError(f"the route runs straight through {corner}; give only its corners")
    return corners


def direction(first, second):
    """The unit step of a Manhattan segment."""
    return (int(math.copysign(1, second.x - first.x)) if second.x != first.x else 0,
            int(math.copysign(1, second.y - first.y)) if second.y != first.y else 0)


def strip(corners, width, begin=0, end=0):
    """A Manhattan path of a width as a region, extended at its ends."""
    return db.Region(db.Path(corners, width, begin, end).polygon())


def tie_points(corners, clear, pitch, corner_clear):
    """Points on the centre line for tie pads, with the segment direction at each."""
    found = []
    last = len(corners) - 2
    for index, (first, second) in enumerate(zip(corners, corners[1:])):
        step = direction(first, second)
        length = abs(second.x - first.x) + abs(second.y - first.y)
        start = clear if index == 0 else corner_clear
        stop = length - (clear if index == last else corner_clear)
        if stop < start:
            continue
        count = max(1, math.ceil((stop - start) / pitch)) + 1 if stop > start else 1
        for number in range(count):
            along = start + (stop - start) * number // max(count - 1, 1)
            along = 5 * (along // 5)
            found.append((db.Point(first.x + step[0] * along, first.y + step[1] * along), step))
    return found


def pad_box(centre, step, across, along):
    """A box centred on a point, across wide and along long in the segment's direction."""
    if step[0]:
        return box_around(centre.x, centre.y, along, across)
    return box_around(centre.x, centre.y, across, along)


def side_of(piece, corners, offset):
    """Which side of the first segment a side-shield piece lies on."""
    first, second = corners[0], corners[1]
    step = direction(first, second)
    middle = db.Point((first.x + second.x) // 2, (first.y + second.y) // 2)
    left = db.Point(middle.x - step[1] * offset, middle.y + step[0] * offset)
    probe = db.Region(db.Box(left.x - 1, left.y - 1, left.x + 1, left.y + 1))
    return "left" if not (db.Region(piece) & probe).is_empty() else "right"


def shielded_route(layout, points, *, width=0.3, space=1.0, shield_width=0.3, cover=0.5,
                   sides=SIDES, net="signal", shield="vss", tie_pitch=10.0, name=None):
    """A Metal3 route between grounded Metal1 below and Metal5 above, with Metal3 side shields.

    points are the route's corners in um, in the caller's coordinates. sides
    names the sides, left and right of the first segment, that get a side
    shield; a side without one keeps only the tie pads. The part's info holds
    the shield net and the wiring capacitance per um from the drawn geometry.
    """
    corners = route_points(points)
    signal = size("width", width, kit.rule("M3.a"), 10.0)
    gap = size("space", space, kit.rule("M3.b"), 20.0)
    wall = size("shield_width", shield_width, kit.rule("M3.a"), 10.0)
    margin = size("cover", cover, 0.0, 20.0)
    pitch = size("tie_pitch", tie_pitch, 2.0, 1000.0)
    if isinstance(sides, str) or not set(sides) <= set(SIDES):
        raise ValueError(f"sides must hold 'left', 'right' or both, not {sides!r}")
    if not isinstance(net, str) or not isinstance(shield, str) or not net or not shield or net == shield:
        raise ValueError(f"net and shield must be two different net names, not {net!r} and {shield!r}")
    if signal < CUT + 2 * 5 or wall < CUT + 2 * 5:
        raise ValueError("the route and its shields must be wide enough for a via with its enclosure")

    # Keep every edge and via centre on the 5 nm grid, which odd widths in 5 nm steps would leave
    if signal % 10 or wall % 10:
        raise ValueError(f"width and shield_width must be whole multiples of 10 nm, not {width} and {shield_width} um")
    cell = layout.create_cell(cell_name(layout, name, "shielded_route"))

    # Keep the space beside any wide line
    needed = wide_space(signal, wall)
    if gap < needed:
        raise ValueError(f"space {gap / 1000:.3f} um is below the {needed / 1000:.3f} um "
                         f"that the wide-metal rules need")

    # Draw the signal
    line = strip(corners, signal)
    add_region(cell, "Metal3", line)

    # Draw the side shields, or on an unshielded side only the tie pads
    inner = signal + 2 * gap
    outer = inner + 2 * wall
    walls = strip(corners, outer) - strip(corners, inner)
    offset = (signal + wall) // 2 + gap
    pieces = {side_of(piece, corners, offset): db.Region(piece) for piece in walls.each()}
    if len(pieces) != 2:
        raise ValueError("the route turns back too tightly for a shield on each side")
    for side in sides:
        add_region(cell, "Metal3", pieces[side])

    # Cover the signal and both shields from below and above
    width_plane = outer + 2 * margin
    plane = strip(corners, width_plane, margin, margin)
    add_region(cell, "Metal1", plane)
    add_region(cell, "Metal5", plane)

    # Tie each shield to both planes through via stacks
    ties = []
    for centre, step in tie_points(corners, END_CLEAR, pitch, offset + wall + PAD):
        for sign in (1, -1):
            point = db.Point(centre.x - sign * step[1] * offset, centre.y + sign * step[0] * offset)
            pad = pad_box(point, step, wall, PAD)
            side = "left" if sign == 1 else "right"
            if side not in sides:
                add_box(cell, "Metal3", pad)
            for layer_name in ("Metal2", "Metal4"):
                add_box(cell, layer_name, pad)
            cut = pad_box(point, step, CUT, CUT)
            for layer_name in ("Via1", "Via2", "Via3", "Via4"):
                add_box(cell, layer_name, cut)
            ties.append(pad)
    if not ties:
        raise ValueError(f"the route is too short for a tie, it needs {2 * END_CLEAR / 1000:g} um or more")

    # Leave each end on a Metal2 stub that runs out past the planes
    pins = {"start": [], "end": [], "shield": []}
    for key, tip, before in (("start", corners[0], corners[1]), ("end", corners[-1], corners[-2])):
        out = direction(before, tip)
        inset = CUT // 2 + ENDCAP
        cut_centre = db.Point(tip.x - out[0] * inset, tip.y - out[1] * inset)
        add_box(cell, "Via2", pad_box(cut_centre, out, CUT, CUT))
        back = db.Point(tip.x - out[0] * 2 * inset, tip.y - out[1] * 2 * inset)
        far = db.Point(tip.x + out[0] * (margin + STUB), tip.y + out[1] * (margin + STUB))
        add_box(cell, "Metal2", pad_box(db.Point((back.x + far.x) // 2, (back.y + far.y) // 2), out,
                                        signal, abs(far.x - back.x) + abs(far.y - back.y)))
        pin_centre = db.Point(far.x - out[0] * signal // 2, far.y - out[1] * signal // 2)
        pins[key].append(pad_box(pin_centre, out, signal, signal))
    pins["shield"] = ties[:2]

    info = {
        "net": net,
        "shield": shield,
        "length": route_length(corners),
        "width": signal,
        "space": gap,
        "shield_width": wall,
        "sides": tuple(side for side in SIDES if side in sides),
        "plane_width": width_plane,
        "ties": len(ties),
        "pin_layers": {"start": "Metal2", "end": "Metal2", "shield": "Metal3"},
    }
    info["capacitance"] = route_capacitance(cell, info)
    return Part(cell, pins, info)


def route_length(corners):
    """Centre-line length of a Manhattan route, in dbu."""
    return sum(abs(b.x - a.x) + abs(b.y - a.y) for a, b in zip(corners, corners[1:]))


def wide_space(*widths):
    """The Metal3 space that the wide-metal rules ask beside lines of these widths, in dbu."""
    widest = max(widths)
    if widest > kit.to_dbu(kit.rule("Mn.f.width")):
        return kit.to_dbu(kit.rule("Mn.f"))
    if widest > kit.to_dbu(kit.rule("Mn.e.width")):
        return kit.to_dbu(kit.rule("Mn.e"))
    return kit.to_dbu(kit.rule("M3.b"))


def line_capacitance(width, spaces, plane_reach):
    """Capacitance of a Metal3 line to grounded Metal1 and Metal5 planes and side shields, in fF/um.

    width is the line width in um, spaces holds for each side the space to its
    side shield in um, or None for a side without one, and plane_reach is how
    far the planes reach beyond each edge of the line, in um.
    """
    values = [width, plane_reach] + [space for space in spaces if space is not None]
    if len(spaces) != 2 or any(isinstance(v, bool) or not isinstance(v, (int, float)) or not v > 0 for v in values):
        raise ValueError(f"give a width, two spaces (or None) and a plane reach in um, "
                         f"not {width!r}, {spaces!r}, {plane_reach!r}")
    plate = sum(kit.METAL3_PLATE.values()) * width
    fringe = sum(kit.METAL3_FRINGE.values())
    coefficient, offset = kit.METAL3_SIDEWALL
    total = plate
    for space in spaces:
        if space is None:
            total += fringe * fringe_share(plane_reach)
        else:
            total += coefficient / (space + offset) + fringe * fringe_share(min(space, plane_reach))
    return total / 1000


def fringe_share(distance):
    """The share of an edge's fringe that lands within a distance in um of the edge."""
    return 2 / math.pi * math.atan(distance / FRINGE_REACH)


def route_capacitance(cell, info):
    """Wiring capacitance of the signal to the shield net per um of route, from the drawn sizes, in fF/um."""
    um = kit.DBU
    spaces = [info["space"] * um if side in info["sides"] else None for side in SIDES]
    reach = (info["plane_width"] - info["width"]) / 2 * um
    total = line_capacitance(info["width"] * um, spaces, reach)

    # Add the tie pads that stand beside the line on a side without a shield
    coefficient, offset = kit.METAL3_SIDEWALL
    bare = sum(1 for space in spaces if space is None)
    pads = info["ties"] // 2 * bare * PAD * um
    return total + pads * coefficient / (info["space"] * um + offset) / (info["length"] * um) / 1000
