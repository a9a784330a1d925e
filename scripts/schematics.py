# Schematic writer for the generated cells

import sys
from pathlib import Path

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root / "src"))

from dasher_quartz.blocks import bias_ref_devices, xo_ccap, xo_core_devices

WRITERS = {
    "bias_ref": bias_ref_devices.netlist,
    "xo_ccap": xo_ccap.netlist,
    "xo_core": xo_core_devices.netlist,
    "xo32k": xo_core_devices.top_netlist,
}


def main(names):
    unknown = sorted(set(names) - set(WRITERS))
    if unknown:
        print(f"schematics: no writer for {unknown}, the cells are {sorted(WRITERS)}", file=sys.stderr)
        return 1
    for name in names or sorted(WRITERS):
        target = root / "cells" / f"{name}.spice"
        target.write_text(WRITERS[name]())
        print(f"wrote {target.relative_to(root)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
