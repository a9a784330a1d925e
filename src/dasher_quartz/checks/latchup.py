"""Substrate tie distance check (LU.b)."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import kit

LIMIT = kit.rule("LU.b")

# Sagitta of the disk polygon's edges, in dbu
SAGITTA = 0.5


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


def disk(radius):
    """A polygon inside the circle of this radius in dbu, at most about 2 dbu short of it."""
    if radius <= 2:
        return db.Polygon([db.Point(radius, 0), db.Point(0, radius), db.Point(-radius, 0), db.Point(0, -radius)])

    # Round the vertices of a circle 1 dbu smaller so that none pokes outside the true one
    inner = radius - 1
    count = math.ceil(math.pi / math.acos(1 - SAGITTA / inner))
    count = max(8, 8 * math.ceil(count / 8))
    angles = (2 * math.pi * step / count for step in range(count))
    return db.Polygon([db.Point(round(inner * math.cos(angle)), round(inner * math.sin(angle))) for angle in angles])


def reach(ties, radius):
    """Everything within radius dbu of a tie."""
    # Sweep the disk along each tie edge, which is far faster than one Minkowski sum of a tie ring
    pen = disk(radius)
    swept = db.Region()
    for polygon in ties.each():
        for edge in polygon.each_edge():
            swept.insert(pen.minkowski_sum(edge, False))
    return (swept + ties).merged()


def bisect(nplus, ties, low, high):
    """Smallest radius in dbu that covers nplus, and a point left uncovered just below it.

    The caller promises that high covers nplus and that low does not, unless low is zero.
    """
    spot = None
    while high - low > 1:
        middle = (low + high) // 2
        rest = nplus - reach(ties, middle)
        if rest.is_empty():
            high = middle
        else:
            low = middle
            spot = rest
    if spot is None:
        return high, nplus.bbox().center()
    return high, next(iter(spot.each())).bbox().center()


def dbox(box, dbu):
    return db.DBox(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def substrate_tie_distance(layout_or_path, top_cell_name, limit_um=LIMIT, *, report=None):
    """Check that every point of N+ Activ in PWell lies within limit_um of a substrate tie.

    N+ Activ in PWell is Activ outside NWell and outside pSD, channel included.
    A substrate tie is Activ under pSD, outside NWell, with Cont on it.
    Returns the violations, worst first, and a summary.
    Distances come out at most 3 nm above the true ones, never below.
    Raises when the check can't run.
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
    uncovered = nplus - reach(ties, limit)

    # Bisect the worst distance on the side of the limit that the cover gave
    if uncovered.is_empty():
        worst, spot = bisect(nplus, ties, 0, limit)
    else:
        span = (nplus + ties).bbox()
        farthest = math.ceil(math.hypot(span.width(), span.height())) + 1
        worst, spot = bisect(nplus, ties, limit, farthest)
    say(f"worst distance {worst * dbu:.3f} um at ({spot.x * dbu:.3f}, {spot.y * dbu:.3f})")

    # Measure each piece that the cover misses against the ties near it only
    violations = []
    for piece in nplus.interacting(uncovered).each():
        box = piece.bbox()
        local = db.Region(piece)
        nearby = ties & db.Region(box.enlarged(worst + 1, worst + 1))
        distance, point = bisect(local, nearby, limit, worst)
        violations.append(LatchupViolation(
            x=point.x * dbu,
            y=point.y * dbu,
            distance=distance * dbu,
            piece=dbox(box, dbu),
            uncovered=dbox((uncovered & local).bbox(), dbu),
        ))
    violations.sort(key=lambda violation: (-violation.distance, violation.x, violation.y))
    for violation in violations:
        say(f"N+ Activ at ({violation.x:.3f}, {violation.y:.3f}) is {violation.distance:.3f} um from the nearest tie")

    summary = LatchupSummary(
        cell=top_cell_name,
        limit=limit_um,
        pieces=nplus.count(),
        ties=ties.count(),
        worst=worst * dbu,
        worst_x=spot.x * dbu,
        worst_y=spot.y * dbu,
    )
    return violations, summary


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m dasher_quartz.checks.latchup",
        description="Check LU.b: N+ Activ in PWell within the limit of a substrate tie.",
    )
    parser.add_argument("gds", help="GDS or OASIS file")
    parser.add_argument("top", help="top cell name")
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
