"""xo_ccap layout and schematic."""

import klayout.db as db

from ..primitives.capacitors import CapGroup, cap_array, unit_side
from ..primitives.part import pin_label

# Coupling capacitance of each group, in farad
CAPACITANCE = 0.5e-12

# Groups of the core: the pair at XA takes its gate coupling from XB, and the pair at XB from XA
GROUPS = {
    "a": CapGroup("ccna", "gna", "xb", 2),
    "b": CapGroup("ccpa", "gpa", "xb", 2),
    "c": CapGroup("ccpb", "gpb", "xa", 2),
    "d": CapGroup("ccnb", "gnb", "xa", 2),
}

# Unit order, top row first. Each group's two units are images of each other under a half
# turn about the array centre, and the A side mirrors the B side left to right.
ORDER = ["abcd", "dcba"]

PORTS = ["xa", "xb", "gna", "gpa", "gnb", "gpb", "vss"]

# Groups that the centroid check holds on the array centre
CENTROIDS = [f"caps:{group.name}={group.top}/{group.bottom}" for group in GROUPS.values()]

# Nothing for the guard check: the array has no diffusion for a ring to tie, and its vss shield tracks
# run beside its tracks on Metal4 rather than below and above them as a Shield declares
GUARDS = ()


def side(capacitance=CAPACITANCE):
    """MIM side of one unit, in um."""
    units = {group.units for group in GROUPS.values()}
    if len(units) != 1:
        raise ValueError("every coupling capacitor takes the same number of units")
    return unit_side(capacitance / units.pop())


def build(layout, name="xo_ccap", capacitance=CAPACITANCE, order=ORDER):
    """Draw xo_ccap into a layout and return its top cell."""
    top = layout.create_cell(name)
    array = cap_array(layout, GROUPS, side(capacitance), order, dummy="vss", name=f"{name}_array")
    top.insert(db.CellInstArray(array.cell.cell_index(), db.Trans()))

    # Label every port on its metal
    for net in PORTS:
        pin_label(top, array.info["pin_layers"][net], net, array.pins[net][0])
    return top


def netlist(capacitance=CAPACITANCE):
    """The schematic of xo_ccap, one cap_cmim line for each unit."""
    width = f"{side(capacitance):.2f}u"
    lines = [
        "* xo_ccap: coupling capacitors of the oscillator core",
        "* Written by scripts/schematics.py from src/dasher_quartz/blocks/xo_ccap.py",
        "",
        f".subckt xo_ccap {' '.join(PORTS)}",
    ]
    for group in GROUPS.values():
        for unit in range(1, group.units + 1):
            lines.append(f"x{group.name}_{unit} {group.top} {group.bottom} cap_cmim w={width} l={width}")
    lines += [".ends xo_ccap", ""]
    return "\n".join(lines)
