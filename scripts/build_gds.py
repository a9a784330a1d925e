# Build one block's GDS with KLayout

import sys
from pathlib import Path

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root / "src"))

from dasher_quartz import kit
from dasher_quartz.blocks import BLOCKS

# Read the cell and output from -rd variables
name = globals().get("cell", "bias_ref")
output = Path(globals().get("output", f"build/gds/{name}.gds"))

# Stop with status 1 on an unknown cell, since klayout -zz exits 0 on SystemExit with a message
if name not in BLOCKS:
    print(f"build_gds: no block named {name!r}, the blocks are {sorted(BLOCKS)}", file=sys.stderr)
    sys.exit(1)

print(f"drawing {name}")
layout = kit.new_layout(kit.KIT)
top = BLOCKS[name](layout)

# Write the top cell and what it uses
output.parent.mkdir(parents=True, exist_ok=True)
options = kit.db.SaveLayoutOptions()
options.select_cell(top.cell_index())
layout.write(str(output), options)
print(f"wrote {output}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
