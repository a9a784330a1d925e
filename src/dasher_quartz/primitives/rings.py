"""Substrate and NWell guard rings."""

import klayout.db as db

from .. import kit
from .part import PIN, Part, add_box, add_region, cell_name, region, snap_down, snap_up

SIDES = ("left", "bottom", "right", "top")

# Side bands in which a contact counts as a tie of that side, in dbu
SIDE_BAND = 1000


def rule_dbu(rule_name):
    """A kit rule in dbu."""
    return kit.to_dbu(kit.rule(rule_name))


def check_inner(inner):
    """Refuse an inner box that is not a db.Box with an area."""
    if not isinstance(inner, db.Box) or inner.empty() or inner.width() <= 0 or inner.height() <= 0:
        raise ValueError(f"inner must be a db.Box with a width and a height, not {inner!r}")
    return inner


def grown(box, margin):
    """A box grown by a margin and snapped outwards to the 5 nm grid."""
    return db.Box(snap_down(box.left - margin), snap_down(box.bottom - margin),
                  snap_up(box.right + margin), snap_up(box.top + margin))


def spread(start, stop, size, step):
    """Starts of contacts of a size at least step apart, centred in start to stop."""
    if stop - start < size:
        return []
    count = (stop - start - size) // step + 1
    offset = snap_down((stop - start - size - (count - 1) * step) // 2)
    return [start + offset + index * step for index in range(count)]


def tie_contacts(hole, outer):
    """Contacts along all four sides of a tie ring between hole and outer."""
    contact = rule_dbu("Cnt.a")
    edge = (outer.top - hole.top - contact) // 2
    step = contact + rule_dbu("Cnt.b")
    boxes = []

    # Fill the top and bottom sides, corners included
    for x in spread(outer.left + edge, outer.right - edge, contact, step):
        boxes.append(db.Box(x, outer.bottom + edge, x + contact, outer.bottom + edge + contact))
        boxes.append(db.Box(x, outer.top - edge - contact, x + contact, outer.top - edge))

    # Fill the left and right sides between the corner contacts
    clear = edge + contact + rule_dbu("Cnt.b")
    for y in spread(outer.bottom + clear, outer.top - clear, contact, step):
        boxes.append(db.Box(outer.left + edge, y, outer.left + edge + contact, y + contact))
        boxes.append(db.Box(outer.right - edge - contact, y, outer.right - edge, y + contact))
    return boxes


def draw_ring(layout, inner, name, default, clearance, metal_margin):
    """The tie Activ, contacts and Metal1 common to both rings."""
    check_inner(inner)
    part_name = cell_name(layout, name, default)
    tie = rule_dbu("Cnt.a") + 2 * rule_dbu("Cnt.c")
    hole = grown(inner, clearance)
    outer = hole.enlarged(tie, tie)
    cell = layout.create_cell(part_name)

    # Draw the tie Activ and its contacts
    add_region(cell, "Activ", db.Region(outer) - db.Region(hole))
    contacts = tie_contacts(hole, outer)
    for box in contacts:
        add_box(cell, "Cont", box)

    # Widen the Metal1 outwards to the cell edge so the pins reach the top
    edge = outer.enlarged(metal_margin, metal_margin)
    add_region(cell, "Metal1", db.Region(edge) - db.Region(hole))
    pins = [db.Box(edge.left, edge.top - PIN, edge.left + PIN, edge.top),
            db.Box(edge.right - PIN, edge.top - PIN, edge.right, edge.top)]
    info = {"inner": inner, "hole": hole, "tie": outer, "clearance": clearance, "contacts": len(contacts)}
    return cell, pins, info


def ring_sub(layout, inner, name=None):
    """A closed P+ substrate tie ring around inner, in the caller's coordinates."""
    # Keep the ring pSD a pSD space (pSD.b, also EXT.c) off inner, then enclose Activ by pSD.c1
    implant = rule_dbu("pSD.c1")
    clearance = rule_dbu("pSD.b") + implant
    cell, pins, info = draw_ring(layout, inner, name, "ring_sub", clearance, implant)

    # Cover the tie with its pSD ring
    outer = info["tie"].enlarged(implant, implant)
    add_region(cell, "pSD", db.Region(outer) - db.Region(info["hole"].enlarged(-implant, -implant)))
    return Part(cell, {"vss": pins}, info)


def ring_nwell(layout, inner, name=None):
    """An NWell over inner with a closed N+ NWell tie ring inside its edge."""
    # Keep the tie Activ a wide-Metal1 space (M1.e, above Act.b) off inner
    clearance = max(rule_dbu("M1.e"), rule_dbu("Act.b"))
    margin = rule_dbu("NW.e")
    cell, pins, info = draw_ring(layout, inner, name, "ring_nwell", clearance, margin)

    # Enclose the whole ring by NW.e
    well = info["tie"].enlarged(margin, margin)
    add_box(cell, "NWell", well)
    info["well"] = well
    return Part(cell, {"vdd": pins}, info)


def ring_gaps(cell, layer_name):
    """Stretches of a ring's outline missing on a layer, empty for a closed ring."""
    shapes = region(cell, layer_name)
    if shapes.is_empty():
        raise ValueError(f"cell {cell.name} has nothing on {layer_name}")

    # Walk a 1 dbu frame just inside the outline and keep what the ring misses
    hull = shapes.bbox()
    frame = db.Region(hull) - db.Region(hull.enlarged(-1, -1))
    gaps = sorted((polygon.bbox() for polygon in (frame - shapes).each()), key=lambda box: (box.left, box.bottom))
    if not gaps and not any(polygon.holes() for polygon in shapes.each()):
        raise ValueError(f"{layer_name} of {cell.name} is a solid shape, not a ring")
    return gaps


def untied_sides(cell, longest=None):
    """Sides of a tie ring without contacts or with tie Activ too far beyond them.

    The limit is LU.d for an NWell tie and LU.d1 for a substrate tie, in dbu,
    unless you pass longest.
    """
    activ = region(cell, "Activ")
    if activ.is_empty():
        raise ValueError(f"cell {cell.name} has no Activ")
    if longest is None:
        tie_rule = "LU.d" if region(cell, "pSD").is_empty() else "LU.d1"
        longest = rule_dbu(tie_rule)
    stretches = side_stretches(activ, region(cell, "Cont") & activ)
    return [side for side in SIDES if not stretches[side][0] or stretches[side][1] > longest]


def side_stretches(activ, contacts):
    """For each side of a tie ring, its contacts and the longest stretch of its Activ beyond them, in dbu.

    Each contact goes to its nearest side of the Activ's bounding box, or to both
    sides at a corner, when it lies within SIDE_BAND of it. A side without
    contacts has the stretch None.
    """
    hull = activ.bbox()
    depths = {
        "left": lambda box: box.left - hull.left,
        "bottom": lambda box: box.bottom - hull.bottom,
        "right": lambda box: hull.right - box.right,
        "top": lambda box: hull.top - box.top,
    }
    owned = {side: [] for side in SIDES}
    for box in (polygon.bbox() for polygon in contacts.each()):
        depth = {side: measure(box) for side, measure in depths.items()}
        nearest = min(depth.values())
        for side in SIDES:
            if depth[side] == nearest < SIDE_BAND:
                owned[side].append(box)

    found = {}
    for side in SIDES:
        upright = side in ("left", "right")
        start, stop = (hull.bottom, hull.top) if upright else (hull.left, hull.right)
        spans = sorted((box.bottom, box.top) if upright else (box.left, box.right) for box in owned[side])
        if not spans:
            found[side] = ([], None)
            continue

        # Measure the Activ left beyond the contacts at the ends and between them
        stretches = [spans[0][0] - start, stop - spans[-1][1]]
        stretches += [(later[0] - earlier[1]) / 2 for earlier, later in zip(spans, spans[1:])]
        found[side] = (owned[side], max(stretches))
    return found
