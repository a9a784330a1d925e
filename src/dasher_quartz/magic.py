"""Magic extraction of wiring capacitance."""

import re
import subprocess
from pathlib import Path

from . import kit

VALUE = re.compile(r"^([0-9.]+(?:[eE][+-]?[0-9]+)?)([fpnu]?)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def read_capacitors(path):
    """Capacitances between net pairs in a SPICE file, in farad, summed over parallel elements."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no netlist {path}")
    found = {}
    for line in path.read_text().splitlines():
        if line[:1].upper() != "C":
            continue
        fields = line.split()
        match = VALUE.match(fields[3]) if len(fields) == 4 else None
        if not match:
            raise ValueError(f"unparsed capacitor line in {path}: {line!r}")
        key = frozenset(fields[1:3])
        found[key] = found.get(key, 0.0) + float(match.group(1)) * SCALE[match.group(2)]
    if not found:
        raise ValueError(f"no capacitor in {path}")
    return found


def extract(gds, top, folder, timeout=300):
    """Extract a cell's wiring capacitance with Magic and the kit's set-up, and return the netlist's path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rc = kit.pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise kit.KitError(f"the kit has no Magic set-up at {rc}")
    netlist = folder / f"{top}.spice"
    netlist.unlink(missing_ok=True)
    script = folder / "extract.tcl"
    script.write_text("\n".join([
        "gds readonly true", f"gds read {Path(gds).resolve()}", f"load {top}", "select top cell",
        "extract all", "ext2spice cthresh 0", f"ext2spice -o {netlist.resolve()}", "quit -noprompt", ""]))

    # Run Magic without a display, in the folder that takes its .ext files
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script.resolve())],
                            cwd=folder, capture_output=True, text=True, timeout=timeout)
    if result.returncode != 0 or not netlist.is_file():
        raise RuntimeError(f"Magic did not extract {top} from {gds}: {result.stdout[-1500:]}{result.stderr[-1500:]}")
    return netlist
