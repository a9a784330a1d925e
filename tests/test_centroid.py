"""Gate centroids of a drawn row."""

from fractions import Fraction

import klayout.db as db
import pytest

from conftest import shifted
from dasher_quartz import kit
from dasher_quartz.checks import centroid
from dasher_quartz.primitives import Channel, row, wire


def wired(order, shift=None):
    """A row in a top cell with each device's pins joined by a channel, one device's units moved by shift."""
    layout = kit.new_layout()
    part = row(layout, "nmos", 1.0, 0.5, order, name="row")
    if shift:
        part = shifted(layout, part, *shift)
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(part.cell.cell_index(), db.Trans()))

    # Join every terminal of a device, and every dummy terminal to one net
    pins = [(box, label) for label, boxes in part.pins.items() for box in boxes]
    channel = Channel("join", bottom=part.cell.bbox().top + 1000, below=pins)
    channel.assign()
    wire(top, channel)
    return layout, part


def offsets(layout, part):
    found = centroid.row_devices(layout, "top", part.cell.name)
    for device, offset in zip(found.devices, found.offsets()):
        print(f"  {len(device.gates)} gates, diode {device.diode()}: {offset} dbu")
    return found


@pytest.mark.parametrize("order", ["DabbaD", "DbaabD", "DababbabaD"])
def test_common_centroid_row_is_exact(order):
    layout, part = wired(order)
    found = offsets(layout, part)
    assert len(found.devices) == 3
    assert all(offset == 0 for offset in found.offsets())


@pytest.mark.parametrize("key", ["a", "b"])
def test_one_dbu_shift_is_seen(key):
    layout, part = wired("DabbaD", shift=(key, 1))
    found = offsets(layout, part)
    moved = [offset for device, offset in zip(found.devices, found.offsets()) if offset != 0]
    assert moved == [1]


@pytest.mark.parametrize("order", ["DbabaD", "DababD"])
def test_one_pitch_shift_is_seen_in_either_order(order):
    layout, part = wired(order)
    found = offsets(layout, part)
    half = Fraction(part.info["pitch"], 2)
    live = sorted((device for device in found.devices if not device.diode()), key=lambda device: device.gates[0].left)
    assert len(live) == 2
    assert [device.centroid() - found.centre() for device in live] == [-half, half]


def test_dummies_sit_on_one_net():
    layout, _ = wired("DabbaD")
    found = centroid.row_devices(layout, "top", "row")
    dummies = [device for device in found.devices if len(device.gates) == 2 and device.diode()]
    assert len(dummies) == 1
    assert dummies[0].diffusion == (dummies[0].gate, dummies[0].gate)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        centroid.row_devices(tmp_path / "absent.gds", "top", "row")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n")
    with pytest.raises(ValueError):
        centroid.row_devices(garbled, "top", "row")


def test_unknown_cells_fail():
    layout, _ = wired("DabbaD")
    with pytest.raises(ValueError, match="no cell named 'nocell'"):
        centroid.row_devices(layout, "nocell", "row")
    with pytest.raises(ValueError, match="no cell named 'nocell'"):
        centroid.row_devices(layout, "top", "nocell")


def test_row_placed_twice_or_without_gates_fails():
    layout, part = wired("DabbaD")
    top = layout.cell("top")
    empty = layout.create_cell("empty")
    top.insert(db.CellInstArray(empty.cell_index(), db.Trans(0, -100000)))
    empty.shapes(kit.layer(layout, "Metal1")).insert(db.Box(0, 0, 1000, 1000))
    with pytest.raises(ValueError, match="has no drawn gate"):
        centroid.row_devices(layout, "top", "empty")
    top.insert(db.CellInstArray(part.cell.cell_index(), db.Trans(0, 100000)))
    with pytest.raises(ValueError, match="placed 2 times"):
        centroid.row_devices(layout, "top", "row")
