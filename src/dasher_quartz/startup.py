"""Start-up figures of the core."""

import cmath
import math

from . import pinloop, spice

FREQUENCY = 32768.0

# Limits of the binding rows at the start-up bias: -Re(Z_i) in Ohm, kick growth, current in nA
RNEG_LIMIT = 200e3
KICK_LIMIT = 1.0
CURRENT_LIMIT = 400.0

# Window at the end of the kick run, s
KICK_WINDOW = 1e-3

# Steady amplitude at each pin, peak-to-peak in V, and the share of it that the doubled R1 must keep
TARGET = 0.4
TARGET_SHARE = 0.85

# Points a period when a record is resampled, and the largest change of the fundamental between
# two successive windows that counts as settled
RESAMPLE = 400
SETTLED = 0.01


class StartupError(ValueError):
    """A record or figure that the start-up study cannot use."""


def record(times, values, name):
    """Times and values as lists of floats, of equal length, finite, three or more, with rising times."""
    try:
        return pinloop.waveform(times, values, least=3)
    except pinloop.PinLoopError as error:
        raise StartupError(f"{name}: {error}") from None


def level(times, values, at):
    """Value at time at, interpolated between the points around it."""
    if not times[0] <= at <= times[-1]:
        raise StartupError(f"time {at:g} s lies outside the record, {times[0]:g} s to {times[-1]:g} s")
    for index in range(1, len(times)):
        if times[index] >= at:
            earlier, later = times[index - 1], times[index]
            share = (at - earlier) / (later - earlier)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def kick_growth(times, differential, kick_start, kick_end, window=KICK_WINDOW):
    """Growth of a differential kick, and the kick itself in V.

    The kick is the move of the differential pin voltage from kick_start to
    kick_end. The growth is the largest magnitude of the differential pin
    voltage, less its level before the kick, over the last window of the
    run, over the kick. A run that ends in a negative half-cycle or latched
    low therefore reads as large as one that ends high.
    """
    times, differential = record(times, differential, "the kick record")
    if not times[0] <= kick_start < kick_end < times[-1] - window:
        raise StartupError(f"the kick from {kick_start:g} s to {kick_end:g} s does not lie before the last "
                           f"{window:g} s of a record from {times[0]:g} s to {times[-1]:g} s")
    before = level(times, differential, kick_start)
    kick = level(times, differential, kick_end) - before
    if kick == 0:
        raise StartupError("the kick did not move the pins apart")
    late = [abs(value - before) for time, value in zip(times, differential) if time >= times[-1] - window]
    if len(late) < 10:
        raise StartupError(f"the last {window:g} s of the kick record hold {len(late)} points, under 10")
    return max(late) / abs(kick), kick


def read_kick(path, kick_start, kick_end, window=KICK_WINDOW):
    """kick_growth of the time and differential voltage columns that ngspice's wrdata wrote."""
    rows = spice.data(path, 2, least=10)
    return kick_growth([row[0] for row in rows], [row[1] for row in rows], kick_start, kick_end, window)


def fundamental(times, values, start, cycles, frequency=FREQUENCY):
    """Complex amplitude of the component at frequency over whole cycles from start, as a peak phasor.

    The record is resampled at RESAMPLE points a period, so that an
    adaptive time step weighs no part of a cycle more than another.
    """
    if cycles < 1 or int(cycles) != cycles:
        raise StartupError(f"give a whole number of cycles, not {cycles!r}")
    period = 1.0 / frequency
    stop = start + cycles * period
    if start < times[0] or stop > times[-1] * (1 + 1e-12):
        raise StartupError(f"{cycles} cycles from {start:g} s run past the record, {times[0]:g} s to {times[-1]:g} s")
    count = int(cycles) * RESAMPLE
    total = 0j
    index = 0
    for step in range(count):
        at = start + (step + 0.5) * period / RESAMPLE
        while index < len(times) - 2 and times[index + 1] < at:
            index += 1
        earlier, later = times[index], times[index + 1]
        value = values[index] + (at - earlier) / (later - earlier) * (values[index + 1] - values[index])
        total += value * cmath.exp(-2j * math.pi * frequency * at)
    return 2 * total / count


def describing(times, voltage, current, cycles, frequency=FREQUENCY):
    """Pin amplitude and large-signal -Re(Z_i) from a sine drive across the pins.

    voltage is XA - XB and current flows into XA. The figures come from the
    last cycles of the record, and the cycles before them must give the
    same impedance within SETTLED, or the record has not settled. The pin
    amplitude is peak-to-peak at one pin, which is the differential peak
    when the pins move in antiphase. Returns the amplitude in V and
    -Re(Z_i) in Ohm.
    """
    times, voltage = record(times, voltage, "the drive voltage")
    _, current = record(times, current, "the drive current")
    period = 1.0 / frequency
    late = times[-1] - cycles * period
    early = late - cycles * period
    impedances = []
    for start in (early, late):
        volts = fundamental(times, voltage, start, cycles, frequency)
        amperes = fundamental(times, current, start, cycles, frequency)
        if amperes == 0:
            raise StartupError("the drive draws no current at the fundamental")
        impedances.append(volts / amperes)
    change = abs(impedances[1] - impedances[0]) / abs(impedances[1])
    if change > SETTLED:
        raise StartupError(f"the impedance moved by {change * 100:.2f} % between the last two windows of "
                           f"{cycles} cycles, so the drive has not settled")
    return abs(volts), -impedances[1].real


def read_drive(path, cycles, frequency=FREQUENCY):
    """describing() of the time, voltage and current columns that ngspice's wrdata wrote."""
    rows = spice.data(path, 4, least=10)
    times = [row[0] for row in rows]
    if any(row[2] != row[0] for row in rows):
        raise StartupError(f"{path} does not repeat its time column before the current")
    return describing(times, [row[1] for row in rows], [row[3] for row in rows], cycles, frequency)


def crossing(amplitudes, resistances, target):
    """Amplitude at which -Re(Z_i) falls through target, interpolated between the sweep's points.

    The amplitudes must rise. A sweep that stays above or below target
    has no crossing and raises, naming where the crossing lies.
    """
    amplitudes, resistances = record(amplitudes, resistances, "the sweep")
    if not target > 0:
        raise StartupError(f"target {target!r} Ohm is not above zero")
    if resistances[0] < target:
        raise StartupError(f"-Re(Z_i) is {resistances[0] / 1e3:.1f} kOhm at {amplitudes[0] * 1e3:.0f} mV, "
                           f"already under {target / 1e3:g} kOhm, so the crossing lies below the sweep")
    for index in range(1, len(amplitudes)):
        high, low = resistances[index - 1], resistances[index]
        if low < target <= high:
            share = (high - target) / (high - low)
            return amplitudes[index - 1] + share * (amplitudes[index] - amplitudes[index - 1])
    raise StartupError(f"-Re(Z_i) stays above {target / 1e3:g} kOhm up to {amplitudes[-1] * 1e3:.0f} mV, "
                       "so the crossing lies above the sweep")


def amplitude_margin(amplitude, target=TARGET, share=TARGET_SHARE):
    """Margin of a steady amplitude over share of the target, as a fraction of that floor."""
    return amplitude / (share * target) - 1


def least(values):
    """Key and value of the least entry of a mapping."""
    if not values:
        raise StartupError("no values to pick from")
    key = min(values, key=lambda name: values[name])
    return key, values[key]


def greatest(values):
    """Key and value of the greatest entry of a mapping."""
    if not values:
        raise StartupError("no values to pick from")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def misses(rneg, growth, current):
    """Texts for a -Re(Z_i) in Ohm under RNEG_LIMIT, a kick growth over KICK_LIMIT and a current in nA over
    CURRENT_LIMIT."""
    found = []
    if not rneg >= RNEG_LIMIT:
        found.append(f"-Re(Z_i) {rneg / 1e3:.1f} kOhm is under {RNEG_LIMIT / 1e3:g} kOhm")
    if not growth <= KICK_LIMIT:
        found.append(f"kick_growth {growth:.3g} is over {KICK_LIMIT:g}")
    if not current <= CURRENT_LIMIT:
        found.append(f"xo32k draws {current:.1f} nA, over {CURRENT_LIMIT:g} nA")
    return found
