# Shielded-route capacitance, drawn against extracted

import sys
import tempfile
from pathlib import Path

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root / "src"))

import klayout.db as db

from dasher_quartz import kit, magic
from dasher_quartz.primitives import shielded_route
from dasher_quartz.primitives.part import pin_label

LENGTH = 100.0

# Sizes to compare, each a set of shielded_route options
VARIANTS = [
    {"width": 0.3, "space": 0.5, "sides": ()},
    {"width": 0.3, "space": 0.24},
    {"width": 0.3, "space": 0.5},
    {"width": 0.3, "space": 1.0},
    {"width": 0.3, "space": 2.0},
    {"width": 0.2, "space": 0.5},
    {"width": 0.6, "space": 0.5},
    {"width": 0.3, "space": 0.5, "cover": 2.0},
]


def route_gds(options, path):
    """One labelled route of LENGTH um in a top cell of its own, and its part."""
    layout = kit.new_layout()
    part = shielded_route(layout, [(0, 0), (LENGTH, 0)], net="sig", **options)
    top = layout.create_cell("route")
    top.insert(db.CellInstArray(part.cell.cell_index(), db.Trans()))
    pin_label(top, "Metal2", "sig", part.pins["start"][0])
    pin_label(top, "Metal3", "vss", part.pins["shield"][0])
    layout.write(str(path))
    return part


def main():
    print("| width, um | space, um | sides | cover, um | drawn, fF/um | extracted, fF/um | difference |")
    print("|---|---|---|---|---|---|---|")
    with tempfile.TemporaryDirectory() as folder:
        for number, options in enumerate(VARIANTS):
            run = Path(folder) / f"route{number}"
            run.mkdir()
            part = route_gds(options, run / "route.gds")
            capacitors = magic.read_capacitors(magic.extract(run / "route.gds", "route", run))
            extracted = capacitors[frozenset(("sig", "vss"))] * 1e15 / LENGTH
            drawn = part.info["capacitance"]
            sides = ", ".join(part.info["sides"]) or "none"
            print(f"| {part.info['width'] / 1000:g} | {part.info['space'] / 1000:g} | {sides} | "
                  f"{options.get('cover', 0.5):g} | {drawn:.4f} | {extracted:.4f} | {100 * (drawn / extracted - 1):+.1f} % |",
                  flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
