"""Loop gain by double injection, loop breaking and margin read-out."""

import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import unity_frequency
from dasher_quartz import loopgain, spice

ROOT = Path(__file__).resolve().parents[1]

# Ring of two transconductors: 60 dB with poles at 1 kHz and 1 MHz
GM1, R1, C1 = 1e-3, 100e3, 1 / (2 * math.pi * 1e3 * 100e3)
GM2, R2, C2 = 1e-3, 10e3, 1 / (2 * math.pi * 1e6 * 10e3)

# Finite load at the break, as a gate with a leak would give
RY, CY = 10e3, 10e-12


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def ring_gain(frequency, loaded):
    """Loop gain of the ring by hand, positive for its negative feedback."""
    s = 2j * math.pi * frequency
    first = R1 / (1 + s * R1 * C1)
    second = R2 / (1 + s * R2 * C2)
    if loaded:
        second = parallel(second, RY / (1 + s * RY * CY))
    return GM1 * first * GM2 * second


def hand_margins(gain, phase=None):
    """DC gain, unity-gain frequency and margin of a loop gain function.

    Give the phase in degrees as a function where it passes -180 degrees.
    """
    phase = phase or (lambda f: math.degrees(cmath.phase(gain(f))))
    crossing = unity_frequency(gain, 1.0, 1e8)
    return 20 * math.log10(abs(gain(1.0))), crossing, 180 + phase(crossing)


def ring_setup(loaded):
    """The ring as a deck body, broken between x (driving) and y (loaded)."""
    lines = [
        f"g1 m 0 y 0 {GM1}",
        f"r1 m 0 {R1}",
        f"c1 m 0 {C1}",
        f"g2 0 x m 0 {GM2}",
        f"r2 x 0 {R2}",
        f"c2 x 0 {C2}",
    ]
    if loaded:
        lines += [f"ry y 0 {RY}", f"cy y 0 {CY}"]
    return "\n".join(lines)


@pytest.mark.parametrize("loaded", [False, True])
def test_tian_matches_the_hand_calculation(loaded, tmp_path):
    frequencies, gains = loopgain.measure(ring_setup(loaded), "x", "y", tmp_path)
    result = loopgain.margins(frequencies, gains)
    dc, unity, margin = hand_margins(lambda f: ring_gain(f, loaded))
    print(f"loaded={loaded}: {result.dc_gain_db:.3f} dB against {dc:.3f} dB, "
          f"{result.unity_hz:.5g} Hz against {unity:.5g} Hz, "
          f"{result.margin_deg:.3f} degrees against {margin:.3f} degrees")
    assert result.dc_gain_db == pytest.approx(dc, abs=0.05)
    assert result.unity_hz == pytest.approx(unity, rel=0.01)
    assert result.margin_deg == pytest.approx(margin, abs=0.5)

    # Compare every point, not only the read-out
    for frequency, gain in zip(frequencies[::50], gains[::50]):
        assert gain == pytest.approx(ring_gain(frequency, loaded), rel=1e-3)


def test_voltage_injection_alone_misreads_a_loaded_break(tmp_path):
    loopgain.measure(ring_setup(True), "x", "y", tmp_path)
    frequencies, (drive, _) = loopgain.complex_columns(tmp_path / "voltage" / "probe.txt", 2,
                                                       loopgain.sweep_points())
    naive = [-v / (1 + v) for v in drive]
    naive_dc = 20 * math.log10(abs(naive[0]))
    true_dc = 20 * math.log10(abs(ring_gain(frequencies[0], True)))
    print(f"voltage injection alone reads {naive_dc:.2f} dB, the loop has {true_dc:.2f} dB")
    assert abs(naive_dc - true_dc) > 5


def test_positive_feedback_ring_is_refused(tmp_path):
    setup = ring_setup(False).replace("g2 0 x m 0", "g2 x 0 m 0")
    frequencies, gains = loopgain.measure(setup, "x", "y", tmp_path)
    assert gains[0].real < 0
    with pytest.raises(loopgain.LoopError, match="positive feedback"):
        loopgain.margins(frequencies, gains)


# Loop breaking on a small netlist in both naming styles

CELL = """\
* small loop
.subckt cell vdd vss out
xdiode nb nb vss vss sg13_lv_nmos w=0.3u l=20u ng=1
{first}
{second}
M3 mid nb rs vss sg13_lv_nmos w=1u l=1u
xres rs tail vss rppd w=0.5u l=10u b=0
xtail tail nb vss vss sg13_lv_nmos w=0.3u l=20u ng=1
xfar far nb vss vss sg13_lv_nmos w=0.3u l=20u ng=1
Cw0 pc far 1e-17
xstart pc sd nb vss sg13_lv_nmos w=0.3u l=1u ng=1
xmirror pc pc vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xup nb pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xbehind q nb vss vss sg13_lv_nmos w=0.3u l=20u ng=1
xfeed q pb vdd vdd sg13_lv_pmos w=1u l=2u
+ ng=1
xcopy out nb vss vss sg13_lv_nmos w=0.3u l=20u ng=1
Rfloat0 mid 0 1e15
Rfloat1 q 0 1e15
.ends cell
"""

ON_PATH = "X8 pc nb mid vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=20u pre_layout=0"
OFF_PATH = "X9 side nb vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=20u pre_layout=0"
SWAPPED_ON = "X9 pc nb mid vss sg13_lv_nmos w=0.3u l=20u"
SWAPPED_OFF = "X8 side nb vss vss sg13_lv_nmos w=0.3u l=20u"


@pytest.mark.parametrize("first, second, chosen", [
    (ON_PATH, OFF_PATH, "X8"),
    (OFF_PATH, ON_PATH, "X8"),
    (SWAPPED_ON, SWAPPED_OFF, "X9"),
    (SWAPPED_OFF, SWAPPED_ON, "X9"),
])
def test_selection_follows_connectivity(first, second, chosen):
    text = CELL.format(first=first, second=second)
    broken = loopgain.break_loop(text, "cell", "nb", "pc")
    print(f"moved {broken.moved}")
    assert sorted(broken.moved) == sorted([chosen, "M3", "xtail"])
    assert broken.ports == ["vdd", "vss", "out", "nb", "nb_loop"]

    # Check that only the chosen gates moved
    lines = {line.split()[0]: line.split() for line in broken.text.splitlines()[1:-1]}
    assert lines[chosen][1:5] == ["pc", "nb_loop", "mid", "vss"]
    assert lines["M3"][1:5] == ["mid", "nb_loop", "rs", "vss"]
    assert lines["xdiode"][1:3] == ["nb", "nb"]
    for name in ("xfar", "xbehind", "xcopy", "xstart", "xup"):
        assert "nb_loop" not in lines[name]
    assert broken.text.startswith(".subckt cell_loop vdd vss out nb nb_loop\n")


def test_refusals():
    text = CELL.format(first=ON_PATH, second=OFF_PATH)
    with pytest.raises(loopgain.LoopError, match="no net"):
        loopgain.break_loop(text, "cell", "nb", "pcasc")
    with pytest.raises(loopgain.LoopError, match="no net"):
        loopgain.break_loop(text, "cell", "nbias", "pc")
    with pytest.raises(loopgain.LoopError, match="no subcircuit"):
        loopgain.break_loop(text, "bias_ref", "nb", "pc")
    with pytest.raises(loopgain.LoopError, match="no transistor"):
        loopgain.break_loop(text, "cell", "nb", "sd")
    with pytest.raises(loopgain.LoopError, match="line"):
        loopgain.break_loop(text.replace("xcopy out nb vss vss sg13_lv_nmos", "xcopy out nb"), "cell", "nb", "pc")
    with pytest.raises(loopgain.LoopError, match="no kind"):
        loopgain.break_loop(text.replace("Cw0 pc far", "Q1 pc far vss"), "cell", "nb", "pc")
    with pytest.raises(loopgain.LoopError, match="no kind"):
        loopgain.break_loop(text.replace("rppd", "rmystery"), "cell", "nb", "pc")
    with pytest.raises(loopgain.LoopError, match="no .ends"):
        loopgain.break_loop(text.replace(".ends cell", ""), "cell", "nb", "pc")
    with pytest.raises(loopgain.LoopError, match="already has"):
        loopgain.break_loop(text.replace("xcopy out", "xcopy nb_loop"), "cell", "nb", "pc")


def test_subcircuit_parameters_and_continuations_are_kept():
    text = ".subckt cell a nb pc params: k=2\nM1 pc nb a a\n+ nmos w=1u\n.ends\n"
    broken = loopgain.break_loop(text, "cell", "nb", "pc")
    print(broken.text)
    assert broken.text.splitlines() == [".subckt cell_loop a nb pc nb_loop params: k=2",
                                        "M1 pc nb_loop a a nmos w=1u", ".ends cell_loop"]


def test_schematic_breaks_at_the_mn2_units():
    broken = loopgain.break_loop((ROOT / "cells" / "bias_ref.spice").read_text(), "bias_ref", "nbias", "pcasc")
    print(f"moved {' '.join(broken.moved)}")
    assert sorted(broken.moved) == sorted(f"xmn2_{stage}{unit}" for stage in (1, 2) for unit in "abcd")


# Margin read-out on synthetic loops

def two_poles(gain, first, second):
    return lambda f: gain / ((1 + 1j * f / first) * (1 + 1j * f / second))


def three_poles(gain, first, second, third):
    return lambda f: gain / ((1 + 1j * f / first) * (1 + 1j * f / second) * (1 + 1j * f / third))


def sampled(function):
    count = loopgain.sweep_points()
    frequencies = [10 ** (8 * index / (count - 1)) for index in range(count)]
    return frequencies, [function(f) for f in frequencies]


def second_pole_for(margin, gain=1e3, first=1e3):
    """Second pole that gives a two-pole loop the margin wanted."""
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if hand_margins(two_poles(gain, first, middle))[2] < margin:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


@pytest.mark.parametrize("target", [59.7, 60.3, 44.8, 45.2])
def test_margin_read_on_the_right_side_of_a_limit(target):
    limit = round(target / 15) * 15
    frequencies, gains = sampled(two_poles(1e3, 1e3, second_pole_for(target)))
    result = loopgain.margins(frequencies, gains)
    print(f"margin {result.margin_deg:.3f} degrees for {target} at {result.unity_hz:.4g} Hz")
    assert result.margin_deg == pytest.approx(target, abs=0.05)
    assert (result.margin_deg > limit) == (target > limit)


@pytest.mark.parametrize("third, sign", [(1e5, 1), (8e4, -1)])
def test_margin_past_zero_keeps_its_sign(third, sign):
    poles = (1e2, 1e4, third)
    function = three_poles(1e3, *poles)
    frequencies, gains = sampled(function)
    result = loopgain.margins(frequencies, gains)
    expected = hand_margins(function, lambda f: -sum(math.degrees(math.atan(f / p)) for p in poles))[2]
    print(f"margin {result.margin_deg:.3f} degrees against {expected:.3f} degrees")
    assert result.margin_deg == pytest.approx(expected, abs=0.1)
    assert math.copysign(1, result.margin_deg) == sign


def test_loop_below_unity_has_no_margin():
    frequencies, gains = sampled(two_poles(0.5, 1e3, 1e6))
    with pytest.raises(loopgain.NoCrossing, match="no unity-gain frequency") as caught:
        loopgain.margins(frequencies, gains)
    print(caught.value)
    assert caught.value.dc_gain_db == pytest.approx(20 * math.log10(0.5), abs=1e-3)


def test_peak_reads_the_highest_gain_in_both_orders():
    frequencies = [1.0, 10.0, 100.0]
    for gains, expected in (([0.5, 0.25, 0.1], 1.0), ([0.1, 0.25, 0.5], 100.0), ([0.1, -0.5j, 0.25], 10.0)):
        level, where = loopgain.peak(frequencies, gains)
        assert level == pytest.approx(20 * math.log10(0.5))
        assert where == expected


def test_peak_refuses_garbled_sweeps():
    with pytest.raises(loopgain.LoopError):
        loopgain.peak([1.0, 10.0], [0.5])
    with pytest.raises(loopgain.LoopError):
        loopgain.peak([1.0, 10.0], [0.5, complex(math.nan, 0)])
    with pytest.raises(loopgain.LoopError):
        loopgain.peak([1.0, 10.0], [0.5, 0])


def test_loop_above_unity_everywhere_has_no_margin():
    frequencies, gains = sampled(two_poles(1e6, 1e7, 1e9))
    with pytest.raises(loopgain.NoCrossing, match="stays above"):
        loopgain.margins(frequencies, gains)


def test_regenerative_loop_below_unity_has_no_margin():
    frequencies, gains = sampled(two_poles(-0.5, 1e4, 1e6))
    with pytest.raises(loopgain.NoCrossing):
        loopgain.margins(frequencies, gains)


def test_bad_sweeps_are_refused():
    frequencies, gains = sampled(two_poles(1e3, 1e3, 1e6))
    with pytest.raises(loopgain.LoopError):
        loopgain.margins(frequencies[:-1], gains)
    with pytest.raises(loopgain.LoopError):
        loopgain.margins(list(reversed(frequencies)), gains)
    with pytest.raises(loopgain.LoopError):
        loopgain.margins(frequencies, gains[:-1] + [complex(math.nan, 0)])
    with pytest.raises(loopgain.LoopError):
        loopgain.margins(frequencies[:1], gains[:1])


def write_probe(path, rows):
    path.write_text("".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in rows))


def test_garbled_or_truncated_probe_files_are_refused(tmp_path):
    count = loopgain.sweep_points()
    rows = [[10 ** (8 * i / (count - 1)), 1.0, 0.0, 1e-9, 0.0] for i in range(count)]
    good = tmp_path / "good.txt"
    write_probe(good, rows)
    assert len(loopgain.complex_columns(good, 2, count)[0]) == count

    # Cut the file short
    short = tmp_path / "short.txt"
    write_probe(short, rows[: count // 2])
    with pytest.raises(spice.SpiceError, match="fewer than"):
        loopgain.complex_columns(short, 2, count)

    # Cut the last line in the middle
    cut = tmp_path / "cut.txt"
    cut.write_text(good.read_text()[:-30])
    with pytest.raises(spice.SpiceError):
        loopgain.complex_columns(cut, 2, count)

    # Put a word and a nan into the numbers
    for bad in ("nan", "-1.#IND", "v(nbias)"):
        garbled = tmp_path / "garbled.txt"
        lines = good.read_text().splitlines()
        lines[7] = lines[7].replace("1.00000000e+00", bad, 1)
        garbled.write_text("\n".join(lines) + "\n")
        with pytest.raises(spice.SpiceError, match="line 8"):
            loopgain.complex_columns(garbled, 2, count)

    with pytest.raises(spice.SpiceError, match="wrote no"):
        loopgain.complex_columns(tmp_path / "absent.txt", 2, count)


# The bench on the schematic at tt

def test_bench_on_the_schematic_at_tt(tmp_path):
    vdd = spice.CORNERS["tt"][2]
    header = tmp_path / "header.spice"
    header.write_text(spice.header("tt") + f".param vdd={vdd}\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(ROOT / "cells" / "bias_ref.spice"),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(vdd), SIGNOFF_CORNER="tt")
    print("running benches/refloop.py on the schematic at tt")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "refloop.py")], cwd=ROOT,
                            capture_output=True, text=True, timeout=1200, env=environment)
    print(result.stdout)
    print(result.stderr)
    figures = spice.parse(result.stdout)

    # Expect the loop to stay below unity, with its gain margin and no phase margin
    assert result.returncode == 0, result.stderr
    assert {"dc_gain_db", "peak_gain_db", "gain_margin_db", "step_overshoot_pct", "step_settle_us"} <= set(figures)
    assert "no unity-gain frequency or phase margin" in result.stderr
    assert "phase_margin_deg" not in figures and "unity_gain_khz" not in figures
    assert figures["gain_margin_db"] == pytest.approx(-figures["peak_gain_db"], abs=1e-3)
    assert figures["peak_gain_db"] >= figures["dc_gain_db"] - 1e-3
    assert 0 < figures["step_settle_us"] < 600
