"""xo_route test layout."""

import klayout.db as db

from .. import kit
from ..checks.guards import Shield
from ..primitives.part import pin_label
from ..primitives.shield import shielded_route

# Route length and signal width, in um
LENGTH = 200.0
WIDTH = 0.3

PORTS = ["xa", "xb", "vss"]

# Shields that the guard check holds: each signal's Metal3 between vss on Metal1 and Metal5
GUARDS = tuple(Shield(net, "Metal3", "vss", "Metal1", "Metal5") for net in ("xa", "xb"))


def build(layout, name="xo_route", length=LENGTH):
    """Draw the XA and XB routes side by side, sharing the shield between them."""
    top = layout.create_cell(name)
    xa = shielded_route(layout, [(0, 0), (length, 0)], width=WIDTH, net="xa", shield="vss", name=f"{name}_xa")

    # Put XB one shield pitch up, so that its lower shield and tie pads fall on XA's upper ones
    pitch = xa.info["width"] + 2 * xa.info["space"] + xa.info["shield_width"]
    xb = shielded_route(layout, [(0, pitch * kit.DBU), (length, pitch * kit.DBU)], width=WIDTH,
                        net="xb", shield="vss", name=f"{name}_xb")
    for part in (xa, xb):
        top.insert(db.CellInstArray(part.cell.cell_index(), db.Trans()))

    # Label the start of each signal and the first tie pad of XA's lower shield
    labels = [("xa", "Metal2", xa.pins["start"][0]), ("xb", "Metal2", xb.pins["start"][0]),
              ("vss", "Metal3", xa.pins["shield"][1])]
    for net, layer_name, box in labels:
        pin_label(top, layer_name, net, box)
    return top

