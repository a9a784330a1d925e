"""Substrate tie distance check (LU.b)."""

import math
import sys
from dataclasses import dataclass
from fractions import Fraction
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from .. import kit
from . import layout_parser

LIMIT = kit.rule("LU.b")


@dataclass
class LatchupViolation:
    """An N+ Activ piece with points beyond the limit from every substrate tie, in um."""

    x: float
    y: float
    distance: float
    piece: db.DBox
    uncovered: db.DBox


@dataclass
class LatchupSummary:
    """What the check saw, with the worst distance and where it occurs, in um."""

    cell: str
    limit: float
    pieces: int
    ties: int
    worst: float
    worst_x: float
    worst_y: float


def open_layout(layout_or_path):
    """The layout itself, or one read from a GDS or OASIS file."""
    if isinstance(layout_or_path, db.Layout):
        return layout_or_path
    if not isinstance(layout_or_path, (str, Path)):
        raise TypeError(f"give a db.Layout or a path, not {layout_or_path!r}")
    path = Path(layout_or_path)
    if not path.is_file():
        raise FileNotFoundError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"can't read {path}: {error}") from error
    return layout


def layer_region(cell, name):
    """Merged shapes of one kit layer, flattened from the cell down."""
    number, datatype = kit.LAYERS[name]
    index = cell.layout().find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def nplus_and_ties(cell):
    """N+ Activ in PWell and the substrate ties, as merged regions."""
    activ = layer_region(cell, "Activ")
    well = layer_region(cell, "NWell")
    implant = layer_region(cell, "pSD")
    contacts = layer_region(cell, "Cont")

    # Split the PWell Activ by pSD
    pwell_activ = activ - well
    nplus = pwell_activ - implant
    ties = (pwell_activ & implant).interacting(contacts)
    return nplus, ties


def turn(origin, first, second):
    """Twice the signed area of the triangle, positive for a left turn."""
    return (first[0] - origin[0]) * (second[1] - origin[1]) - (first[1] - origin[1]) * (second[0] - origin[0])


def convex_hull(points):
    """Corners of the convex hull of integer points, counter-clockwise."""
    points = sorted(set(points))
    lower = []
    upper = []
    for point in points:
        while len(lower) >= 2 and turn(lower[-2], lower[-1], point) <= 0:
            lower.pop()
        lower.append(point)
    for point in reversed(points):
        while len(upper) >= 2 and turn(upper[-2], upper[-1], point) <= 0:
            upper.pop()
        upper.append(point)
    return lower[:-1] + upper[:-1]


def clears(first, second, square):
    """Whether the line through two points keeps a squared distance of at least square from the origin."""
    run = second[0] - first[0]
    rise = second[1] - first[1]
    moment = first[0] * second[1] - first[1] * second[0]
    return moment * moment >= square * (run * run + rise * rise)


def ceiling_root(number):
    root = math.isqrt(number)
    return root if root * root == number else root + 1


def half_outwards(total):
    """Half of an integer, rounded away from zero."""
    return -(-total // 2) if total > 0 else total // 2


@lru_cache(maxsize=128)
def disk(radius):
    """A lattice polygon that holds the closed circle of this radius in dbu, with no corner 1 dbu beyond it.

    Round outwards, so that a tie distance of exactly the limit passes. Keep within 1 dbu of the circle,
    so that the polygon of one radius lies inside that of the next, which the bisection relies on.
    """
    square = radius * radius

    # Hull the first lattice point on or outside the circle in each row of one octant
    octant = []
    for row in range(math.isqrt(square // 2) + 2):
        point = (ceiling_root(square - row * row), row)
        while len(octant) >= 2 and turn(octant[-2], octant[-1], point) <= 0:
            octant.pop()
        octant.append(point)

    # Mirror the octant into all eight
    points = set()
    for x, y in octant:
        for a, b in ((x, y), (y, x)):
            points.update({(a, b), (-a, b), (a, -b), (-a, -b)})

    # Push out any edge that cuts the circle
    # Two lattice points that lie exactly on the circle in neighbouring rows, as (4, 3) and (3, 4) do at radius 5,
    # give such an edge. Add the midpoint rounded away from the centre, which lies less than 1 dbu beyond the radius.
    while True:
        corners = convex_hull(points)
        short = [(a, b) for a, b in zip(corners, corners[1:] + corners[:1]) if not clears(a, b, square)]
        if not short:
            break
        for a, b in short:
            points.add((half_outwards(a[0] + b[0]), half_outwards(a[1] + b[1])))

    # Drop corners while every edge still clears the circle
    kept = [corners[0]]
    index = 0
    while index < len(corners) - 1:
        index += 1
        while index + 1 < len(corners) and clears(kept[-1], corners[index + 1], square):
            index += 1
        kept.append(corners[index])
    return db.Polygon([db.Point(x, y) for x, y in kept])


def reach(ties, radius):
    """Everything within radius dbu of a tie, and less than 1 dbu more."""
    if radius <= 0:
        return ties.dup()

    # Sweep the disk along each tie edge, which is far faster than one Minkowski sum of a tie ring
    pen = disk(radius)
    swept = db.Region()
    for polygon in ties.each():
        for edge in polygon.each_edge():
            swept.insert(pen.minkowski_sum(edge, False))
    return (swept + ties).merged()


def cover_radius(nplus, ties, low, high):
    """Smallest radius in dbu above low whose reach covers nplus.

    The caller promises that high covers nplus and that low does not.
    """
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def squared_distance(point, ties):
    """Exact squared distance in dbu from a point to the nearest tie."""
    best = None
    for polygon in ties.each():
        if polygon.inside(point):
            return Fraction(0)
        for edge in polygon.each_edge():
            run = edge.p2.x - edge.p1.x
            rise = edge.p2.y - edge.p1.y
            along = (point.x - edge.p1.x) * run + (point.y - edge.p1.y) * rise
            length = run * run + rise * rise
            if along <= 0:
                value = Fraction((point.x - edge.p1.x) ** 2 + (point.y - edge.p1.y) ** 2)
            elif along >= length:
                value = Fraction((point.x - edge.p2.x) ** 2 + (point.y - edge.p2.y) ** 2)
            else:
                across = (point.x - edge.p1.x) * rise - (point.y - edge.p1.y) * run
                value = Fraction(across * across, length)
            if best is None or value < best:
                best = value
    return best


def search_edge(measure, edge):
    """Measure the ends of an edge and the grid points around its highest peak found by thirds."""
    run = edge.p2.x - edge.p1.x
    rise = edge.p2.y - edge.p1.y
    steps = math.gcd(run, rise)
    run //= steps
    rise //= steps

    def along(step):
        return measure(edge.p1.x + step * run, edge.p1.y + step * rise)

    # Narrow to the peak by thirds
    first = 0
    last = steps
    while last - first > 2:
        one = first + (last - first) // 3
        two = last - (last - first) // 3
        if along(one) < along(two):
            first = one + 1
        else:
            last = two

    # Measure what is left and both ends
    for step in {0, steps, *range(first, last + 1)}:
        along(step)


def farthest(piece, ties, low, high):
    """The point of one N+ Activ polygon farthest from the ties, and its exact squared distance in dbu.

    The caller promises that a reach of high covers the piece and a reach of low does not.
    """
    region = db.Region(piece)
    radius = cover_radius(region, ties, low, high)
    measured = {}

    def measure(x, y):
        if (x, y) not in measured:
            point = db.Point(x, y)
            measured[x, y] = squared_distance(point, ties) if piece.inside(point) else Fraction(-1)
        return measured[x, y]

    # Search the edges of what lies beyond one dbu less
    # The farthest point is a corner of that, or on one of its edges where two ties are equally far. Points that
    # the boolean snapped to the grid can fall just outside the piece and don't count. Step further in when no
    # point is left, which ends at a radius of 0 at the corners of the piece itself.
    inner = radius - 1
    while True:
        for polygon in (region - reach(ties, inner)).each():
            for edge in polygon.each_edge():
                search_edge(measure, edge)
        if any(square >= 0 for square in measured.values()):
            break
        inner -= 1

    # Pick the farthest, the lowest left one among equals
    (x, y), square = max(measured.items(), key=lambda item: (item[1], -item[0][0], -item[0][1]))
    return square, db.Point(x, y)


def dbox(box, dbu):
    return db.DBox(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def substrate_tie_distance(layout_or_path, top_cell_name, limit_um=LIMIT, *, report=None):
    """Check that every point of N+ Activ in PWell lies within limit_um of a substrate tie.

    N+ Activ in PWell is Activ outside NWell and outside pSD, channel included.
    A substrate tie is Activ under pSD, outside NWell, with Cont on it.
    The limit is inclusive. Returns the violations, worst first, and a summary.
    Raises when the check can't run.

    A piece fails only when a point of it lies beyond the limit. A point one database unit or more
    beyond always fails it, and one less than a unit beyond may slip through. Every reported point
    lies in the N+ Activ and comes with its exact distance. It is the farthest point when that is a
    corner of the N+ Activ, and otherwise a grid point less than 3 database units nearer.
    """
    say = report or (lambda text: None)
    number = isinstance(limit_um, (int, float)) and not isinstance(limit_um, bool)
    if not number or not math.isfinite(limit_um) or limit_um <= 0:
        raise ValueError(f"the limit must be a positive number of um, not {limit_um!r}")

    # Find the cell
    layout = open_layout(layout_or_path)
    cell = layout.cell(top_cell_name) if isinstance(top_cell_name, str) else None
    if cell is None:
        raise ValueError(f"the layout has no cell named {top_cell_name!r}")
    dbu = layout.dbu
    limit = round(limit_um / dbu)
    if limit < 1:
        raise ValueError(f"the limit {limit_um} um is below one database unit")

    # Collect N+ Activ and ties
    nplus, ties = nplus_and_ties(cell)
    if nplus.is_empty():
        raise ValueError(f"cell {top_cell_name} has no N+ Activ in PWell, so LU.b can't be checked")
    if ties.is_empty():
        raise ValueError(f"cell {top_cell_name} has no substrate tie (Activ with pSD and Cont outside NWell)")
    say(f"{top_cell_name}: {nplus.count()} N+ Activ pieces, {ties.count()} substrate ties, limit {limit_um:g} um")

    # Cover N+ by the tie reach at the limit
    covered = (nplus - reach(ties, limit)).is_empty()

    # Bisect the cover radius on the side of the limit that the cover gave
    if covered:
        radius = cover_radius(nplus, ties, 0, limit)
    else:
        span = (nplus + ties).bbox()
        diagonal = math.ceil(math.hypot(span.width(), span.height())) + 1

        # Double the radius until it covers, since large disks are slow to build
        low = limit
        high = min(2 * limit, diagonal)
        while not (nplus - reach(ties, high)).is_empty():
            low, high = high, min(2 * high, diagonal)
        radius = cover_radius(nplus, ties, low, high)
    say(f"tie reach of {radius * dbu:.3f} um covers all N+ Activ")

    # Measure each piece that reaches past one dbu short of the limit or of the cover radius
    # Start one dbu short because a disk reaches up to 1 dbu beyond its radius, and a piece in that margin
    # can still hold the farthest point or one beyond the limit.
    threshold = min(limit, radius) - 1
    measured = []
    for piece in nplus.interacting(nplus - reach(ties, threshold)).each():
        box = piece.bbox()
        nearby = ties & db.Region(box.enlarged(radius + 1, radius + 1))
        square, point = farthest(piece, nearby, threshold, radius)
        beyond = db.Region(piece) - reach(nearby, limit)
        measured.append((square, point, piece, beyond))
        say(f"N+ Activ at ({point.x * dbu:.3f}, {point.y * dbu:.3f}) is {math.sqrt(square) * dbu:.3f} um "
            f"from the nearest tie")

    # Fail each piece with a point beyond the limit
    violations = []
    for square, point, piece, beyond in measured:
        if square > limit * limit or not beyond.is_empty():
            violations.append(LatchupViolation(
                x=point.x * dbu,
                y=point.y * dbu,
                distance=math.sqrt(square) * dbu,
                piece=dbox(piece.bbox(), dbu),
                uncovered=dbox(beyond.bbox() + db.Box(point, point), dbu),
            ))
    violations.sort(key=lambda violation: (-violation.distance, violation.x, violation.y))

    # Report the farthest point, the lowest left one among equals
    square, point, *_ = max(measured, key=lambda item: (item[0], -item[1].x, -item[1].y))
    summary = LatchupSummary(
        cell=top_cell_name,
        limit=limit_um,
        pieces=nplus.count(),
        ties=ties.count(),
        worst=math.sqrt(square) * dbu,
        worst_x=point.x * dbu,
        worst_y=point.y * dbu,
    )
    say(f"worst distance {summary.worst:.3f} um at ({summary.worst_x:.3f}, {summary.worst_y:.3f}), "
        f"{len(violations)} pieces beyond {limit_um:g} um")
    return violations, summary


def main(argv=None):
    parser = layout_parser("latchup", "Check LU.b: N+ Activ in PWell within the limit of a substrate tie.")
    parser.add_argument("--limit", type=float, default=LIMIT, help=f"limit in um, {LIMIT:g} by default")
    arguments = parser.parse_args(argv)

    print(f"reading {arguments.gds}", flush=True)
    try:
        violations, summary = substrate_tie_distance(
            arguments.gds, arguments.top, arguments.limit, report=lambda text: print(text, flush=True))
    except Exception as error:
        print(f"LU.b ERROR {arguments.top}: {error}", file=sys.stderr, flush=True)
        return 2

    if violations:
        print(f"LU.b FAIL {summary.cell}: {len(violations)} of {summary.pieces} N+ Activ pieces beyond "
              f"{summary.limit:g} um, worst {summary.worst:.3f} um at ({summary.worst_x:.3f}, {summary.worst_y:.3f})")
        return 1
    print(f"LU.b PASS {summary.cell}: {summary.pieces} N+ Activ pieces within {summary.limit:g} um "
          f"of {summary.ties} substrate ties, worst {summary.worst:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
