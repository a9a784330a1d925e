"""ngspice runs with the SG13G2 models."""

import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

from . import kit

# Locked corners: process, temperature, supply and resistor/capacitor corner
CORNERS = {
    "tt": ("tt", 27.0, 1.2, "typ"),
    "ss_cold": ("ss", -40.0, 1.08, "wcs"),
    "ff_hot": ("ff", 85.0, 1.32, "bcs"),
}

# Crossings of the locked corners, in the same form: each at the other supply, and each MOS corner
# with the opposite resistor and capacitor corner at that corner's temperature and supply
CROSSINGS = {
    "ss_cold_high": ("ss", -40.0, 1.32, "wcs"),
    "ff_hot_low": ("ff", 85.0, 1.08, "bcs"),
    "ss_hot": ("ss", 85.0, 1.32, "bcs"),
    "ff_cold": ("ff", -40.0, 1.08, "wcs"),
}
CONDITIONS = {**CORNERS, **CROSSINGS}

# A printed figure, a plain number, and the words that ngspice adds after a measurement
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=(.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
MEASURE_WORDS = ("at=", "from=", "to=", "targ=", "trig=")
MISSING = re.compile(r"\bnot available\b", re.IGNORECASE)


class SpiceError(RuntimeError):
    """An ngspice run that failed or printed nothing usable."""


def models():
    """Folder of the kit's ngspice models and compiled devices."""
    root = kit.pdk_root() / "libs.tech" / "ngspice"
    for part in ("models", "osdi"):
        if not (root / part).is_dir():
            raise SpiceError(f"kit ngspice {part} missing under {root}")
    return root


def header(corner, seed=None):
    """Model and temperature lines for a locked corner or a crossing.

    With a seed, the MOS devices take the kit's mismatch models of the corner
    and ngspice draws them from that seed.
    """
    if corner not in CONDITIONS:
        raise SpiceError(f"unknown corner {corner!r}")
    process, temp, _, passive = CONDITIONS[corner]
    return model_lines(process, temp, passive, seed)


def model_lines(process, temp, passive, seed=None):
    """Model and temperature lines for a MOS corner, a temperature and a resistor and capacitor corner."""
    if seed is None:
        lines = ""
        library = f"mos_{process}"
    elif isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise SpiceError(f"mismatch seed {seed!r} is not a whole number from 1")
    else:
        lines = f".options seed={seed}\n"
        library = f"mos_{process}_mismatch"
    return lines + (
        f".lib cornerMOSlv.lib {library}\n"
        f".lib cornerRES.lib res_{passive}\n"
        f".lib cornerCAP.lib cap_{passive}\n"
        f".temp {temp}\n"
    )


def run(deck, folder=None, timeout=300, figures=()):
    """Run a deck in batch mode and return its printed name = value pairs.

    Every name in figures must be among them.
    """
    root = models()
    work = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="ngspice_"))
    work.mkdir(parents=True, exist_ok=True)

    # Write an own start-up file, since the kit's one reads $PDK
    (work / ".spiceinit").write_text(
        "set ngbehavior=hsa\n"
        "set num_threads=1\n"
        f"setcs sourcepath = ( $sourcepath {root / 'models'} )\n"
        f"osdi '{root / 'osdi' / 'psp103.osdi'}'\n"
        f"osdi '{root / 'osdi' / 'r3_cmc.osdi'}'\n"
    )
    (work / "deck.sp").write_text(deck)

    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True,
            text=True, timeout=timeout, env=dict(os.environ, HOME=str(work)),
        )
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice ran over {timeout} s") from error
    (work / "deck.log").write_text(result.stdout + result.stderr)

    # Refuse any error line, then collect the printed values
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error") or "fatal" in line.lower()]
    if result.returncode != 0 or errors:
        raise SpiceError(f"ngspice failed in {work}: {errors[:3] or result.returncode}")
    return parse(result.stdout + result.stderr, figures)


def number(word):
    """A finite number written as ngspice prints it, or None."""
    if not NUMBER.match(word):
        return None
    value = float(word)
    return value if math.isfinite(value) else None


def parse(text, figures=()):
    """Collect name = value lines, where a name printed twice keeps its last value.

    A line of that form whose value is not a plain finite number, a warning
    that a vector is not available, and a missing figure each raise, naming
    the line or the figure.
    """
    values = {}
    for index, line in enumerate(text.splitlines(), start=1):
        if MISSING.search(line):
            raise SpiceError(f"ngspice output line {index}: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue

        # Read the value, then any at=, targ= or trig= pairs after it
        words = match.group(2).split() or [""]
        value, tail = number(words[0]), words[1:]
        readable = (value is not None and len(tail) % 2 == 0
                    and all(word in MEASURE_WORDS for word in tail[0::2])
                    and all(number(word) is not None for word in tail[1::2]))
        if not readable:
            raise SpiceError(f"ngspice output line {index}: cannot read {line.strip()!r}")
        values[match.group(1)] = value

    if not values:
        raise SpiceError("ngspice printed no values")
    missing = [name for name in figures if name not in values]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)}")
    return values


def data(path, count, least=1):
    """Rows of an ngspice wrdata file, each of exactly count finite numbers."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path.name}")
    rows = []
    for index, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        row = [number(word) for word in line.split()]
        if None in row:
            raise SpiceError(f"{path.name} line {index}: cannot read {line.strip()!r}")
        if len(row) != count:
            raise SpiceError(f"{path.name} line {index}: expected {count} finite numbers, "
                             f"read {line.strip()!r}")
        rows.append(row)
    if len(rows) < least:
        raise SpiceError(f"{path.name} holds {len(rows)} rows, fewer than {least}")
    return rows
