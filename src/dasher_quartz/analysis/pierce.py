"""Pierce oscillator negative resistance."""

from dataclasses import dataclass

from .inputs import AnalysisError, check


@dataclass(frozen=True)
class Pierce:
    """Admittance and impedance that the motional arm sees, in S and Ohm."""

    gi: float
    bi: float
    ri: float
    xi: float


def solve(gm, gd, cd, cg, c0, omega):
    """G_i, B_i, R_i and X_i from equations (9), (10) and (12).

    The circuit is the inverter Pierce oscillator of "On Analysis of Quartz
    Crystal Oscillator Circuit for Quartz Watches", section 4. An inverter of
    transconductance gm and output conductance G_D drives its output node,
    which carries C_D, and its input node carries C_G. The crystal's motional
    arm sits between the two nodes, and its static capacitance C0 is part of
    the circuit. Y_i = G_i + j B_i is the admittance that the motional arm
    sees, and Z_i = R_i + j X_i = 1 / Y_i. The circuit can sustain oscillation
    where R_i + R_1 < 0.

    gm and gd in S, cd, cg and c0 in F, omega in rad/s.
    """
    gm = check("gm", gm, "conductance")
    gd = check("G_D", gd, "conductance")
    cd = check("C_D", cd, "capacitance")
    cg = check("C_G", cg, "capacitance")
    c0 = check("C0", c0, "capacitance")
    omega = check("omega", omega, "angular frequency")

    # Susceptances, equation (7)
    bd = omega * cd
    bg = omega * cg
    b0 = omega * c0

    # Admittance, equations (9) and (10)
    denominator = (bd + bg) ** 2 + (gm + gd) ** 2
    if denominator == 0:
        raise AnalysisError("C_D, C_G, gm and G_D are all zero, so the inverter has no admittance")
    gi = (-gm * bd * bg + gd * bg ** 2) / denominator
    bi = b0 + (gm * bg * gd + bg * (gd ** 2 + bd ** 2) + bg ** 2 * bd) / denominator

    # Impedance, equation (12)
    magnitude = gi ** 2 + bi ** 2
    if magnitude == 0:
        raise AnalysisError("the circuit's admittance is zero, so Z_i is unbounded")
    return Pierce(gi=gi, bi=bi, ri=gi / magnitude, xi=-bi / magnitude)


def frequency_offset(xi, c1, omega0):
    """Omega = (omega - omega0) / omega0 at X_1 = -X_i, sign corrected.

    With X_1 = 2 Omega / (omega0 C1) and X_1 = -X_i, Omega = -omega0 C1 X_i / 2.
    Equation (17) as printed lacks the minus sign and gives -7.05e-5 on the
    worked example, whose X_i is negative. The paper's own result, equation
    (21), is +7.05e-5, which is what this returns. Positive means that the
    crystal runs above its series resonance.

    xi in Ohm, c1 in F, omega0 in rad/s.
    """
    xi = check("X_i", xi, "reactance")
    c1 = check("C1", c1, "motional capacitance")
    omega0 = check("omega0", omega0, "angular frequency")
    return -0.5 * omega0 * c1 * xi
