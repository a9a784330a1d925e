"""Nodal core model: Z_i against ngspice, and the latch boundary."""

import math

import pytest

from dasher_quartz import spice
from dasher_quartz.analysis import inputs, nodal, symmetric

OMEGA_32K = 2 * math.pi * 32768

# Starting point of the core at 80 nA a pair, from the tt run of scripts/core_operating_point.py
START = dict(gm_p=2.464e-6, gm_n=1.952e-6, ratio=12, coupling=0.5e-12, gate_p=0.065e-12,
             gate_n=0.353e-12, pin=0.5e-12, output=17.3e-9)


def boundary_coupling(ratio, pin, c0=10e-12, factor=1.0):
    """Cc at which N Cc is factor times C0 + C_pin / 2 of the whole pin."""
    return factor * (c0 + pin / 2) / (ratio - factor)


def test_impedance_matches_an_ngspice_run(tmp_path):
    core = nodal.Core(**dict(START, gm_n=3.1e-6))
    values = spice.run(nodal.netlist(core, OMEGA_32K), tmp_path)
    impedance = nodal.impedance(core, OMEGA_32K)
    print(f"R_i {impedance.real:.5g} against ngspice {values['resistance']:.5g}, "
          f"X_i {impedance.imag:.5g} against {values['reactance']:.5g}")
    assert values["resistance"] == pytest.approx(impedance.real, rel=0.01)
    assert values["reactance"] == pytest.approx(impedance.imag, rel=0.01)


def test_starting_point_is_stable_and_negative():
    core = nodal.Core(**START)
    impedance = nodal.impedance(core, OMEGA_32K)
    print(f"starting point: -Re(Z_i) {-impedance.real / 1e3:.1f} kOhm, least stable mode "
          f"{nodal.modes(core)[0]:.4g} 1/s")
    assert impedance.real < -40e3
    assert nodal.unstable(core) == []


@pytest.mark.parametrize("ratio", [6, 12, 20])
def test_latch_boundary_sits_at_c0_plus_half_the_pin(ratio):
    pin = 0.5e-12
    below = nodal.Core(**dict(START, ratio=ratio, coupling=boundary_coupling(ratio, pin, factor=0.99)))
    above = nodal.Core(**dict(START, ratio=ratio, coupling=boundary_coupling(ratio, pin, factor=1.01)))
    print(f"N {ratio}: Cc {below.coupling * 1e12:.4f} pF gives {nodal.modes(below)[0]:.4g} 1/s, "
          f"Cc {above.coupling * 1e12:.4f} pF gives {nodal.modes(above)[0]:.4g} 1/s")
    assert nodal.unstable(below) == []
    assert nodal.unstable(above)


def test_relaxation_mode_matches_the_hand_quadratic():
    # Differential mode with equal drivers g and gates: s^2 a + s b + c = 0 with
    # a = (C_pin + 2 C0)(Cc + C_gate) + 2 Cc C_gate,
    # b = (C_pin + 2 C0 + 2 Cc) g / N + g_out (Cc + C_gate) - 2 g Cc, c = g_out g / N
    core = nodal.Core(**dict(START, gm_n=START["gm_p"], gate_p=0.2e-12, gate_n=0.2e-12,
                             coupling=boundary_coupling(12, 0.5e-12, factor=1.2)))
    g, n, gate = core.gm_p, core.ratio, core.gate_n
    a = (core.pin + 2 * core.c0) * (core.coupling + gate) + 2 * core.coupling * gate
    b = (core.pin + 2 * core.c0 + 2 * core.coupling) * g / n + core.output * (core.coupling + gate) \
        - 2 * g * core.coupling
    c = core.output * g / n
    root = (-b + complex(b * b - 4 * a * c) ** 0.5) / (2 * a)
    found = min(nodal.modes(core), key=lambda mode: abs(mode - root))
    print(f"hand root {root:.5g} 1/s, model {found:.5g} 1/s")
    assert found.real == pytest.approx(root.real, rel=1e-6)
    assert abs(found.imag) == pytest.approx(abs(root.imag), rel=1e-6)
    assert found.real > 0


def test_latched_core_still_reads_a_large_negative_resistance():
    core = nodal.Core(**dict(START, ratio=18, coupling=1e-12))
    impedance = nodal.impedance(core, OMEGA_32K)
    ceiling = symmetric.ceiling(0.0, core.c0, OMEGA_32K)
    print(f"N 18, Cc 1 pF: -Re(Z_i) {-impedance.real / 1e3:.0f} kOhm against the 243 kOhm ceiling, "
          f"modes {nodal.unstable(core)}")
    assert nodal.unstable(core)
    assert -impedance.real > ceiling


def test_unstable_lists_the_least_stable_mode_first():
    core = nodal.Core(**dict(START, coupling=boundary_coupling(12, 0.5e-12, factor=1.5)))
    roots = nodal.modes(core)
    assert [root.real for root in roots] == sorted((root.real for root in roots), reverse=True)
    assert nodal.unstable(core)[0] == roots[0]


def test_pmos_and_nmos_drivers_enter_the_same_way():
    # Swap drivers and gate loads together, which must leave the circuit unchanged
    core = nodal.Core(**dict(START, gm_p=2e-6, gm_n=4e-6, gate_p=0.1e-12, gate_n=0.3e-12))
    swapped = nodal.Core(**dict(START, gm_p=4e-6, gm_n=2e-6, gate_p=0.3e-12, gate_n=0.1e-12))
    print(f"gm_n > gm_p: {nodal.modes(core)[0]:.5g}; gm_p > gm_n: {nodal.modes(swapped)[0]:.5g}")
    assert nodal.modes(core)[0].real == pytest.approx(nodal.modes(swapped)[0].real, rel=1e-9)
    assert nodal.impedance(core, OMEGA_32K) == pytest.approx(nodal.impedance(swapped, OMEGA_32K), rel=1e-9)


def test_no_output_conductance_has_no_decided_modes():
    core = nodal.Core(**dict(START, output=0.0))
    with pytest.raises(inputs.AnalysisError):
        nodal.modes(core)
    with pytest.raises(inputs.AnalysisError):
        nodal.netlist(core, OMEGA_32K)


@pytest.mark.parametrize("name, value", [
    ("coupling", -0.5e-12),
    ("gate_n", float("nan")),
    ("gate_p", -1e-15),
    ("pin", 0.5),
    ("gm_p", 0.0),
    ("ratio", 0.5),
    ("output", 20.0),
])
def test_garbled_core_is_refused(name, value):
    with pytest.raises(inputs.AnalysisError) as error:
        nodal.Core(**dict(START, **{name: value}))
    print(f"{name} = {value!r}: {error.value}")


def test_gate_without_capacitance_is_refused():
    with pytest.raises(inputs.AnalysisError):
        nodal.Core(**dict(START, coupling=0.0, gate_p=0.0))


def test_own_nmos_ratio_and_coupling_match_an_ngspice_run(tmp_path):
    core = nodal.Core(**dict(START, ratio_n=10, coupling_n=0.7e-12, gate_n=0.8e-12))
    values = spice.run(nodal.netlist(core, OMEGA_32K), tmp_path)
    impedance = nodal.impedance(core, OMEGA_32K)
    print(f"N_n 10, Cc_n 0.7 pF: R_i {impedance.real:.5g} against ngspice {values['resistance']:.5g}")
    assert values["resistance"] == pytest.approx(impedance.real, rel=0.01)
    assert values["reactance"] == pytest.approx(impedance.imag, rel=0.01)
    assert nodal.impedance(core, OMEGA_32K) != pytest.approx(nodal.impedance(nodal.Core(**START), OMEGA_32K))


def test_own_nmos_values_default_to_the_shared_ones():
    shared = nodal.Core(**START)
    explicit = nodal.Core(**dict(START, ratio_n=START["ratio"], coupling_n=START["coupling"]))
    assert nodal.impedance(explicit, OMEGA_32K) == nodal.impedance(shared, OMEGA_32K)
    assert (shared.nmos_ratio, shared.nmos_coupling) == (START["ratio"], START["coupling"])


@pytest.mark.parametrize("name, value", [("ratio_n", 0.5), ("coupling_n", -1e-13), ("coupling_n", 5.0)])
def test_garbled_nmos_values_are_refused(name, value):
    with pytest.raises(inputs.AnalysisError):
        nodal.Core(**dict(START, **{name: value}))


# Stacks of devices with one gate

def test_stack_of_one_level_is_the_device():
    assert nodal.stack([(1e-6, 0.2e-6, 1e-8)]) == (1e-6, 1e-8)


def test_stack_of_two_levels_matches_the_hand_solution():
    # Equal currents in both levels give the inner node v; then i = gm2 + gds2 v for a unit gate and
    # i = gds2 v for a unit drain
    (gm1, gmb1, gds1), (gm2, gmb2, gds2) = (1e-6, 0.2e-6, 1e-8), (0.8e-6, 0.1e-6, 2e-7)
    total = gm1 + gmb1 + gds1 + gds2
    gm, gds = nodal.stack([(gm1, gmb1, gds1), (gm2, gmb2, gds2)])
    print(f"two levels: gm {gm:.6g} S, gds {gds:.6g} S")
    assert gm == pytest.approx(gm2 + gds2 * (gm1 - gm2) / total, rel=1e-9)
    assert gds == pytest.approx(gds2 * gds1 / total, rel=1e-9)


@pytest.mark.parametrize("levels", [[], [(1e-6, 0.1e-6, 0.0)], [(float("nan"), 0.1e-6, 1e-8)],
                                    [(1e-6, 0.1e-6, 1e-8), (-1e-6, 0.1e-6, 1e-8)]])
def test_garbled_stack_is_refused(levels):
    with pytest.raises(inputs.AnalysisError):
        nodal.stack(levels)
