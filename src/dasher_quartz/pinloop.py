"""Pin loop figures."""

import cmath
import math
import numbers

from . import loopgain
from .reference import thermal_voltage


class PinLoopError(ValueError):
    """A bench reading or a loop figure that cannot be turned into a study figure."""


def checked(name, value, kind, convert):
    """value converted by convert, refused unless it is a finite number of kind."""
    if isinstance(value, bool) or not isinstance(value, kind):
        raise PinLoopError(f"{name} is {value!r}, not a number")
    value = convert(value)
    if not cmath.isfinite(value):
        raise PinLoopError(f"{name} is {value!r}, not a finite number")
    return value


def real(name, value):
    """value as a float, refused unless it is a real finite number."""
    return checked(name, value, numbers.Real, float)


def phasor(name, value):
    """value as a complex, refused unless it is a finite number."""
    return checked(name, value, numbers.Complex, complex)


def entries(name, mapping):
    """The (key, value) pairs of a mapping, refused if it is not a mapping or is empty."""
    if not callable(getattr(mapping, "items", None)):
        raise PinLoopError(f"{name} is {mapping!r}, not a mapping of names to numbers")
    pairs = list(mapping.items())
    if not pairs:
        raise PinLoopError(f"{name} is empty")
    return pairs


def listed(name, values):
    """The items of a sequence as a list, refused if it is a string or cannot be iterated."""
    if isinstance(values, (str, bytes)):
        raise PinLoopError(f"{name} is the text {values!r}, not a sequence of numbers")
    try:
        return list(values)
    except TypeError:
        raise PinLoopError(f"{name} is {values!r}, not a sequence of numbers") from None


def columns(first, second, least, convert=real):
    """Two named sequences of equal length as lists, the first of reals and the second made by convert.

    first and second are (name, sequence) pairs, and each must hold least
    entries or more.
    """
    (first_name, firsts), (second_name, seconds) = first, second
    firsts = listed(first_name, firsts)
    seconds = listed(second_name, seconds)
    if len(firsts) != len(seconds):
        raise PinLoopError(f"{len(firsts)} {first_name} against {len(seconds)} {second_name}")
    if len(firsts) < least:
        raise PinLoopError(f"{len(firsts)} {first_name}, {least} or more needed")
    firsts = [real(f"entry {index} of {first_name}", value) for index, value in enumerate(firsts)]
    seconds = [convert(f"entry {index} of {second_name}", value) for index, value in enumerate(seconds)]
    return firsts, seconds


def waveform(times, values, least=2):
    """Times and values as lists of finite floats of equal length, least or more, with rising times."""
    times, values = columns(("times", times), ("values", values), least)
    for index in range(1, len(times)):
        if times[index] <= times[index - 1]:
            raise PinLoopError(f"time {index} is {times[index]!r} s, "
                               f"not after time {index - 1} at {times[index - 1]!r} s")
    return times, values


def offsets(levels, supply):
    """Offset of each pin's DC level from mid-supply, in volts, in the order given."""
    supply = real("supply", supply)
    if supply <= 0:
        raise PinLoopError(f"supply is {supply!r} V, not above 0")
    result = {}
    for name, level in entries("levels", levels):
        level = real(f"level of {name}", level)
        if not 0 <= level <= supply:
            raise PinLoopError(f"level of {name} is {level!r} V, outside the rails 0 to {supply!r} V")
        result[name] = level - supply / 2
    return result


def worst(values):
    """Name and value of the entry with the largest magnitude, the first one on a tie."""
    chosen = None
    for name, value in entries("values", values):
        value = real(f"value of {name}", value)
        if chosen is None or abs(value) > abs(chosen[1]):
            chosen = (name, value)
    return chosen


def current_ratio(name, current, reference_name, reference):
    """current over reference, both currents, refused unless current is 0 or more and reference above 0."""
    current = real(name, current)
    reference = real(reference_name, reference)
    if reference <= 0:
        raise PinLoopError(f"{reference_name} is {reference!r}, not above 0")
    if current < 0:
        raise PinLoopError(f"{name} is {current!r}, below 0")
    return current / reference


def imbalance(nmos, pmos):
    """NMOS-to-PMOS imbalance of a driver pair, (nmos - pmos) / pmos, as a fraction."""
    return current_ratio("nmos", nmos, "pmos", pmos) - 1


def leakage_share(leakage, pair):
    """Leakage as a fraction of the pair's current."""
    return current_ratio("leakage", leakage, "pair", pair)


def saturation_margins(pin, peak, supply, nmos_floor, pmos_floor):
    """Headroom in volts of the NMOS and the PMOS driver at the two swing peaks of a pin.

    The pin sits at pin volts and swings by peak volts each way. The NMOS
    driver needs nmos_floor volts across it at the low peak and the PMOS
    driver pmos_floor volts at the high peak.
    """
    pin = real("pin", pin)
    peak = real("peak", peak)
    supply = real("supply", supply)
    nmos_floor = real("nmos_floor", nmos_floor)
    pmos_floor = real("pmos_floor", pmos_floor)
    if supply <= 0:
        raise PinLoopError(f"supply is {supply!r} V, not above 0")
    if peak < 0:
        raise PinLoopError(f"peak is {peak!r} V, below 0")
    if nmos_floor < 0:
        raise PinLoopError(f"nmos_floor is {nmos_floor!r} V, below 0")
    if pmos_floor < 0:
        raise PinLoopError(f"pmos_floor is {pmos_floor!r} V, below 0")
    if not 0 <= pin <= supply:
        raise PinLoopError(f"pin is {pin!r} V, outside the rails 0 to {supply!r} V")
    return pin - peak - nmos_floor, supply - pin - peak - pmos_floor


def clamp_floor(temp_c, multiple=4.0):
    """multiple * kT/q in volts at temp_c degrees Celsius."""
    temp_c = real("temp_c", temp_c)
    multiple = real("multiple", multiple)
    if multiple <= 0:
        raise PinLoopError(f"multiple is {multiple!r}, not above 0")
    try:
        return multiple * thermal_voltage(temp_c)
    except ValueError as error:
        raise PinLoopError(f"temp_c is {temp_c!r}: {error}") from None


def loop_gain(open_impedances, closed_impedances):
    """Return ratio Zo / Zc - 1 at each frequency, from the pin impedance with the loop open and closed."""
    opened = listed("open_impedances", open_impedances)
    closed = listed("closed_impedances", closed_impedances)
    if len(opened) != len(closed):
        raise PinLoopError(f"{len(opened)} open impedances against {len(closed)} closed impedances")
    if not opened:
        raise PinLoopError("open_impedances and closed_impedances are empty")
    gains = []
    for index, (open_value, closed_value) in enumerate(zip(opened, closed)):
        open_value = phasor(f"open impedance {index}", open_value)
        closed_value = phasor(f"closed impedance {index}", closed_value)
        for label, value in (("open", open_value), ("closed", closed_value)):
            if value == 0:
                raise PinLoopError(f"{label} impedance {index} is zero")
        gains.append(open_value / closed_value - 1)
    return gains


def sweep(frequencies, gains):
    """Frequencies and return ratios of a sweep as floats and complex, 3 or more finite pairs."""
    return columns(("frequencies", frequencies), ("gains", gains), 3, phasor)


def crossover(frequencies, gains):
    """Unity-gain frequency in Hz and phase margin in degrees of a swept return ratio.

    The sweep must start at |T| of 1 or more, with a phase within 135 degrees
    of 0 so that the loop neither regenerates nor integrates twice at DC, and
    fall through 1 once. loopgain.unity_crossings reads the crossing, with the
    phase unwrapped from the lowest frequency and both log|T| and the phase
    interpolated in log frequency.
    """
    frequencies, gains = sweep(frequencies, gains)

    # Read the crossings, which refuses frequencies that do not rise from above 0 and a zero gain
    try:
        _, _, crossings = loopgain.unity_crossings(frequencies, gains)
    except loopgain.LoopError as error:
        raise PinLoopError(str(error)) from None

    start = abs(gains[0])
    if start < 1:
        raise PinLoopError(f"|T| is {start!r} at the lowest frequency {frequencies[0]!r} Hz, "
                           f"below 1, so no crossing can be found from above")
    phase = math.degrees(cmath.phase(gains[0]))
    if abs(phase) > 135:
        raise PinLoopError(f"T has a phase of {phase:.1f} degrees at the lowest frequency {frequencies[0]!r} Hz, "
                           f"so the loop latches or integrates twice and has no margin")

    # Take the one crossing, which falls since |T| starts at 1 or more
    if not crossings:
        raise PinLoopError(f"|T| stays at 1 or more from {frequencies[0]!r} to {frequencies[-1]!r} Hz, "
                           f"lowest {min(abs(gain) for gain in gains)!r}")
    if len(crossings) > 1:
        raise PinLoopError(f"|T| falls below 1 near {crossings[0][0]:.6g} Hz and rises back to 1 near "
                           f"{crossings[1][0]:.6g} Hz, so the bandwidth is not one number")
    frequency, phase = crossings[0]
    return frequency, 180 + phase


def hand_loop(g_p, k_i, g_out, c_eff):
    """Unity-gain frequency in Hz and phase margin in degrees of the hand model of the pin loop.

    T(jw) = (g_p + k_i / (jw)) / (g_out + jw c_eff), with |T| = 1 solved in
    closed form as a quadratic in w squared.
    """
    g_p = real("g_p", g_p)
    k_i = real("k_i", k_i)
    g_out = real("g_out", g_out)
    c_eff = real("c_eff", c_eff)
    if c_eff <= 0:
        raise PinLoopError(f"c_eff is {c_eff!r} F, not above 0")
    for name, value in (("g_p", g_p), ("k_i", k_i), ("g_out", g_out)):
        if value < 0:
            raise PinLoopError(f"{name} is {value!r}, below 0")
    if k_i == 0 and g_p <= g_out:
        raise PinLoopError(f"k_i is 0 and g_p {g_p!r} S is not above g_out {g_out!r} S, "
                           f"so |T| never reaches 1 above DC")

    # Solve c^2 x^2 + b x - k_i^2 = 0 for x = w^2
    # Take the root in whichever form adds terms of one sign, so a small k_i does not cancel away.
    b = g_out ** 2 - g_p ** 2
    root = math.sqrt(b * b + 4 * c_eff ** 2 * k_i ** 2)
    if b > 0:
        squared = 2 * k_i ** 2 / (b + root)
    else:
        squared = (root - b) / (2 * c_eff ** 2)
    omega = math.sqrt(squared)

    # Add the angles of the controller and the pin node
    # With g_p and g_out both 0 the loop is a double integrator at -180 degrees, which this keeps at 0 margin.
    phase = -math.degrees(math.atan2(k_i / omega, g_p)) - math.degrees(math.atan2(omega * c_eff, g_out))
    return omega / (2 * math.pi), 180 + phase


def settling_time(times, values, band, final=None):
    """Earliest sample time from which every sample lies within band of final.

    final defaults to the last value. A given final that the last sample
    misses by more than band means the run ends before the waveform settles.
    """
    times, values = waveform(times, values)
    band = real("band", band)
    if band <= 0:
        raise PinLoopError(f"band is {band!r}, not above 0")
    final = values[-1] if final is None else real("final", final)
    if abs(values[-1] - final) > band:
        raise PinLoopError(f"last value {values[-1]!r} at {times[-1]!r} s is more than {band!r} from "
                           f"final {final!r}, so it does not settle within the run")

    # Walk back from the end while the samples stay in the band
    index = len(values) - 1
    while index > 0 and abs(values[index - 1] - final) <= band:
        index -= 1
    return times[index]
