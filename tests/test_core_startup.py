"""Start-up figures of the xo_core schematic: negative resistance, kick and drive."""

import math
from concurrent.futures import ThreadPoolExecutor

import pytest

from dasher_quartz import core_study, spice, startup
from dasher_quartz.analysis import nodal

CORNERS = tuple(spice.CORNERS)
OMEGA = 2 * math.pi * startup.FREQUENCY

# Lowest pin amplitude that the doubled R1 may leave at ss_cold, V peak-to-peak, and the load, Ohm
DOUBLED_FLOOR = startup.TARGET_SHARE * startup.TARGET
DOUBLED_LOAD = 80e3

# Capacitance of xtal_c0 across the pins, F
C0 = 10e-12


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """ac bench at each locked corner, run once for the module."""
    folder = tmp_path_factory.mktemp("xo_core_ac")
    print("running the xo_core_ac bench at tt, ss_cold and ff_hot")
    with ThreadPoolExecutor(2) as pool:
        return dict(zip(CORNERS, pool.map(lambda corner: core_study.start_up(corner, folder / corner), CORNERS)))


@pytest.mark.parametrize("corner", CORNERS)
def test_kick_decays(runs, corner):
    # Expect the pulse's charge over C0 across the pins, positive on xa, since the gates and pins add
    # only a few percent within the microsecond of the pulse
    figures = runs[corner]
    hand = core_study.KICK_CURRENT * core_study.KICK_WIDTH / C0
    print(f"{corner}: kick {figures['kick'] * 1e3:.3f} mV against {hand * 1e3:.3f} mV by hand, "
          f"kick_growth {figures['growth']:.4f}")
    assert figures["kick"] == pytest.approx(hand, rel=0.05)
    assert figures["growth"] <= startup.KICK_LIMIT


@pytest.mark.parametrize("corner", CORNERS)
def test_start_up_current_of_the_whole_block(runs, corner):
    figures = runs[corner]
    assert figures["vdd"] + figures["vddx"] == pytest.approx(figures["current"], rel=1e-6)
    assert figures["current"] <= startup.CURRENT_LIMIT


@pytest.mark.parametrize("corner", CORNERS)
def test_nodal_model_matches_the_ac_bench(runs, corner):
    figures = runs[corner]
    model = -nodal.impedance(figures["core"], OMEGA).real
    print(f"{corner}: -Re(Z_i) {figures['rneg'] / 1e3:.1f} kOhm by .ac, {model / 1e3:.1f} kOhm by the nodal model")
    assert model == pytest.approx(figures["rneg"], rel=0.10)
    assert nodal.unstable(figures["core"]) == []


# The drivers' gates carry about as much capacitance as their coupling capacitors, which divides
# the coupling, and the study found no coupling capacitor alone that reaches the row before latching.
@pytest.mark.parametrize("corner", [pytest.param(corner, marks=pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason="miss:rneg_startup_schematic, -Re(Z_i) is about 120 kOhm at every corner")) for corner in CORNERS])
def test_negative_resistance_reaches_the_row(runs, corner):
    assert runs[corner]["rneg"] >= startup.RNEG_LIMIT, f"{runs[corner]['rneg'] / 1e3:.1f} kOhm"


def test_describing_function_at_a_small_drive_matches_the_ac_bench(runs, tmp_path):
    amplitude, rneg = core_study.describing("ss_cold", 0.01, tmp_path)
    ac = runs["ss_cold"]["rneg"]
    print(f"ss_cold at {amplitude * 1e3:.2f} mV: {rneg / 1e3:.2f} kOhm against {ac / 1e3:.2f} kOhm by .ac")
    assert amplitude == pytest.approx(0.01, rel=0.02)
    assert rneg == pytest.approx(ac, rel=0.05)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="miss:amplitude_r1x2_drive, the start-up bias at ss_cold carries 80 kOhm only under "
                          "0.85 of the target amplitude")
def test_drive_at_ss_cold_carries_the_doubled_r1(tmp_path):
    # -Re(Z_i) falls as the amplitude grows, so holding the load at the floor holds the amplitude above it
    amplitude, rneg = core_study.describing("ss_cold", DOUBLED_FLOOR, tmp_path)
    print(f"ss_cold at {amplitude * 1e3:.1f} mV: large-signal -Re(Z_i) {rneg / 1e3:.1f} kOhm")
    assert rneg >= DOUBLED_LOAD
