"""Crystal models and their measurement."""

import math
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .analysis.inputs import AnalysisError, check

TARGET = 32768.0
MODEL = Path(__file__).resolve().parents[2] / "models" / "xtal.spice"


class CrystalError(ValueError):
    """A crystal model, run or figure that cannot be used."""


@dataclass(frozen=True)
class Crystal:
    """Intended element values of one subcircuit, in SI units."""

    name: str
    inductance: float | None
    capacitance: float | None
    shunt: float
    resistance: float = 40e3
    target: float | None = None

    @property
    def motional(self):
        return self.inductance is not None


CRYSTALS = {
    "xtal_paper": Crystal("xtal_paper", 10e3, 2.5e-15, 10e-12),
    "xtal_32k": Crystal("xtal_32k", 9436.27, 2.5e-15, 10e-12, target=TARGET),
    "xtal_32k_lowq": Crystal("xtal_32k_lowq", 94.3627, 250e-15, 10e-12, target=TARGET),
    "xtal_c0": Crystal("xtal_c0", None, None, 10e-12),
}

# Limits of the model test: ppm for frequencies, percent otherwise
LIMITS = {
    "series": 1.0,
    "parallel": 1.0,
    "resistance": 0.1,
    "quality": 1.0,
    "shunt": 0.1,
    "ringdown": 1.0,
}
UNITS = {"series": "ppm", "parallel": "ppm", "resistance": "%", "quality": "%",
         "shunt": "%", "ringdown": "%"}
QUANTITIES = {"series": "frequency", "parallel": "frequency", "resistance": "resistance",
              "quality": "quality factor", "shunt": "capacitance", "ringdown": "resistance"}

# Sweep width in half-power bandwidths, and points a sweep
SERIES_SPAN = 5.0
PARALLEL_SPAN = 2.0
POINTS = 4001


def crystal(name):
    """Intended values of a subcircuit by name."""
    if name not in CRYSTALS:
        raise CrystalError(f"no crystal named {name!r}; the models are {', '.join(CRYSTALS)}")
    return CRYSTALS[name]


def positive(name, value, quantity):
    """Return value as a float above zero within the range of its quantity, or refuse it."""
    try:
        return check(name, value, quantity, positive=True)
    except AnalysisError as refusal:
        raise CrystalError(str(refusal)) from refusal


# Hand values

def series_resonance(part):
    """Series resonance 1 / (2 pi sqrt(L1 C1)) in Hz."""
    return 1 / (2 * math.pi * math.sqrt(part.inductance * part.capacitance))


def parallel_lossless(part):
    """Lossless parallel resonance fs sqrt(1 + C1/C0) in Hz."""
    return series_resonance(part) * math.sqrt(1 + part.capacitance / part.shunt)


def parallel_resonance(part, r1):
    """Upper zero-phase frequency of the two-pin crystal in Hz.

    The pin admittance j w C0 + 1 / (r1 + j X) is real where the arm
    reactance is X = (1 + sqrt(1 - 4 (w C0 r1)^2)) / (2 w C0). With
    X = w L1 - 1 / (w C1) this gives w^2 directly, and three passes settle
    the slow dependence of the root on w.
    """
    r1 = positive("r1", r1, "resistance")
    omega = 2 * math.pi * parallel_lossless(part)
    for _ in range(3):
        loss = 1 - 4 * (omega * part.shunt * r1) ** 2
        if loss < 0:
            raise CrystalError(f"{part.name} has no anti-resonance at r1 = {r1!r} Ohm")
        omega = math.sqrt((1 / part.capacitance
                           + (1 + math.sqrt(loss)) / (2 * part.shunt)) / part.inductance)
    return omega / (2 * math.pi)


def quality(part, r1):
    """Q of the motional arm, 1 / (w C1 R1)."""
    omega = 2 * math.pi * series_resonance(part)
    return 1 / (omega * part.capacitance * positive("r1", r1, "resistance"))


def bandwidth(part, r1):
    """Half-power bandwidth of the motional current in Hz."""
    return series_resonance(part) / quality(part, r1)


# Model file

@dataclass(frozen=True)
class Subcircuit:
    name: str
    pins: tuple
    parameters: dict
    elements: dict
    nodes: frozenset


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
REFERENCE = re.compile(r"^\{\s*([a-z_]\w*)\s*\}$", re.IGNORECASE)
MOTIONAL_ELEMENTS = ("c1", "l1", "r1", "vmotional", "c0")


def number(text, where):
    """Read a SPICE number with an optional scale suffix."""
    match = NUMBER.match(text)
    if not match:
        raise CrystalError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def read(path=MODEL):
    """Read the crystal subcircuits of a model file, refusing a garbled one."""
    path = Path(path)
    if not path.is_file():
        raise CrystalError(f"crystal model file {path} is missing")
    parts = {}
    current = None
    for count, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        where = f"{path.name} line {count}"
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()

        # Open a subcircuit
        if keyword == ".subckt":
            if current:
                raise CrystalError(f"{where}: {current['name']} has no .ends")
            if len(words) < 2:
                raise CrystalError(f"{where}: .subckt without a name")
            pins = tuple(w for w in words[2:] if "=" not in w)
            parameters = {}
            for word in words[2:]:
                if "=" in word:
                    key, _, value = word.partition("=")
                    parameters[key.lower()] = number(value, f"{where}, parameter {key}")
            current = {"name": words[1].lower(), "pins": pins,
                       "parameters": parameters, "elements": {}, "line": where}
            continue

        # Close it and check its shape
        if keyword == ".ends":
            if not current:
                raise CrystalError(f"{where}: .ends outside a subcircuit")
            part = finish(current)
            parts[part.name] = part
            current = None
            continue

        if current is None or line.startswith((".", "+")):
            raise CrystalError(f"{where}: cannot read {line!r}")

        # Read one element
        name = keyword
        if len(words) != 4:
            raise CrystalError(f"{where}: element {name} of {current['name']} needs two nodes "
                               f"and one value, not {line!r}")
        reference = REFERENCE.match(words[3])
        if reference:
            key = reference.group(1).lower()
            if key not in current["parameters"]:
                raise CrystalError(f"{where}: element {name} of {current['name']} uses parameter "
                                   f"{key}, which has no default on the .subckt line")
            value = current["parameters"][key]
        else:
            value = number(words[3], f"{where}, element {name}")
        current["elements"][name] = ((words[1].lower(), words[2].lower()), value)
    if current:
        raise CrystalError(f"{path.name}: {current['name']} has no .ends")

    # Ask for all four crystals
    missing = [name for name in CRYSTALS if name not in parts]
    if missing:
        raise CrystalError(f"{path.name} lacks {', '.join(missing)}")
    return parts


def finish(current):
    """Check one subcircuit's pins, parameters and element values."""
    name = current["name"]
    if len(current["pins"]) != 2:
        raise CrystalError(f"{current['line']}: {name} has pins {current['pins']}, not two")
    for key, value in current["parameters"].items():
        if value <= 0:
            raise CrystalError(f"{current['line']}: {name} parameter {key} = {value!r} "
                               f"must be above zero")
    if "r1" not in current["parameters"]:
        raise CrystalError(f"{current['line']}: {name} gives no default for parameter r1")
    for element, (_, value) in current["elements"].items():
        if element.startswith("v"):
            if value != 0:
                raise CrystalError(f"{name}: probe {element} must be 0 V, not {value!r}")
        elif value <= 0:
            raise CrystalError(f"{name}: element {element} = {value!r} must be above zero")
    motional = CRYSTALS[name].motional if name in CRYSTALS else "l1" in current["elements"]
    needed = MOTIONAL_ELEMENTS if motional else ("c0",)
    absent = [element for element in needed if element not in current["elements"]]
    if absent:
        raise CrystalError(f"{name} lacks element {', '.join(absent)}")
    nodes = frozenset(node for pair, _ in current["elements"].values() for node in pair)
    if motional and "preset" not in nodes:
        raise CrystalError(f"{name} has no node named preset")
    return Subcircuit(name, current["pins"], current["parameters"], current["elements"], nodes)


# Reading of the sweeps

def crossing(frequencies, values, rising):
    """Frequency of the one zero crossing of values in the given sense."""
    found = []
    for index in range(len(values) - 1):
        low, high = values[index], values[index + 1]
        if (low < 0 <= high) if rising else (low > 0 >= high):
            share = low / (low - high)
            found.append(frequencies[index] + share * (frequencies[index + 1] - frequencies[index]))
    sense = "rising" if rising else "falling"
    if len(found) != 1:
        raise CrystalError(f"expected one {sense} zero crossing between {frequencies[0]:.6f} Hz "
                           f"and {frequencies[-1]:.6f} Hz, found {len(found)}")
    return found[0]


def level(frequencies, values, target, start, step):
    """First frequency from index start, walking by step, where values fall to target."""
    index = start
    while 0 <= index + step < len(values):
        here, there = values[index], values[index + step]
        if here >= target > there:
            share = (here - target) / (here - there)
            return frequencies[index] + share * (frequencies[index + step] - frequencies[index])
        index += step
    raise CrystalError(f"the motional current does not fall to {target:.6g} A within the sweep")


def interpolate(frequencies, values, frequency):
    """Linear interpolation of values at frequency."""
    for index in range(len(frequencies) - 1):
        if frequencies[index] <= frequency <= frequencies[index + 1]:
            share = (frequency - frequencies[index]) / (frequencies[index + 1] - frequencies[index])
            return values[index] + share * (values[index + 1] - values[index])
    raise CrystalError(f"{frequency!r} Hz lies outside the sweep")


# Small-signal measurement

@dataclass(frozen=True)
class Measurement:
    """Figures of one crystal read from ngspice .ac runs."""

    name: str
    r1: float
    series: float | None = None
    parallel: float | None = None
    resistance: float | None = None
    quality: float | None = None
    shunt: float | None = None


def workspace(folder):
    """Run folder of one measurement, a fresh one when none is given."""
    if folder is None:
        return Path(tempfile.mkdtemp(prefix="crystal_"))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def sweep(start, stop):
    return f"ac lin {POINTS} {start!r} {stop!r}"


def measure(name, r1=None, model=MODEL, folder=None):
    """Run .ac on one crystal alone, driven by 1 V across its pins."""
    part = crystal(name)
    r1 = positive("r1", part.resistance if r1 is None else r1, "resistance")
    model = Path(model).resolve()
    read(model)
    work = workspace(folder)

    # Sweep the capacitor alone at the target frequency
    if not part.motional:
        deck = (f"* {name} alone\n.include {model}\nvdrive a 0 dc 0 ac 1\n"
                f"xcrystal a 0 {name} r1={r1!r}\n.control\nset wr_singlescale\n"
                f"{sweep(TARGET * 0.999, TARGET * 1.001)}\nlet y = -i(vdrive)\n"
                "wrdata pins.txt y\nlet points = length(frequency)\nprint points\n.endc\n.end\n")
        values = spice.run(deck, work, figures=("points",))
        rows = spice.data(work / "pins.txt", 3)
        require_points(values, "points", len(rows))
        frequencies = [row[0] for row in rows]
        admittance = complex(interpolate(frequencies, [row[1] for row in rows], TARGET),
                             interpolate(frequencies, [row[2] for row in rows], TARGET))
        if admittance.imag <= 0:
            raise CrystalError(f"{name} is not capacitive at {TARGET} Hz: Y = {admittance}")
        return Measurement(name, r1, shunt=admittance.imag / (2 * math.pi * TARGET))

    # Sweep around the series and the parallel resonance
    series = series_resonance(part)
    parallel = parallel_resonance(part, r1)
    width = bandwidth(part, r1)
    deck = (
        f"* {name} alone\n.include {model}\nvdrive a 0 dc 0 ac 1\n"
        f"xcrystal a 0 {name} r1={r1!r}\n.control\nset wr_singlescale\n"
        f"{sweep(series - SERIES_SPAN * width, series + SERIES_SPAN * width)}\n"
        "let motion = i(v.xcrystal.vmotional)\nwrdata series.txt motion\n"
        "let series_points = length(frequency)\nprint series_points\n"
        f"{sweep(parallel - PARALLEL_SPAN * width, parallel + PARALLEL_SPAN * width)}\n"
        "let y = -i(vdrive)\nwrdata parallel.txt y\n"
        "let parallel_points = length(frequency)\nprint parallel_points\n.endc\n.end\n"
    )
    values = spice.run(deck, work, figures=("series_points", "parallel_points"))
    near_series = spice.data(work / "series.txt", 3)
    near_parallel = spice.data(work / "parallel.txt", 3)
    require_points(values, "series_points", len(near_series))
    require_points(values, "parallel_points", len(near_parallel))

    # Read the series resonance where the motional current is in phase
    frequencies = [row[0] for row in near_series]
    current = [complex(row[1], row[2]) for row in near_series]
    found_series = crossing(frequencies, [value.imag for value in current], rising=False)

    # Read the arm's impedance there, with the drive at 1 V
    arm = [1 / value for value in current]
    impedance = complex(interpolate(frequencies, [z.real for z in arm], found_series),
                        interpolate(frequencies, [z.imag for z in arm], found_series))
    if impedance.real <= 0:
        raise CrystalError(f"{name} has a motional resistance of {impedance.real:.6g} Ohm "
                           f"at its series resonance; it must be above zero")

    # Take Q from the half-power points of the motional current
    magnitude = [abs(value) for value in current]
    half = 1 / (abs(impedance) * math.sqrt(2))
    centre = min(range(len(frequencies)), key=lambda index: abs(frequencies[index] - found_series))
    lower = level(frequencies, magnitude, half, centre, -1)
    upper = level(frequencies, magnitude, half, centre, +1)

    # Read the parallel resonance where the pin admittance turns capacitive
    frequencies = [row[0] for row in near_parallel]
    found_parallel = crossing(frequencies, [row[2] for row in near_parallel], rising=True)

    return Measurement(name, r1, series=found_series, parallel=found_parallel,
                       resistance=abs(impedance), quality=found_series / (upper - lower))


def require_points(values, name, rows):
    """Refuse a sweep whose length ngspice did not report or that lost rows."""
    if name not in values:
        raise CrystalError(f"ngspice did not print {name}")
    if values[name] != POINTS or rows != POINTS:
        raise CrystalError(f"{name}: ngspice printed {values[name]!r} and wrote {rows} rows, "
                           f"not {POINTS}")


# Ring-down of the passive crystal

@dataclass(frozen=True)
class RingDown:
    name: str
    r1: float
    method: str
    steps: int
    cycles: int
    start: float
    rate: float
    resistance: float
    peaks: int


def peaks(times, values):
    """Times and heights of the local maxima of |values|, refined by a parabola."""
    magnitude = [abs(value) for value in values]
    found = []
    for index in range(1, len(magnitude) - 1):
        before, here, after = magnitude[index - 1:index + 2]
        if here > before and here >= after:
            t0, t1, t2 = times[index - 1:index + 2]
            # Fit a parabola through three points that need not be evenly spaced
            denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
            a = (t2 * (here - before) + t1 * (before - after) + t0 * (after - here)) / denominator
            b = (t2 * t2 * (before - here) + t1 * t1 * (after - before)
                 + t0 * t0 * (here - after)) / denominator
            if a >= 0:
                found.append((t1, here))
                continue
            vertex = -b / (2 * a)
            c = here - a * t1 * t1 - b * t1
            found.append((vertex, a * vertex * vertex + b * vertex + c))
    return found


def decay_rate(times, values, cycles):
    """Envelope decay rate in 1/s from a straight-line fit of ln(peak) against time."""
    found = peaks(times, values)
    if not found:
        raise CrystalError("the motional current has no peaks")
    first = found[0][1]
    found = [(time, height) for time, height in found if height > first / 2]
    if len(found) < 2 * cycles - 2:
        raise CrystalError(f"found {len(found)} peaks of the motional current over "
                           f"{cycles} cycles, expected about {2 * cycles}")
    count = len(found)
    mean_time = sum(time for time, _ in found) / count
    mean_log = sum(math.log(height) for _, height in found) / count
    spread = sum((time - mean_time) ** 2 for time, _ in found)
    slope = sum((time - mean_time) * (math.log(height) - mean_log) for time, height in found) / spread
    return -slope, count


def ring_down(name="xtal_32k", r1=None, method="trap", steps=1000, cycles=300,
              current=1e-6, model=MODEL, folder=None):
    """Ring the crystal down from a preset motional current, its pins shorted.

    The envelope falls as exp(-R t / (2 L1)), so the fitted rate gives the
    resistance that the integration method leaves in the arm.
    """
    part = crystal(name)
    if not part.motional:
        raise CrystalError(f"{name} has no motional arm to ring")
    if method not in ("trap", "gear"):
        raise CrystalError(f"integration method {method!r} is neither trap nor gear")
    r1 = positive("r1", part.resistance if r1 is None else r1, "resistance")
    current = positive("preset current", current, "current")
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 20:
        raise CrystalError(f"steps a cycle {steps!r} must be a whole number of 20 or more")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 10:
        raise CrystalError(f"cycles {cycles!r} must be a whole number of 10 or more")
    model = Path(model).resolve()
    read(model)
    work = workspace(folder)

    # Preset the arm through the node between c1 and l1
    period = 1 / series_resonance(part)
    step = period / steps
    deck = (
        f"* ring-down of {name}\n.include {model}\nvshort a 0 0\n"
        f"xcrystal a 0 {name} r1={r1!r}\n"
        f".ic v(xcrystal.preset)={current * r1!r}\n"
        f".options method={method}\n.control\nset wr_singlescale\n"
        f"tran {step!r} {cycles * period!r} 0 {step!r}\n"
        "let motion = i(v.xcrystal.vmotional)\nwrdata ring.txt motion\n"
        "let start = motion[1]\nprint start\n.endc\n.end\n"
    )
    values = spice.run(deck, work, figures=("start",))
    rows = spice.data(work / "ring.txt", 2)

    # Check the preset on the second sample. With the pins away from 0 V the
    # first sample has read 5 % low while the arm carried the full current.
    start = values["start"]
    if abs(start / current - 1) > 1e-3:
        raise CrystalError(f"the preset gave {start!r} A, not {current!r} A")
    rate, count = decay_rate([row[0] for row in rows], [row[1] for row in rows], cycles)
    return RingDown(name, r1, method, steps, cycles, start, rate,
                    2 * part.inductance * rate, count)


# Judgement against the hand values

@dataclass(frozen=True)
class Finding:
    name: str
    figure: str
    measured: float
    expected: float
    error: float
    limit: float

    @property
    def unit(self):
        return UNITS[self.figure]

    @property
    def passed(self):
        return abs(self.error) <= self.limit

    def __str__(self):
        verdict = "pass" if self.passed else "FAIL"
        return (f"{verdict} {self.name} {self.figure}: {self.measured:.10g} against "
                f"{self.expected:.10g}, {self.error:+.4f} {self.unit}, limit {self.limit} {self.unit}")


def finding(name, figure, measured, expected):
    """Compare one figure with its expected value within the figure's limit."""
    measured = positive(f"{name} {figure}", measured, QUANTITIES[figure])
    expected = positive(f"{name} expected {figure}", expected, QUANTITIES[figure])
    scale = 1e6 if UNITS[figure] == "ppm" else 100.0
    return Finding(name, figure, measured, expected, (measured / expected - 1) * scale,
                   LIMITS[figure])


def judge(measurement):
    """Findings of one measurement against the hand values."""
    part = crystal(measurement.name)
    r1 = positive("r1", measurement.r1, "resistance")
    if not part.motional:
        return [finding(part.name, "shunt", measurement.shunt, part.shunt)]
    return [
        finding(part.name, "series", measurement.series, part.target or series_resonance(part)),
        finding(part.name, "parallel", measurement.parallel, parallel_resonance(part, r1)),
        finding(part.name, "resistance", measurement.resistance, r1),
        finding(part.name, "quality", measurement.quality, quality(part, r1)),
    ]


def judge_ring(ring):
    """Finding of a ring-down against the arm's own R1."""
    return finding(ring.name, "ringdown", ring.resistance, ring.r1)


def require(findings):
    """Raise one error that lists every failed finding."""
    failed = [str(item) for item in findings if not item.passed]
    if failed:
        raise CrystalError("crystal model test failed:\n  " + "\n  ".join(failed))
    return findings
