"""Channel wiring between rows of parts."""

import math
from dataclasses import dataclass, field

import klayout.db as db

from .. import kit
from .part import pin_label

# Wire sizes in dbu
WIRE = 260
VIA = 190
PITCH = 500
PAD_LENGTH = 600
MARGIN = 800

# Track length beyond the end stubs, in dbu
OVERHANG = 100

# Minimum space of each routing metal in dbu
# The kit module lists no Metal4 rule, so Metal4 takes M3.b, which SG13G2 sets to the same 0.21 um.
SPACE = {
    "Metal2": kit.to_dbu(kit.rule("M2.b")),
    "Metal3": kit.to_dbu(kit.rule("M3.b")),
    "Metal4": kit.to_dbu(kit.rule("M3.b")),
}


@dataclass
class Channel:
    """A horizontal channel of Metal3 tracks, shared by nets whose spans stay apart.

    Rows below the channel face up and reach their tracks with Metal2 stubs.
    Rows above face down and reach them with Metal4 stubs, so the two sets of
    stubs never meet, whatever the order of the tracks.
    """

    name: str
    bottom: int = 0
    below: list = field(default_factory=list)
    above: list = field(default_factory=list)
    extra: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)

    def nets(self):
        """Every net that needs a track here."""
        self.check()
        return sorted({net for _, net in self.below + self.above} | set(self.extra))

    def points(self):
        """The x points that each net's track must reach, from its stubs and extra points."""
        self.check()
        points = {}
        for box, net in self.below + self.above:
            points.setdefault(net, []).append(box.center().x)
        for net, xs in self.extra.items():
            points.setdefault(net, []).extend(xs)
        return points

    def rows(self):
        """The track index of each net, counted from the bottom.

        Nets go in the order of their left ends, each onto the lowest track
        whose last net ends at least the Metal3 space before it begins.
        """
        space = SPACE["Metal3"]
        ends = {net: track_ends(xs) for net, xs in self.points().items()}
        rights = []
        rows = {}
        for net in sorted(ends, key=lambda net: (ends[net], net)):
            left, right = ends[net]
            index = next((index for index, last in enumerate(rights) if left - last >= space), len(rights))
            if index == len(rights):
                rights.append(right)
            else:
                rights[index] = right
            rows[net] = index
        return rows

    def height(self):
        """Channel height for its tracks and both margins."""
        count = max(self.rows().values(), default=-1) + 1
        return 2 * MARGIN + max(count - 1, 0) * PITCH + WIRE

    def top(self):
        return self.bottom + self.height()

    def assign(self):
        """Give each net a track, sharing a track between nets whose spans keep the Metal3 space."""
        self.tracks = {net: self.bottom + MARGIN + WIRE // 2 + index * PITCH
                       for net, index in self.rows().items()}
        return self.tracks

    def check(self):
        """Refuse a channel the router can't read, with wrong types or empty boxes."""
        if not isinstance(self.name, str):
            raise ValueError(f"a channel name must be a string, not {self.name!r}")
        if not is_coordinate(self.bottom):
            raise ValueError(f"channel {self.name}: bottom must be an integer in dbu, not {self.bottom!r}")

        # Check each pin entry
        for side in ("below", "above"):
            pins = getattr(self, side)
            if not isinstance(pins, list):
                raise ValueError(f"channel {self.name}: {side} must be a list of (box, net) pairs, not {pins!r}")
            for entry in pins:
                if not isinstance(entry, (tuple, list)) or len(entry) != 2:
                    raise ValueError(f"channel {self.name}: a pin {side} must be a (box, net) pair, not {entry!r}")
                box, net = entry
                if not isinstance(box, db.Box) or box.empty():
                    raise ValueError(f"channel {self.name}: pin of net {net!r} {side} must be a non-empty db.Box in dbu, not {box!r}")
                if not is_net(net):
                    raise ValueError(f"channel {self.name}: a net name must be a non-empty string, not {net!r}")

        # Check the extra track points
        if not isinstance(self.extra, dict):
            raise ValueError(f"channel {self.name}: extra must map nets to lists of x, not {self.extra!r}")
        for net, points in self.extra.items():
            if not is_net(net):
                raise ValueError(f"channel {self.name}: a net name must be a non-empty string, not {net!r}")
            if not isinstance(points, list) or not points or not all(is_coordinate(x) for x in points):
                raise ValueError(f"channel {self.name}: extra points of net {net} must be a non-empty list of integer x in dbu, not {points!r}")

    def plan(self):
        """The shapes that wire() draws, as layer, box and net, and the x points of each track.

        Raises ValueError when the channel has no track for a net, when pins of
        two nets touch, when a pin lies inside the channel, or when shapes of
        two nets would meet or come closer than the metal's minimum space.
        """
        self.check()
        self.check_tracks()
        top = self.top()

        # Refuse pins of different nets that touch
        pins = [("Metal1", box, net) for box, net in self.below + self.above]
        clash = first_clash(pins, 0)
        if clash:
            first, second = clash
            raise ValueError(f"channel {self.name}: pins of nets {first[2]} and {second[2]} touch "
                             f"at {first[1]} and {second[1]}")

        shapes = []
        spans = {net: [] for net in self.tracks}

        # Plan Metal2 stubs up from the rows below
        for box, net in self.below:
            x, y = box.center().x, box.center().y
            track = self.tracks[net]
            if box.top > self.bottom:
                raise ValueError(f"channel {self.name}: pin of net {net} at {box} reaches above the channel bottom {self.bottom}")
            shapes.append(("Via1", box_around(x, y, VIA, VIA), net))
            shapes.append(("Metal2", db.Box(x - WIRE // 2, y - PAD_LENGTH // 2, x + WIRE // 2, track + WIRE // 2 + 50), net))
            shapes.append(("Via2", box_around(x, track, VIA, VIA), net))
            spans[net].append(x)

        # Plan via stacks and Metal4 stubs down from the rows above
        for box, net in self.above:
            x, y = box.center().x, box.center().y
            track = self.tracks[net]
            if box.bottom < top:
                raise ValueError(f"channel {self.name}: pin of net {net} at {box} reaches below the channel top {top}")
            shapes.append(("Via1", box_around(x, y, VIA, VIA), net))
            shapes.append(("Metal2", box_around(x, y, WIRE, PAD_LENGTH), net))
            shapes.append(("Via2", box_around(x, y, VIA, VIA), net))
            shapes.append(("Metal3", box_around(x, y, WIRE, PAD_LENGTH), net))
            shapes.append(("Via3", box_around(x, y, VIA, VIA), net))
            shapes.append(("Metal4", db.Box(x - WIRE // 2, track - WIRE // 2 - 50, x + WIRE // 2, y + PAD_LENGTH // 2), net))
            shapes.append(("Via3", box_around(x, track, VIA, VIA), net))
            spans[net].append(x)

        # Plan each track from its leftmost to its rightmost point
        for net, points in self.extra.items():
            spans[net].extend(points)
        for net, points in spans.items():
            y = self.tracks[net]
            left, right = track_ends(points)
            shapes.append(("Metal3", db.Box(left, y - WIRE // 2, right, y + WIRE // 2), net))

        # Refuse metal of two nets that meets or crowds
        for layer_name, space in SPACE.items():
            clash = first_clash([shape for shape in shapes if shape[0] == layer_name], space)
            if clash:
                raise ValueError(self.clash_message(layer_name, space, *clash))
        return shapes, spans

    def check_tracks(self):
        """Refuse tracks that are missing, unknown or not integers."""
        if not isinstance(self.tracks, dict):
            raise ValueError(f"channel {self.name}: tracks must map nets to y in dbu, not {self.tracks!r}")
        nets = set(self.nets())
        missing = sorted(nets - set(self.tracks))
        if missing:
            raise ValueError(f"channel {self.name}: no track for nets {missing}, so call assign() after changing the pins")
        unknown = sorted(set(self.tracks) - nets, key=str)
        if unknown:
            raise ValueError(f"channel {self.name}: tracks for nets {unknown} that no pin or point needs")
        for net, y in self.tracks.items():
            if not is_coordinate(y):
                raise ValueError(f"channel {self.name}: track of net {net} must be an integer y in dbu, not {y!r}")

        # Refuse a track outside the band between the margins
        lowest = self.bottom + MARGIN + WIRE // 2
        highest = self.top() - MARGIN - WIRE // 2
        for net, y in sorted(self.tracks.items()):
            if not lowest <= y <= highest:
                raise ValueError(f"channel {self.name}: track of net {net} at y {y} lies outside "
                                 f"the band from {lowest} to {highest}")

    def clash_message(self, layer_name, space, first, second):
        _, first_box, first_net = first
        _, second_box, second_net = second
        gap = distance(first_box, second_box)
        if touching(first_box, second_box):
            return (f"channel {self.name}: nets {first_net} and {second_net} would cross on {layer_name} "
                    f"at {first_box} and {second_box}")
        return (f"channel {self.name}: nets {first_net} and {second_net} come {gap * kit.DBU:.3f} um apart on "
                f"{layer_name} at {first_box} and {second_box}, closer than its {space * kit.DBU:.3f} um space")


def track_ends(points):
    """Left and right x of the Metal3 track that reaches every point, with its end overhang.

    A track shorter than PAD_LENGTH grows to it, centred, to keep the minimum Metal3 area.
    """
    left, right = min(points), max(points)
    if right - left < PAD_LENGTH:
        left, right = left - PAD_LENGTH // 2, right + PAD_LENGTH // 2
    return left - WIRE // 2 - OVERHANG, right + WIRE // 2 + OVERHANG


def is_coordinate(value):
    return isinstance(value, int) and not isinstance(value, bool)


def is_net(value):
    return isinstance(value, str) and value != ""


def touching(first, second):
    return (first.left <= second.right and second.left <= first.right
            and first.bottom <= second.top and second.bottom <= first.top)


def distance(first, second):
    """Shortest distance between two boxes, zero when they touch."""
    dx = max(second.left - first.right, first.left - second.right, 0)
    dy = max(second.bottom - first.top, first.bottom - second.top, 0)
    return math.hypot(dx, dy)


def first_clash(shapes, space):
    """The first two shapes of different nets that touch or stand closer than space, or None."""
    ordered = sorted(shapes, key=lambda shape: shape[1].left)
    for index, first in enumerate(ordered):
        for second in ordered[index + 1:]:
            if second[1].left - first[1].right > space:
                break
            if first[2] == second[2]:
                continue
            if touching(first[1], second[1]) or distance(first[1], second[1]) < space:
                return first, second
    return None


def box_around(x, y, width, height):
    return db.Box(x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def draw(cell, layer_name, box):
    cell.shapes(kit.layer(cell.layout(), layer_name)).insert(box)


def via(cell, layer_name, x, y):
    draw(cell, layer_name, box_around(x, y, VIA, VIA))


def wire(cell, channel):
    """Draw the stubs, vias and tracks of a channel whose tracks are assigned."""
    shapes, spans = channel.plan()
    for layer_name, box, _ in shapes:
        draw(cell, layer_name, box)
    return spans


def riser(cell, x, bottom, top):
    """A Metal4 riser joining two tracks at one column."""
    via(cell, "Via3", x, bottom)
    via(cell, "Via3", x, top)
    draw(cell, "Metal4", db.Box(x - WIRE // 2, bottom - WIRE // 2 - 50, x + WIRE // 2, top + WIRE // 2 + 50))


def drop(cell, x, track):
    """Vias from a track down to Metal1 below it."""
    via(cell, "Via2", x, track)
    draw(cell, "Metal2", box_around(x, track, WIRE, PAD_LENGTH))
    via(cell, "Via1", x, track)


def label(cell, net, x, track):
    """A Metal3 pin and text for a port on its track."""
    pin_label(cell, "Metal3", net, box_around(x, track, WIRE, WIRE))
