"""Wide-metal spacing check."""

import math
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as db

from .. import kit
from . import layout_parser
from .latchup import layer_region, open_layout

# Rules of each metal, by their names in the kit module
LAYER_RULES = (
    ("Metal1", ("M1.e", "M1.f")),
    ("Metal2", ("Mn.e", "Mn.f")),
    ("Metal3", ("Mn.e", "Mn.f")),
    ("Metal4", ("Mn.e", "Mn.f")),
    ("Metal5", ("Mn.e", "Mn.f")),
    ("TopMetal2", ("TM2.bR",)),
)

# Side of the squares that index edges, in dbu
BUCKET = 10000

# Distance in dbu that an opening may move an edge off the 90 degree grid
SLACK = 2

# Violations printed for each rule before the rest are counted
SHOWN = 20


@dataclass(frozen=True)
class Rule:
    """A space that applies beside lines wider than width over a parallel run longer than run, in um."""

    layer: str
    name: str
    space: float
    width: float
    run: float


@dataclass
class WideMetalViolation:
    """A metal edge closer than the rule's space to a wide piece over a run above the rule's run, in um."""

    layer: str
    rule: str
    space: float
    run: float
    box: db.DBox
    x: float
    y: float


@dataclass
class RuleSummary:
    """What one rule saw on one layer, in um.

    Least is the least space beside a wide piece over a run above the rule's run, looking no further than
    twice the rule's space. It is None when nothing lies that close. Notches counts gaps below the space
    between a wide piece and its own polygon, which the rule leaves to the plain space rule.
    """

    layer: str
    rule: str
    space: float
    width: float
    run: float
    polygons: int
    wide: int
    violations: int = 0
    notches: int = 0
    least: float = None
    least_x: float = None
    least_y: float = None


@dataclass
class WideMetalSummary:
    """The rules checked on one cell, and the layers that carry no metal."""

    cell: str
    rules: list = field(default_factory=list)
    empty: list = field(default_factory=list)

    def layers(self):
        return [layer for layer, _ in LAYER_RULES if layer not in self.empty]

    def wide(self):
        return sum(summary.wide for summary in self.rules)


def kit_rules():
    """The rules of every checked layer, read from the kit module."""
    return [Rule(layer, name, kit.rule(name), kit.rule(f"{name}.width"), kit.rule(f"{name}.run"))
            for layer, names in LAYER_RULES for name in names]


def whole_units(value_um, dbu, what):
    """A length in um as a whole number of database units, refusing any remainder."""
    units = value_um / dbu
    count = round(units)
    if count <= 0 or abs(units - count) > 1e-6:
        raise ValueError(f"{what} of {value_um:g} um is not a whole number of {dbu:g} um database units")
    return count


def counted(number, one, many):
    return f"{number} {one if number == 1 else many}"


def um(value):
    """A length in um with three decimals, or four when the fourth is not zero."""
    text = f"{value:.4f}"
    return text[:-1] if text.endswith("0") else text


def edges_of(polygon):
    """Hull and hole edges as integer tuples, each with the polygon's outside on its left."""
    return [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in polygon.each_edge()]


def outside(edge, x, y):
    """Twice the signed area of the edge and the point, positive when the point lies on the edge's outer side."""
    x1, y1, x2, y2 = edge
    return (x2 - x1) * (y - y1) - (y2 - y1) * (x - x1)


def clip(start, end, start_side, end_side):
    """The part of a segment whose side figure is not negative, as two exact points."""
    start = (Fraction(start[0]), Fraction(start[1]))
    end = (Fraction(end[0]), Fraction(end[1]))
    if start_side >= 0 and end_side >= 0:
        return start, end
    share = Fraction(start_side, start_side - end_side)
    cut = (start[0] + share * (end[0] - start[0]), start[1] + share * (end[1] - start[1]))
    return (start, cut) if start_side >= 0 else (cut, end)


def point_to_segment(point, start, end):
    """Exact squared distance from a point to a segment."""
    run = end[0] - start[0]
    rise = end[1] - start[1]
    length = run * run + rise * rise
    share = 0
    if length:
        share = min(max(Fraction((point[0] - start[0]) * run + (point[1] - start[1]) * rise, length), 0), 1)
    x = start[0] + share * run - point[0]
    y = start[1] + share * rise - point[1]
    return x * x + y * y


def measure(wide_edge, metal_edge):
    """Squared space, squared run and location box of a wide edge and a metal edge that face each other.

    Both are edges on exact coordinates with their outside on the left. Only the parts of each edge on the
    outer side of the other count. The run is the overlap of the two parts projected onto the wide edge, and
    the space is the least distance between them. Returns None when the edges don't face or don't overlap.
    """
    ax1, ay1, ax2, ay2 = wide_edge
    bx1, by1, bx2, by2 = metal_edge
    adx, ady = ax2 - ax1, ay2 - ay1
    bdx, bdy = bx2 - bx1, by2 - by1

    # Keep opposed directions, whose outer sides can face
    if adx * bdx + ady * bdy >= 0:
        return None

    # Keep pairs with each edge at least partly outside the other
    metal_sides = (outside(wide_edge, bx1, by1), outside(wide_edge, bx2, by2))
    wide_sides = (outside(metal_edge, ax1, ay1), outside(metal_edge, ax2, ay2))
    if max(metal_sides) <= 0 or max(wide_sides) <= 0:
        return None

    # Project the outer parts onto the wide edge
    wide_part = clip((ax1, ay1), (ax2, ay2), *wide_sides)
    metal_part = clip((bx1, by1), (bx2, by2), *metal_sides)
    length = adx * adx + ady * ady

    def along(point):
        return adx * (point[0] - ax1) + ady * (point[1] - ay1)

    wide_span = sorted(along(point) for point in wide_part)
    metal_span = sorted(along(point) for point in metal_part)
    low = max(wide_span[0], metal_span[0])
    high = min(wide_span[1], metal_span[1])
    if high <= low:
        return None
    run_square = Fraction((high - low) ** 2, length)

    # Measure the gap, straight across for parallel edges
    if adx * bdy - ady * bdx == 0:
        space_square = Fraction(metal_sides[0] ** 2, length)
    else:
        space_square = min(
            point_to_segment(wide_part[0], *metal_part), point_to_segment(wide_part[1], *metal_part),
            point_to_segment(metal_part[0], *wide_part), point_to_segment(metal_part[1], *wide_part))

    # Bound the facing parts over the common span
    def at(part, target):
        first, second = part
        share = (target - along(first)) / (along(second) - along(first))
        return first[0] + share * (second[0] - first[0]), first[1] + share * (second[1] - first[1])

    corners = [at(part, target) for part in (wide_part, metal_part) for target in (low, high)]
    box = db.Box(math.floor(min(x for x, _ in corners)), math.floor(min(y for _, y in corners)),
                 math.ceil(max(x for x, _ in corners)), math.ceil(max(y for _, y in corners)))
    return space_square, run_square, box


class EdgeIndex:
    """Metal edges in square buckets, each edge with the number of its polygon."""

    def __init__(self, polygons):
        self.edges = []
        self.buckets = defaultdict(list)
        for owner, polygon in enumerate(polygons):
            for edge in edges_of(polygon):
                number = len(self.edges)
                self.edges.append((edge, owner))
                for key in self.keys(min(edge[0], edge[2]), min(edge[1], edge[3]),
                                     max(edge[0], edge[2]), max(edge[1], edge[3])):
                    self.buckets[key].append(number)

    @staticmethod
    def keys(left, bottom, right, top):
        for column in range(left // BUCKET, right // BUCKET + 1):
            for row in range(bottom // BUCKET, top // BUCKET + 1):
                yield column, row

    def near(self, edge, reach):
        """The metal edges whose buckets lie within reach of an edge's box."""
        left, right = sorted((edge[0], edge[2]))
        bottom, top = sorted((edge[1], edge[3]))
        found = set()
        for key in self.keys(left - reach, bottom - reach, right + reach, top + reach):
            found.update(self.buckets.get(key, ()))
        return [self.edges[number] for number in sorted(found)]


def carrier(wide_edge, owner, index):
    """The edge of the owning polygon that a wide edge runs along, and the wide edge laid onto it.

    Off the 90 degree grid the opening can move an edge by a database unit or two, so allow SLACK. Lay the
    wide edge back onto the metal edge, so that spaces are measured from the drawn metal. A wide edge that
    runs inside the metal has no such edge and comes back as it is.
    """
    x1, y1, x2, y2 = wide_edge
    for edge, other in index.near(wide_edge, SLACK):
        if other != owner:
            continue
        run = edge[2] - edge[0]
        rise = edge[3] - edge[1]
        length = run * run + rise * rise
        bound = SLACK * SLACK * length

        # Keep an edge in the same direction with both ends of the wide edge beside it
        offsets = (outside(edge, x1, y1), outside(edge, x2, y2))
        shares = [(x - edge[0]) * run + (y - edge[1]) * rise for x, y in ((x1, y1), (x2, y2))]
        if any(offset * offset > bound for offset in offsets) or shares[0] >= shares[1]:
            continue
        if (shares[0] < 0 and shares[0] ** 2 > bound) or (shares[1] > length and (shares[1] - length) ** 2 > bound):
            continue
        if offsets == (0, 0) and shares[0] >= 0 and shares[1] <= length:
            return edge, wide_edge

        # Lay the wide edge onto the metal edge
        low = Fraction(max(shares[0], 0), length)
        high = Fraction(min(shares[1], length), length)
        return edge, (edge[0] + low * run, edge[1] + low * rise, edge[0] + high * run, edge[1] + high * rise)
    return None, wide_edge


def owners(wide, polygons):
    """The number of the metal polygon that holds each wide piece."""
    found = []
    for piece in wide.each():
        box = piece.bbox()
        candidates = [number for number, polygon in enumerate(polygons)
                      if polygon.bbox().contains(box.p1) and polygon.bbox().contains(box.p2)]

        # Tell apart a polygon and another one that sits in its hole
        if len(candidates) > 1:
            candidates = [number for number in candidates
                          if not (db.Region(piece) & db.Region(polygons[number])).is_empty()]
        if len(candidates) != 1:
            raise RuntimeError(f"wide piece at {box} lies in {len(candidates)} metal polygons")
        found.append((piece, candidates[0]))
    return found


def check_rule(rule, metal, polygons, index, dbu):
    """Violations, skipped notches and the least space of one rule on one layer's merged metal."""
    space = whole_units(rule.space, dbu, f"{rule.name} space")
    width = whole_units(rule.width, dbu, f"{rule.name} width")
    run = whole_units(rule.run, dbu, f"{rule.name} run")
    if width % 2:
        raise ValueError(f"{rule.name} width of {width} dbu is odd, so no opening finds lines just wider")
    reach = 2 * space

    # Open the metal by half the width, which keeps lines wider than the width and drops the rest
    wide = (metal.sized(-width // 2).sized(width // 2) & metal).merged()
    summary = RuleSummary(rule.layer, rule.name, rule.space, rule.width, rule.run, len(polygons), wide.count())

    # Pair each wide edge with the metal edges that face it
    found = {}
    notches = set()
    least = None
    for piece, owner in owners(wide, polygons):
        for wide_edge in edges_of(piece):
            line, laid = carrier(wide_edge, owner, index)
            for metal_edge, other in index.near(wide_edge, reach):
                measured = measure(laid, metal_edge)
                if measured is None:
                    continue
                space_square, run_square, box = measured
                if run_square <= run * run or space_square >= reach * reach:
                    continue

                # Leave gaps inside one polygon to the plain space rule, as the kit deck does
                pair = tuple(sorted((line or wide_edge, metal_edge)))
                if other == owner:
                    if space_square < space * space:
                        notches.add(pair)
                    continue
                rank = (space_square, box.left, box.bottom, box.right, box.top)
                if least is None or rank < least[0]:
                    least = (rank, box)

                # Count each pair of metal edges once, though both lines of a wide pair measure it
                if space_square < space * space:
                    kept = found.get(pair)
                    if kept is None or (space_square, -run_square) < (kept[0], -kept[1]):
                        found[pair] = (space_square, run_square, box)

    # List the violations least space first
    violations = []
    for space_square, run_square, box in sorted(found.values(), key=lambda item: (item[0], item[2].left,
                                                                                  item[2].bottom)):
        violations.append(WideMetalViolation(
            layer=rule.layer,
            rule=rule.name,
            space=math.sqrt(space_square) * dbu,
            run=math.sqrt(run_square) * dbu,
            box=box.to_dtype(dbu),
            x=(box.left + box.right) / 2 * dbu,
            y=(box.bottom + box.top) / 2 * dbu,
        ))
    summary.violations = len(violations)
    summary.notches = len(notches)
    if least is not None:
        (space_square, *_), box = least
        summary.least = math.sqrt(space_square) * dbu
        summary.least_x = (box.left + box.right) / 2 * dbu
        summary.least_y = (box.bottom + box.top) / 2 * dbu
    return violations, summary


def describe(summary):
    """One progress line for a rule."""
    text = (f"{summary.layer} {summary.rule}: {counted(summary.wide, 'wide piece', 'wide pieces')} wider than "
            f"{summary.width:g} um among {counted(summary.polygons, 'polygon', 'polygons')}")
    if summary.least is None:
        text += f", nothing within {2 * summary.space:g} um over a run above {summary.run:g} um"
    else:
        text += (f", least space {um(summary.least)} um at ({um(summary.least_x)}, {um(summary.least_y)}), "
                 f"{summary.violations} below {summary.space:g} um")
    if summary.notches:
        text += f", {counted(summary.notches, 'notch', 'notches')} inside one polygon left to the plain space rule"
    return text


def wide_metal_spacing(layout_or_path, top_cell_name, *, report=None):
    """Check the wide-line spaces M1.e, M1.f, Mn.e, Mn.f and TM2.bR on the flattened cell.

    A piece of metal is wide when an opening by half the rule's width keeps it, which holds for lines
    strictly wider than the width. Every metal edge that faces a wide piece of another polygon over a run
    strictly longer than the rule's run must lie at least the rule's space away. A layer with no metal
    passes. Returns the violations, least space first, and a summary. Raises when the check can't run.
    """
    say = report or (lambda text: None)

    # Find the cell
    layout = open_layout(layout_or_path)
    cell = layout.cell(top_cell_name) if isinstance(top_cell_name, str) else None
    if cell is None:
        raise ValueError(f"the layout has no cell named {top_cell_name!r}")
    dbu = layout.dbu
    summary = WideMetalSummary(top_cell_name)
    rules = kit_rules()

    # Check each layer's rules on its merged metal
    violations = []
    for layer, _ in LAYER_RULES:
        metal = layer_region(cell, layer)
        if metal.is_empty():
            summary.empty.append(layer)
            say(f"{layer}: no metal, nothing to check")
            continue
        polygons = list(metal.each())
        index = EdgeIndex(polygons)
        for rule in rules:
            if rule.layer != layer:
                continue
            found, rule_summary = check_rule(rule, metal, polygons, index, dbu)
            summary.rules.append(rule_summary)
            say(describe(rule_summary))
            for violation in found[:SHOWN]:
                say(f"  space {um(violation.space)} um over {um(violation.run)} um "
                    f"at ({um(violation.x)}, {um(violation.y)})")
            if len(found) > SHOWN:
                say(f"  and {len(found) - SHOWN} more")
            violations += found

    # Put the least space first, the lowest left one among equals
    order = {layer: number for number, (layer, _) in enumerate(LAYER_RULES)}
    violations.sort(key=lambda violation: (violation.space, violation.x, violation.y, order[violation.layer]))
    return violations, summary


def main(argv=None):
    parser = layout_parser(
        "wide_metal", "Check the spaces beside wide metal lines: M1.e, M1.f, Mn.e, Mn.f and TM2.bR.")
    arguments = parser.parse_args(argv)

    print(f"reading {arguments.gds}", flush=True)
    try:
        violations, summary = wide_metal_spacing(
            arguments.gds, arguments.top, report=lambda text: print(text, flush=True))
    except Exception as error:
        print(f"WIDE-METAL ERROR {arguments.top}: {error}", file=sys.stderr, flush=True)
        return 2

    if violations:
        worst = violations[0]
        print(f"WIDE-METAL FAIL {summary.cell}: {counted(len(violations), 'violation', 'violations')}, "
              f"least space {um(worst.space)} um "
              f"on {worst.layer} ({worst.rule}) at ({um(worst.x)}, {um(worst.y)})", flush=True)
        return 1
    if not summary.rules:
        print(f"WIDE-METAL PASS {summary.cell}: no metal on any checked layer", flush=True)
        return 0
    text = (f"WIDE-METAL PASS {summary.cell}: {counted(len(summary.rules), 'rule', 'rules')} on "
            f"{', '.join(summary.layers())}, {counted(summary.wide(), 'wide piece', 'wide pieces')}, "
            f"no space below the limits")
    if summary.empty:
        text += f", no metal on {', '.join(summary.empty)}"
    print(text, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
