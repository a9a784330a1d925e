"""Crystal power, efficiency and the ceiling on negative resistance."""

import math

import pytest

from dasher_quartz.analysis import inputs, symmetric

OMEGA_32K = 2 * math.pi * 32768


def test_power_and_efficiency_match_a_hand_calculation():
    # Hand figures: R_pQ = 1 / (4e10 * 1e-22 * 4e4) = 6.25 MOhm, P_Q = 0.16 / 12.5e6 = 12.8 nW,
    # P_e = 2 * 50 nA * 1.2 V = 120 nW, eta = 12.8 / 120 = 0.10667
    loss = symmetric.parallel_loss(2e5, 10e-12, 0.0, 40e3)
    power = symmetric.crystal_power(0.4, 2e5, 10e-12, 0.0, 40e3)
    drawn = symmetric.supply_power(50e-9, 1.2)
    eta = symmetric.efficiency(power, drawn)
    print(f"R_pQ {loss / 1e6:.4f} MOhm against 6.25, P_Q {power * 1e9:.4f} nW against 12.8, "
          f"P_e {drawn * 1e9:.2f} nW against 120, eta {eta:.5f} against 0.10667")
    assert loss == pytest.approx(6.25e6, rel=1e-9)
    assert power == pytest.approx(12.8e-9, rel=1e-9)
    assert drawn == pytest.approx(120e-9, rel=1e-9)
    assert eta == pytest.approx(0.128 / 1.2, rel=1e-9)


def test_circuit_capacitance_adds_to_c0():
    alone = symmetric.crystal_power(0.4, OMEGA_32K, 10e-12, 0.0, 40e3)
    loaded = symmetric.crystal_power(0.4, OMEGA_32K, 10e-12, 1e-12, 40e3)
    print(f"P_Q at 32.768 kHz, 40 kOhm, 0.4 V: {alone * 1e9:.2f} nW with C0 alone, "
          f"{loaded * 1e9:.2f} nW with 1 pF more")
    assert loaded / alone == pytest.approx(1.21, rel=1e-9)


def test_paper_efficiency_of_unsaturated_drivers():
    # A drain swing of 1.25 V peak-to-peak from 1.5 V gives eta = 0.83 in section 4.1
    eta = symmetric.ideal_efficiency(0.625, 1.5)
    print(f"eta {eta:.3f} against 0.83")
    assert eta == pytest.approx(0.83, abs=0.005)


def test_supply_current_agrees_with_power_over_efficiency():
    current = symmetric.supply_current(0.2, 1.2, OMEGA_32K, 10e-12, 0.0, 40e3, 1.0)
    power = symmetric.crystal_power(0.4, OMEGA_32K, 10e-12, 0.0, 40e3)
    print(f"I_p at unit efficiency {current * 1e9:.2f} nA, P_Q / V_p {power / 1.2 * 1e9:.2f} nA")
    assert current == pytest.approx(power / 1.2, rel=1e-12)
    assert symmetric.supply_current(0.2, 1.2, OMEGA_32K, 10e-12, 0.0, 40e3, 0.5) == pytest.approx(2 * current)


def test_ceiling_at_32k_with_c0_alone():
    top = symmetric.ceiling(0.0, 10e-12, OMEGA_32K)
    print(f"ceiling {top / 1e3:.1f} kOhm against 243")
    assert top == pytest.approx(242.9e3, rel=5e-4)


@pytest.mark.parametrize("susceptance", [0.0, 1e-6, -1e-6, -3e-6])
def test_ceiling_matches_a_search_over_conductance(susceptance):
    total = susceptance + OMEGA_32K * 10e-12
    best = max(-(1 / complex(-step * 1e-9, total)).real for step in range(1, 20000))
    top = symmetric.ceiling(susceptance, 10e-12, OMEGA_32K)
    print(f"B {susceptance * 1e6:+.1f} uS: ceiling {top / 1e3:.2f} kOhm, search {best / 1e3:.2f} kOhm")
    assert best == pytest.approx(top, rel=1e-4)


def test_negative_susceptance_raises_the_ceiling():
    assert symmetric.ceiling(-1e-6, 10e-12, OMEGA_32K) > symmetric.ceiling(0.0, 10e-12, OMEGA_32K)


def test_cancelled_susceptance_is_refused():
    with pytest.raises(inputs.AnalysisError):
        symmetric.ceiling(-2e5 * 10e-12, 10e-12, 2e5)


@pytest.mark.parametrize("call", [
    lambda: symmetric.parallel_loss(2e5, -10e-12, 0.0, 40e3),
    lambda: symmetric.parallel_loss(2e5, 10e-12, 0.0, float("nan")),
    lambda: symmetric.parallel_loss(2e5, 0.0, 0.0, 40e3),
    lambda: symmetric.crystal_power(400, 2e5, 10e-12, 0.0, 40e3),
    lambda: symmetric.supply_power(50, 1.2),
    lambda: symmetric.supply_power(50e-9, 0.0),
    lambda: symmetric.efficiency(12.8e-9, 0.0),
    lambda: symmetric.supply_current(0.2, 1.2, 2e5, 10e-12, 0.0, 40e3, 1.01),
    lambda: symmetric.supply_current(0.2, 1.2, 2e5, 10e-12, 0.0, 40e3, 0.0),
    lambda: symmetric.ceiling(float("inf"), 10e-12, 2e5),
])
def test_garbled_input_is_refused(call):
    with pytest.raises(inputs.AnalysisError) as error:
        call()
    print(error.value)
