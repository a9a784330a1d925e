"""Parts and shared geometry helpers."""

import math
from dataclasses import dataclass, field

import klayout.db as db

from .. import kit

# Pin box side and the closest pitch of two Metal2 stubs, in dbu
PIN = 300
PIN_PITCH = 500


@dataclass
class Part:
    """A drawn primitive: its cell, its Metal1 pins and what it was drawn from."""

    cell: db.Cell
    pins: dict[str, list[db.Box]]
    info: dict = field(default_factory=dict)


def length_string(dbu):
    """A length in dbu as a PCell string, such as '0.500u'."""
    return f"{dbu / 1000:.3f}u"


def size(name, value, low, high):
    """A size in um, checked against its range and the 5 nm grid, in dbu."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a number of um, not {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name} = {value} um is outside {low} to {high} um")
    dbu = kit.to_dbu(value)
    if abs(dbu - value / kit.DBU) > 0.01:
        raise ValueError(f"{name} = {value} um is off the 5 nm grid")
    return dbu


def snap_down(value):
    """Round dbu down to the 5 nm grid."""
    return 5 * math.floor(value / 5)


def snap_up(value):
    """Round dbu up to the 5 nm grid."""
    return 5 * math.ceil(value / 5)


def cell_name(layout, name, default):
    """A free cell name: the caller's, which must be new, or a numbered default."""
    if name is None:
        return layout.unique_cell_name(default)
    if not isinstance(name, str) or not name:
        raise ValueError(f"a cell name must be a non-empty string, not {name!r}")
    if layout.has_cell(name):
        raise ValueError(f"the layout already has a cell named {name!r}")
    return name


def region(cell, layer_name):
    """Merged shapes of one kit layer in a cell and everything below it."""
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(kit.layer(layout, layer_name))).merged()


def add_box(cell, layer_name, box):
    """Draw one box on a kit layer."""
    cell.shapes(kit.layer(cell.layout(), layer_name)).insert(box)


def add_region(cell, layer_name, shapes):
    """Draw a region on a kit layer."""
    cell.shapes(kit.layer(cell.layout(), layer_name)).insert(shapes)


def pin_label(cell, layer_name, net, box):
    """A pin box on a metal's pin layer and the net's text at its centre."""
    layout = cell.layout()
    cell.shapes(kit.layer(layout, f"{layer_name}.pin")).insert(box)
    cell.shapes(kit.layer(layout, f"{layer_name}.text")).insert(db.Text(net, db.Trans(box.center().to_v())))


def pin_box(centre_x, top):
    """A square Metal1 pin box hanging from the top edge."""
    half = PIN // 2
    return db.Box(centre_x - half, top - PIN, centre_x + half, top)
