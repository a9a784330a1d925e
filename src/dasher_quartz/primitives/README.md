# Layout primitives

## Design

Each primitive draws one part into a layout that you made with `kit.new_layout()` and returns a `Part`. The part's `cell` holds the kit PCell instances and the shapes drawn around them. Its `pins` map each terminal name to a list of Metal1 boxes in dbu, in the part cell's coordinates. Its `info` records the sizes and layout facts that the part was drawn from.

The transistors, resistors and rings draw on Metal1 and below. They add no Metal2, no vias, no text and no pin labels of their own. The capacitor array and the shielded route are the exceptions, with wiring of their own up to TopMetal1 and Metal5. The kit PCells inside them still carry their own marker text and Metal1 pin shapes.

Every pin box follows the same rules, so you can route each one with a Metal2 stub that goes straight up to a Metal3 track.

| Rule | Value |
| --- | --- |
| Layer | Metal1 |
| Top edge | the top edge of the part's bounding box, with nothing of the part above it |
| Size | at least 0.30 um by 0.30 um, which holds a 0.19 um Via1 with its enclosure |
| Spacing | x-centres of any two pin boxes of a part at least 0.50 um apart |

The transistor parts, the serpentine and the capacitor array put the bottom-left corner of their bounding box at (0, 0). The rings are drawn in your coordinates, so you place a ring cell at the origin of the cell that holds what it encloses.

## Transistors

`mos(layout, kind, w, l, name=None)` draws one single-finger `nmos` or `pmos` PCell. A GatPoly neck runs up from the gate to a contact pad, and the source and drain strips run up beside it. The pins are `s`, `g` and `d`, from left to right.

| Argument | Range |
| --- | --- |
| `kind` | `nmos` or `pmos` |
| `w` | 0.15 um to 10 um on the 5 nm grid |
| `l` | 0.5 um to 30 um on the 5 nm grid |

When the gate is shorter than 0.62 um, the source and drain pins move outwards beyond their strips so that the three pins stay 0.50 um apart. A pmos keeps its PCell NWell, stretched up to the pin row as one rectangle.

`mirror(layout, kind, w, l, units, dummies=1, centre=None, name=None)` draws a row of equal `mos` units. You give `units` as a dict of one lowercase letter per device and its unit count, such as `{"a": 1, "b": 8}`. The order comes from `interleave(units, centre)`, which mirrors half of each device's units about the row centre and puts the odd units in the middle. It gives `DbbbbabbbbD` for `{"a": 1, "b": 8}` and `DabbaD` for `{"a": 2, "b": 2}`. When several devices have an odd count, only one of them can sit on the centre. Name it as `centre`, and it takes the middle place while the other odd units flank it. If that leaves the middle block even, a dummy closes it, so `{"a": 1, "b": 8, "c": 1}` with centre `a` gives `DbbbbcaDbbbbD`. The centre device must have an odd count. `pair(layout, kind, w, l, fingers=2, dummies=1, name=None)` draws devices `a` and `b` with `fingers` units each in ABBA blocks, so `fingers` must be even.

| Pin | Boxes |
| --- | --- |
| `a.s`, `a.g`, `a.d` | one per unit of device `a`, left to right |
| `b.s`, `b.g`, `b.d` | one per unit of device `b`, and so on for each device |
| `dummy` | every terminal of every dummy, for you to tie to the rail |

A row's `info` holds `order` (for example `DabbaD`), `units` as a list of device letter and unit Activ box from left to right, and `pitch` in dbu. The unit pitch is 1.50 um for gates up to 0.61 um long. Above that it is the gate length plus 0.89 um, or plus 0.95 um when `w` is below 0.3 um. A pmos row gets one NWell and one pSD rectangle across all units. You can also draw any order with `row(layout, kind, w, l, order)`, where `D` stands for a dummy.

## Serpentine resistors

`serpentine(layout, kind, squares, w=0.5, segment=40.0, name=None)` draws `rppd` as straight PCell segments without bends. The segments stand side by side at a pitch of `w` plus 0.18 um (Gat.b). Metal1 straps join the heads alternately at the bottom and the top. The segment count is always even, so both free heads are at the top, and they give the pins `a` (leftmost) and `b` (rightmost).

All segments have the same length, at most `segment`, on the 5 nm grid. The drawn squares match the request within 0.5 %. `info` holds `squares`, `segments`, `segment` (the body length in um) and `pitch` in dbu.

| Argument | Range |
| --- | --- |
| `kind` | `rppd`, the only resistor that xo32k uses |
| `squares` | enough for two segments of the PCell's shortest body, up to 2000 segments |
| `w` | 0.5 um to 10 um |
| `segment` | 1 um to 100 um |

At `w` = 0.5 um the serpentines take the areas below, counted from the bounding box at 260 ohm per square.

| Kind | Segment | Area per MOhm |
| --- | --- | --- |
| rppd | 20 um | 1390 um² |
| rppd | 40 um | 1350 um² |
| rppd | 80 um | 1330 um² |

## Guard rings

`ring_sub(layout, inner, name=None)` draws a closed P+ tie ring with pSD, a row of contacts and Metal1, to tie to VSS. `ring_nwell(layout, inner, name=None)` draws an NWell over `inner` and a closed N+ tie ring inside its edge, to tie to VDD. It draws no nBuLay. You pass `inner` as the bounding box of what the ring encloses, as a `db.Box` in dbu.

| Ring | Tie Activ from `inner` | Outer edge beyond the tie Activ | Pins |
| --- | --- | --- | --- |
| `ring_sub` | 0.34 um (pSD.b, which also covers EXT.c, plus pSD.c1) | 0.03 um of pSD (pSD.c1) | `vss` |
| `ring_nwell` | 0.22 um (M1.e, above Act.b) | 0.24 um of NWell (NW.e) | `vdd` |

The tie Activ is 0.30 um wide. The Metal1 covers it and reaches the outer edge, so the cell's top edge is Metal1. Each ring has two pin boxes, at the top-left and top-right corners, outside the x-range of `inner`. Outside the ring you keep N+ Activ 0.31 um (NW.d) and substrate ties 0.24 um (NW.f) away from the NWell of `ring_nwell`. You can nest a `ring_nwell` in a `ring_sub` by passing the NWell ring's bounding box as `inner`.

A ring ties only what lies within 20 um of it (LU.a and LU.b). For an `inner` wider than about 40 um, add more ties inside.

## Channel router

A `Channel` is a horizontal band of Metal3 tracks between two rows of parts. Nets whose spans stay apart share a track, so the channel grows with its densest column rather than with its net count. Each pin of the row below reaches its track with a Metal2 stub that goes straight up. Each pin of the row above gets a via stack up to Metal3 on the pin and a Metal4 stub that goes straight down to its track. The two sets of stubs are on different metals, so they never meet, whatever the order of the tracks. Because every part keeps its pins on its top edge, you place the row below as it is and flip the row above so that its pins face down.

You route a channel in three steps. Make a `Channel` with its pins, call `assign()` to give each net a track, and call `wire(cell, channel)` to draw the stubs, vias and tracks into a cell. After `assign()`, `top()` gives the upper edge of the channel, where the pins of the row above must start.

| Field | Meaning |
| --- | --- |
| `name` | the channel's name, used in error messages |
| `bottom` | the lower edge in dbu, at or above the top of every pin below |
| `below` | the pins of the row below, a list of pairs of a Metal1 `db.Box` in dbu and a net name |
| `above` | the pins of the row above in the same form, each at or above `top()` |
| `extra` | a dict from net name to a list of x in dbu that the net's track must also reach |
| `tracks` | a dict from net name to the y of its track in dbu, filled by `assign()` |

The channel is 1.86 um high for one track and 0.50 um higher for each further track. An empty channel keeps the 1.86 um, and `wire()` draws nothing for it. Use `extra` for a net that leaves the channel where no pin is, such as a column where a riser joins a second channel. The point belongs to the net's span, so no other net shares the track up to the column.

| Size | Value |
| --- | --- |
| `WIRE`, the width of stubs and tracks | 0.26 um |
| `VIA`, the side of every via | 0.19 um |
| `PITCH`, the track pitch | 0.50 um |
| `MARGIN`, from the channel edge to the outer track | 0.80 um |
| `PAD_LENGTH`, the Metal2 and Metal3 pads on a pin and the shortest track | 0.60 um |
| `OVERHANG`, the track beyond the centre of its end stubs, past half a `WIRE` | 0.10 um |

Three helpers draw the wiring that joins channels to each other and to the outside.

| Helper | Draws |
| --- | --- |
| `riser(cell, x, bottom, top)` | a Metal4 column at `x` from the track at `bottom` to the track at `top`, with a Via3 on each |
| `drop(cell, x, track)` | a Via2, a Metal2 pad and a Via1 from a track down to Metal1 |
| `label(cell, net, x, track)` | a Metal3 pin box and text for a port on its track |

The sizes and the helpers live in `dasher_quartz.primitives.channel`, and `Channel`, `wire`, `riser`, `drop` and `label` are also exported from `dasher_quartz.primitives`. If you want the shapes without drawing them, `channel.plan()` returns each one as a layer name, a box and a net, with the x points of each track.

### Track sharing

A net's span runs from its leftmost to its rightmost point, counting its stubs and its `extra` points, plus 0.23 um of track beyond each end (half a `WIRE` and a 0.10 um overhang). A span shorter than `PAD_LENGTH` grows to it about its middle. `assign()` takes the nets in the order of their left ends and puts each one on the lowest track whose last span ends at least 0.21 um (M3.b) before it begins. This left-edge assignment needs as many tracks as the densest column, which is the fewest possible.

| Gap between two spans on one track | Result |
| --- | --- |
| 0.21 um or more | the nets share the track |
| under 0.21 um, touching or overlapping | the second net takes another track |

The tracks depend only on the x of the pins and points, never on their y. You can therefore assign a channel while the row above still stands anywhere, read `top()`, and then move that row onto it, as long as its x stays the same. The order in which you list the pins doesn't change the result, because ties between equal spans go by net name.

Metal3 that you draw yourself beyond a track's ends is not part of its span, so another net may share the track right up to it. Add the far x of such metal to `extra`, or keep it outside every other net's span.

### Refused channels

`assign()` raises `ValueError` for input it can't read, and `wire()` raises it for every situation in the table below. `wire()` checks everything before it draws, so a refused channel leaves the cell untouched. Each message names the channel and the nets involved.

| Situation | Why it is refused |
| --- | --- |
| a pin box that is not a non-empty `db.Box`, a net name that is not a non-empty string, or an `extra` point or track that is not an integer | the router can't read it |
| a net without a track, or a track for a net that no pin or point needs | `assign()` was not called after the pins changed |
| a track outside the band between the two margins | tracks given by hand that the channel's height doesn't hold |
| pins of two nets that touch | the pins are already shorted on Metal1 |
| a pin below that reaches above `bottom`, or a pin above that reaches below `top()` | a stub would run the wrong way or a pad would land on a track |
| shapes of two nets that meet on Metal2, Metal3 or Metal4 | the nets would cross, for example two stubs on one side at the same x, or two tracks given one y by hand where their spans overlap |
| shapes of two nets closer than 0.21 um on one of those metals | the space rule (M2.b, M3.b, and the same value on Metal4) would fail |

On one side, keep the x-centres of pins of different nets at least 0.50 um apart, as every part does. A stub below and a stub above may share an x, since they are on different metals. The check covers only what `wire()` draws, so keep the shapes of `riser`, `drop` and `label` clear of other nets yourself.

## Capacitor arrays

`cap_array(layout, groups, side, order, dummy="vss", name=None)` draws a common-centroid array of square `cmim` PCell units with a ring of dummy units around it, and wires every plate. Unlike the other parts, it draws its own wiring up to TopMetal1 and returns pins on Metal3, Metal4 or Metal5, so you place it and label its pins without routing it.

| Argument | Meaning |
| --- | --- |
| `groups` | a dict from a lowercase letter to a `CapGroup(name, top, bottom, units)`, which names the capacitor, the nets of its top and bottom plates and its unit count |
| `side` | the MIM side of one unit, 6 um to 70 um on the 5 nm grid |
| `order` | the rows of letters, top row first, such as `["abcd", "dcba"]`, with an even number of rows of one length |
| `dummy` | the net of the dummy ring, which is also the net of the shield tracks |

`unit_side(capacitance)` gives the side of a unit for a capacitance in farad, from the kit's 1.5 fF/um² and 0.04 fF/um of edge, on a 10 nm step. `unit_capacitance(side)` gives the capacitance back. A 0.25 pF unit is 12.86 um wide.

### Plates and channels

The top plate is the TopMetal1 of the PCell above the MIM, and the bottom plate is its Metal5. Each live unit takes its top plate out through a TopMetal1 strap and a TopVia1 onto a Metal5 landing, and its bottom plate through a Metal5 stub. A Metal5 stub and a Via4 then reach a Metal4 track in the channel beside the row. Counted from the bottom, even rows take their top plates up and their bottom plates down, and odd rows the other way round. So every channel holds either top-plate tracks or bottom-plate tracks, never both, and the strap of a unit never crosses a track of its own bottom net.

| Layer | Use |
| --- | --- |
| TopMetal1 | top plates and the straps out of them, 1.64 um wide |
| Metal5 | bottom plates, stubs, TopVia1 landings and the bridges between dummies |
| Metal4 | tracks and shields, 0.30 um wide on a 0.60 um pitch |
| Metal3 | straps that join a net's tracks in several channels, in the side margins |

Every net lies between two shield tracks on the dummy net, so no track of one group runs beside a track of another. Every track runs across the whole cell, so all nets have the same track length. Within a channel the nets are sorted by name, so in the two outer channels each bottom net lies far from one row and near the other. For an order that is its own image under a half turn, such as `["abcd", "dcba"]`, every group then has the same wiring length, and `info["wiring"]` gives that length in um for each net.

### Dummy ring

The dummies have the size of a live unit and stand at the same pitch, so every live unit has a unit of the same size on each side. Each dummy ties its top plate to its own bottom plate through a TopMetal1 strap and a TopVia1 on its outer side. Metal5 bridges join neighbouring dummies, and the shield tracks reach the bridges of both dummy columns through Via4.

### Pins and info

| Pin | Layer | Where |
| --- | --- | --- |
| a net in one channel | Metal4 | the left end of its track |
| a net in several channels | Metal3 | its strap in a side margin |
| the dummy net | Metal5 | the top-left corner of the top-left dummy |

`info` holds `order`, `groups`, `side` in um, `unit_capacitance` in farad, `units` as a list of the letter (None for a dummy) and MIM box of every unit, `pitch` in x, `channels` with the nets of each channel from the bottom up, `tracks` and `shields` with their y, `wiring`, `pin_layers` and `size` in dbu.

A group keeps its name and nets, so the same top net may not serve two groups, and the dummy net may not be a plate net. You get a `ValueError` for letters that are not single lowercase ones, unit counts that disagree with the order, an odd row count, rows of different lengths, and a side off its range or off the 5 nm grid.

## Shielded routes

`shielded_route(layout, points, width=0.3, space=1.0, shield_width=0.3, cover=0.5, sides=("left", "right"), net="signal", shield="vss", tie_pitch=10.0, name=None)` draws a Metal3 signal along a Manhattan path with a grounded Metal1 plane below it and a grounded Metal5 plane above it over its whole length. Metal3 side shields run beside the signal at `space`, and via stacks tie them to both planes. You give the path's corners in um in your own coordinates, and the part keeps them, so you place its cell at the origin of the cell that holds the route.

| Argument | Meaning |
| --- | --- |
| `points` | the corners of the path in um, at least two, each segment horizontal or vertical |
| `width` | the signal width in um |
| `space` | the space from the signal to each side shield in um, at least what the wide-metal rules ask beside the wider of the signal and the shield |
| `shield_width` | the width of each side shield in um |
| `cover` | how far the planes reach beyond the outer edge of the side shields and beyond each end of the signal, in um |
| `sides` | the sides, left and right of the first segment, that get a side shield |
| `net`, `shield` | the names of the signal net and of the shield net, which the part records |
| `tie_pitch` | the largest distance between two tie stacks along a side, in um |

A side without a shield keeps only the Metal3 pads of its tie stacks, so name both sides wherever the route runs beside another net. Each tie stack is a Via1, a Metal2 pad, a Via2, the Metal3 shield or pad, a Via3, a Metal4 pad and a Via4 on one point, with the pads 0.3 um by 0.5 um. The stacks keep 1 um clear of each end of the route and stay off the corners.

At each end the signal drops through a Via2 onto a Metal2 stub that runs out beyond the planes by 1 um, so the whole Metal3 of the signal stays covered from below and above and the signal leaves the route between the planes.

| Pin | Layer | Where |
| --- | --- | --- |
| `start` | Metal2 | the outer end of the stub at the first point |
| `end` | Metal2 | the outer end of the stub at the last point |
| `shield` | Metal3 | the two tie pads nearest the first point, the left one first |

`info` holds `net`, `shield`, `length` (the centre-line length), `width`, `space`, `shield_width` and `plane_width` in dbu, `sides`, `ties`, `pin_layers` and `capacitance`, the wiring capacitance of the signal to the shield net in fF per um of route.

### Capacitance per um

`line_capacitance(width, spaces, plane_reach)` gives the capacitance of a Metal3 line to the planes and side shields in fF/um, from the drawn width, the space to each side shield (None for a side without one) and how far the planes reach beyond each edge of the line. It adds the plate capacitance to Metal1 and Metal5, the sidewall to each shield, and the part of each edge's fringe that lands on the planes before it reaches a neighbour. It uses the coefficients of the kit's Magic extraction rules, which `kit.METAL3_PLATE`, `kit.METAL3_FRINGE` and `kit.METAL3_SIDEWALL` hold. The fringe share over a distance d is (2 / pi) atan(d / 2 um), with the 2 um fitted to Magic's extraction of a route with its shields 2 um away. The route adds the pads of an unshielded side.

For the default sizes the line gives 0.1293 fF/um. That is the sum of 13.9 aF/um of plate, 78.9 aF/um of sidewall and 36.5 aF/um of fringe. The side shields take most of it, so a route with its shields 2 um away comes down to 0.114 fF/um and one with its shields at 0.24 um goes up to 0.41 fF/um.

## Checks

Every check reads the drawn geometry and raises `ValueError` when it can't run, for example on an empty layer.

| Check | Returns |
| --- | --- |
| `unit_order(part)` | the row order read from the drawn gates, sorted by x, each named by the gate pin above it |
| `centroid_offset(part, first="a", second="b")` | the distance in dbu between the mean gate centres of two devices |
| `count_squares(cell)` | the sum of length over width of every PolyRes body, with the length taken between its two GatPoly heads |
| `ring_gaps(cell, layer_name)` | the stretches of the ring outline missing on a layer, empty for a closed ring |
| `untied_sides(cell)` | the sides of a tie ring without contacts, or with tie Activ reaching more than 6 um beyond them (LU.d, LU.d1) |
| `side_stretches(activ, contacts)` | for each side of a tie ring given as regions, its contacts and the longest stretch of Activ beyond them in dbu, which `untied_sides` and the guard check read |

The rppd PCell draws its body only on PolyRes, with GatPoly in the heads, which is what `count_squares` reads.

## Special cases

You get a `ValueError` for an unknown kind, a size off its range or off the 5 nm grid, an odd `fingers`, device names that are not single lowercase letters, and a cell name that the layout already has. When you give no name, each part takes a free name built from its kind and size.
