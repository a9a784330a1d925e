"""Layout primitives for SG13G2."""

from .channel import Channel, drop, label, riser, wire
from .part import Part
from .resistors import count_squares, serpentine
from .rings import ring_gaps, ring_nwell, ring_sub, untied_sides
from .transistors import centroid_offset, interleave, mirror, mos, pair, row, unit_order

__all__ = [
    "Channel",
    "Part",
    "centroid_offset",
    "count_squares",
    "drop",
    "interleave",
    "label",
    "mirror",
    "mos",
    "pair",
    "riser",
    "ring_gaps",
    "ring_nwell",
    "ring_sub",
    "row",
    "serpentine",
    "unit_order",
    "untied_sides",
    "wire",
]
