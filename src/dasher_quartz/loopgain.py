"""Loop gain by double injection."""

import cmath
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import spice

# Nets that a channel path never enters, the global ground included
SUPPLIES = ("vdd", "vss", "0", "gnd")

# Kit devices called as subcircuits, by how their terminals conduct
MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
RESISTOR_MODELS = ("rppd", "rhigh", "rsil", "ntap1", "ptap1")
BLOCKING_MODELS = ("cap_cmim", "cap_rfcmim", "dantenna", "dpantenna")

# Sweep of both injections
START_HZ = 1.0
STOP_HZ = 100e6
POINTS_PER_DECADE = 100


class LoopError(ValueError):
    """A netlist that cannot be broken, or a loop gain that cannot be read."""


class NoCrossing(LoopError):
    """A loop gain whose magnitude never passes through 1 in the sweep."""

    def __init__(self, message, dc_gain_db):
        super().__init__(message)
        self.dc_gain_db = dc_gain_db


@dataclass
class Element:
    name: str
    tokens: list
    nodes: dict
    channels: list
    gate: int = None


@dataclass
class Broken:
    text: str
    name: str
    ports: list
    moved: list


@dataclass
class Margins:
    dc_gain_db: float
    dc_phase_deg: float
    unity_hz: float
    phase_deg: float
    margin_deg: float


def logical_lines(text):
    """Lines of a netlist with continuations joined, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if stripped.startswith("+"):
            if not lines:
                raise LoopError(f"line {number}: continuation without a line to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
            continue
        lines.append((number, stripped))
    return [(number, line) for number, line in lines if line and not line.startswith("*")]


def subcircuit(text, name):
    """Ports, body lines and parameter words of the subcircuit called name."""
    lines = logical_lines(text)
    for index, (number, line) in enumerate(lines):
        words = line.split()
        if words[0].lower() != ".subckt" or len(words) < 2 or words[1].lower() != name.lower():
            continue
        start = next((index for index, word in enumerate(words) if "=" in word or word.lower() == "params:"),
                     len(words))
        ports, parameters = words[2:start], words[start:]
        body = []
        for inner_number, inner in lines[index + 1:]:
            head = inner.split()[0].lower()
            if head == ".ends":
                return ports, body, parameters
            if head == ".subckt":
                raise LoopError(f"line {inner_number}: subcircuit {name} holds another subcircuit")
            body.append((inner_number, inner))
        raise LoopError(f"line {number}: subcircuit {name} has no .ends")
    raise LoopError(f"netlist holds no subcircuit {name}")


def element(number, line):
    """Terminals of one element line and the pairs of them that conduct at DC."""
    tokens = line.split()
    kind = tokens[0][0].lower()

    # Read the terminals by the element's letter
    if kind in "rcld":
        if len(tokens) < 4:
            raise LoopError(f"line {number}: cannot read {line!r}")
        positions = {1: tokens[1], 2: tokens[2]}
        channels = [(1, 2)] if kind in "rl" else []
        return Element(tokens[0], tokens, positions, channels)
    if kind == "m":
        if len(tokens) < 6 or any("=" in word for word in tokens[1:6]):
            raise LoopError(f"line {number}: cannot read {line!r}")
        positions = {index: tokens[index] for index in range(1, 5)}
        return Element(tokens[0], tokens, positions, [(1, 3)], gate=2)
    if kind != "x":
        raise LoopError(f"line {number}: element {tokens[0]} is of no kind that the loop search knows")

    # Split a subcircuit call into terminals and model at its first parameter
    end = next((index for index, word in enumerate(tokens) if "=" in word or word.lower() == "params:"),
               len(tokens))
    if end < 3:
        raise LoopError(f"line {number}: cannot read {line!r}")
    model = tokens[end - 1].lower()
    positions = {index: tokens[index] for index in range(1, end - 1)}
    count = len(positions)
    if MOS_MODEL.match(model):
        if count != 4:
            raise LoopError(f"line {number}: {model} needs 4 terminals, has {count}")
        return Element(tokens[0], tokens, positions, [(1, 3)], gate=2)
    if model in RESISTOR_MODELS:
        if count not in (2, 3):
            raise LoopError(f"line {number}: {model} needs 2 or 3 terminals, has {count}")
        return Element(tokens[0], tokens, positions, [(1, 2)])
    if model in BLOCKING_MODELS:
        return Element(tokens[0], tokens, positions, [])
    raise LoopError(f"line {number}: model {model} of {tokens[0]} is of no kind that the loop search knows")


def loop_devices(ports, body, net, source):
    """Elements whose gate is on net and whose channel reaches source.

    A path runs through the conducting terminals of transistors and
    resistors and never enters a supply or net itself.
    """
    elements = []
    for number, line in body:
        if line.startswith("."):
            if line.split()[0].lower() == ".param":
                continue
            raise LoopError(f"line {number}: cannot read {line!r} inside a subcircuit")
        elements.append(element(number, line))

    # Refuse nets that the subcircuit lacks
    nets = {port.lower() for port in ports}
    for item in elements:
        nets.update(node.lower() for node in item.nodes.values())
    for wanted in (net, source):
        if wanted.lower() not in nets:
            raise LoopError(f"subcircuit has no net {wanted}")

    # Join nets through conducting terminals
    blocked = {name.lower() for name in SUPPLIES} | {net.lower()}
    neighbours = {}
    for item in elements:
        for first, second in item.channels:
            a, b = item.nodes[first].lower(), item.nodes[second].lower()
            neighbours.setdefault(a, set()).add(b)
            neighbours.setdefault(b, set()).add(a)

    # Walk out from the source net
    reached = {source.lower()}
    frontier = [source.lower()]
    while frontier:
        current = frontier.pop()
        for other in neighbours.get(current, ()):
            if other not in reached and other not in blocked:
                reached.add(other)
                frontier.append(other)

    # Keep gates on net whose channel touches the reached nets
    chosen = []
    for item in elements:
        if item.gate is None or item.nodes[item.gate].lower() != net.lower():
            continue
        channel = {item.nodes[index].lower() for pair in item.channels for index in pair}
        if channel & reached:
            chosen.append(item)
    if not chosen:
        raise LoopError(f"no transistor with its gate on {net} has a channel path from {source}")
    return chosen


def break_loop(text, cell, net, source, loop=None, name=None):
    """The subcircuit cell with the loop broken at the gates on net that source reaches.

    The moved gates go to a new net loop, and both net and loop are added
    as the last ports of a subcircuit called name.
    """
    loop = loop or f"{net}_loop"
    name = name or f"{cell}_loop"
    ports, body, parameters = subcircuit(text, cell)
    chosen = loop_devices(ports, body, net, source)
    used = {port.lower() for port in ports}
    for _, line in body:
        used.update(word.lower() for word in line.split()[1:] if "=" not in word)
    if loop.lower() in used:
        raise LoopError(f"subcircuit {cell} already has a net {loop}")

    # Rewrite the gate terminal of each chosen device
    moved = {item.name.lower(): item for item in chosen}
    lines = []
    for _, line in body:
        item = moved.get(line.split()[0].lower())
        if item is None:
            lines.append(line)
            continue
        tokens = list(item.tokens)
        tokens[item.gate] = loop
        lines.append(" ".join(tokens))

    # Add the probe nodes as ports
    extra = [port for port in (net, loop) if port.lower() not in {p.lower() for p in ports}]
    new_ports = ports + extra
    opening = " ".join([".subckt", name, *new_ports, *parameters])
    text = "\n".join([opening, *lines, f".ends {name}"]) + "\n"
    return Broken(text, name, new_ports, [item.name for item in chosen])


def tian(drive_voltage, load_current):
    """Loop gain from the two unit injections of the probe.

    drive_voltage is the voltage of the driving side under a unit voltage
    injection, where the probe's source holds the loaded side 1 V above it.
    load_current is the current that flows from the probe into the loaded
    side under a unit current injection into the driving side. A negative
    feedback loop reads positive at DC.
    """
    total = drive_voltage + load_current
    return -total / (1 + total)


def peak(frequencies, gains):
    """Highest loop gain in dB over the sweep and the frequency where it lies."""
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise LoopError(f"sweep of {len(frequencies)} frequencies and {len(gains)} gains")
    if any(not (math.isfinite(g.real) and math.isfinite(g.imag)) or g == 0 for g in gains):
        raise LoopError("sweep holds a loop gain that is zero or not finite")
    index = max(range(len(gains)), key=lambda position: abs(gains[position]))
    return 20 * math.log10(abs(gains[index])), frequencies[index]


def unity_crossings(frequencies, gains):
    """Gain in dB, unwrapped phase in degrees and every 0 dB crossing (frequency, phase) of a sweep.

    The phase is unwrapped from the lowest frequency, and each crossing is
    interpolated in log frequency between its neighbouring points.
    """
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise LoopError(f"sweep of {len(frequencies)} frequencies and {len(gains)} gains")
    if any(not math.isfinite(f) or f <= 0 for f in frequencies):
        raise LoopError("sweep holds a frequency that is not a positive number")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise LoopError("sweep frequencies do not rise")
    if any(not (math.isfinite(g.real) and math.isfinite(g.imag)) or g == 0 for g in gains):
        raise LoopError("sweep holds a loop gain that is zero or not finite")

    # Unwrap the phase from the lowest frequency
    phases = [math.degrees(cmath.phase(gains[0]))]
    for gain in gains[1:]:
        step = math.degrees(cmath.phase(gain)) - phases[-1]
        phases.append(phases[-1] + step - 360 * round(step / 360))
    levels = [20 * math.log10(abs(gain)) for gain in gains]

    # Find every crossing of 0 dB, in log frequency
    crossings = []
    for index in range(len(levels) - 1):
        low, high = levels[index], levels[index + 1]
        if (low >= 0) == (high >= 0):
            continue
        share = low / (low - high)
        start, stop = math.log10(frequencies[index]), math.log10(frequencies[index + 1])
        frequency = 10 ** (start + share * (stop - start))
        phase = phases[index] + share * (phases[index + 1] - phases[index])
        crossings.append((frequency, phase))
    return levels, phases, crossings


def margins(frequencies, gains):
    """DC gain, unity-gain frequency and phase margin of a swept loop gain.

    The phase is unwrapped from the lowest frequency, and the margin is
    180 degrees plus the phase at the crossing. With several crossings, the
    one with the least margin counts.
    """
    levels, phases, crossings = unity_crossings(frequencies, gains)
    dc_gain, dc_phase = levels[0], phases[0]

    # Refuse a loop that regenerates at DC with a gain of 1 or more
    regenerative = abs(dc_phase) > 90
    if regenerative and dc_gain >= 0:
        raise LoopError(f"loop gain of {dc_gain:.2f} dB at {frequencies[0]:g} Hz has a phase of "
                        f"{dc_phase:.1f} degrees, which is positive feedback that latches")

    if not crossings:
        state = "stays below" if dc_gain < 0 else "stays above"
        peak = max(range(len(levels)), key=lambda index: levels[index])
        raise NoCrossing(f"loop gain {state} 0 dB from {frequencies[0]:g} to {frequencies[-1]:g} Hz "
                         f"({dc_gain:.2f} dB at {frequencies[0]:g} Hz, phase {dc_phase:.1f} degrees, "
                         f"highest {levels[peak]:.2f} dB at {frequencies[peak]:.4g} Hz), "
                         f"so it has no unity-gain frequency or phase margin", dc_gain)

    # Keep the crossing with the least margin
    frequency, phase = min(crossings, key=lambda crossing: 180 + crossing[1])
    return Margins(dc_gain, dc_phase, frequency, phase, 180 + phase)


def complex_columns(path, count, least):
    """Frequencies and count complex columns of a wrdata file with one scale column."""
    rows = spice.data(path, 1 + 2 * count, least=least)
    frequencies = [row[0] for row in rows]
    columns = [[complex(row[1 + 2 * index], row[2 + 2 * index]) for row in rows] for index in range(count)]
    return frequencies, columns


def sweep_points():
    """Number of points that an .ac run of the sweep writes."""
    return round(POINTS_PER_DECADE * math.log10(STOP_HZ / START_HZ)) + 1


def injection_deck(title, setup, drive, probe_voltage, probe_current, injection, output):
    """A deck that runs one unit injection and writes the two probe quantities."""
    voltage, current = (1, 0) if injection == "voltage" else (0, 1)
    return "\n".join([
        title,
        setup.rstrip(),
        f"{probe_voltage} ac {voltage}",
        f"{probe_current} ac {current}",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames = false",
        "op",
        f"let drive_volts = v({drive})",
        "print drive_volts",
        f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        f"wrdata {output} v({drive}) i({probe_voltage.split()[0]})",
        ".endc",
        ".end",
        "",
    ])


def measure(setup, drive, load, folder, title="* loop gain by double injection", timeout=600):
    """Run both injections and return frequencies and loop gain.

    setup holds the models, the circuit and its fixture, with the driving
    side of the break on net drive and the loaded side on net load, and
    without the probe, which this adds as vprobe and iprobe.
    """
    folder = Path(folder)
    probe_voltage = f"vprobe {load} {drive} dc 0"
    probe_current = f"iprobe 0 {drive} dc 0"
    results = {}
    for injection in ("voltage", "current"):
        work = folder / injection
        deck = injection_deck(title, setup, drive, probe_voltage, probe_current, injection, "probe.txt")
        spice.run(deck, work, timeout=timeout, figures=("drive_volts",))
        results[injection] = complex_columns(work / "probe.txt", 2, sweep_points())

    # Check that both runs swept the same frequencies
    frequencies, (voltage_drive, _) = results["voltage"]
    current_frequencies, (_, probe_current_values) = results["current"]
    if len(frequencies) != len(current_frequencies) or any(
            abs(a - b) > 1e-9 * a for a, b in zip(frequencies, current_frequencies)):
        raise LoopError("the two injections swept different frequencies")

    # Turn the probe current into the current that enters the loaded side
    gains = [tian(v, -i) for v, i in zip(voltage_drive, probe_current_values)]
    return frequencies, gains
