"""Start-up figures: kick growth, describing function and their picks."""

import cmath
import math

import pytest

from dasher_quartz import spice, startup

PERIOD = 1 / startup.FREQUENCY


def kick_record(after, stop=5e-3, step=1e-6, kick=1e-3, start=100e-6, width=1e-6):
    """Times and differential voltages: flat, a kick of kick over width, then after(t) from the kick's end."""
    times, values = [], []
    time = 0.0
    while time <= stop + step / 2:
        times.append(time)
        if time <= start:
            values.append(0.0)
        elif time <= start + width:
            values.append(kick * (time - start) / width)
        else:
            values.append(after(time - start - width))
        time += step
    return times, values


# Kick growth

def test_decaying_kick_reads_small():
    times, values = kick_record(lambda t: 1e-3 * math.exp(-t / 0.5e-3))
    growth, kick = startup.kick_growth(times, values, 100e-6, 101e-6)
    print(f"decaying kick: growth {growth:.4f}, kick {kick * 1e3:.3f} mV")
    assert kick == pytest.approx(1e-3)
    assert growth == pytest.approx(math.exp(-(4e-3 - 101e-6) / 0.5e-3), rel=0.01)
    assert startup.misses(250e3, growth, 200) == []


def test_multivibration_ending_in_a_negative_half_cycle_reads_about_300():
    # A 300 mV differential multivibration at 3 kHz that has grown from the kick, sampled so that the
    # run ends near a negative peak
    def after(t):
        return 0.3 * min(1.0, t / 1e-3) * math.sin(2 * math.pi * 3e3 * t + 0.5)
    times, values = kick_record(after)
    assert values[-1] < -0.25
    growth, _ = startup.kick_growth(times, values, 100e-6, 101e-6)
    print(f"multivibration: last sample {values[-1] * 1e3:.1f} mV, growth {growth:.1f}")
    assert growth == pytest.approx(300, rel=0.01)
    assert any("kick_growth" in text for text in startup.misses(250e3, growth, 200))


def test_latched_low_reads_large():
    times, values = kick_record(lambda t: -0.5 * (1 - math.exp(-t / 0.2e-3)))
    growth, _ = startup.kick_growth(times, values, 100e-6, 101e-6)
    print(f"latched low: growth {growth:.1f}")
    assert growth == pytest.approx(500, rel=0.01)
    assert startup.misses(250e3, growth, 200)


def test_kick_is_read_from_the_level_before_it():
    times, values = kick_record(lambda t: 1e-3 * math.exp(-t / 0.5e-3))
    shifted = [value + 0.02 for value in values]
    growth, kick = startup.kick_growth(times, shifted, 100e-6, 101e-6)
    assert kick == pytest.approx(1e-3)
    assert growth < 0.01


@pytest.mark.parametrize("growth, fails", [(0.99, False), (1.0, False), (1.01, True)])
def test_kick_growth_limit(growth, fails):
    assert bool(startup.misses(250e3, growth, 200)) == fails


def test_kick_that_does_not_move_the_pins_is_refused():
    times, values = kick_record(lambda t: 0.0, kick=0.0)
    with pytest.raises(startup.StartupError, match="did not move"):
        startup.kick_growth(times, values, 100e-6, 101e-6)


def test_kick_too_late_for_the_window_is_refused():
    times, values = kick_record(lambda t: 1e-3, stop=1e-3)
    with pytest.raises(startup.StartupError, match="last"):
        startup.kick_growth(times, values, 100e-6, 101e-6)


@pytest.mark.parametrize("change", ["nan", "short", "falling", "text"])
def test_garbled_kick_record_is_refused(change):
    times, values = kick_record(lambda t: 1e-3)
    if change == "nan":
        values[-5] = float("nan")
    elif change == "short":
        values = values[:-1]
    elif change == "falling":
        times[-3], times[-2] = times[-2], times[-3]
    else:
        values[10] = "0.1V"
    with pytest.raises(startup.StartupError):
        startup.kick_growth(times, values, 100e-6, 101e-6)


def test_kick_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no kick.txt"):
        startup.read_kick(tmp_path / "kick.txt", 100e-6, 101e-6)
    times, values = kick_record(lambda t: 1e-3)
    lines = [f"{time:.9e} {value:.9e}" for time, value in zip(times, values)]
    lines[200] = lines[200].split()[0] + " -nan"
    (tmp_path / "kick.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(spice.SpiceError, match="line 201"):
        startup.read_kick(tmp_path / "kick.txt", 100e-6, 101e-6)


def test_kick_file_reads_like_the_record(tmp_path):
    times, values = kick_record(lambda t: 1e-3 * math.exp(-t / 0.5e-3))
    (tmp_path / "kick.txt").write_text("".join(f" {time!r} {value!r}\n" for time, value in zip(times, values)))
    assert startup.read_kick(tmp_path / "kick.txt", 100e-6, 101e-6) == pytest.approx(
        startup.kick_growth(times, values, 100e-6, 101e-6), rel=1e-6)


# Describing function

def drive_record(resistance, capacitance, amplitude=0.4, cycles=40, points=173, harmonic=0.0):
    """Sine across a negative resistance in parallel with a capacitance, sampled unevenly."""
    times, voltage, current = [], [], []
    omega = 2 * math.pi * startup.FREQUENCY
    count = cycles * points
    for index in range(count + 1):
        time = cycles * PERIOD * (index / count) ** 1.01
        volts = amplitude * math.sin(omega * time)
        amperes = (volts / -resistance + capacitance * amplitude * omega * math.cos(omega * time)
                   + harmonic * math.sin(3 * omega * time))
        times.append(time)
        voltage.append(volts)
        current.append(amperes)
    return times, voltage, current


def parallel_resistance(resistance, capacitance):
    """-Re of the impedance of -resistance in parallel with capacitance at the oscillator's frequency."""
    omega = 2 * math.pi * startup.FREQUENCY
    return -(1 / complex(-1 / resistance, omega * capacitance)).real


def test_describing_function_matches_a_hand_impedance():
    times, voltage, current = drive_record(2e6, 10e-12, harmonic=20e-9)
    amplitude, rneg = startup.describing(times, voltage, current, 8)
    hand = parallel_resistance(2e6, 10e-12)
    print(f"-Re(Z_i) {rneg / 1e3:.2f} kOhm against {hand / 1e3:.2f} kOhm by hand, amplitude {amplitude * 1e3:.2f} mV")
    assert amplitude == pytest.approx(0.4, rel=1e-3)
    assert rneg == pytest.approx(hand, rel=1e-3)


def test_describing_function_sense_of_the_current():
    # A positive resistance reads as a negative -Re(Z_i), so a swapped current would show
    times, voltage, current = drive_record(-2e6, 10e-12)
    _, rneg = startup.describing(times, voltage, current, 8)
    assert rneg == pytest.approx(parallel_resistance(-2e6, 10e-12), rel=1e-3)
    assert rneg < 0


def test_unsettled_drive_is_refused():
    times, voltage, current = drive_record(2e6, 10e-12)
    current = [amperes * (1 + time / (40 * PERIOD)) for time, amperes in zip(times, current)]
    with pytest.raises(startup.StartupError, match="not settled"):
        startup.describing(times, voltage, current, 8)


def test_drive_too_short_is_refused():
    times, voltage, current = drive_record(2e6, 10e-12, cycles=10)
    with pytest.raises(startup.StartupError, match="run past"):
        startup.describing(times, voltage, current, 8)


def test_fundamental_of_a_cosine():
    times = [index * PERIOD / 100 for index in range(401)]
    values = [0.3 * math.cos(2 * math.pi * startup.FREQUENCY * time + 0.7) for time in times]
    phasor = startup.fundamental(times, values, 0.0, 4)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-3)
    assert cmath.phase(phasor) == pytest.approx(0.7, abs=1e-3)


def test_drive_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no drive.txt"):
        startup.read_drive(tmp_path / "drive.txt", 8)
    times, voltage, current = drive_record(2e6, 10e-12)
    lines = [f"{t:.9e} {v:.9e} {t:.9e} {i:.9e}" for t, v, i in zip(times, voltage, current)]
    (tmp_path / "drive.txt").write_text("\n".join(lines) + "\n")
    assert startup.read_drive(tmp_path / "drive.txt", 8)[1] == pytest.approx(parallel_resistance(2e6, 10e-12),
                                                                             rel=1e-3)
    lines[50] = " ".join(lines[50].split()[:3])
    (tmp_path / "drive.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(spice.SpiceError, match="line 51"):
        startup.read_drive(tmp_path / "drive.txt", 8)


# Crossing of the sweep and its margin

AMPLITUDES = [0.2, 0.3, 0.4, 0.5, 0.6]
RESISTANCES = [150e3, 110e3, 90e3, 70e3, 50e3]


def test_crossing_interpolates_between_points():
    assert startup.crossing(AMPLITUDES, RESISTANCES, 80e3) == pytest.approx(0.45)
    assert startup.crossing(AMPLITUDES, RESISTANCES, 110e3) == pytest.approx(0.3)


def test_crossing_outside_the_sweep_is_refused():
    with pytest.raises(startup.StartupError, match="above the sweep"):
        startup.crossing(AMPLITUDES, RESISTANCES, 40e3)
    with pytest.raises(startup.StartupError, match="below the sweep"):
        startup.crossing(AMPLITUDES, RESISTANCES, 160e3)


def test_crossing_of_a_garbled_sweep_is_refused():
    with pytest.raises(startup.StartupError):
        startup.crossing([0.2, 0.2, 0.3], [150e3, 100e3, 90e3], 120e3)
    with pytest.raises(startup.StartupError):
        startup.crossing(AMPLITUDES, RESISTANCES[:-1], 80e3)
    with pytest.raises(startup.StartupError):
        startup.crossing(AMPLITUDES, RESISTANCES, 0)


@pytest.mark.parametrize("amplitude, passes", [(0.3401, True), (0.3399, False)])
def test_amplitude_margin_just_either_side_of_the_floor(amplitude, passes):
    assert (startup.amplitude_margin(amplitude) >= 0) == passes


@pytest.mark.parametrize("rneg, fails", [(200.1e3, False), (199.9e3, True)])
def test_rneg_limit(rneg, fails):
    assert bool(startup.misses(rneg, 0.1, 200)) == fails


@pytest.mark.parametrize("current, fails", [(399.9, False), (400.1, True)])
def test_current_limit(current, fails):
    assert bool(startup.misses(250e3, 0.1, current)) == fails


def test_missing_figure_is_a_miss():
    assert len(startup.misses(float("nan"), float("nan"), float("nan"))) == 3


# Worst picks

@pytest.mark.parametrize("values", [{"tt": 210e3, "ss_cold": 190e3}, {"ss_cold": 190e3, "tt": 210e3}])
def test_least_picks_the_lower_in_either_order(values):
    assert startup.least(values) == ("ss_cold", 190e3)


@pytest.mark.parametrize("values", [{"tt": 0.2, "ff_hot": 0.5}, {"ff_hot": 0.5, "tt": 0.2}])
def test_greatest_picks_the_higher_in_either_order(values):
    assert startup.greatest(values) == ("ff_hot", 0.5)


def test_picks_of_nothing_are_refused():
    with pytest.raises(startup.StartupError):
        startup.least({})
    with pytest.raises(startup.StartupError):
        startup.greatest({})
