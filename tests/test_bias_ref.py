"""bias_ref schematic against hand figures."""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from dasher_quartz import reference, spice
from dasher_quartz.blocks import bias_ref_devices

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "bias_ref.spice"

# Operating point probes of the schematic
PROBES = """
let mn2_id = @n.x1.xmn2_2a.nsg13_lv_nmos[ids] * 4
let mn2_gm = @n.x1.xmn2_2a.nsg13_lv_nmos[gm] * 4
let resistor = {segments} * 1m / -i(vprobe)
let core = v(x1.rsource) / resistor
let sensor_id = @n.x1.xmss.nsg13_lv_nmos[ids]
let injector_id = @n.x1.xmsi.nsg13_lv_nmos[ids]
print mn2_id mn2_gm core resistor sensor_id injector_id
""" + reference.diode_probes()


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory):
    """Operating points of the schematic, one run a corner, shared by the tests."""
    folder = tmp_path_factory.mktemp("bias_ref")
    found = {}

    def at(corner):
        if corner not in found:
            found[corner] = simulate(corner, folder)
        return found[corner]
    return at


def simulate(corner, folder):
    """Run the schematic at a corner with the outputs held as in the iref bench."""
    _, _, vdd, _ = spice.CORNERS[corner]
    deck = f"""* bias_ref operating point at {corner}
{spice.header(corner)}
{SCHEMATIC.read_text()}
{reference.bench_loads(vdd)}vprobe probe 0 1m
xprobe probe 0 0 rppd w={bias_ref_devices.R1_WIDTH}u l={bias_ref_devices.r1_segment()}u b=0
.control
op
{PROBES.format(segments=bias_ref_devices.R1_SEGMENTS)}
.endc
.end
"""
    print(f"running bias_ref at {corner}")
    return spice.run(deck, folder / corner, figures=("core", "mn2_id", "sensor_id"))


def test_schematic_is_the_device_table():
    assert SCHEMATIC.read_text() == bias_ref_devices.netlist()
    assert "rhigh" not in SCHEMATIC.read_text()


def test_iref_bench_uses_the_design_ratios():
    bench = (ROOT / "benches" / "iref.sp").read_text()
    line = next(line for line in bench.splitlines() if line.startswith(".csparam"))
    found = dict(re.findall(r"ratio_(\w+)=([\d.]+)", line))
    expected = bias_ref_devices.DESIGN_RATIOS
    assert float(found["g1"]) == expected["g1a"] == expected["g1b"]
    assert float(found["g2"]) == expected["g2a"] == expected["g2b"]
    assert float(found["loop"]) == expected["loopa"] == expected["loopb"]
    assert float(found["reg"]) == expected["reg"]
    assert float(found["buf"]) == expected["buf"]


def test_bench_replica_is_one_segment_of_the_core_resistor():
    text = (ROOT / "benches" / "iref.sp").read_text()
    assert f".csparam r1_segments={bias_ref_devices.R1_SEGMENTS}\n" in text
    assert f"rppd w={bias_ref_devices.R1_WIDTH}u l={bias_ref_devices.r1_segment()}u b=0" in text
    assert SCHEMATIC.read_text().count(f"l={bias_ref_devices.r1_segment()}u") == bias_ref_devices.R1_SEGMENTS


def test_core_current_matches_hand_formula(operating_point):
    values = operating_point("tt")

    # Take n from the large device, the one that runs in weak inversion
    n = reference.slope_factor(values["mn2_id"], values["mn2_gm"], 27.0)
    hand = reference.ptat_current(n, 27.0, 4, values["resistor"])
    error = reference.relative_error(values["core"], hand)
    print(f"n = {n:.3f}, R1 = {values['resistor'] / 1e6:.3f} MOhm, "
          f"hand {hand * 1e9:.2f} nA, simulated {values['core'] * 1e9:.2f} nA, error {error:+.1%}")
    assert 1.0 < n < 2.0
    assert abs(error) <= 0.20
    assert values["mn2_id"] == pytest.approx(values["core"], rel=1e-3)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_mirror_diodes_keep_four_thermal_voltages(operating_point, corner):
    values = operating_point(corner)
    temp = spice.CORNERS[corner][1]
    diodes = {name: values[f"vgs_{name}"] for name in reference.DIODES}
    name, margin = reference.weakest_diode(diodes, temp)
    print(f"diode voltages at {corner}:", {key: round(value * 1e3, 1) for key, value in diodes.items()})
    print(f"weakest diode {name}, {margin * 1e3:+.1f} mV over 4 U_T")
    assert margin >= 0


def test_start_up_draws_little_once_the_core_is_up(operating_point):
    values = operating_point("ff_hot")

    # Gate leakage of msp flows through the sensor, and the injector is held off
    # Hold the branch below 2 nA, which the 55 nA own-current row already counts.
    branch = values["sensor_id"]
    print(f"start-up branch {branch * 1e9:.3f} nA, injector {values['injector_id'] * 1e12:.2f} pA, "
          f"core {values['core'] * 1e9:.2f} nA")
    assert 0 < branch < 2e-9
    assert abs(values["injector_id"]) < 0.005 * values["core"]


def start_from_zero_state(corner, folder, netlist=SCHEMATIC):
    """Time for the regulated line to reach 90 % of its settled current from the zero-current state."""
    _, _, vdd, _ = spice.CORNERS[corner]

    # Hold the core's gates at the rails for the first time point, then let go at full supply
    deck = f"""* bias_ref from the zero-current state at {corner}
{spice.header(corner)}
{Path(netlist).read_text()}
{reference.bench_loads(vdd)}
.nodeset v(x1.nbias)=0.25 v(x1.pbias)={vdd - 0.45} v(x1.pcasc)={vdd - 0.9} v(regulated)=0.25
.ic v(x1.nbias)=0 v(x1.pbias)={vdd} v(x1.pcasc)={vdd} v(x1.ptop)={vdd}
* Solve with KLU, which factors the extracted netlist far faster than the default solver
.options method=gear klu
.control
op
let settled = -i(vg1a)
let mark = 0.9 * settled
print settled
tran 1u 3m
let line = -i(vg1a)
meas tran first find line at=1u
meas tran rise_time when line=op1.mark rise=last
let first_ratio = first / op1.settled
print first_ratio rise_time
.endc
.end
"""
    print(f"starting bias_ref from the zero-current state at {corner}")
    values = spice.run(deck, folder / f"zero_state_{corner}", timeout=900, figures=("first_ratio", "rise_time"))
    print(f"settled G1 {values['settled'] * 1e9:.2f} nA, {values['first_ratio']:.2e} of it at 1 us, "
          f"90 % after {values['rise_time'] * 1e6:.1f} us")
    return values


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_core_leaves_zero_state_within_a_millisecond(corner, tmp_path):
    values = start_from_zero_state(corner, tmp_path)

    # Check that the preset held the line near zero at the first microsecond
    assert values["first_ratio"] < 0.1
    assert values["rise_time"] < 1e-3


def extracted_netlist():
    """The netlist that Magic extracts from the drawn bias_ref, as signoff simulates it."""
    print("extracting bias_ref")
    subprocess.run(["signoff", "extract", "signoff/xo32k.toml", "bias_ref"], cwd=ROOT, check=True,
                   capture_output=True, text=True, timeout=600)
    return ROOT / "build" / "extracted" / "bias_ref.spice"


# The wiring and gate capacitance of the drawn core slows the regeneration that follows the
# start-up's early stop, which the gate-leakage pull-up sets below 1 % of the core current.
@pytest.mark.parametrize("corner", [
    "tt",
    pytest.param("ss_cold", marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason="miss:bias_ref_zero_state_start, the drawn core takes about 3 ms at ss_cold")),
    "ff_hot",
])
def test_extracted_core_leaves_zero_state_within_a_millisecond(corner, tmp_path):
    values = start_from_zero_state(corner, tmp_path, extracted_netlist())
    assert values["first_ratio"] < 0.1
    assert values["rise_time"] < 1e-3


# Hand figures

def test_thermal_voltage_at_room_temperature():
    assert reference.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)


def test_ptat_current_worked_point():
    # n 1.3, 27 C, ratio 8, 5 MOhm gives 1.3 * 25.865 mV * 2.0794 / 5 MOhm
    assert reference.ptat_current(1.3, 27.0, 8, 5e6) == pytest.approx(13.984e-9, rel=1e-3)


def test_ptat_current_refuses_garbled_input():
    for n, ratio, ohms in ((0.9, 8, 5e6), (1.3, 1, 5e6), (1.3, 8, -5e6), (float("nan"), 8, 5e6)):
        with pytest.raises(ValueError):
            reference.ptat_current(n, 27.0, ratio, ohms)


def test_slope_factor_refuses_garbled_input():
    for current, gm in ((0, 1e-7), (1e-8, -1e-7), (float("nan"), 1e-7), ("1e-8", 1e-7)):
        with pytest.raises(ValueError):
            reference.slope_factor(current, gm, 27.0)


def test_weakest_diode_limit():
    floor = 4 * reference.thermal_voltage(85.0)
    assert reference.weakest_diode({"a": floor + 1e-4}, 85.0)[1] > 0
    assert reference.weakest_diode({"a": floor - 1e-4}, 85.0)[1] < 0


def test_weakest_diode_picks_least_in_both_orders():
    assert reference.weakest_diode({"a": 0.20, "b": 0.13}, 85.0)[0] == "b"
    assert reference.weakest_diode({"b": 0.13, "a": 0.20}, 85.0)[0] == "b"
    assert reference.weakest_diode({"a": 0.13, "b": 0.20}, 85.0)[0] == "a"


def test_weakest_diode_refuses_garbled_input():
    with pytest.raises(ValueError):
        reference.weakest_diode({}, 85.0)
    with pytest.raises(ValueError):
        reference.weakest_diode({"a": float("nan")}, 85.0)
    with pytest.raises(ValueError):
        reference.weakest_diode({"a": "0.2"}, 85.0)


def test_relative_error_refuses_zero_expectation():
    with pytest.raises(ValueError):
        reference.relative_error(1.0, 0.0)
    assert reference.relative_error(1.1, 1.0) == pytest.approx(0.1)
    assert math.isclose(reference.relative_error(0.9, 1.0), -0.1)


def ratio_errors_over_mismatch(folder, samples=30):
    """Each output's ratio error to the core current, in %, for every mismatch sample at tt."""
    bench = (ROOT / "benches" / "iref.sp").read_text()
    errors = {}
    for seed in range(1, samples + 1):
        deck = (f"* iref mismatch sample {seed}\n"
                f"{spice.header('tt', seed)}.param vdd=1.2\n"
                f"{SCHEMATIC.read_text()}\n{bench}")
        values = spice.run(deck, folder / f"sample_{seed}", figures=("g1a_ratio_pct",))
        for name in bias_ref_devices.DESIGN_RATIOS:
            errors.setdefault(name, []).append(values[f"{name}_ratio_pct"])
    return errors


# The outputs mirror single long stacks, and the unregulated ones mirror the core's own
# 12 um2 diode, so their spread over mismatch exceeds the 5 % that the ratio rows allow.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="miss:bias_ref_ratio_mismatch, output ratios spread past 5 % over mismatch")
def test_outputs_hold_their_ratio_over_mismatch(tmp_path):
    print("running 30 mismatch samples of the iref bench on the schematic")
    errors = ratio_errors_over_mismatch(tmp_path)
    worst = {name: max(values, key=abs) for name, values in errors.items()}
    print("worst ratio error per output, %:", {name: round(value, 2) for name, value in worst.items()})
    assert all(abs(value) <= 5 for value in worst.values())


def test_output_sweep_agrees_with_the_operating_point_at_the_bench_level():
    sys.path.insert(0, str(ROOT / "scripts"))
    import bias_ref_outputs

    # Find the swept point at the bench level and compare it with the separate operating point
    for output, level in (("g1a", 1.08 - 0.4), ("g2a", 0.3)):
        points, at_level = bias_ref_outputs.sweep("ss_cold", output)
        swept = min(points, key=lambda point: abs(point[0] - level))
        print(f"{output}: swept {swept[1] * 1e9:.4f} nA at {swept[0]:.2f} V, operating point {at_level * 1e9:.4f} nA")
        assert abs(swept[0] - level) < 1e-6
        assert swept[1] == pytest.approx(at_level, rel=1e-4)
        assert 1e-9 < at_level < 1e-8
