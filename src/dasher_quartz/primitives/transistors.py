"""Transistors, mirrors and matched pairs."""

import string

import klayout.db as db

from .. import kit
from .part import PIN, PIN_PITCH, Part, add_box, cell_name, length_string, pin_box, region, size, snap_down, snap_up

MOS_KINDS = ("nmos", "pmos")
WIDTH_RANGE = (0.15, 10.0)
LENGTH_RANGE = (0.5, 30.0)
DUMMY = "D"
MAX_UNITS = 400


def mos(layout, kind, w, l, name=None):
    """One single-finger transistor with its s, g and d pins on the top edge."""
    if kind not in MOS_KINDS:
        raise ValueError(f"unknown transistor kind {kind!r}, use one of {MOS_KINDS}")
    width = size("w", w, *WIDTH_RANGE)
    length = size("l", l, *LENGTH_RANGE)
    device = kit.pcell(layout, kind, w=length_string(width), l=length_string(length), ng="1")

    # Read the device
    activ = region(device, "Activ").bbox()
    poly = region(device, "GatPoly").bbox()
    gate = (region(device, "GatPoly") & region(device, "Activ")).bbox()
    strips = sorted((polygon.bbox() for polygon in region(device, "Metal1").each()), key=lambda box: box.left)
    if len(strips) != 2 or gate.empty():
        raise kit.KitError(f"{kind} PCell did not draw one gate and two Metal1 strips")
    source, drain = strips

    # Place the gate contact above the channel, clear of Activ by Cnt.e
    contact = kit.to_dbu(kit.rule("Cnt.a"))
    margin = (PIN - contact) // 2
    top = max(activ.top + kit.to_dbu(kit.rule("Cnt.e")) + margin + contact, device.bbox().top)
    centre = snap_down((gate.left + gate.right) // 2)

    # Push the s and d pins outwards where a short gate leaves them too close
    source_x = min(source.center().x, centre - PIN_PITCH)
    drain_x = max(drain.center().x, centre + PIN_PITCH)

    # Draw the gate neck, its contact and the strips up to the pin row
    shapes = [
        ("GatPoly", db.Box(poly.left, poly.top, poly.right, top)),
        ("Cont", db.Box(centre - contact // 2, top - margin - contact, centre + contact // 2, top - margin)),
        ("Metal1", db.Box(source.left, source.bottom, source.right, top)),
        ("Metal1", db.Box(drain.left, drain.bottom, drain.right, top)),
    ]
    pins = {"s": pin_box(source_x, top), "g": pin_box(centre, top), "d": pin_box(drain_x, top)}
    shapes += [("Metal1", box) for box in pins.values()]

    # Stretch the pmos NWell up to the pin row so the part is one clean well
    if kind == "pmos":
        well = region(device, "NWell").bbox()
        shapes.append(("NWell", db.Box(well.left, well.bottom, well.right, top)))

    # Move the bottom-left corner to the origin
    extent = device.bbox()
    for _, box in shapes:
        extent += box
    shift = db.Trans(-extent.left, -extent.bottom)

    # Build the part cell
    part_name = cell_name(layout, name, f"{kind}_w{width}_l{length}")
    cell = layout.create_cell(part_name)
    cell.insert(db.CellInstArray(device.cell_index(), shift))
    for layer_name, box in shapes:
        add_box(cell, layer_name, box.transformed(shift))

    info = {
        "kind": kind,
        "w": width / 1000,
        "l": length / 1000,
        "gate": gate.transformed(shift),
        "activ": activ.transformed(shift),
    }
    return Part(cell, {key: [box.transformed(shift)] for key, box in pins.items()}, info)


def unit_pitch(unit):
    """The closest legal pitch of a mos unit repeated in a row, in dbu."""
    activ = region(unit.cell, "Activ").bbox()
    poly = region(unit.cell, "GatPoly").bbox()
    metal = region(unit.cell, "Metal1").bbox()
    centres = [boxes[0].center().x for boxes in unit.pins.values()]
    return snap_up(max(
        activ.width() + kit.to_dbu(kit.rule("Act.b")),
        poly.width() + kit.to_dbu(kit.rule("Gat.b")),
        metal.width() + kit.to_dbu(kit.rule("M1.b")),
        max(centres) - min(centres) + PIN_PITCH,
    ))


def check_order(order):
    """Refuse a row order that is not dummies and single-letter devices."""
    if not isinstance(order, str) or not order:
        raise ValueError(f"a row order must be a non-empty string, not {order!r}")
    wrong = set(order) - set(string.ascii_lowercase) - {DUMMY}
    if wrong:
        raise ValueError(f"row order {order!r} has {sorted(wrong)}: use lowercase device letters and {DUMMY!r}")
    if set(order) == {DUMMY}:
        raise ValueError(f"row order {order!r} has no device")
    if len(order) > MAX_UNITS:
        raise ValueError(f"row order has {len(order)} units, more than {MAX_UNITS}")
    return order


def row(layout, kind, w, l, order, name=None):
    """Units of one mos size side by side in the given order, 'D' for a dummy."""
    check_order(order)
    part_name = cell_name(layout, name, f"{kind}_row")
    unit = mos(layout, kind, w, l, name=layout.unique_cell_name(f"{part_name}_unit"))
    pitch = unit_pitch(unit)
    cell = layout.create_cell(part_name)

    # Place the units and collect their pins
    pins = {}
    units = []
    for index, key in enumerate(order):
        shift = db.Trans(index * pitch, 0)
        cell.insert(db.CellInstArray(unit.cell.cell_index(), shift))
        units.append((key, unit.info["activ"].transformed(shift)))
        for terminal in ("s", "g", "d"):
            box = unit.pins[terminal][0].transformed(shift)
            pins.setdefault("dummy" if key == DUMMY else f"{key}.{terminal}", []).append(box)

    # Bridge the pmos wells and implants between units with one box each
    if kind == "pmos":
        for layer_name in ("NWell", "pSD"):
            band = region(unit.cell, layer_name).bbox()
            add_box(cell, layer_name, db.Box(band.left, band.bottom, band.right + (len(order) - 1) * pitch, band.top))

    info = {
        "kind": kind,
        "w": unit.info["w"],
        "l": unit.info["l"],
        "order": order,
        "units": units,
        "pitch": pitch,
        "unit_cell": unit.cell,
    }
    return Part(cell, pins, info)


def check_units(units):
    """Refuse unit counts that are not positive integers per device letter."""
    if not isinstance(units, dict) or not units:
        raise ValueError(f"units must be a dict of device letter to count, not {units!r}")
    for key, count in units.items():
        if not isinstance(key, str) or len(key) != 1 or key not in string.ascii_lowercase:
            raise ValueError(f"device name {key!r} must be one lowercase letter")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"device {key!r} needs a positive whole number of units, not {count!r}")
    return units


def interleave(units, centre=None):
    """An order whose device centroids sit as close to the row centre as the counts allow.

    Each device puts half of its units, spread evenly, into the left half and
    mirrors them into the right half. Devices with an odd count keep one unit
    for a middle block, where the smallest counts take the central places,
    because one unit off centre moves a small device's centroid the most.
    A centre device takes the middle place itself, and a dummy closes the
    middle block when it would otherwise have no middle place.
    """
    check_units(units)
    if centre is not None and (centre not in units or units[centre] % 2 == 0):
        raise ValueError(f"centre device {centre!r} must be a device of {sorted(units)} with an odd count")

    # Spread the mirrored halves
    slots = []
    for key, count in units.items():
        halves = count // 2
        slots += [((index + 0.5) / halves, key) for index in range(halves)]
    half = "".join(key for _, key in sorted(slots))

    # Build the middle block from the odd units
    odd = [key for _, key in sorted((count, key) for key, count in units.items()
                                    if count % 2 and key != centre)]
    if centre is not None:
        odd = [centre] + odd + [DUMMY] * (len(odd) % 2)
    middle = [""] * len(odd)
    places = sorted(range(len(odd)), key=lambda index: (abs(index - (len(odd) - 1) / 2), index))
    for place, key in zip(places, odd):
        middle[place] = key
    return half + "".join(middle) + half[::-1]


def check_dummies(dummies):
    """Refuse a dummy count that is not a whole number from 0."""
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise ValueError(f"dummies must be a whole number from 0, not {dummies!r}")
    return dummies


def mirror(layout, kind, w, l, units, dummies=1, centre=None, name=None):
    """An interdigitated mirror with dummies at both ends."""
    check_dummies(dummies)
    order = DUMMY * dummies + interleave(units, centre) + DUMMY * dummies
    return row(layout, kind, w, l, order, name=name)


def pair(layout, kind, w, l, fingers=2, dummies=1, name=None):
    """A common-centroid pair of devices 'a' and 'b' in ABBA blocks."""
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise ValueError(f"fingers must be an even whole number from 2, not {fingers!r}")
    check_dummies(dummies)
    order = DUMMY * dummies + "abba" * (fingers // 2) + DUMMY * dummies
    return row(layout, kind, w, l, order, name=name)


def drawn_gates(part):
    """Drawn gates from left to right, each with the device whose gate pin sits on it."""
    gates = sorted((polygon.bbox() for polygon in
                    (region(part.cell, "GatPoly") & region(part.cell, "Activ")).each()),
                   key=lambda box: box.left)
    if not gates:
        raise ValueError(f"cell {part.cell.name} has no drawn gate")

    # Gate pins of devices and every dummy terminal
    owners = [(key[:-2], box) for key, boxes in part.pins.items() if key.endswith(".g") for box in boxes]
    owners += [(DUMMY, box) for box in part.pins.get("dummy", [])]

    named = []
    for gate in gates:
        found = {key for key, box in owners if gate.left <= box.center().x <= gate.right}
        if len(found) != 1:
            raise ValueError(f"gate at {gate} of {part.cell.name} has gate pins of {sorted(found) or 'no device'}")
        named.append((found.pop(), gate))
    return named


def unit_order(part):
    """The order of units read from the drawn gates, 'D' for a dummy."""
    return "".join(key for key, _ in drawn_gates(part))


def centroid_offset(part, first="a", second="b"):
    """Distance in dbu between the gate centroids of two devices."""
    centres = {}
    for key, gate in drawn_gates(part):
        centres.setdefault(key, []).append((gate.left + gate.right) / 2)
    for key in (first, second):
        if key not in centres:
            raise ValueError(f"cell {part.cell.name} has no drawn gate of device {key!r}")
    mean = {key: sum(values) / len(values) for key, values in centres.items()}
    return abs(mean[first] - mean[second])
