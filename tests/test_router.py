"""Tests of the channel router."""

import klayout.db as db
import pytest

from dasher_quartz import kit
from dasher_quartz.checks.centroid import trace_stack
from dasher_quartz.primitives.channel import (MARGIN, OVERHANG, PITCH, SPACE, WIRE, Channel, riser,
                                             track_ends, wire)

STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")
ROUTED = ("Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")

# Metal1 pin side in dbu, as the parts draw it
PIN = 300


def channel_of(below=(), above=(), extra=None):
    """A channel from pin x-centres and nets, the pins below hanging from y = 0 and those above standing on its top.

    A third number in a pin entry moves that pin away from the channel by that many dbu.
    """
    channel = Channel("test", bottom=0, extra=dict(extra or {}))
    channel.below = [(pin_box(x, -offset - PIN), net) for x, net, offset in entries(below)]
    channel.above = [(pin_box(x, 0), net) for x, net, _ in entries(above)]
    top = channel.top()
    channel.above = [(pin_box(x, top + offset), net) for x, net, offset in entries(above)]
    return channel


def entries(pins):
    return [(pin[0], pin[1], pin[2] if len(pin) > 2 else 0) for pin in pins]


def pin_box(x, bottom):
    return db.Box(x - PIN // 2, bottom, x + PIN // 2, bottom + PIN)


def new_cell():
    layout = db.Layout()
    layout.dbu = kit.DBU
    return layout, layout.create_cell("channel")


def route(channel):
    """Draw the pins on Metal1, assign the tracks and wire the channel into a flat cell."""
    layout, cell = new_cell()
    for box, _ in channel.below + channel.above:
        cell.shapes(kit.layer(layout, "Metal1")).insert(box)
    channel.assign()
    wire(cell, channel)
    return layout, cell


def pin_probes(channel):
    """Names and Metal1 centres of every pin, such as 'below a 1000'."""
    probes = {}
    for side in ("below", "above"):
        for box, net in getattr(channel, side):
            probes[f"{side} {net} {box.center().x}"] = ("Metal1", box.center())
    return probes


def trace(layout, cell, probes):
    """Group the probe points by the nets that an extraction of the drawn shapes finds.

    Returns the groups of probe names and the number of nets in the cell,
    counting every island of metal, so an open stub shows up as an extra net.
    """
    assert cell.child_instances() == 0, "trace a flat cell"
    extractor, layers = trace_stack(layout, cell, STACK)

    # Find the net under each probe
    groups = {}
    for name, (layer_name, point) in probes.items():
        net = extractor.probe_net(layers[layer_name], point)
        assert net is not None, f"no {layer_name} at {name}"
        groups.setdefault(net.cluster_id, set()).add(name)

    circuit = extractor.netlist().circuit_by_name(cell.name)
    count = 0 if circuit is None else sum(1 for _ in circuit.each_net())
    return sorted(sorted(group) for group in groups.values()), count


def metal_at(layout, cell, layer_name, x):
    """The centre of the one shape on a layer that crosses the vertical line at x."""
    column = db.Region(db.Box(x - 1, -10**7, x + 1, 10**7))
    found = db.Region(cell.shapes(kit.layer(layout, layer_name))).merged().interacting(column)
    assert found.count() == 1, f"{found.count()} {layer_name} shapes cross x = {x}"
    return found.bbox().center()


def routed_shapes(layout, cell):
    return sum(cell.shapes(kit.layer(layout, name)).size() for name in ROUTED)


# Three nets with stubs on both sides, one below and one above at the same x
BELOW = [(1000, "ina"), (2000, "inb"), (3000, "ina"), (4000, "inc")]
ABOVE = [(1000, "inb"), (2500, "inc"), (3000, "ina"), (5000, "inb")]
EXTRA = {"inc": [6000]}


def expected_groups(channel):
    groups = {}
    for name in pin_probes(channel):
        groups.setdefault(name.split()[1], []).append(name)
    return sorted(sorted(group) for group in groups.values())


def test_routed_nets_join_their_pins():
    channel = channel_of(BELOW, ABOVE, EXTRA)
    layout, cell = route(channel)
    probes = pin_probes(channel)

    # Probe the end of the inc track that no pin reaches
    probes["extra inc 6000"] = ("Metal3", metal_at(layout, cell, "Metal3", 6000))
    groups, count = trace(layout, cell, probes)
    for group in groups:
        print("connected:", ", ".join(group))
    print(f"{count} nets extracted from the drawn shapes")

    wanted = expected_groups(channel)
    wanted[[group[0].split()[1] for group in wanted].index("inc")].append("extra inc 6000")
    assert groups == sorted(sorted(group) for group in wanted)
    assert count == 3


def test_trace_sees_a_short():
    channel = channel_of(BELOW, ABOVE, EXTRA)
    layout, cell = route(channel)
    before, _ = trace(layout, cell, pin_probes(channel))

    # Bridge every track that passes x = 1500
    cell.shapes(kit.layer(layout, "Metal3")).insert(db.Box(1400, 0, 1600, channel.top()))
    after, count = trace(layout, cell, pin_probes(channel))
    print(f"{len(before)} groups before the bridge, {len(after)} after, {count} nets")
    assert len(before) == 3
    assert len(after) == 2


def test_stubs_of_two_nets_at_one_x_on_opposite_sides_stay_apart():
    channel = channel_of([(1000, "ina")], [(1000, "inb")])
    layout, cell = route(channel)
    groups, count = trace(layout, cell, pin_probes(channel))
    print("groups:", groups)
    assert groups == [["above inb 1000"], ["below ina 1000"]]
    assert count == 2


def test_stubs_one_pitch_apart_route():
    channel = channel_of([(1000, "ina"), (1000 + PITCH, "inb")], [(1000, "inb"), (1000 + PITCH, "ina")])
    layout, cell = route(channel)
    groups, count = trace(layout, cell, pin_probes(channel))
    print("groups:", groups)
    assert groups == expected_groups(channel)
    assert count == 2


@pytest.mark.parametrize("below, above, words", [
    ([(1000, "ina"), (1000, "inb", 1000)], [], "cross on Metal2"),
    ([], [(1000, "ina"), (1000, "inb", 1000)], "cross on Metal4"),
    ([(1000, "ina"), (1400, "inb")], [], "closer than"),
    ([], [(1000, "ina"), (1400, "inb")], "closer than"),
    ([(1000, "ina"), (1000, "inb")], [], "touch"),
    ([(1000, "ina"), (1200, "inb")], [], "touch"),
], ids=["stubs below at one x", "stubs above at one x", "stubs below too close",
        "stubs above too close", "one pin for two nets", "overlapping pins"])
def test_crossing_nets_are_refused(below, above, words):
    channel = channel_of(below, above)
    layout, cell = new_cell()
    channel.assign()
    with pytest.raises(ValueError) as refused:
        wire(cell, channel)
    message = str(refused.value)
    print("refused:", message)
    assert "ina" in message and "inb" in message
    assert words in message
    assert routed_shapes(layout, cell) == 0


def test_tracks_given_one_y_are_refused():
    channel = channel_of([(1000, "ina"), (2000, "inb"), (3000, "ina"), (4000, "inb")])
    layout, cell = new_cell()
    channel.assign()
    channel.tracks["inb"] = channel.tracks["ina"]
    with pytest.raises(ValueError) as refused:
        wire(cell, channel)
    print("refused:", refused.value)
    assert "ina" in str(refused.value) and "inb" in str(refused.value)
    assert "Metal3" in str(refused.value)
    assert routed_shapes(layout, cell) == 0


def test_tracks_closer_than_the_space_are_refused():
    channel = channel_of([(1000, "ina"), (2000, "inb"), (3000, "ina"), (4000, "inb")])
    layout, cell = new_cell()
    channel.assign()
    channel.tracks["inb"] = channel.tracks["ina"] + WIRE + 100
    with pytest.raises(ValueError, match="closer than") as refused:
        wire(cell, channel)
    print("refused:", refused.value)


@pytest.mark.parametrize("side", ["below", "above"])
def test_pin_inside_the_channel_is_refused(side):
    channel = channel_of([(1000, "ina")], [(3000, "inb")])
    channel.assign()
    box, net = getattr(channel, side)[0]
    shift = MARGIN if side == "below" else -MARGIN
    getattr(channel, side)[0] = (box.moved(0, shift), net)
    layout, cell = new_cell()
    with pytest.raises(ValueError, match=net) as refused:
        wire(cell, channel)
    print("refused:", refused.value)
    assert routed_shapes(layout, cell) == 0


def test_wire_needs_a_track_for_every_net():
    channel = channel_of([(1000, "ina")])
    channel.assign()
    channel.below.append((pin_box(3000, -PIN), "inb"))
    layout, cell = new_cell()
    with pytest.raises(ValueError, match="inb") as refused:
        wire(cell, channel)
    print("refused:", refused.value)
    assert routed_shapes(layout, cell) == 0


def test_empty_channel_draws_nothing():
    channel = Channel("empty")
    tracks = channel.assign()
    layout, cell = new_cell()
    spans = wire(cell, channel)
    groups, count = trace(layout, cell, {})
    print(f"height {channel.height()} dbu, tracks {tracks}, spans {spans}, {count} nets")
    assert tracks == {} and spans == {}
    assert channel.height() == 2 * MARGIN + WIRE
    assert cell.bbox().empty()
    assert count == 0


GOOD_BOX = db.Box(850, -300, 1150, 0)


@pytest.mark.parametrize("change", [
    lambda channel: channel.below.append(((850, -300, 1150, 0), "ina")),
    lambda channel: channel.below.append((db.DBox(0.85, -0.3, 1.15, 0), "ina")),
    lambda channel: channel.below.append((db.Box(), "ina")),
    lambda channel: channel.below.append((GOOD_BOX, 7)),
    lambda channel: channel.below.append((GOOD_BOX, None)),
    lambda channel: channel.above.append((GOOD_BOX, "")),
    lambda channel: channel.below.append((GOOD_BOX,)),
    lambda channel: channel.below.append(GOOD_BOX),
    lambda channel: channel.extra.update({"ina": [1000.5]}),
    lambda channel: channel.extra.update({"ina": 1000}),
    lambda channel: channel.extra.update({3: [1000]}),
    lambda channel: setattr(channel, "bottom", 0.5),
], ids=["box as tuple", "box in um", "empty box", "net as number", "net as None", "empty net",
        "entry without net", "entry without pair", "point as float", "points not a list",
        "net key as number", "bottom as float"])
def test_garbled_input_is_refused(change):
    channel = channel_of([(3000, "inb")])
    change(channel)
    with pytest.raises(ValueError) as refused:
        channel.assign()
    print("refused:", refused.value)

    # Refuse the same channel at wire time, with tracks given by hand
    channel.tracks = {"inb": MARGIN}
    layout, cell = new_cell()
    with pytest.raises(ValueError):
        wire(cell, channel)
    assert routed_shapes(layout, cell) == 0


def test_net_order_gives_the_same_connectivity():
    forward = channel_of(BELOW, ABOVE, EXTRA)
    backward = channel_of(BELOW[::-1], ABOVE[::-1], dict(reversed(list(EXTRA.items()))))
    forward_layout, forward_cell = route(forward)
    backward_layout, backward_cell = route(backward)
    forward_groups, forward_count = trace(forward_layout, forward_cell, pin_probes(forward))
    backward_groups, backward_count = trace(backward_layout, backward_cell, pin_probes(backward))
    print("forward:", forward_groups)
    print("backward:", backward_groups)
    assert forward_groups == backward_groups == expected_groups(forward)
    assert forward_count == backward_count == 3

    # Compare the drawn shapes layer by layer
    for name in STACK:
        first = db.Region(forward_cell.shapes(kit.layer(forward_layout, name)))
        second = db.Region(backward_cell.shapes(kit.layer(backward_layout, name)))
        difference = first ^ second
        print(f"{name}: {first.count()} and {second.count()} shapes, {difference.count()} differ")
        assert difference.is_empty()


def track_count(channel):
    return len(set(channel.tracks.values()))


def metal3_gap(layout, cell, channel, first_x, second_x):
    """The space between the Metal3 tracks that cross two x, or None when they lie on different y."""
    tracks = db.Region(cell.shapes(kit.layer(layout, "Metal3"))).merged()
    low, high = channel.bottom + MARGIN, channel.top() - MARGIN
    first = tracks.interacting(db.Region(db.Box(first_x - 1, low, first_x + 1, high))).bbox()
    second = tracks.interacting(db.Region(db.Box(second_x - 1, low, second_x + 1, high))).bbox()
    if first.center().y != second.center().y:
        return None
    return second.left - first.right


def neighbours(gap, order="forward"):
    """A channel with ina below at 1000 and 2000 and inb above, placed so their tracks would leave gap dbu.

    The order "reversed" lists the pins right to left, and "renamed" swaps the two net names.
    Returns the channel and the x of inb's first stub.
    """
    start = track_ends([1000, 2000])[1] + gap + WIRE // 2 + OVERHANG
    below = [(1000, "ina"), (2000, "ina")]
    above = [(start, "inb"), (start + 1000, "inb")]
    if order == "reversed":
        return channel_of(below[::-1], above[::-1]), start
    if order == "renamed":
        swap = {"ina": "inb", "inb": "ina"}
        return channel_of([(x, swap[net]) for x, net in below], [(x, swap[net]) for x, net in above]), start
    return channel_of(below, above), start


def test_nets_with_disjoint_spans_share_one_track():
    channel = channel_of([(1000, "ina"), (2000, "ina"), (7000, "inc")], [(4000, "inb"), (5000, "inb")])
    layout, cell = route(channel)
    groups, count = trace(layout, cell, pin_probes(channel))
    print("tracks:", channel.tracks, "height", channel.height(), "dbu")
    print("groups:", groups)
    assert track_count(channel) == 1
    assert channel.height() == 2 * MARGIN + WIRE
    assert groups == expected_groups(channel)
    assert count == 3


@pytest.mark.parametrize("order", ["forward", "reversed", "renamed"])
@pytest.mark.parametrize("gap, shared", [
    (-1, False), (0, False), (1, False), (SPACE["Metal3"] - 1, False),
    (SPACE["Metal3"], True), (SPACE["Metal3"] + 1, True),
], ids=["overlap by one dbu", "touching", "one dbu apart", "one dbu under the space",
        "at the space", "one dbu over the space"])
def test_nets_share_a_track_only_at_the_metal3_space(gap, shared, order):
    channel, start = neighbours(gap, order)
    layout, cell = route(channel)
    groups, count = trace(layout, cell, pin_probes(channel))
    drawn_gap = metal3_gap(layout, cell, channel, 2000, start)
    print(f"gap {gap} dbu, {order}: {track_count(channel)} tracks, drawn gap {drawn_gap}, groups {groups}")
    assert track_count(channel) == (1 if shared else 2)
    assert groups == expected_groups(channel)
    assert count == 2
    if shared:
        assert drawn_gap == gap
        return
    assert drawn_gap is None

    # Put both nets on one track by hand, which the Metal3 check refuses
    forced, _ = neighbours(gap, order)
    forced.assign()
    forced.tracks["inb"] = forced.tracks["ina"]
    layout, cell = new_cell()
    with pytest.raises(ValueError, match="Metal3") as refused:
        wire(cell, forced)
    print("refused on one track:", refused.value)
    assert routed_shapes(layout, cell) == 0


def test_a_riser_column_keeps_its_net_on_the_track_up_to_the_column():
    column = 8000
    channel = channel_of([(1000, "ina"), (2000, "ina")], [(4000, "inb"), (5000, "inb"), (9000, "inc")],
                         {"ina": [column]})
    layout, cell = route(channel)
    riser(cell, column, channel.tracks["ina"], channel.top() + 2000)
    probes = pin_probes(channel)
    probes["riser ina"] = ("Metal4", db.Point(column, channel.top() + 2000))
    probes["column ina"] = ("Metal3", metal_at(layout, cell, "Metal3", column))
    groups, count = trace(layout, cell, probes)
    print("tracks:", channel.tracks)
    print("groups:", groups)

    # Keep inb off the track that runs to the column, while inc beyond it may share
    assert channel.tracks["inb"] != channel.tracks["ina"]
    assert channel.tracks["inc"] == channel.tracks["ina"]
    assert track_count(channel) == 2
    assert sorted(groups) == sorted([["above inb 4000", "above inb 5000"], ["above inc 9000"],
                                     ["below ina 1000", "below ina 2000", "column ina", "riser ina"]])
    assert count == 3


def densest(channel):
    """The most tracks that any x needs, each span widened on the right by the Metal3 space."""
    spans = [track_ends(points) for points in channel.points().values()]
    return max(sum(1 for left, right in spans if left <= x < right + SPACE["Metal3"]) for x, _ in spans)


def test_channel_height_follows_the_densest_column():
    below = [(1000, "ina"), (9000, "ina"), (2000, "inb"), (3000, "inb"), (6000, "inc"), (8000, "inc"),
             (12000, "ind"), (13000, "ind")]
    above = [(2500, "ine"), (4000, "ine"), (4500, "inf"), (7000, "inf"), (10000, "ing"), (14000, "ing"),
             (11000, "inh")]
    channel = channel_of(below, above)
    layout, cell = route(channel)
    groups, count = trace(layout, cell, pin_probes(channel))
    print(f"{len(channel.nets())} nets on {track_count(channel)} tracks, densest column {densest(channel)}")
    assert track_count(channel) == densest(channel) == 3
    assert channel.height() == 2 * MARGIN + 2 * PITCH + WIRE
    assert groups == expected_groups(channel)
    assert count == 8


def test_track_outside_the_channel_is_refused():
    channel = channel_of([(1000, "ina"), (4000, "inb")])
    channel.assign()
    channel.tracks["inb"] = channel.tracks["ina"] + PITCH
    layout, cell = new_cell()
    with pytest.raises(ValueError, match="outside") as refused:
        wire(cell, channel)
    print("refused:", refused.value)
    assert routed_shapes(layout, cell) == 0
