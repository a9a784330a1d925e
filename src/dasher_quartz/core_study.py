"""Oscillator core study benches."""

import tempfile
from functools import lru_cache
from pathlib import Path

from . import loopgain, pinloop, spice, startup
from .analysis import nodal
from .blocks import bias_ref_devices, xo_core_devices

ROOT = Path(__file__).resolve().parents[2]
CELLS = ("bias_ref", "xo_ccap", "xo_core", "xo32k")
SIDES = ("a", "b")
ENDS = ("start", "low")

# Peak of each pin around its DC level when the oscillator runs at its target
PEAK = 0.2

# Bounds: pin offset in V, share of the pair current that the NMOS drivers may leak, supply at
# which the drivers must stay saturated in V, loop crossover window in Hz and phase margin in deg
OFFSET_LIMIT = 0.060
LEAKAGE_SHARE = 0.2
SATURATION_SUPPLY = 1.08
POLE_WINDOW = (10.0, 300.0)
MARGIN_LIMIT = 45.0

# Transient of the power-up bench: hold of the preset in s, its conductance in S, stop and step in s
PRESET_HOLD = 20e-6
PRESET_CONDUCTANCE = 1e-6
POWER_STOP = 40e-3
POWER_STEP = 10e-6


class StudyError(RuntimeError):
    """A bench that could not be built or read."""


def cells():
    """Schematics of every cell that xo32k holds."""
    text = []
    for name in CELLS:
        path = ROOT / "cells" / f"{name}.spice"
        if not path.is_file():
            raise StudyError(f"schematic {path} is missing")
        text.append(path.read_text())
    return "\n".join(text)


def bias_nets():
    """Inner nets of bias_ref that carry a bias, from its device table."""
    nets = set()
    for device in bias_ref_devices.devices():
        for _, drain, gate, source, _ in device.units():
            nets.update((drain, gate, source))
    return sorted(net for net in nets if net not in bias_ref_devices.PORTS and not net.startswith("r1_"))


def alone(corner, control):
    """Deck of bias_ref alone at a corner, each output held by a source at its load's level, with control lines."""
    supply = spice.CONDITIONS[corner][2]
    return "\n".join([
        f"* bias_ref alone at {corner}", spice.header(corner), (ROOT / "cells" / "bias_ref.spice").read_text(),
        f"vdd vdd 0 {supply}", f"vg1a g1a 0 {supply - 0.35}", f"vg1b g1b 0 {supply - 0.35}",
        "vg2a g2a 0 0.25", "vg2b g2b 0 0.25", f"vloopa loopa 0 {supply / 2}", f"vloopb loopb 0 {supply / 2}",
        f"vreg reg 0 {supply / 2}", f"vbuf buf 0 {supply / 2}",
        "xdut vdd 0 g1a g1b g2a g2b loopa loopb reg buf regulated bias_ref",
        f".nodeset v(xdut.nbias)=0.25 v(xdut.pbias)={supply - 0.45} v(xdut.pcasc)={supply - 0.9} v(regulated)=0.25",
        ".control", "option klu", "op", *control, ".endc", ".end", ""])


@lru_cache(maxsize=None)
def guide(corner):
    """Node voltages of bias_ref alone at a corner, to start Newton's method near the running state.

    The zero-current state of the reference is also a solution of xo32k, and
    at ss_cold a plain operating point can land on it. The iref bench's hints
    bring bias_ref alone up at every corner, and its node voltages then guide
    the whole block.
    """
    nets = bias_nets()
    control = []
    for index, net in enumerate(nets):
        control += [f"let guide_{index} = v(xdut.{net})", f"print guide_{index}"]
    control += ["let guide_regulated = v(regulated)", "print guide_regulated"]
    values = spice.run(alone(corner, control), figures=("guide_regulated",))
    found = {net: values[f"guide_{index}"] for index, net in enumerate(nets)}
    found["regulated"] = values["guide_regulated"]
    return found


def reference_current(corner):
    """Supply current in nA of bias_ref alone at a corner, its G2 sources included, its sinks held by sources."""
    control = ["let reference_na = -i(vdd) * 1e9", "print reference_na"]
    return spice.run(alone(corner, control), figures=("reference_na",))["reference_na"]


def top(corner, seed=None, crystal="xtal_c0"):
    """Deck head: corner, cells, supplies, xo32k as xtop with a crystal, and the operating-point hints."""
    supply = spice.CONDITIONS[corner][2]
    hints = [f"v(xtop.xreference.{net})={volts:.4f}" for net, volts in guide(corner).items() if net != "regulated"]
    hints.append(f"v(xtop.regulated)={guide(corner)['regulated']:.4f}")
    hints += [f"v({pin})={supply / 2:.4f}" for pin in ("xa", "xb")]
    for side in SIDES:
        hints += [f"v(xtop.xcore.integrator_{side})={supply * 2 / 3:.4f}",
                  f"v(xtop.xcore.filter_{side})={supply / 2:.4f}"]
    lines = [f"* xo32k at {corner}" + (f", mismatch seed {seed}" if seed else ""), spice.header(corner, seed),
             cells(),
             (ROOT / "models" / "xtal.spice").read_text(),
             f"vdd vdd 0 {supply}", f"vddx vddx 0 {supply}", "xtop vdd vddx 0 xa xb xo32k",
             f"xcrystal xa xb {crystal}",
             "* Lower gmin, since the reference stack carries under a picoampere at ss_cold and the default",
             "* 1e-12 S across every junction would carry as much and pull the stack off its centre",
             ".options gmin=1e-15"]
    for start in range(0, len(hints), 8):
        lines.append(".nodeset " + " ".join(hints[start:start + 8]))
    return "\n".join(lines) + "\n"


def bench(name):
    """Text of a bench deck under benches/."""
    path = ROOT / "benches" / f"{name}.sp"
    if not path.is_file():
        raise StudyError(f"bench {path} is missing")
    return path.read_text()


OPERATING_FIGURES = tuple(
    f"{quantity}_{side}_{end}"
    for end in ENDS
    for side in SIDES
    for quantity in ("pin", "integrator", "clamp_n", "clamp_p", "floor_n", "floor_p")
) + tuple(
    f"{quantity}_{side}_{end}_na"
    for end in ENDS
    for side in SIDES
    for quantity in ("pair", "clamp_current", "trim", "tail")
) + ("line_start_na", "line_low_na", "current_start_na", "current_low_na", "supply_vdd_start_na",
     "supply_vddx_start_na")
LEAKAGE_FIGURES = ("leakage_a_na", "leakage_b_na", "line_leakage_na")


def ratios():
    """csparams ratio_p and ratio_n, the drivers' mirror ratios, which the benches sum the drivers over."""
    return f".csparam ratio_p={xo_core_devices.PMOS_RATIO}\n.csparam ratio_n={xo_core_devices.NMOS_RATIO}\n"


def operating_point(corner, seed=None, folder=None, leakage=False):
    """Figures of the xo_core_op bench at a corner, nominal or one mismatch sample.

    With leakage True the bench also shorts the NMOS gate lines to ground at
    the lowest setting and prints the LEAKAGE_FIGURES.
    """
    supply = spice.CONDITIONS[corner][2]
    text = (top(corner, seed) + f".csparam half={supply / 2}\n" + ratios()
            + f".csparam leakage={1 if leakage else 0}\n" + bench("xo_core_op"))
    return spice.run(text, folder, figures=OPERATING_FIGURES + (LEAKAGE_FIGURES if leakage else ()))


def held_imbalance(corner, folder=None):
    """NMOS over PMOS driver current less one of each pair at the start-up bias, from the xo_core_held bench."""
    supply = spice.CONDITIONS[corner][2]
    text = top(corner) + f".param half={supply / 2}\n" + ratios() + bench("xo_core_held")
    values = spice.run(text, folder, figures=("nmos_a_na", "nmos_b_na", "pmos_a_na", "pmos_b_na"))
    return {side: pinloop.imbalance(values[f"nmos_{side}_na"], values[f"pmos_{side}_na"]) for side in SIDES}


LOOP_FIGURES = ("filter_a_held", "gate_move", "sense_gm", "trim_gm", "degeneration_gm")

# Largest move of a driver gate line of xa between the closed and the held operating points, V
HELD_MOVE = 0.001


def loop_impedances(corner, end, mode, folder=None, hold=False):
    """Frequencies and pin impedances with the pin loops closed and held open, and the bench's figures.

    A unit current goes into xa, and into xb with the same sign for mode "cm"
    and the opposite sign for "dm". The loops are held open by tying each
    filter node to its own operating-point voltage. With hold True the
    integrators stay at their operating point in the closed run too, so that
    run has the proportional path alone.
    """
    if end not in ENDS:
        raise StudyError(f"bias end {end!r} is neither start nor low")
    if mode not in ("cm", "dm"):
        raise StudyError(f"mode {mode!r} is neither cm nor dm")
    work = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="xo_core_loop_"))
    phase = 0 if mode == "cm" else 180
    text = (top(corner) + f".csparam draw={0.8 if end == 'low' else 0}\n.csparam hold={1 if hold else 0}\n"
            f"iinject_a 0 xa dc 0 ac 1 0\niinject_b 0 xb dc 0 ac 1 {phase}\n" + bench("xo_core_loop"))
    values = spice.run(text, work, figures=LOOP_FIGURES)
    if values["gate_move"] > HELD_MOVE:
        raise StudyError(f"holding the loops open moved a gate line of xa by {values['gate_move'] * 1e3:.2f} mV, "
                         "so the open run is not at the operating point")
    return read_loop(work), values


def power_up(corner, folder=None):
    """Time and both pin voltages after power-up, with xtal_c0 across the pins.

    The split capacitors preset each integrator to two thirds and each filter
    node to half of the supply when the supply comes up. The bench starts from
    the nominal operating point, pulls those nodes to their preset within the
    first PRESET_HOLD of the transient and then lets them go, so the run shows
    the loops settling from their preset with the reference already running.
    """
    folder = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="xo_core_power_"))
    supply = spice.CONDITIONS[corner][2]
    presets = []
    for side in SIDES:
        presets += [(f"integrator_{side}", supply * 2 / 3), (f"filter_{side}", supply / 2)]
    lines = []
    for net, level in presets:
        node = f"xtop.xcore.{net}"
        lines.append(f"bpreset_{net} 0 {node} i = (time > 0 && time < {PRESET_HOLD}) ? "
                     f"({level:.4f} - v({node})) * {PRESET_CONDUCTANCE} : 0")
    text = (top(corner) + "\n".join(lines) + f"\n.csparam stop={POWER_STOP}\n.csparam step={POWER_STEP}\n"
            + bench("xo_core_power"))
    spice.run(text, folder, figures=("pin_a_end",))
    rows = spice.data(folder / "power.txt", 4, least=100)
    return [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]


def figures(values, corner):
    """Study figures of one run of the xo_core_op bench, keyed by end and then by figure.

    | Figure | Meaning |
    | --- | --- |
    | offset_a, offset_b | pin DC level less half the supply, V |
    | imbalance_a, imbalance_b | NMOS over PMOS driver current less one that the pair would show with its trim centred |
    | trim_a, trim_b | the trim's steered current less half its tail, over half its tail, so -1 to 1 within range |
    | clamp_n_a ... clamp_p_b | each clamp's V_GS less 4 U_T, V |
    | saturation_n_a ... saturation_p_b | each driver's V_DS less what it needs, at a 200 mV pin peak, V |
    | leakage_a, leakage_b | in a run with leakage, at the lowest setting, the NMOS drivers' current at V_GS = 0 over the pair current |
    | current | whole supply current of xo32k, nA |
    | pair_a, pair_b | pair current, nA |

    The loops hold the pins, so the pair's own imbalance is what its trim
    corrects: (half the tail less the steered current) over the NMOS clamp's
    current. A run whose reference has collapsed, or whose lowest setting is
    not near a fifth of the start-up line, is refused.
    """
    if corner not in spice.CORNERS:
        raise StudyError(f"unknown corner {corner!r}")
    missing = [name for name in OPERATING_FIGURES if name not in values]
    if missing:
        raise StudyError(f"the operating-point bench printed no {', '.join(missing)}")
    if not values["line_start_na"] > 1.0:
        raise StudyError(f"the reference carries {values['line_start_na']:.4g} nA, so it has not started")
    setting = values["line_low_na"] / values["line_start_na"]
    if not 0.15 <= setting <= 0.25:
        raise StudyError(f"the lowest setting leaves {setting:.3f} of the start-up line, not about a fifth")
    leakage = all(name in values for name in LEAKAGE_FIGURES)
    if leakage and abs(values["line_leakage_na"] / values["line_low_na"] - 1) > 0.05:
        raise StudyError(f"the reference moved from {values['line_low_na']:.4g} nA to "
                         f"{values['line_leakage_na']:.4g} nA in the leakage step")
    supply = spice.CONDITIONS[corner][2]
    floor = pinloop.clamp_floor(spice.CORNERS[corner][1])
    found = {}
    for end in ENDS:
        row = {}
        levels = {side: values[f"pin_{side}_{end}"] for side in SIDES}
        for side, offset in pinloop.offsets(levels, supply).items():
            row[f"offset_{side}"] = offset
        for side in SIDES:
            half_tail = values[f"tail_{side}_{end}_na"] / 2
            steered = values[f"trim_{side}_{end}_na"]
            clamp = values[f"clamp_current_{side}_{end}_na"]
            if not (half_tail > 0 and clamp > 0):
                raise StudyError(f"the trim tail or the NMOS clamp of x{side} carries no current at the {end} end")
            row[f"imbalance_{side}"] = (half_tail - steered) / clamp
            row[f"trim_{side}"] = (steered - half_tail) / half_tail
            row[f"clamp_n_{side}"] = values[f"clamp_n_{side}_{end}"] - floor
            row[f"clamp_p_{side}"] = values[f"clamp_p_{side}_{end}"] - floor
            row[f"saturation_n_{side}"], row[f"saturation_p_{side}"] = pinloop.saturation_margins(
                levels[side], PEAK, supply, values[f"floor_n_{side}_{end}"], values[f"floor_p_{side}_{end}"])
            if leakage and end == "low":
                row[f"leakage_{side}"] = pinloop.leakage_share(values[f"leakage_{side}_na"],
                                                               values[f"pair_{side}_low_na"])
            row[f"pair_{side}"] = values[f"pair_{side}_{end}_na"]
        row["current"] = values[f"current_{end}_na"]
        found[end] = row
    return found


def misses(corner, end, row):
    """Name and text of every figure of one end of one run that passes its bound.

    | Bound | Where |
    | --- | --- |
    | pin within OFFSET_LIMIT of half the supply | every corner and end |
    | clamp V_GS of 4 U_T or more | every corner and end |
    | both drivers saturated at a PEAK pin swing | corners whose supply is SATURATION_SUPPLY or lower |
    | NMOS leakage at most LEAKAGE_SHARE of the pair current | the lowest setting, in a run with leakage |
    | trim within its range, -1 to 1 | every corner and end |
    """
    if end not in ENDS:
        raise StudyError(f"bias end {end!r} is neither start nor low")
    supply = spice.CONDITIONS[corner][2]
    found = []
    for side in SIDES:
        offset = row[f"offset_{side}"]
        if abs(offset) > OFFSET_LIMIT:
            found.append((f"offset_{side}", f"pin x{side} sits {offset * 1e3:+.1f} mV from half the supply"))
        for kind in ("n", "p"):
            margin = row[f"clamp_{kind}_{side}"]
            if margin < 0:
                found.append((f"clamp_{kind}_{side}", f"clamp {kind}{side} V_GS is {-margin * 1e3:.1f} mV short of 4 U_T"))
            margin = row[f"saturation_{kind}_{side}"]
            if supply <= SATURATION_SUPPLY and margin < 0:
                found.append((f"saturation_{kind}_{side}",
                              f"driver {kind}{side} leaves saturation by {-margin * 1e3:.1f} mV at the pin peak"))
        if abs(row[f"trim_{side}"]) > 1:
            found.append((f"trim_{side}", f"trim of x{side} sits at {row[f'trim_{side}']:+.2f} of its half range"))
        if f"leakage_{side}" in row and row[f"leakage_{side}"] > LEAKAGE_SHARE:
            found.append((f"leakage_{side}", f"NMOS drivers of x{side} leak {row[f'leakage_{side}'] * 100:.1f} % "
                                             "of the pair current"))
    return found


def loop_misses(frequency, margin):
    """Texts for a loop crossover outside POLE_WINDOW or a phase margin under MARGIN_LIMIT."""
    found = []
    if not POLE_WINDOW[0] <= frequency <= POLE_WINDOW[1]:
        found.append(f"crossover {frequency:.1f} Hz lies outside {POLE_WINDOW[0]:g} Hz to {POLE_WINDOW[1]:g} Hz")
    if margin < MARGIN_LIMIT:
        found.append(f"phase margin {margin:.1f} deg is under {MARGIN_LIMIT:g} deg")
    return found


def read_loop(folder):
    """Frequencies and closed and open pin impedances that the xo_core_loop bench wrote in folder."""
    folder = Path(folder)
    frequencies, (closed,) = loopgain.complex_columns(folder / "closed.txt", 1, 20)
    shared, (opened,) = loopgain.complex_columns(folder / "open.txt", 1, 20)
    if frequencies != shared:
        raise StudyError("the closed and open runs do not share their frequencies")
    return frequencies, closed, opened


def loop_figures(frequencies, closed, opened):
    """Crossover frequency in Hz and phase margin in degrees of the pin loops' return ratio."""
    return pinloop.crossover(frequencies, pinloop.loop_gain(opened, closed))


def settling(times, values, band=0.010):
    """Time in s after which a pin stays within band of its level at the end of the run."""
    return pinloop.settling_time(times, values, band)


# Kick of the ac bench: current pulse in A, its width, its delay and the run's stop and step in s
KICK_CURRENT = 10e-9
KICK_WIDTH = 1e-6
KICK_DELAY = 100e-6
KICK_STOP = 5e-3
KICK_STEP = 1e-6

START_FIGURES = ("current_na", "supply_vdd_na", "supply_vddx_na", "pin_a", "pin_b", "pair_a_na",
                 "rneg_kohm", "reactance_kohm", "gm_p", "gds_p", "gate_p", "drain_p", "clamp_gm_p",
                 "clamp_gds_p", "gate_n", "drain_n", "drain_loop", "coupling_n", "coupling_p") + tuple(
    f"{prefix}{quantity}_n_{level}" for prefix in ("", "clamp_") for quantity in ("gm", "gmb", "gds")
    for level in (1, 2, 3))


def nodal_core(values):
    """Nodal core model of the pin xa from the small-signal elements that the ac bench printed.

    Each NMOS driver and clamp is a stack of three levels, which the model
    takes as one device through nodal.stack. A clamp's conductance is that
    of a diode, its gm and gds together, and each ratio is the driver's gm
    over it. The pin's capacitance is the drain capacitance of the drivers
    and of the pin loop's devices on it, with the follower's gate.
    """
    missing = [name for name in START_FIGURES if name not in values]
    if missing:
        raise StudyError(f"the ac bench printed no {', '.join(missing)}")
    gm_n, gds_n = nodal.stack([(values[f"gm_n_{level}"], values[f"gmb_n_{level}"], values[f"gds_n_{level}"])
                               for level in (1, 2, 3)])
    clamp_n = sum(nodal.stack([(values[f"clamp_gm_n_{level}"], values[f"clamp_gmb_n_{level}"],
                                values[f"clamp_gds_n_{level}"]) for level in (1, 2, 3)]))
    clamp_p = values["clamp_gm_p"] + values["clamp_gds_p"]
    return nodal.Core(gm_p=values["gm_p"], gm_n=gm_n, ratio=values["gm_p"] / clamp_p, ratio_n=gm_n / clamp_n,
                      coupling=values["coupling_p"], coupling_n=values["coupling_n"], gate_p=values["gate_p"],
                      gate_n=values["gate_n"], pin=values["drain_p"] + values["drain_n"] + values["drain_loop"],
                      output=values["gds_p"] + gds_n)


def start_up(corner, folder=None):
    """Figures of the ac bench at a corner or crossing, at the start-up bias with xtal_c0.

    | Figure | Meaning |
    | --- | --- |
    | rneg | -Re(Z_i) at 32.768 kHz across the pins, C0 included, Ohm |
    | reactance | Im(Z_i) there, Ohm |
    | current, vdd, vddx | whole supply current of xo32k and its VDD and VDDX parts, nA |
    | pair | pair current of xa, nA |
    | growth, kick | kick_growth over the last millisecond of the run, and the kick in V |
    | core | the nodal core model at the same operating point |
    """
    work = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="xo_core_ac_"))
    text = (top(corner) + ratios()
            + f".param kick_current={KICK_CURRENT} kick_width={KICK_WIDTH} kick_delay={KICK_DELAY}\n"
            + f".csparam stop={KICK_STOP}\n.csparam step={KICK_STEP}\n" + bench("xo_core_ac"))
    values = spice.run(text, work, timeout=900, figures=START_FIGURES)
    growth, kick = startup.read_kick(work / "kick.txt", KICK_DELAY, KICK_DELAY + KICK_WIDTH + 10e-9)
    return {
        "rneg": values["rneg_kohm"] * 1e3, "reactance": values["reactance_kohm"] * 1e3,
        "current": values["current_na"], "vdd": values["supply_vdd_na"], "vddx": values["supply_vddx_na"],
        "pair": values["pair_a_na"], "growth": growth, "kick": kick, "core": nodal_core(values),
    }


# Describing-function drive: cycles in each of the two windows that must agree, the run's length
# in cycles and the step as a fraction of a period
DRIVE_CYCLES = 8
DRIVE_PERIODS = 40
DRIVE_STEP = 1 / 200


def describing(corner, amplitude, folder=None):
    """Pin amplitude peak-to-peak in V and large-signal -Re(Z_i) in Ohm for a sine across the pins.

    amplitude is the pin's peak-to-peak voltage that the drive aims at,
    which is the sine's peak across the pins. The figures come from the last
    DRIVE_CYCLES of a run of DRIVE_PERIODS, at the start-up bias.
    """
    work = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="xo_core_df_"))
    period = 1 / startup.FREQUENCY
    text = (top(corner) + f".param peak={amplitude}\n.csparam stop={DRIVE_PERIODS * period}\n"
            f".csparam step={DRIVE_STEP * period}\n" + bench("xo_core_df"))
    spice.run(text, work, timeout=1800, figures=("current_na", "drive_points"))
    return startup.read_drive(work / "drive.txt", DRIVE_CYCLES)
