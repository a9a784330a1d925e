"""Pin loop figures against hand calculations."""

import cmath
import math

import pytest

from conftest import unity_frequency
from dasher_quartz import pinloop
from dasher_quartz.pinloop import PinLoopError

# Bench readings print as decimals, so a limit is checked with this allowance for float representation.
SLACK = 1e-9

# Inputs that no number check may let through
GARBLED = [float("nan"), float("inf"), -float("inf"), True, False, None, "0.6"]


def log_grid(start, stop, per_decade):
    """Frequencies from start to stop in Hz, evenly spaced in log frequency."""
    count = round(per_decade * math.log10(stop / start))
    return [start * (stop / start) ** (index / count) for index in range(count + 1)]


def within(value, bound):
    return abs(value) <= bound + SLACK


# offsets

def test_offsets_are_levels_less_mid_supply_in_order():
    result = pinloop.offsets({"xb": 0.75, "xa": 0.5}, 1.2)
    print("offsets:", result)
    assert list(result) == ["xb", "xa"]
    assert result["xb"] == pytest.approx(0.15, abs=1e-15)
    assert result["xa"] == pytest.approx(-0.1, abs=1e-15)


@pytest.mark.parametrize("level, passes", [
    (0.660, True), (0.660001, False), (0.540, True), (0.539999, False)])
def test_offset_just_past_a_60_mv_bound(level, passes):
    offset = pinloop.offsets({"xa": level}, 1.2)["xa"]
    print(f"level {level} V: offset {offset * 1e3:.6f} mV")
    assert offset == pytest.approx(level - 0.6, abs=1e-15)
    assert within(offset, 0.060) is passes


@pytest.mark.parametrize("level, supply", [(0.0, 1.2), (1.2, 1.2), (0.0, 1e-9)])
def test_offsets_accept_levels_on_the_rails(level, supply):
    result = pinloop.offsets({"xa": level}, supply)
    print(f"level {level} V of {supply} V: {result}")
    assert result["xa"] == pytest.approx(level - supply / 2, abs=1e-15)


@pytest.mark.parametrize("levels, supply", [
    ({"xa": -1e-9}, 1.2), ({"xa": 1.2 + 1e-9}, 1.2), ({"xa": 0.0}, 0.0), ({"xa": 0.0}, -1.2),
    ({}, 1.2), ([0.6], 1.2), (None, 1.2)])
def test_offsets_refuse_broken_readings(levels, supply):
    with pytest.raises(PinLoopError) as error:
        pinloop.offsets(levels, supply)
    print("refused:", error.value)


@pytest.mark.parametrize("bad", GARBLED)
def test_offsets_refuse_garbled_numbers(bad):
    with pytest.raises(PinLoopError, match="level of xb"):
        pinloop.offsets({"xa": 0.6, "xb": bad}, 1.2)
    with pytest.raises(PinLoopError, match="supply"):
        pinloop.offsets({"xa": 0.6}, bad)


# worst

@pytest.mark.parametrize("values, expected", [
    ({"xa": 0.01, "xb": -0.02}, ("xb", -0.02)),
    ({"xa": -0.02, "xb": 0.01}, ("xa", -0.02)),
    ({"xa": 0.020001, "xb": -0.02}, ("xa", 0.020001)),
    ({"xa": 0.02, "xb": -0.020001}, ("xb", -0.020001)),
    ({"xa": 0.02, "xb": -0.02}, ("xa", 0.02)),
    ({"xb": -0.02, "xa": 0.02}, ("xb", -0.02)),
    ({"xa": 0.0}, ("xa", 0.0))])
def test_worst_takes_the_largest_magnitude(values, expected):
    result = pinloop.worst(values)
    print(f"{values}: {result}")
    assert result == expected


@pytest.mark.parametrize("values", [{}, {"xa": 0.01, "xb": float("nan")}, {"xa": float("inf")},
                                    {"xa": True}, {"xa": "0.01"}, {"xa": None}, [0.01], None])
def test_worst_refuses_garbled_input(values):
    with pytest.raises(PinLoopError) as error:
        pinloop.worst(values)
    print("refused:", error.value)


# imbalance and leakage_share

@pytest.mark.parametrize("nmos, pmos, expected", [
    (3.0, 2.0, 0.5), (2.0, 3.0, -1 / 3), (1e-6, 1e-6, 0.0), (0.0, 2e-6, -1.0), (1.0, 1e-12, 1e12 - 1)])
def test_imbalance_is_relative_to_pmos(nmos, pmos, expected):
    result = pinloop.imbalance(nmos, pmos)
    print(f"nmos {nmos}, pmos {pmos}: {result}")
    assert result == pytest.approx(expected, rel=1e-12, abs=1e-15)


@pytest.mark.parametrize("nmos, pmos", [
    (1.0, 0.0), (1.0, -1e-12), (-1e-15, 1.0), *[(bad, 1.0) for bad in GARBLED], *[(1.0, bad) for bad in GARBLED]])
def test_imbalance_refuses(nmos, pmos):
    with pytest.raises(PinLoopError) as error:
        pinloop.imbalance(nmos, pmos)
    print("refused:", error.value)


@pytest.mark.parametrize("leakage, pair, expected", [
    (1e-9, 4e-9, 0.25), (4e-9, 1e-9, 4.0), (0.0, 1e-9, 0.0), (1e-12, 1e-12, 1.0)])
def test_leakage_share_is_leakage_over_pair(leakage, pair, expected):
    result = pinloop.leakage_share(leakage, pair)
    print(f"leakage {leakage}, pair {pair}: {result}")
    assert result == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("leakage, pair", [
    (1e-9, 0.0), (1e-9, -1e-15), (-1e-15, 1e-9), *[(bad, 1e-9) for bad in GARBLED],
    *[(1e-9, bad) for bad in GARBLED]])
def test_leakage_share_refuses(leakage, pair):
    with pytest.raises(PinLoopError) as error:
        pinloop.leakage_share(leakage, pair)
    print("refused:", error.value)


# saturation_margins

def test_saturation_margins_keep_each_floor_to_its_own_side():
    nmos, pmos = pinloop.saturation_margins(0.7, 0.4, 1.2, 0.1, 0.05)
    print(f"nmos margin {nmos} V, pmos margin {pmos} V")
    assert nmos == pytest.approx(0.2, abs=1e-15)
    assert pmos == pytest.approx(0.05, abs=1e-15)


@pytest.mark.parametrize("peak, nmos_ok, pmos_ok", [
    (0.5, True, True), (0.500001, False, False), (0.25, True, True)])
def test_saturation_margins_just_past_zero(peak, nmos_ok, pmos_ok):
    # Place the pin mid-supply with both floors at 0.25 V so a 0.5 V peak leaves exactly 0 V on each side
    nmos, pmos = pinloop.saturation_margins(0.75, peak, 1.5, 0.25, 0.25)
    print(f"peak {peak} V: nmos margin {nmos} V, pmos margin {pmos} V")
    assert (nmos >= -SLACK) is nmos_ok
    assert (pmos >= -SLACK) is pmos_ok


@pytest.mark.parametrize("pin, expected", [(0.9, (0.15, -0.15)), (0.6, (-0.15, 0.15))])
def test_saturation_margins_move_opposite_ways_with_the_pin(pin, expected):
    result = pinloop.saturation_margins(pin, 0.5, 1.5, 0.25, 0.25)
    print(f"pin {pin} V: {result}")
    assert result == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("arguments", [
    (0.0, 0.0, 1.2, 0.0, 0.0), (1.2, 0.0, 1.2, 0.0, 0.0), (0.0, 0.0, 1e-12, 0.0, 0.0)])
def test_saturation_margins_accept_limits(arguments):
    nmos, pmos = pinloop.saturation_margins(*arguments)
    print(f"{arguments}: {nmos}, {pmos}")
    pin, _, supply, _, _ = arguments
    assert nmos == pytest.approx(pin, abs=1e-15)
    assert pmos == pytest.approx(supply - pin, abs=1e-15)


@pytest.mark.parametrize("arguments", [
    (0.6, -1e-12, 1.2, 0.1, 0.1), (0.6, 0.2, 1.2, -1e-12, 0.1), (0.6, 0.2, 1.2, 0.1, -1e-12),
    (0.0, 0.0, 0.0, 0.1, 0.1), (0.6, 0.2, -1.2, 0.1, 0.1), (-1e-12, 0.2, 1.2, 0.1, 0.1),
    (1.2 + 1e-9, 0.2, 1.2, 0.1, 0.1)])
def test_saturation_margins_refuse_limits(arguments):
    with pytest.raises(PinLoopError) as error:
        pinloop.saturation_margins(*arguments)
    print("refused:", error.value)


@pytest.mark.parametrize("position", range(5))
@pytest.mark.parametrize("bad", GARBLED)
def test_saturation_margins_refuse_garbled_numbers(position, bad):
    arguments = [0.6, 0.2, 1.2, 0.1, 0.1]
    arguments[position] = bad
    with pytest.raises(PinLoopError):
        pinloop.saturation_margins(*arguments)


# clamp_floor

def test_clamp_floor_is_four_thermal_voltages():
    kelvin = 27.0 + 273.15
    expected = 4 * 1.380649e-23 * kelvin / 1.602176634e-19
    result = pinloop.clamp_floor(27.0)
    print(f"27 C: {result * 1e3:.4f} mV against {expected * 1e3:.4f} mV")
    assert result == pytest.approx(expected, rel=1e-12)
    assert result == pytest.approx(0.10346, rel=1e-4)
    assert pinloop.clamp_floor(27.0, multiple=2) == pytest.approx(expected / 2, rel=1e-12)
    assert pinloop.clamp_floor(-40.0) < result < pinloop.clamp_floor(125.0)


@pytest.mark.parametrize("temp_c, multiple", [(-273.14, 4.0), (27.0, 1e-12)])
def test_clamp_floor_accepts_limits(temp_c, multiple):
    result = pinloop.clamp_floor(temp_c, multiple)
    print(f"{temp_c} C, {multiple}: {result} V")
    assert result > 0


@pytest.mark.parametrize("temp_c, multiple", [
    (-273.15, 4.0), (-300.0, 4.0), (27.0, 0.0), (27.0, -1.0),
    *[(bad, 4.0) for bad in GARBLED], *[(27.0, bad) for bad in GARBLED]])
def test_clamp_floor_refuses(temp_c, multiple):
    with pytest.raises(PinLoopError) as error:
        pinloop.clamp_floor(temp_c, multiple)
    print("refused:", error.value)


# loop_gain

def test_loop_gain_is_one_when_closing_halves_the_impedance():
    closed = [1000 + 500j, 2.5e6 - 1.25e6j, 4, 0.75]
    opened = [2 * value for value in closed]
    result = pinloop.loop_gain(opened, closed)
    print("loop gain:", result)
    assert result == [1, 1, 1, 1]


def test_loop_gain_of_a_complex_pair():
    # Take (3 + 4j) / (1 + 2j) = 2.2 - 0.4j by hand
    result = pinloop.loop_gain([3 + 4j, 5.0], [1 + 2j, 10])
    print("loop gain:", result)
    assert result[0] == pytest.approx(1.2 - 0.4j, abs=1e-15)
    assert result[1] == pytest.approx(-0.5, abs=1e-15)


@pytest.mark.parametrize("opened, closed", [
    ([], []), ([1 + 1j, 2], [1 + 1j]), ([1 + 1j], [1 + 1j, 2]), ([0j], [1 + 1j]), ([1 + 1j], [0]),
    ([complex(float("nan"), 0)], [1]), ([1], [complex(0, float("inf"))]), ([True], [1]), ([1], ["1"]),
    ([None], [1]), ("12", "12"), (None, [1]), (3 + 0j, [1])])
def test_loop_gain_refuses(opened, closed):
    with pytest.raises(PinLoopError) as error:
        pinloop.loop_gain(opened, closed)
    print("refused:", error.value)


# crossover

def first_order(frequency, unity=100.0):
    return 2 * math.pi * unity / (2j * math.pi * frequency)


# Sample 20 points a decade, which lands on 100 Hz, and 7.3, which does not
@pytest.mark.parametrize("per_decade", [20, 7.3])
def test_crossover_of_a_first_order_loop(per_decade):
    frequencies = log_grid(1.0, 1e5, per_decade)
    frequency, margin = pinloop.crossover(frequencies, [first_order(f) for f in frequencies])
    print(f"first order, {per_decade} a decade: {frequency:.6g} Hz, {margin:.4f} degrees, "
          f"nearest sample {min(frequencies, key=lambda f: abs(f - 100)):.6g} Hz")
    assert frequency == pytest.approx(100.0, rel=0.005)
    assert margin == pytest.approx(90.0, abs=0.5)


@pytest.mark.parametrize("gain_hz, pole_hz", [(1e3, 1e3), (1e3, 200.0), (100.0, 5e3)])
def test_crossover_of_a_loop_with_a_pole(gain_hz, pole_hz):
    gain, pole = 2 * math.pi * gain_hz, 2 * math.pi * pole_hz

    def loop(frequency):
        s = 2j * math.pi * frequency
        return gain / (s * (1 + s / pole))

    frequencies = log_grid(1.0, 1e6, 50)
    frequency, margin = pinloop.crossover(frequencies, [loop(f) for f in frequencies])
    exact = unity_frequency(loop, 1.0, 1e6)
    expected = 90 - math.degrees(math.atan(2 * math.pi * exact / pole))
    print(f"pole at {pole_hz} Hz: {frequency:.6g} Hz against {exact:.6g} Hz, "
          f"{margin:.4f} degrees against {expected:.4f} degrees")
    assert frequency == pytest.approx(exact, rel=0.005)
    assert margin == pytest.approx(expected, abs=0.5)


def test_crossover_unwraps_the_phase_past_minus_180():
    # Run three poles so the phase passes -180 before the crossing and the margin is negative
    def loop(frequency):
        s = 2j * math.pi * frequency
        return 1e3 / (1 + s / (2 * math.pi * 10)) ** 3

    frequencies = log_grid(1.0, 1e4, 100)
    frequency, margin = pinloop.crossover(frequencies, [loop(f) for f in frequencies])
    exact = unity_frequency(loop, 1.0, 1e4)
    expected = 180 - 3 * math.degrees(math.atan(exact / 10))
    print(f"three poles: {frequency:.6g} Hz against {exact:.6g} Hz, "
          f"{margin:.4f} degrees against {expected:.4f} degrees")
    assert expected < 0
    assert frequency == pytest.approx(exact, rel=0.005)
    assert margin == pytest.approx(expected, abs=0.5)


def test_crossover_interpolates_between_neighbours():
    # Fall from 10 to 0.1 over a decade with phase -90 to -150, which crosses at the geometric middle
    frequency, margin = pinloop.crossover([1.0, 10.0, 100.0, 1000.0],
                                          [-100j, -10j, 0.1 * cmath.exp(-150j * math.pi / 180), -0.01j])
    print(f"two-point crossing: {frequency:.6g} Hz, {margin:.4f} degrees")
    assert frequency == pytest.approx(math.sqrt(1000.0), rel=1e-12)
    assert margin == pytest.approx(180 - 120, abs=1e-9)


@pytest.mark.parametrize("first, passes", [(1.0, True), (0.999999, False)])
def test_crossover_just_past_unity_at_the_lowest_frequency(first, passes):
    gains = [first * -1j, 0.5 * -1j, 0.25 * -1j]
    if passes:
        frequency, margin = pinloop.crossover([1.0, 2.0, 4.0], gains)
        print(f"|T| {first} at the start: {frequency} Hz, {margin} degrees")
        assert frequency == 1.0
        assert margin == pytest.approx(90.0, abs=1e-12)
    else:
        with pytest.raises(PinLoopError, match="lowest frequency") as error:
            pinloop.crossover([1.0, 2.0, 4.0], gains)
        print("refused:", error.value)


@pytest.mark.parametrize("late, passes", [(0.999999, True), (1.0, False)])
def test_crossover_just_past_a_second_crossing(late, passes):
    frequencies = [1.0, 10.0, 100.0, 1000.0]
    gains = [-10j, -0.1j, -0.5j, -late * 1j]
    if passes:
        frequency, margin = pinloop.crossover(frequencies, gains)
        print(f"|T| back to {late}: {frequency} Hz, {margin} degrees")
        assert frequency == pytest.approx(math.sqrt(10.0), rel=1e-12)
        assert margin == pytest.approx(90.0, abs=1e-12)
    else:
        with pytest.raises(PinLoopError, match="rises back") as error:
            pinloop.crossover(frequencies, gains)
        print("refused:", error.value)


@pytest.mark.parametrize("last, passes", [(0.999999, True), (1.0, False)])
def test_crossover_just_past_no_crossing(last, passes):
    gains = [-4j, -2j, -last * 1j]
    if passes:
        frequency, _ = pinloop.crossover([1.0, 2.0, 4.0], gains)
        print(f"|T| falls to {last}: {frequency} Hz")
        assert frequency == pytest.approx(4.0, rel=1e-5)
    else:
        with pytest.raises(PinLoopError, match="stays at 1 or more") as error:
            pinloop.crossover([1.0, 2.0, 4.0], gains)
        print("refused:", error.value)


def test_crossover_refuses_a_loop_that_regenerates_at_dc():
    # Take a return ratio of -4 at DC, positive feedback with a gain over 1, which latches
    gains = [complex(-4.0, -0.0), complex(-0.25, -0.0), complex(-0.125, -0.0)]
    with pytest.raises(PinLoopError, match="latches or integrates twice") as error:
        pinloop.crossover([1.0, 2.0, 4.0], gains)
    print("refused:", error.value)


@pytest.mark.parametrize("frequencies, gains", [
    ([1.0, 2.0], [-2j, -0.5j]),
    ([1.0, 2.0, 4.0], [-2j, -0.5j]),
    ([1.0, 2.0, 2.0], [-2j, -0.5j, -0.25j]),
    ([1.0, 3.0, 2.0], [-2j, -0.5j, -0.25j]),
    ([0.0, 2.0, 4.0], [-2j, -0.5j, -0.25j]),
    ([-1.0, 2.0, 4.0], [-2j, -0.5j, -0.25j]),
    ([1.0, float("nan"), 4.0], [-2j, -0.5j, -0.25j]),
    ([1.0, 2.0, float("inf")], [-2j, -0.5j, -0.25j]),
    ([1.0, 2.0, 4.0], [-2j, complex(float("nan"), 0), -0.25j]),
    ([1.0, 2.0, 4.0], [-2j, 0j, -0.25j]),
    ([1.0, 2.0, 4.0], [-2j, True, -0.25j]),
    ([1.0, "2", 4.0], [-2j, -0.5j, -0.25j]),
    ([1.0, None, 4.0], [-2j, -0.5j, -0.25j]),
    ([], []),
    (None, [-2j, -0.5j, -0.25j])])
def test_crossover_refuses(frequencies, gains):
    with pytest.raises(PinLoopError) as error:
        pinloop.crossover(frequencies, gains)
    print("refused:", error.value)


# hand_loop

def pin_loop(g_p, k_i, g_out, c_eff):
    def loop(frequency):
        s = 2j * math.pi * frequency
        return (g_p + k_i / s) / (g_out + s * c_eff)
    return loop


HAND_CASES = [
    (5e-9, 1.5e-6, 1e-9, 10e-12),
    (1e-9, 4e-6, 2e-9, 10e-12),
    (0.0, 1e-6, 1e-9, 20e-12),
    (2e-9, 0.0, 1e-9, 10e-12),
    (20e-9, 1e-9, 0.0, 5e-12),
]


@pytest.mark.parametrize("g_p, k_i, g_out, c_eff", HAND_CASES)
def test_hand_loop_against_a_scan(g_p, k_i, g_out, c_eff):
    loop = pin_loop(g_p, k_i, g_out, c_eff)
    frequency, margin = pinloop.hand_loop(g_p, k_i, g_out, c_eff)

    # Scan |T| on a grid of 20000 points a decade for its last point above 1
    frequencies = log_grid(1e-3, 1e6, 20000)
    index = max(index for index, f in enumerate(frequencies) if abs(loop(f)) >= 1)
    low, high = frequencies[index], frequencies[index + 1]
    scanned = 180 + math.degrees(cmath.phase(loop(low)))
    print(f"g_p {g_p}, k_i {k_i}, g_out {g_out}, c_eff {c_eff}: {frequency:.6g} Hz in [{low:.6g}, {high:.6g}] Hz, "
          f"{margin:.4f} degrees against {scanned:.4f} degrees")
    assert low <= frequency <= high
    assert abs(loop(frequency)) == pytest.approx(1.0, rel=1e-9)
    assert margin == pytest.approx(scanned, abs=0.05)


@pytest.mark.parametrize("g_p, k_i, g_out, c_eff", HAND_CASES)
def test_hand_loop_against_crossover(g_p, k_i, g_out, c_eff):
    loop = pin_loop(g_p, k_i, g_out, c_eff)
    frequency, margin = pinloop.hand_loop(g_p, k_i, g_out, c_eff)
    # Offset the grid so the crossing falls between samples
    frequencies = log_grid(frequency / 7e3, frequency * 1.3e4, 100)
    assert min(abs(math.log(f / frequency)) for f in frequencies) > 1e-3
    swept, swept_margin = pinloop.crossover(frequencies, [loop(f) for f in frequencies])
    print(f"hand {frequency:.6g} Hz, {margin:.4f} degrees; swept {swept:.6g} Hz, {swept_margin:.4f} degrees")
    assert swept == pytest.approx(frequency, rel=0.005)
    assert swept_margin == pytest.approx(margin, abs=0.5)


def test_hand_loop_by_hand():
    # Take a proportional loop on a bare capacitor, which crosses at g_p / (2 pi c) with 90 degrees
    frequency, margin = pinloop.hand_loop(2e-9, 0.0, 0.0, 10e-12)
    print(f"proportional: {frequency:.6g} Hz, {margin:.4f} degrees")
    assert frequency == pytest.approx(2e-9 / (2 * math.pi * 10e-12), rel=1e-12)
    assert margin == pytest.approx(90.0, abs=1e-9)

    # Take an integral loop on a leaky node, whose margin is 90 - atan(w c / g_out)
    frequency, margin = pinloop.hand_loop(0.0, 1e-6, 1e-9, 20e-12)
    omega = 2 * math.pi * frequency
    print(f"integral: {frequency:.6g} Hz, {margin:.4f} degrees")
    assert 1e-6 / (omega * math.hypot(1e-9, omega * 20e-12)) == pytest.approx(1.0, rel=1e-12)
    assert margin == pytest.approx(90 - math.degrees(math.atan(omega * 20e-12 / 1e-9)), abs=1e-9)


def test_hand_loop_keeps_a_small_integral_gain():
    # Set k_i so small that the naive root of the quadratic would cancel to 0
    g_p, k_i, g_out, c_eff = 1e-9, 1e-20, 1e-6, 1e-12
    frequency, _ = pinloop.hand_loop(g_p, k_i, g_out, c_eff)
    omega = 2 * math.pi * frequency
    print(f"small k_i: {frequency:.6g} Hz")
    assert frequency > 0
    assert abs(pin_loop(g_p, k_i, g_out, c_eff)(frequency)) == pytest.approx(1.0, rel=1e-9)
    assert omega == pytest.approx(k_i / math.sqrt(g_out ** 2 - g_p ** 2), rel=1e-6)


def test_hand_loop_of_a_double_integrator_has_no_margin():
    frequency, margin = pinloop.hand_loop(0.0, 1e-6, 0.0, 10e-12)
    print(f"double integrator: {frequency:.6g} Hz, {margin} degrees")
    assert 2 * math.pi * frequency == pytest.approx(math.sqrt(1e-6 / 10e-12), rel=1e-12)
    assert margin == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("g_p, g_out, passes", [
    (1e-9 * (1 + 1e-6), 1e-9, True), (1e-9, 1e-9, False), (0.0, 0.0, False)])
def test_hand_loop_just_past_a_proportional_loop_with_no_crossing(g_p, g_out, passes):
    if passes:
        frequency, margin = pinloop.hand_loop(g_p, 0.0, g_out, 1e-12)
        print(f"g_p {g_p}, g_out {g_out}: {frequency:.6g} Hz, {margin:.4f} degrees")
        assert frequency > 0
    else:
        with pytest.raises(PinLoopError, match="never reaches 1") as error:
            pinloop.hand_loop(g_p, 0.0, g_out, 1e-12)
        print("refused:", error.value)


@pytest.mark.parametrize("arguments", [
    (1e-9, 1e-6, 1e-9, 0.0), (1e-9, 1e-6, 1e-9, -1e-12), (-1e-15, 1e-6, 1e-9, 1e-12),
    (1e-9, -1e-15, 1e-9, 1e-12), (1e-9, 1e-6, -1e-15, 1e-12)])
def test_hand_loop_refuses_limits(arguments):
    with pytest.raises(PinLoopError) as error:
        pinloop.hand_loop(*arguments)
    print("refused:", error.value)


@pytest.mark.parametrize("arguments", [(0.0, 1e-6, 0.0, 1e-18), (0.0, 1e-30, 0.0, 1e-12)])
def test_hand_loop_accepts_limits(arguments):
    frequency, margin = pinloop.hand_loop(*arguments)
    print(f"{arguments}: {frequency:.6g} Hz, {margin} degrees")
    assert frequency > 0


@pytest.mark.parametrize("position", range(4))
@pytest.mark.parametrize("bad", GARBLED)
def test_hand_loop_refuses_garbled_numbers(position, bad):
    arguments = [5e-9, 1.5e-6, 1e-9, 10e-12]
    arguments[position] = bad
    with pytest.raises(PinLoopError):
        pinloop.hand_loop(*arguments)


# settling_time

@pytest.mark.parametrize("final", [0.0, None])
def test_settling_time_of_a_decaying_exponential(final):
    tau, step = 1e-3, 7e-6
    times = [index * step for index in range(3000)]
    values = [math.exp(-t / tau) for t in times]
    edge = tau * math.log(100)
    expected = min(t for t in times if t >= edge)
    assert min(abs(t - edge) for t in times) > 1e-9
    result = pinloop.settling_time(times, values, 0.01, final)
    print(f"final {final}: settles at {result * 1e3:.6f} ms, first sample after tau ln 100 at {expected * 1e3:.6f} ms")
    assert result == expected


def test_settling_time_after_a_late_excursion():
    times = [0.1 * index for index in range(100)]
    values = [1.0 if index < 10 else 0.0 for index in range(100)]
    values[80] = 0.5
    result = pinloop.settling_time(times, values, 0.25, final=0.0)
    print(f"late excursion at {times[80]} s: settles at {result} s")
    assert result == times[81]


@pytest.mark.parametrize("value, expected", [(1.25, 1.0), (1.25 + 1e-9, 2.0), (0.75, 1.0), (0.75 - 1e-9, 2.0)])
def test_settling_time_just_past_the_band(value, expected):
    # Keep every value a binary fraction so the band edge of 0.25 is met exactly
    result = pinloop.settling_time([0.0, 1.0, 2.0, 3.0], [2.0, value, 1.0, 1.0], 0.25)
    print(f"sample {value}: settles at {result} s")
    assert result == expected


@pytest.mark.parametrize("last, passes", [(1.25, True), (1.25 + 1e-9, False)])
def test_settling_time_just_past_a_run_that_ends_unsettled(last, passes):
    if passes:
        result = pinloop.settling_time([0.0, 1.0, 2.0], [2.0, 1.0, last], 0.25, final=1.0)
        print(f"last {last}: settles at {result} s")
        assert result == 1.0
    else:
        with pytest.raises(PinLoopError, match="does not settle within the run") as error:
            pinloop.settling_time([0.0, 1.0, 2.0], [2.0, 1.0, last], 0.25, final=1.0)
        print("refused:", error.value)


def test_settling_time_of_a_settled_waveform_is_its_first_sample():
    result = pinloop.settling_time([0.5, 1.0], [1.0, 1.1], 0.25)
    print(f"settled from the start: {result} s")
    assert result == 0.5


@pytest.mark.parametrize("times, values, band, final", [
    ([0.0], [1.0], 0.25, None),
    ([], [], 0.25, None),
    ([0.0, 1.0, 2.0], [1.0, 1.0], 0.25, None),
    ([0.0, 1.0], [1.0, 1.0, 1.0], 0.25, None),
    ([0.0, 1.0, 1.0], [1.0, 1.0, 1.0], 0.25, None),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 0.25, None),
    ([0.0, 1.0], [1.0, 1.0], 0.0, None),
    ([0.0, 1.0], [1.0, 1.0], -0.25, None),
    ([0.0, 1.0], [1.0, 1.0], 0.25, float("nan")),
    ([0.0, 1.0], [1.0, 1.0], 0.25, "1.0"),
    ([0.0, 1.0], [1.0, float("nan")], 0.25, None),
    ([0.0, float("inf")], [1.0, 1.0], 0.25, None),
    ([0.0, 1.0], [1.0, True], 0.25, None),
    ([0.0, 1.0], [1.0, "1.0"], 0.25, None),
    ([0.0, 1.0], [1.0, None], 0.25, None),
    ([0.0, 1.0], [1.0, 1.0], True, None),
    ([0.0, 1.0], [1.0, 1.0], float("inf"), None),
    (None, [1.0, 1.0], 0.25, None)])
def test_settling_time_refuses(times, values, band, final):
    with pytest.raises(PinLoopError) as error:
        pinloop.settling_time(times, values, band, final)
    print("refused:", error.value)


@pytest.mark.parametrize("phase, passes", [(-134.999, True), (-135.001, False), (134.999, True), (135.001, False)])
def test_crossover_just_past_the_phase_bound_at_the_lowest_frequency(phase, passes):
    first = 4 * cmath.exp(1j * math.radians(phase))
    gains = [first, first / 16, first / 32]
    if passes:
        frequency, margin = pinloop.crossover([1.0, 2.0, 4.0], gains)
        print(f"phase {phase} at the start: {frequency:.4f} Hz, {margin:.3f} degrees")
        assert frequency == pytest.approx(math.sqrt(2.0), rel=1e-9)
        assert margin == pytest.approx(180 + phase, abs=1e-9)
    else:
        with pytest.raises(PinLoopError, match="latches or integrates twice"):
            pinloop.crossover([1.0, 2.0, 4.0], gains)
