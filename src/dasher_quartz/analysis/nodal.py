"""Nodal model of the cross-coupled core."""

import math
from dataclasses import dataclass

import numpy

from .inputs import AnalysisError, check

NODES = ("xa", "xb", "pa", "na", "pb", "nb")


@dataclass(frozen=True)
class Core:
    """Small-signal elements of the core at one bias point, in S and F.

    Each crystal pin is driven by a pair, a PMOS driver and an NMOS driver
    whose transconductances add. Both gates of the pair at XA are coupled from
    XB through a capacitor Cc, and the pair at XB from XA. Each gate's DC level
    comes from a diode-connected clamp that the driver mirrors at the ratio N,
    so the gate sees the conductance gm / N of its clamp to AC ground. The
    NMOS gates may take a ratio and a coupling capacitor of their own.

    | Element | Between | Value |
    | --- | --- | --- |
    | PMOS driver | gate pa or pb into its pin | gm_p |
    | NMOS driver | gate na or nb into its pin | gm_n |
    | clamp | each PMOS or NMOS gate and ground | gm_p / N or gm_n / N_n |
    | coupling capacitor | each PMOS or NMOS gate and the opposite pin | Cc or Cc_n |
    | gate capacitance | each PMOS or NMOS gate and ground | C_gate_p or C_gate_n |
    | pin capacitance | each pin and ground | C_pin, the coupling capacitors excluded |
    | output conductance | each pin and ground | g_out, both drivers together |
    | static capacitance | XA and XB | C0 |
    """

    gm_p: float
    gm_n: float
    ratio: float
    coupling: float
    gate_p: float
    gate_n: float
    pin: float
    output: float
    c0: float = 10e-12
    ratio_n: float = None
    coupling_n: float = None

    def __post_init__(self):
        check("gm_p", self.gm_p, "conductance", positive=True)
        check("gm_n", self.gm_n, "conductance", positive=True)
        check("ratio N", self.ratio, "ratio")
        check("Cc", self.coupling, "capacitance")
        check("C_gate_p", self.gate_p, "capacitance")
        check("C_gate_n", self.gate_n, "capacitance")
        check("C_pin", self.pin, "capacitance", positive=True)
        check("g_out", self.output, "conductance")
        check("C0", self.c0, "capacitance")
        if self.ratio_n is not None:
            check("ratio N_n", self.ratio_n, "ratio")
        if self.coupling_n is not None:
            check("Cc_n", self.coupling_n, "capacitance")
        if self.coupling + self.gate_p <= 0 or self.nmos_coupling + self.gate_n <= 0:
            raise AnalysisError("each gate needs a coupling or gate capacitance")

    @property
    def nmos_ratio(self):
        """Mirror ratio of the NMOS drivers."""
        return self.ratio if self.ratio_n is None else self.ratio_n

    @property
    def nmos_coupling(self):
        """Coupling capacitor of each NMOS gate."""
        return self.coupling if self.coupling_n is None else self.coupling_n


def matrices(core):
    """Conductance and capacitance matrices over NODES."""
    index = {name: number for number, name in enumerate(NODES)}
    conductance = numpy.zeros((len(NODES), len(NODES)))
    capacitance = numpy.zeros((len(NODES), len(NODES)))

    def branch(matrix, first, second, value):
        a = index[first]
        matrix[a, a] += value
        if second is not None:
            b = index[second]
            matrix[b, b] += value
            matrix[a, b] -= value
            matrix[b, a] -= value

    def transconductance(output, control, value):
        conductance[index[output], index[control]] += value

    # Stamp the two pairs and their gates
    for pin, other, pmos, nmos in (("xa", "xb", "pa", "na"), ("xb", "xa", "pb", "nb")):
        transconductance(pin, pmos, core.gm_p)
        transconductance(pin, nmos, core.gm_n)
        branch(conductance, pin, None, core.output)
        branch(capacitance, pin, None, core.pin)
        branch(conductance, pmos, None, core.gm_p / core.ratio)
        branch(conductance, nmos, None, core.gm_n / core.nmos_ratio)
        for gate, load, coupling in ((pmos, core.gate_p, core.coupling), (nmos, core.gate_n, core.nmos_coupling)):
            branch(capacitance, gate, None, load)
            branch(capacitance, gate, other, coupling)

    # Stamp the crystal's static capacitance
    branch(capacitance, "xa", "xb", core.c0)
    return conductance, capacitance


def impedance(core, omega):
    """Z_i across XA and XB at omega in rad/s, C0 included, in Ohm.

    This is the impedance that the crystal's motional arm sees, as Z_i of the
    Pierce analysis.
    """
    omega = check("omega", omega, "angular frequency")
    conductance, capacitance = matrices(core)
    admittance = conductance + 1j * omega * capacitance

    # Drive one ampere into XA and out of XB
    drive = numpy.zeros(len(NODES), dtype=complex)
    drive[NODES.index("xa")] = 1.0
    drive[NODES.index("xb")] = -1.0
    try:
        voltage = numpy.linalg.solve(admittance, drive)
    except numpy.linalg.LinAlgError as error:
        raise AnalysisError(f"the core's admittance is singular at {omega!r} rad/s") from error
    return complex(voltage[NODES.index("xa")] - voltage[NODES.index("xb")])


def modes(core):
    """Natural frequencies in 1/s with C0 alone across the pins, least stable first.

    A mode with a positive real part latches or multivibrates the pins,
    whatever -Re(Z_i) reads. With equal drivers the differential relaxation
    mode moves into the right half-plane once (N - 1) Cc exceeds
    C0 + C_pin / 2, plus a small term from g_out. Counting the two coupling
    capacitors on each pin into its capacitance, that is N Cc above
    C0 + C_pin / 2 of the whole pin.
    """
    if core.output <= 0:
        raise AnalysisError("g_out is zero, so the pins' DC level gives a mode at zero "
                            "whose sign only rounding would decide")
    conductance, capacitance = matrices(core)
    roots = numpy.linalg.eigvals(-numpy.linalg.solve(capacitance, conductance))
    return sorted((complex(root) for root in roots), key=lambda root: (-root.real, root.imag))


def unstable(core):
    """Modes with a positive real part, least stable first."""
    roots = modes(core)
    scale = max(abs(root) for root in roots)
    return [root for root in roots if root.real > 1e-9 * scale]


def netlist(core, omega):
    """ngspice deck of the same small-signal circuit, printing Z_i at omega in rad/s."""
    frequency = check("omega", omega, "angular frequency") / (2 * math.pi)
    if core.output <= 0:
        raise AnalysisError("g_out is zero, so the deck has no operating point")
    lines = [f"* nodal core model at {frequency:g} Hz"]
    for pin, other, pmos, nmos in (("xa", "xb", "pa", "na"), ("xb", "xa", "pb", "nb")):
        lines += [
            f"g{pmos} {pin} 0 {pmos} 0 {core.gm_p!r}",
            f"g{nmos} {pin} 0 {nmos} 0 {core.gm_n!r}",
            f"rout{pin} {pin} 0 {1 / core.output!r}",
            f"cpin{pin} {pin} 0 {core.pin!r}",
            f"rclamp{pmos} {pmos} 0 {core.ratio / core.gm_p!r}",
            f"rclamp{nmos} {nmos} 0 {core.nmos_ratio / core.gm_n!r}",
        ]
        for gate, load, coupling in ((pmos, core.gate_p, core.coupling), (nmos, core.gate_n, core.nmos_coupling)):
            lines += [f"cgate{gate} {gate} 0 {load!r}",
                      f"cc{gate} {gate} {other} {coupling!r}"]
    lines += [
        f"c0 xa xb {core.c0!r}",
        "idrive xb xa dc 0 ac 1",
        ".control",
        f"ac lin 1 {frequency!r} {frequency!r}",
        "let resistance = real(v(xa) - v(xb))",
        "let reactance = imag(v(xa) - v(xb))",
        "print resistance",
        "print reactance",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def stack(levels):
    """Transconductance and output conductance in S of a stack of devices with one gate.

    levels lists each level's gm, gmb and gds in S from the drain end to the
    source end, each level being the devices in parallel at that height. The
    bulk and the bottom source are at AC ground. The result is the drain
    current for a unit gate voltage with the drain held, and for a unit
    drain voltage with the gate held.
    """
    if not levels:
        raise AnalysisError("a stack needs at least one level")
    for height, (gm, gmb, gds) in enumerate(levels, start=1):
        check(f"gm of level {height}", gm, "conductance", positive=True)
        check(f"gmb of level {height}", gmb, "conductance")
        check(f"gds of level {height}", gds, "conductance", positive=True)
    count = len(levels)

    def drain_current(gate, drain):
        # Solve the inner nodes, each the source of the level above it, for equal level currents
        inner = count - 1
        matrix = numpy.zeros((inner, inner))
        known = numpy.zeros(inner)

        def current(height):
            gm, gmb, gds = levels[height]
            row = numpy.zeros(inner)
            constant = gm * gate
            if height == 0:
                constant += gds * drain
            else:
                row[height - 1] += gds
            if height < inner:
                row[height] -= gm + gmb + gds
            return row, constant

        for height in range(inner):
            upper, upper_constant = current(height)
            lower, lower_constant = current(height + 1)
            matrix[height] = upper - lower
            known[height] = lower_constant - upper_constant
        row, constant = current(0)
        if inner == 0:
            return constant
        return float(row @ numpy.linalg.solve(matrix, known) + constant)

    return drain_current(1.0, 0.0), drain_current(0.0, 1.0)
