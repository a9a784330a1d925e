"""Channel wiring between rows of parts."""

from dataclasses import dataclass, field

import klayout.db as db

from .. import kit

# Wire sizes in dbu
WIRE = 260
VIA = 190
PITCH = 500
PAD_LENGTH = 600
MARGIN = 800


@dataclass
class Channel:
    """A horizontal channel of Metal3 tracks, one a net.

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
        return sorted({net for _, net in self.below + self.above} | set(self.extra))

    def height(self):
        """Channel height for its tracks and both margins."""
        return 2 * MARGIN + max(len(self.nets()) - 1, 0) * PITCH + WIRE

    def top(self):
        return self.bottom + self.height()

    def assign(self):
        """Give each net a track, ordered by the leftmost point it must reach."""
        reach = {}
        for box, net in self.below + self.above:
            reach.setdefault(net, []).append(box.center().x)
        for net, points in self.extra.items():
            reach.setdefault(net, []).extend(points)
        order = sorted(reach, key=lambda net: (min(reach[net]), net))
        self.tracks = {net: self.bottom + MARGIN + WIRE // 2 + index * PITCH
                       for index, net in enumerate(order)}
        return self.tracks


def box_around(x, y, width, height):
    return db.Box(x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def draw(cell, layer_name, box):
    cell.shapes(kit.layer(cell.layout(), layer_name)).insert(box)


def via(cell, layer_name, x, y):
    draw(cell, layer_name, box_around(x, y, VIA, VIA))


def wire(cell, channel):
    """Draw the stubs, vias and tracks of a channel whose tracks are assigned."""
    spans = {net: [] for net in channel.tracks}

    # Draw Metal2 stubs up from the rows below
    for box, net in channel.below:
        x, y = box.center().x, box.center().y
        track = channel.tracks[net]
        via(cell, "Via1", x, y)
        draw(cell, "Metal2", db.Box(x - WIRE // 2, y - PAD_LENGTH // 2, x + WIRE // 2, track + WIRE // 2 + 50))
        via(cell, "Via2", x, track)
        spans[net].append(x)

    # Draw via stacks and Metal4 stubs down from the rows above
    for box, net in channel.above:
        x, y = box.center().x, box.center().y
        track = channel.tracks[net]
        via(cell, "Via1", x, y)
        draw(cell, "Metal2", box_around(x, y, WIRE, PAD_LENGTH))
        via(cell, "Via2", x, y)
        draw(cell, "Metal3", box_around(x, y, WIRE, PAD_LENGTH))
        via(cell, "Via3", x, y)
        draw(cell, "Metal4", db.Box(x - WIRE // 2, track - WIRE // 2 - 50, x + WIRE // 2, y + PAD_LENGTH // 2))
        via(cell, "Via3", x, track)
        spans[net].append(x)

    # Draw each track from its leftmost to its rightmost point
    for net, points in channel.extra.items():
        spans[net].extend(points)
    for net, points in spans.items():
        y = channel.tracks[net]
        left, right = min(points), max(points)

        # Stretch a one-stub track to the minimum Metal3 area
        if right - left < PAD_LENGTH:
            left, right = left - PAD_LENGTH // 2, right + PAD_LENGTH // 2
        draw(cell, "Metal3", db.Box(left - WIRE // 2 - 100, y - WIRE // 2, right + WIRE // 2 + 100, y + WIRE // 2))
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
    draw(cell, "Metal3.pin", box_around(x, track, WIRE, WIRE))
    text = db.Text(net, db.Trans(x, track))
    cell.shapes(kit.layer(cell.layout(), "Metal3.text")).insert(text)
