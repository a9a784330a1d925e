"""Layout primitives for SG13G2."""

from .capacitors import CapGroup, cap_array, unit_capacitance, unit_side
from .channel import Channel, drop, label, riser, wire
from .part import Part
from .resistors import count_squares, serpentine
from .rings import ring_gaps, ring_nwell, ring_sub, untied_sides
from .shield import line_capacitance, shielded_route
from .transistors import centroid_offset, interleave, mirror, mos, pair, row, unit_order

__all__ = [
    "CapGroup",
    "Channel",
    "Part",
    "cap_array",
    "centroid_offset",
    "count_squares",
    "drop",
    "interleave",
    "label",
    "line_capacitance",
    "mirror",
    "mos",
    "pair",
    "riser",
    "ring_gaps",
    "ring_nwell",
    "ring_sub",
    "row",
    "serpentine",
    "shielded_route",
    "unit_capacitance",
    "unit_order",
    "unit_side",
    "untied_sides",
    "wire",
]
