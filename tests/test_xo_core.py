"""xo_core schematic, pin levels, leakage and pin loops."""

import cmath
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from dasher_quartz import core_study, pinloop, spice
from dasher_quartz.blocks import xo_core_devices as core
from dasher_quartz.primitives.capacitors import unit_capacitance

ROOT = Path(__file__).resolve().parents[1]
CORNERS = tuple(spice.CORNERS)

# Mismatch samples of the pin-level test at each corner
SAMPLES = 30


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    """Full operating-point bench at each corner, run once for the module."""
    folder = tmp_path_factory.mktemp("xo_core_op")
    print("running the xo_core_op bench at tt, ss_cold and ff_hot")
    with ThreadPoolExecutor(2) as pool:
        runs = dict(zip(CORNERS, pool.map(lambda corner: core_study.operating_point(
            corner, folder=folder / corner, leakage=corner == "ff_hot"), CORNERS)))
    return {corner: core_study.figures(values, corner) for corner, values in runs.items()}


# Schematic

def test_schematics_are_the_device_table():
    assert (ROOT / "cells" / "xo_core.spice").read_text() == core.netlist()
    assert (ROOT / "cells" / "xo32k.spice").read_text() == core.top_netlist()


def test_core_holds_kit_devices_only():
    body = (ROOT / "cells" / "xo_core.spice").read_text().split(".subckt xo_core")[1].split(".ends")[0]
    kinds = set()
    for line in body.splitlines()[1:]:
        if not line.strip() or line.startswith("*"):
            continue
        assert line.startswith("x"), f"element other than a subcircuit instance: {line}"
        kinds.add([word for word in line.split() if "=" not in word][-1])
    assert kinds == {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "xo_ccap"}


def test_each_pin_has_its_mirror_ratios():
    text = (ROOT / "cells" / "xo_core.spice").read_text()
    for side in "ab":
        assert len(re.findall(rf"^xdriver_p{side}_\d+ x{side} g1{side} vddx", text, re.M)) == core.PMOS_RATIO
        assert len(re.findall(rf"^xdriver_n{side}_1_\d+ x{side} g2{side} ", text, re.M)) == core.NMOS_RATIO
        assert len(re.findall(rf"^xclamp_n{side}_\d+ ", text, re.M)) == core.NMOS_SERIES


def test_sizing_script_picks_the_device_table():
    print("running scripts/core_sizing.py")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "core_sizing.py")], cwd=ROOT,
                            capture_output=True, text=True, timeout=900)
    print(result.stdout[-600:])
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert result.stdout.strip().splitlines()[-1] == "CORE SIZING HOLDS"


def test_integral_path_ratios():
    push, pull = core.integral_ratios()
    assert push == pytest.approx((0.15 / 320) / (0.5 / 10))
    assert pull == pytest.approx(1 / 80)


# Pin levels, clamps, saturation and leakage

@pytest.mark.parametrize("corner", CORNERS)
def test_pins_sit_at_half_the_supply(nominal, corner):
    for end in core_study.ENDS:
        row = nominal[corner][end]
        print(f"{corner} {end}: xa {row['offset_a'] * 1e3:+.1f} mV, xb {row['offset_b'] * 1e3:+.1f} mV")
        for side in core_study.SIDES:
            assert abs(row[f"offset_{side}"]) <= core_study.OFFSET_LIMIT


@pytest.mark.parametrize("corner", CORNERS)
def test_clamps_keep_four_thermal_voltages_at_the_start_up_bias(nominal, corner):
    row = nominal[corner]["start"]
    for name in ("clamp_n_a", "clamp_n_b", "clamp_p_a", "clamp_p_b"):
        assert row[name] >= 0, f"{name} {row[name] * 1e3:+.1f} mV"


# The regulated end at ff_hot is finding B15: a fifth of the start-up line leaves the NMOS clamp
# about 22 mV short of 4 U_T, and the study of that end owns the fix.
@pytest.mark.parametrize("corner", [
    "tt", "ss_cold",
    pytest.param("ff_hot", marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason="miss:clamp_vgs_lowest_ff_hot, the NMOS clamp sits under 4 U_T at a fifth of the line")),
])
def test_clamps_keep_four_thermal_voltages_at_the_lowest_setting(nominal, corner):
    row = nominal[corner]["low"]
    for name in ("clamp_n_a", "clamp_n_b", "clamp_p_a", "clamp_p_b"):
        assert row[name] >= 0, f"{name} {row[name] * 1e3:+.1f} mV"


def test_drivers_stay_saturated_at_the_lowest_supply(nominal):
    for end in core_study.ENDS:
        row = nominal["ss_cold"][end]
        for name in ("saturation_n_a", "saturation_n_b", "saturation_p_a", "saturation_p_b"):
            print(f"ss_cold {end} {name}: {row[name] * 1e3:+.1f} mV")
            assert row[name] >= 0


def test_nmos_drivers_leak_under_a_fifth_of_the_lowest_pair_current(nominal):
    row = nominal["ff_hot"]["low"]
    for side in core_study.SIDES:
        print(f"ff_hot NMOS drivers of x{side}: {row[f'leakage_{side}'] * 100:.1f} % of {row[f'pair_{side}']:.1f} nA")
        assert row[f"leakage_{side}"] <= core_study.LEAKAGE_SHARE


def test_start_up_current_stays_in_the_locked_limit(nominal):
    for corner in CORNERS:
        print(f"{corner}: xo32k draws {nominal[corner]['start']['current']:.1f} nA at the start-up bias")
        assert nominal[corner]["start"]["current"] < 400


def test_no_bound_passed_at_the_nominal_corners(nominal):
    found = [(corner, end, name) for corner in CORNERS for end in core_study.ENDS
             for name, _ in core_study.misses(corner, end, nominal[corner][end])]
    assert found == [("ff_hot", "low", "clamp_n_a"), ("ff_hot", "low", "clamp_n_b")]


@pytest.mark.parametrize("corner", CORNERS)
def test_pins_hold_over_mismatch(tmp_path, corner):
    print(f"running {SAMPLES} mismatch samples of the pin levels at {corner}")

    def level(seed):
        values = core_study.operating_point(corner, seed, tmp_path / f"seed_{seed}")
        return seed, core_study.figures(values, corner)

    with ThreadPoolExecutor(2) as pool:
        rows = list(pool.map(level, range(1, SAMPLES + 1)))
    offsets = {f"seed {seed} {end} x{side}": row[end][f"offset_{side}"]
               for seed, row in rows for end in core_study.ENDS for side in core_study.SIDES}
    name, worst = pinloop.worst(offsets)
    print(f"worst pin offset {worst * 1e3:+.1f} mV at {name}")
    assert abs(worst) <= core_study.OFFSET_LIMIT
    # Leave out the NMOS clamps at the lowest setting at ff_hot, which the clamp test holds as a miss
    for seed, row in rows:
        for end in core_study.ENDS:
            passed = [name for name, _ in core_study.misses(corner, end, row[end])
                      if not (corner == "ff_hot" and end == "low" and name.startswith("clamp_n"))]
            assert passed == [], f"seed {seed} {end}: {passed}"


# Pin loop

def controller(frequencies, closed, opened, low=10.0, high=100.0):
    """Mean real part in S and mean integral gain in A/(V s) of what closing the loops adds, low to high Hz."""
    reals, gains = [], []
    for frequency, zc, zo in zip(frequencies, closed, opened):
        if low <= frequency <= high:
            added = 1 / zc - 1 / zo
            reals.append(added.real)
            gains.append(-added.imag * 2 * math.pi * frequency)
    return sum(reals) / len(reals), sum(gains) / len(gains)


def test_proportional_path_matches_its_transconductance(tmp_path):
    print("running the xo_core_loop bench at tt with the integrators held")
    (frequencies, closed, opened), values = core_study.loop_impedances("tt", "start", "cm", tmp_path, hold=True)
    proportional, integral = controller(frequencies, closed, opened)
    hand = values["sense_gm"] / core.PROPORTIONAL_SERIES
    print(f"proportional path {proportional * 1e9:.2f} nS against gm / {core.PROPORTIONAL_SERIES} = {hand * 1e9:.2f} nS, "
          f"integral gain {integral:.3g} A/Vs")
    assert proportional == pytest.approx(hand, rel=0.05)
    assert abs(integral) < 1e-6


def test_loop_crossover_matches_the_hand_calculation(tmp_path):
    print("running the xo_core_loop bench at tt, start-up bias, common mode")
    (frequencies, closed, opened), values = core_study.loop_impedances("tt", "start", "cm", tmp_path)
    frequency, margin = core_study.loop_figures(frequencies, closed, opened)

    # Take the pin's own conductance and capacitance from the open loop at 1 Hz
    index = min(range(len(frequencies)), key=lambda position: abs(math.log(frequencies[position])))
    admittance = 1 / opened[index]
    g_out = admittance.real
    c_eff = admittance.imag / (2 * math.pi * frequencies[index])

    # Add the controller from the transconductors' gm and the integrating capacitor
    push, pull = core.integral_ratios()
    g_p = values["sense_gm"] / core.PROPORTIONAL_SERIES
    side = 1 / (1 / values["trim_gm"] + 1 / values["degeneration_gm"])
    g_trim = core.NMOS_RATIO * side / 2
    integrator = unit_capacitance(core.INTEGRATOR_TOP) + unit_capacitance(core.INTEGRATOR_BOTTOM)
    k_i = values["sense_gm"] * (push + pull) / 2 * g_trim / integrator
    hand_frequency, hand_margin = pinloop.hand_loop(g_p, k_i, g_out, c_eff)
    proportional, integral = controller(frequencies, closed, opened)
    print(f"simulated {frequency:.1f} Hz and {margin:.1f} deg, hand {hand_frequency:.1f} Hz and {hand_margin:.1f} deg "
          f"(g_p {g_p * 1e9:.2f} nS, k_i {k_i:.3g} A/Vs, g_out {g_out * 1e9:.2f} nS, C {c_eff * 1e12:.2f} pF); "
          f"the closed loop adds {proportional * 1e9:.2f} nS and {integral:.3g} A/Vs")
    assert core_study.loop_misses(frequency, margin) == []

    # The integral path gives about a third less than its mirror ratios promise and takes a few nS
    # off the proportional path's real part, which the hand model leaves out, so the bound is 35 %.
    assert hand_frequency == pytest.approx(frequency, rel=0.35)
    assert hand_margin == pytest.approx(margin, abs=12)


def test_loop_hardly_touches_the_oscillation(tmp_path):
    (frequencies, closed, opened), _ = core_study.loop_impedances("tt", "start", "dm", tmp_path)
    gains = pinloop.loop_gain(opened, closed)
    index = min(range(len(frequencies)), key=lambda position: abs(frequencies[position] - 32768))
    print(f"|T| at {frequencies[index]:.0f} Hz: {abs(gains[index]):.4f}, phase "
          f"{math.degrees(cmath.phase(gains[index])):.1f} deg")
    assert abs(gains[index]) < 0.02


def test_pins_settle_after_power_up(tmp_path):
    print("running the xo_core_power bench at tt")
    times, pin_a, pin_b = core_study.power_up("tt", tmp_path)
    for name, pin in (("xa", pin_a), ("xb", pin_b)):
        settled = core_study.settling(times, pin)
        print(f"{name} within 10 mV of {pin[-1]:.4f} V after {settled * 1e3:.2f} ms")
        assert settled < core_study.POWER_STOP / 2
        assert abs(pin[-1] - 0.6) <= core_study.OFFSET_LIMIT


# Study figures from planted readings

def planted(corner="tt", **changes):
    supply = spice.CORNERS[corner][2]
    values = {"line_start_na": 7.0, "line_low_na": 1.4, "current_start_na": 200.0, "current_low_na": 70.0,
              "supply_vdd_start_na": 60.0, "supply_vddx_start_na": 140.0,
              "leakage_a_na": 1.0, "leakage_b_na": 1.0, "line_leakage_na": 1.4}
    for end in core_study.ENDS:
        for side in core_study.SIDES:
            values.update({f"pin_{side}_{end}": supply / 2, f"integrator_{side}_{end}": supply * 2 / 3,
                           f"clamp_n_{side}_{end}": 0.3, f"clamp_p_{side}_{end}": 0.35,
                           f"floor_n_{side}_{end}": 0.15, f"floor_p_{side}_{end}": 0.1,
                           f"pair_{side}_{end}_na": 70.0, f"clamp_current_{side}_{end}_na": 7.0,
                           f"trim_{side}_{end}_na": 1.2, f"tail_{side}_{end}_na": 2.4})
    values.update(changes)
    return values


def test_offset_just_past_the_bound_is_a_miss():
    inside = core_study.figures(planted(pin_a_start=0.6 + 0.0599), "tt")
    outside = core_study.figures(planted(pin_b_low=0.6 - 0.0601), "tt")
    assert core_study.misses("tt", "start", inside["start"]) == []
    assert [name for name, _ in core_study.misses("tt", "low", outside["low"])] == ["offset_b"]


def test_clamp_just_under_four_thermal_voltages_is_a_miss():
    floor = pinloop.clamp_floor(27.0)
    row = core_study.figures(planted(clamp_n_a_start=floor + 1e-4, clamp_p_b_start=floor - 1e-4), "tt")["start"]
    assert [name for name, _ in core_study.misses("tt", "start", row)] == ["clamp_p_b"]


def test_saturation_is_held_at_the_lowest_supply_only():
    values = planted("ss_cold", floor_n_a_start=0.54 - 0.2 + 1e-4)
    assert [name for name, _ in core_study.misses("ss_cold", "start",
                                                   core_study.figures(values, "ss_cold")["start"])] == ["saturation_n_a"]
    values = planted("tt", floor_n_a_start=0.6 - 0.2 + 1e-4)
    assert core_study.misses("tt", "start", core_study.figures(values, "tt")["start"]) == []


def test_leakage_just_past_a_fifth_is_a_miss():
    row = core_study.figures(planted(leakage_a_na=14.0, leakage_b_na=14.01), "tt")["low"]
    assert [name for name, _ in core_study.misses("tt", "low", row)] == ["leakage_b"]


def test_worst_offset_in_both_orders():
    first = core_study.figures(planted(pin_a_start=0.62, pin_b_start=0.57), "tt")["start"]
    second = core_study.figures(planted(pin_a_start=0.57, pin_b_start=0.62), "tt")["start"]
    assert pinloop.worst({side: first[f"offset_{side}"] for side in "ab"})[0] == "b"
    assert pinloop.worst({side: second[f"offset_{side}"] for side in "ab"})[0] == "a"


def test_imbalance_sign_and_size():
    # Take a trim that steers 0.7 nA less than half its tail into a 7 nA clamp: the NMOS side was 10 % strong
    row = core_study.figures(planted(trim_a_start_na=0.5, trim_b_start_na=1.9), "tt")["start"]
    assert row["imbalance_a"] == pytest.approx(0.1)
    assert row["imbalance_b"] == pytest.approx(-0.1)
    assert row["trim_a"] == pytest.approx(-0.7 / 1.2)
    assert row["trim_b"] == pytest.approx(0.7 / 1.2)


def test_trim_just_past_its_range_is_a_miss():
    row = core_study.figures(planted(trim_a_low_na=2.4, trim_b_low_na=2.401), "tt")["low"]
    assert [name for name, _ in core_study.misses("tt", "low", row)] == ["trim_b"]


def test_collapsed_reference_or_setting_is_refused():
    with pytest.raises(core_study.StudyError, match="not started"):
        core_study.figures(planted(line_start_na=0.0003), "tt")
    with pytest.raises(core_study.StudyError, match="fifth"):
        core_study.figures(planted(line_low_na=0.0003), "tt")
    with pytest.raises(core_study.StudyError, match="leakage step"):
        core_study.figures(planted(line_leakage_na=0.0003), "tt")


def test_missing_or_garbled_readings_fail():
    values = planted()
    del values["clamp_p_b_low"]
    with pytest.raises(core_study.StudyError, match="clamp_p_b_low"):
        core_study.figures(values, "tt")
    with pytest.raises(pinloop.PinLoopError):
        core_study.figures(planted(pin_a_start=float("nan")), "tt")
    with pytest.raises(pinloop.PinLoopError):
        core_study.figures(planted(pin_b_low=1.3), "tt")
    with pytest.raises(core_study.StudyError):
        core_study.figures(planted(), "nokit")
    with pytest.raises(core_study.StudyError):
        core_study.misses("tt", "middle", {})


def test_imbalance_from_the_trim_matches_the_held_bench(nominal, tmp_path):
    held = core_study.held_imbalance("tt", tmp_path)
    derived = nominal["tt"]["start"]
    for side in core_study.SIDES:
        print(f"x{side}: from the trim {derived[f'imbalance_{side}'] * 100:+.2f} %, "
              f"pins held {held[side] * 100:+.2f} %")
        assert derived[f"imbalance_{side}"] == pytest.approx(held[side], abs=0.01)


def test_loop_window_edges():
    assert core_study.loop_misses(10.0, 45.0) == []
    assert core_study.loop_misses(300.0, 80.0) == []
    assert len(core_study.loop_misses(9.99, 60.0)) == 1
    assert len(core_study.loop_misses(300.01, 60.0)) == 1
    assert len(core_study.loop_misses(100.0, 44.9)) == 1


def test_garbled_loop_files_fail(tmp_path):
    rows = "\n".join(f"{10 ** (index / 20):.6e} 1e6 -1e6" for index in range(40))
    (tmp_path / "closed.txt").write_text(rows)
    (tmp_path / "open.txt").write_text(rows.replace("1e6 -1e6", "2e6 -2e6"))
    frequencies, closed, opened = core_study.read_loop(tmp_path)
    assert len(frequencies) == 40 and opened[0] == 2 * closed[0]
    (tmp_path / "open.txt").write_text(rows.replace("-1e6", "nan", 1))
    with pytest.raises(spice.SpiceError):
        core_study.read_loop(tmp_path)
    (tmp_path / "open.txt").write_text("\n".join(rows.splitlines()[:-1]))
    with pytest.raises(core_study.StudyError):
        core_study.read_loop(tmp_path)
    (tmp_path / "closed.txt").unlink()
    with pytest.raises(spice.SpiceError):
        core_study.read_loop(tmp_path)
