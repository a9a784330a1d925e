"""gm/ID sizing and current budgets."""

import math
import numbers
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .. import spice
from .inputs import RANGES, AnalysisError

KIT = "ihp-sg13g2"
TABLES = Path(__file__).resolve().parent / "tables"

COLUMNS = ("kind", "device", "corner", "length_um", "vds_v", "vgs_v",
           "id_a_per_um", "gm_s", "gm_id_per_v", "gds_s", "cgg_f")
NUMBERS = COLUMNS[3:]
KINDS = ("sweep", "off")

# Input limits, past which a unit is taken to be wrong
GM_LIMIT = RANGES["conductance"][1]
CURRENT_LIMIT = RANGES["current"][1]
MIN_WIDTH = 0.15
MAX_WIDTH = 1e4
LENGTH_MATCH = 1e-6


class GmIdError(AnalysisError):
    """A gm/ID table, sizing target or budget item that cannot be used."""


@dataclass(frozen=True)
class Curve:
    """One device, length and corner of the table, in rising VGS."""

    vgs: tuple
    current: tuple
    gm: tuple
    ratio: tuple
    gds: tuple
    cgg: tuple

    def solve(self, target):
        """VGS and ID/W where gm/ID equals target, above the VGS of the largest gm/ID."""
        peak = max(range(len(self.ratio)), key=self.ratio.__getitem__)
        if target > self.ratio[peak]:
            raise GmIdError(f"gm/ID of {target:.4g} /V is not reachable; the largest is "
                            f"{self.ratio[peak]:.4g} /V at VGS = {self.vgs[peak]:.3f} V")
        if target == self.ratio[peak]:
            return self.vgs[peak], self.current[peak]

        # Walk down the branch to the first segment that brackets the target
        for index in range(peak, len(self.ratio) - 1):
            high, low = self.ratio[index], self.ratio[index + 1]
            if high >= target >= low and high > low:
                fraction = (high - target) / (high - low)
                near, far = math.log(self.current[index]), math.log(self.current[index + 1])
                vgs = self.vgs[index] + fraction * (self.vgs[index + 1] - self.vgs[index])
                return vgs, math.exp(near + fraction * (far - near))
        raise GmIdError(f"gm/ID of {target:.4g} /V needs a VGS beyond the supply; the smallest is "
                        f"{min(self.ratio[peak:]):.4g} /V at VGS = {self.vgs[-1]:.3f} V")


@dataclass(frozen=True)
class Table:
    """Sweeps and off-currents of one kit, keyed by device, corner and length."""

    kit: str
    curves: dict
    off: dict

    def key(self, device, length, corner):
        devices = sorted({key[0] for key in self.curves})
        if device not in devices:
            raise GmIdError(f"unknown device {device!r}; the {self.kit} table has {', '.join(devices)}")
        corners = sorted({key[1] for key in self.curves})
        if corner not in corners:
            raise GmIdError(f"unknown corner {corner!r}; the {self.kit} table has {', '.join(corners)}")
        length = finite("length", length)
        lengths = sorted({key[2] for key in self.curves if key[:2] == (device, corner)})
        for known in lengths:
            if abs(known - length) <= LENGTH_MATCH:
                return device, corner, known
        raise GmIdError(f"L = {length:g} um is not in the {self.kit} table; it has "
                        f"{', '.join(f'{known:g}' for known in lengths)} um")

    def curve(self, device, length, corner):
        return self.curves[self.key(device, length, corner)]

    def off_current(self, device, length, corner):
        return self.off[self.key(device, length, corner)]


def finite(name, value):
    """A real, finite number as a float, or a clear refusal."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise GmIdError(f"{name} {value!r} is not a number")
    if not math.isfinite(value):
        raise GmIdError(f"{name} {value!r} is not finite")
    return float(value)


def read_table(path, kit=None):
    """Read a gm/ID table from a CSV file, refusing any line that does not parse."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise GmIdError(f"cannot read gm/ID table {path}: {error}") from error

    header = None
    sweeps = {}
    first = {}
    offs = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        where = f"{path} line {line_number}"
        fields = [field.strip() for field in line.split(",")]

        # Take the first plain line as the column names
        if header is None:
            missing = [name for name in COLUMNS if name not in fields]
            if missing:
                raise GmIdError(f"{where}: column {', '.join(missing)} missing")
            header = fields
            continue
        if len(fields) != len(header):
            raise GmIdError(f"{where}: {len(fields)} fields where the header has {len(header)}")
        row = dict(zip(header, fields))

        # Parse the numbers and refuse values no device gives
        values = {}
        for name in NUMBERS:
            try:
                values[name] = float(row[name])
            except ValueError:
                raise GmIdError(f"{where}: {name} {row[name]!r} is not a number") from None
            if not math.isfinite(values[name]):
                raise GmIdError(f"{where}: {name} {row[name]!r} is not finite")
        if row["kind"] not in KINDS:
            raise GmIdError(f"{where}: kind {row['kind']!r} is neither sweep nor off")
        for name in ("length_um", "id_a_per_um", "gm_id_per_v"):
            if values[name] <= 0:
                raise GmIdError(f"{where}: {name} {row[name]} is not positive")
        if abs(values["gm_id_per_v"] * values["id_a_per_um"] - values["gm_s"]) > 1e-3 * values["gm_s"]:
            raise GmIdError(f"{where}: gm_id_per_v {row['gm_id_per_v']} disagrees with gm_s / id_a_per_um")

        # File the row under its device, corner and length
        key = (row["device"], row["corner"], values["length_um"])
        if row["kind"] == "off":
            if key in offs:
                raise GmIdError(f"{where}: second off row, after line {offs[key][0]}")
            offs[key] = (line_number, values["id_a_per_um"])
            continue
        sweep = sweeps.setdefault(key, {name: [] for name in NUMBERS})
        first.setdefault(key, line_number)
        if sweep["vgs_v"] and values["vgs_v"] <= sweep["vgs_v"][-1]:
            raise GmIdError(f"{where}: vgs_v {row['vgs_v']} does not rise")
        for name in NUMBERS:
            sweep[name].append(values[name])

    # Check that every sweep has its off row and enough points
    if not sweeps and not offs:
        raise GmIdError(f"{path}: the table is empty")
    curves = {}
    for key, sweep in sweeps.items():
        if len(sweep["vgs_v"]) < 2:
            raise GmIdError(f"{path} line {first[key]}: sweep of {key} has a single point")
        if key not in offs:
            raise GmIdError(f"{path} line {first[key]}: sweep of {key} has no off row")
        curves[key] = Curve(*(tuple(sweep[name]) for name in
                              ("vgs_v", "id_a_per_um", "gm_s", "gm_id_per_v", "gds_s", "cgg_f")))
    for key, (line_number, _) in offs.items():
        if key not in sweeps:
            raise GmIdError(f"{path} line {line_number}: off row of {key} has no sweep")
    off = {key: current for key, (_, current) in offs.items()}
    return Table(kit or path.stem, curves, off)


@lru_cache(maxsize=None)
def table(kit=KIT):
    """The committed gm/ID table of a kit."""
    known = sorted(path.stem for path in TABLES.glob("*.csv"))
    if kit not in known:
        raise GmIdError(f"no gm/ID table for kit {kit!r}; tables exist for {', '.join(known) or 'no kit'}")
    return read_table(TABLES / f"{kit}.csv", kit)


def size(device, gm, current, length, corner, kit=KIT):
    """Width in um that gives a transconductance gm (S) at a drain current (A).

    The gate voltage is the one where the table's gm/ID equals gm / current,
    taken on the branch above the VGS of the largest gm/ID. Between table
    points log(ID/W) is interpolated linearly in gm/ID, and the width is the
    current over that ID/W. The length must be one of the table's, in um.

    The table holds single fingers 1 um wide, and the kit's models change the
    current per um with finger width. A 5 um PMOS finger at L = 1 um carries
    about a tenth less than five 1 um fingers at tt. Draw the result as about
    round(W) fingers, where it holds within a per cent or two.

    Refused inputs:

    * a gm or current that is not a finite number,
    * gm not above 0 or over 1e-2 S, and current not above 0 or over 1e-3 A,
      since a larger value is most likely given in the wrong unit,
    * a gm/ID above the table's largest at that length and corner, or below its
      smallest, which would need a VGS beyond the supply,
    * an unknown device or corner, or a length that is not in the table,
    * a width under the kit minimum of 0.15 um or over 1e4 um, which is also
      where a tiny gm or current ends up.
    """
    gm = finite("gm", gm)
    current = finite("current", current)
    if not 0 < gm <= GM_LIMIT:
        raise GmIdError(f"gm of {gm:g} S must lie above 0 and at most {GM_LIMIT:g} S")
    if not 0 < current <= CURRENT_LIMIT:
        raise GmIdError(f"current of {current:g} A must lie above 0 and at most {CURRENT_LIMIT:g} A")
    curve = table(kit).curve(device, length, corner)
    _, density = curve.solve(gm / current)
    width = current / density
    if not MIN_WIDTH <= width <= MAX_WIDTH:
        raise GmIdError(f"{device} needs W = {width:.4g} um for gm = {gm:g} S at {current:g} A, "
                        f"outside {MIN_WIDTH:g} to {MAX_WIDTH:g} um")
    return width


def off_current(device, width, length, corner, kit=KIT):
    """Drain current in A of an off device, gate at source and |VDS| at the corner's supply.

    The table's value for W = 1 um is scaled by the width in um, which must lie
    between 0.15 and 1e4 um. Narrow-width effects are not modelled. The kit's
    models give a 0.15 um or a 20 um NMOS finger at L = 0.13 um and ff_hot about
    twice the leakage per um of a 1 um finger, so the figure holds for fingers
    near 1 um wide and is low for a narrow single finger.
    """
    width = finite("width", width)
    if not MIN_WIDTH <= width <= MAX_WIDTH:
        raise GmIdError(f"W of {width:g} um lies outside {MIN_WIDTH:g} to {MAX_WIDTH:g} um")
    return table(kit).off_current(device, length, corner) * width


@dataclass(frozen=True)
class Branch:
    """A branch current in A at each locked corner."""

    name: str
    currents: dict


@dataclass(frozen=True)
class Off:
    """Identical off devices, each with the gate at the source."""

    name: str
    device: str
    width: float
    length: float
    count: int = 1


@dataclass(frozen=True)
class Budget:
    """Supply current per item and in total at each locked corner, in A."""

    lines: tuple
    totals: dict

    def markdown(self):
        """The budget as a table in nA, one row per item and a total row."""
        corners = list(self.totals)
        text = ["| Item | " + " | ".join(f"{corner}, nA" for corner in corners) + " |",
                "|---" * (len(corners) + 1) + "|"]
        for name, currents in self.lines + (("Total", self.totals),):
            text.append(f"| {name} | " + " | ".join(f"{currents[corner] * 1e9:.2f}" for corner in corners) + " |")
        return "\n".join(text) + "\n"


def branch_currents(branch):
    """A branch's currents, checked against the locked corners."""
    currents = dict(branch.currents)
    missing = [corner for corner in spice.CORNERS if corner not in currents]
    if missing:
        raise GmIdError(f"branch {branch.name!r} has no current at {', '.join(missing)}")
    extra = [corner for corner in currents if corner not in spice.CORNERS]
    if extra:
        raise GmIdError(f"branch {branch.name!r} names unknown corner {', '.join(map(str, extra))}")
    for corner in spice.CORNERS:
        current = finite(f"branch {branch.name!r} current at {corner}", currents[corner])
        if not 0 <= current <= CURRENT_LIMIT:
            raise GmIdError(f"branch {branch.name!r} current at {corner} of {current:g} A "
                            f"lies outside 0 to {CURRENT_LIMIT:g} A")
        currents[corner] = current
    return currents


def budget(items, kit=KIT):
    """Supply current of branches and off devices at each locked corner.

    A Branch gives its own current at every locked corner, between 0 and 1e-3 A.
    An Off item takes off_current of its device times its count.
    """
    table(kit)
    items = list(items)
    if not items:
        raise GmIdError("the budget has no items")
    lines = []
    for item in items:
        if isinstance(item, Branch):
            currents = branch_currents(item)
        elif isinstance(item, Off):
            if isinstance(item.count, bool) or not isinstance(item.count, int) or item.count < 1:
                raise GmIdError(f"off item {item.name!r} has count {item.count!r}, not a whole number from 1")
            currents = {corner: off_current(item.device, item.width, item.length, corner, kit) * item.count
                        for corner in spice.CORNERS}
        else:
            raise GmIdError(f"budget item {item!r} is neither a Branch nor an Off")
        lines.append((item.name, currents))
    totals = {corner: sum(currents[corner] for _, currents in lines) for corner in spice.CORNERS}
    return Budget(tuple(lines), totals)


def worst(totals):
    """The corner with the largest total current."""
    if not totals:
        raise GmIdError("no totals to compare")
    return max(totals, key=totals.get)
