"""Crystal power and driver efficiency."""

from .inputs import AnalysisError, check


def parallel_loss(omega, c0, cl, rs):
    """Parallel loss resistance R_pQ = 1 / (omega^2 (C0 + C_L)^2 R_s), in Ohm.

    The relations of this module are those of the symmetrical driver of "A
    4.2-MHz Quartz Oscillator for Watch Applications", sections 3 and 4. The
    crystal runs near its parallel resonance, with its static capacitance C0
    and the circuit's capacitance C_L across it.
    """
    omega = check("omega", omega, "angular frequency")
    total = check("C0", c0, "capacitance") + check("C_L", cl, "capacitance")
    rs = check("R_s", rs, "resistance")
    if total == 0:
        raise AnalysisError("C0 + C_L is zero, so the crystal has no parallel loss")
    return 1.0 / (omega ** 2 * total ** 2 * rs)


def crystal_power(amplitude, omega, c0, cl, rs):
    """Power P_Q = V_Q^2 / (2 R_pQ) lost in the crystal, in W.

    V_Q is the amplitude across the crystal. With the pins in antiphase it is
    twice the amplitude at one pin, so 400 mV peak-to-peak at each pin is
    V_Q = 0.4 V.
    """
    amplitude = check("V_Q", amplitude, "voltage")
    return amplitude ** 2 / (2.0 * parallel_loss(omega, c0, cl, rs))


def supply_power(pair_current, supply):
    """Power P_e = 2 I_b V_p that the two driver pairs draw, each I_b, in W."""
    pair_current = check("I_b", pair_current, "current")
    supply = check("V_p", supply, "voltage", positive=True)
    return 2.0 * pair_current * supply


def efficiency(crystal, supply):
    """Efficiency eta = P_Q / P_e, both powers in W."""
    crystal = check("P_Q", crystal, "power")
    supply = check("P_e", supply, "power", positive=True)
    return crystal / supply


def ideal_efficiency(drain_amplitude, supply):
    """Efficiency 2 V_b / V_p of unsaturated drivers whose i_t / I_b is 2."""
    drain_amplitude = check("V_b", drain_amplitude, "voltage")
    supply = check("V_p", supply, "voltage", positive=True)
    return 2.0 * drain_amplitude / supply


def supply_current(pin_amplitude, supply, omega, c0, cl, rs, eta):
    """Supply current I_p = 2 V_a^2 omega^2 (C0 + C_L)^2 R_s / (V_p eta), in A.

    V_a is the amplitude at one pin, half of V_Q.
    """
    pin_amplitude = check("V_a", pin_amplitude, "voltage")
    supply = check("V_p", supply, "voltage", positive=True)
    eta = check("eta", eta, "fraction", positive=True)
    return crystal_power(2.0 * pin_amplitude, omega, c0, cl, rs) / (eta * supply)


def ceiling(susceptance, c0, omega):
    """Largest -Re(Z_i) of any circuit of susceptance B across the crystal, in Ohm.

    The motional arm sees Z_i = 1 / (G + j (B + omega C0)). Over every
    conductance G, -Re(Z_i) peaks at G = -|B + omega C0|, where it is
    1 / (2 |B + omega C0|). For B of zero or more this is 1 / (2 (B + omega C0)).
    """
    susceptance = check("B", susceptance, "susceptance")
    total = susceptance + check("C0", c0, "capacitance") * check("omega", omega, "angular frequency")
    if total == 0:
        raise AnalysisError("B cancels omega C0, so -Re(Z_i) has no ceiling")
    return 1.0 / (2.0 * abs(total))
