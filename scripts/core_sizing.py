# gm/ID sizing of the oscillator core

import math
import statistics
import sys
from pathlib import Path

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root / "src"))

from dasher_quartz import pinloop, spice  # noqa: E402
from dasher_quartz.analysis import gmid  # noqa: E402
from dasher_quartz.blocks import xo_core_devices as core  # noqa: E402
from dasher_quartz.blocks.bias_ref_devices import Device  # noqa: E402
from dasher_quartz.core_study import alone  # noqa: E402
from dasher_quartz.primitives.capacitors import unit_capacitance  # noqa: E402

CORNERS = tuple(spice.CORNERS)
FOLDER = Path("build/core_sizing")

# Candidate units: W and L in um and series count
NMOS_CANDIDATES = [(w, 20.0, series) for w in (0.3, 0.15) for series in (1, 2, 3, 4)]
PMOS_CANDIDATES = [(0.25, 20.0), (0.5, 10.0), (1.0, 5.0), (0.3, 10.0), (1.0, 10.0), (0.5, 20.0)]

# Fraction of the start-up line that the regulator leaves at its lowest setting
LOWEST = 0.2
LEAKAGE_SHARE = 0.2
SAMPLES = 30


def stack(name, kind, w, l, drain, gate, source, series=1, parallel=1):
    """A device of the table's kind for a sizing deck.

    The decks have no vss net, so the NMOS bulk goes to ground.
    """
    return Device(name, kind, w, l, drain, gate, source, series=series, parallel=parallel, numbered=True,
                  well="0" if kind == "nmos" else "")


def text(*devices):
    return "\n".join(line for device in devices for line in device.instances())


def bias(corner):
    """Start-up clamp current and transconductor tail in A from bias_ref alone at a corner."""
    control = ["let clamp = -i(vg1a)", "let tail = -i(vloopa)", "print clamp tail"]
    values = spice.run(alone(corner, control), FOLDER / f"bias_{corner}", figures=("clamp", "tail"))
    return values["clamp"], values["tail"]


def nmos_unit(corner, unit, clamp):
    """Clamp V_GS at the start-up and lowest currents, leakage of the drivers and gate capacitance of a unit."""
    supply = spice.CORNERS[corner][2]
    w, l, series = unit
    driver = stack("mn", "nmos", w, l, "pin", "start", "0", series)
    deck = "\n".join([
        f"* NMOS unit at {corner}", spice.header(corner), f"vdd vdd 0 {supply}", f"vpin pin 0 {supply / 2}",
        f"vleak leak 0 {supply / 2}",
        f"istart vdd start dc {clamp}", f"ilow vdd low dc {clamp * LOWEST}",
        text(stack("ds", "nmos", w, l, "start", "start", "0", series),
             stack("dl", "nmos", w, l, "low", "low", "0", series),
             stack("lk", "nmos", w, l, "leak", "0", "0", series), driver),
        ".control", "op", "let start_vgs = v(start)", "let low_vgs = v(low)", "let leak = -i(vleak)",
        f"let gate = abs(@n.{driver.units()[0][0]}.nsg13_lv_nmos[cgg])", "print start_vgs low_vgs leak gate", ".endc", ".end", ""])
    return spice.run(deck, FOLDER / f"nmos_{corner}", figures=("start_vgs", "low_vgs", "leak", "gate"))


def interpolate(curve, density, quantity):
    """A quantity of a table curve at a current density in A/um, linear between points, or None outside."""
    for index in range(len(curve.current) - 1):
        low, high = curve.current[index], curve.current[index + 1]
        if low <= density <= high:
            fraction = (density - low) / (high - low)
            return quantity[index] + fraction * (quantity[index + 1] - quantity[index])
    return None


def table_vgs(device, unit, corner, current):
    """V_GS from the gm/ID table for a stack of series units, taken as one device series times as long."""
    w, l, series = unit
    curve = gmid.table().curve(device, l, corner)
    found = interpolate(curve, current * series / w, curve.vgs)
    return float("nan") if found is None else found


def pmos_mismatch(unit, clamp, corner="tt"):
    """Driver-over-clamp current error of the PMOS side over mismatch samples, in %."""
    supply = spice.CORNERS[corner][2]
    w, l = unit
    drivers = stack("mp", "pmos", w, l, "pin", "gate", "vdd", parallel=core.PMOS_RATIO)
    errors = []
    for seed in range(1, SAMPLES + 1):
        lines = [f"* PMOS pair seed {seed}", spice.header(corner, seed), f"vdd vdd 0 {supply}", f"vpin pin 0 {supply / 2}",
                 f"ig gate 0 dc {clamp}",
                 text(stack("dp", "pmos", w, l, "gate", "gate", "vdd"), drivers)]
        lines += [".control", "op", f"let ratio = 100 * (abs(i(vpin)) / ({core.PMOS_RATIO} * {clamp}) - 1)",
                  "let vsg = v(vdd) - v(gate)", f"let gate_cap = abs(@n.{drivers.units()[0][0]}.nsg13_lv_pmos[cgg])",
                  "print ratio vsg gate_cap", ".endc", ".end", ""]
        values = spice.run("\n".join(lines), FOLDER / "pmos_mismatch", figures=("ratio",))
        errors.append(values["ratio"])
    return statistics.mean(errors), statistics.stdev(errors)


def pmos_unit(corner, unit, clamp):
    supply = spice.CORNERS[corner][2]
    w, l = unit
    clamp_start = stack("ds", "pmos", w, l, "start", "start", "vdd")
    deck = "\n".join([
        f"* PMOS unit at {corner}", spice.header(corner), f"vdd vdd 0 {supply}",
        f"istart start 0 dc {clamp}", f"ilow low 0 dc {clamp * LOWEST}",
        text(clamp_start, stack("dl", "pmos", w, l, "low", "low", "vdd")),
        ".control", "op", "let start_vsg = v(vdd) - v(start)", "let low_vsg = v(vdd) - v(low)",
        f"let gate = abs(@n.{clamp_start.units()[0][0]}.nsg13_lv_pmos[cgg])", "print start_vsg low_vsg gate", ".endc", ".end", ""])
    return spice.run(deck, FOLDER / f"pmos_{corner}", figures=("start_vsg", "low_vsg", "gate"))


def gm_over_id(device, length, corner, current, width):
    """gm/ID in 1/V from the table at the current density of one device.

    Below the table's first point, at V_GS = 0, the device is deeper in weak
    inversion than the table reaches, and the first point's gm/ID stands in.
    """
    curve = gmid.table().curve(device, length, corner)
    density = current / width
    if density < curve.current[0]:
        return curve.ratio[0]
    found = interpolate(curve, density, curve.ratio)
    if found is None:
        raise gmid.GmIdError(f"{device} at {density:.3g} A/um lies outside the table at L = {length} um, {corner}")
    return found


def plant(coupling=0.5e-12, wiring=1.0e-12, c0=10e-12):
    """Capacitance of a pin below 1 kHz in common mode and in differential mode, F.

    Each gate follows the opposite pin through Cc into its clamp, so its driver
    adds a transcapacitance of the mirror ratio times Cc between the pins.
    """
    cross = (core.PMOS_RATIO + core.NMOS_RATIO) * coupling
    own = wiring + 2 * coupling
    return own + cross, own + 2 * c0 - cross


def loop_sizing(currents):
    """Hand figures of the pin loop at each corner and end from the gm/ID table; 1 if a bound fails."""
    common, differential = plant()
    integrator = unit_capacitance(core.INTEGRATOR_TOP) + unit_capacitance(core.INTEGRATOR_BOTTOM)
    filter_cap = 2 * unit_capacitance(core.FILTER_HALF)
    push, pull = core.integral_ratios()
    print(f"\nPin loop, plant {common * 1e12:.1f} pF in common mode and {differential * 1e12:.1f} pF differential, "
          f"integrator {integrator * 1e12:.2f} pF, filter {filter_cap * 1e12:.2f} pF")
    print("| Corner | End | Sense gm, nS | G_P, nS | Proportional bandwidth, Hz | Integrator gm, pS | G_trim, nS | "
          "Integral corner, Hz | Crossover, Hz | Phase margin, deg | Filter pole, Hz | Trim range, % |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    failures = 0
    for corner in CORNERS:
        clamp, tail = currents[corner]
        for end, fraction in (("start", 1.0), ("low", LOWEST)):
            sense = tail / 2 * gm_over_id("sg13_lv_nmos", core.PAIR[1], corner, tail / 2, core.PAIR[0])
            proportional = sense / core.PROPORTIONAL_SERIES
            bandwidth = proportional / (2 * math.pi * max(common, differential))
            integral = sense * (push + pull) / 2
            trim_tail = clamp / 0.8 * core.trim_tail_ratio() * fraction
            trim = trim_tail / 2 * gm_over_id("sg13_lv_nmos", core.PAIR[1], corner, trim_tail / 2, core.PAIR[0])
            g_trim = core.NMOS_RATIO * trim / 4
            corner_frequency = integral * g_trim / integrator / proportional / (2 * math.pi)
            crossover, margin = pinloop.hand_loop(proportional, integral * g_trim / integrator, 0.0,
                                                  max(common, differential))
            lowpass = tail / 4 * gm_over_id("sg13_lv_pmos", core.PAIR[1], corner, tail / 4, core.PAIR[0]) / filter_cap
            trim_range = core.NMOS_RATIO * trim_tail / 2 / (core.PMOS_RATIO * clamp * fraction)
            print(f"| {corner} | {end} | {sense * 1e9:.1f} | {proportional * 1e9:.1f} | {bandwidth:.0f} | "
                  f"{integral * 1e12:.0f} | {g_trim * 1e9:.0f} | {corner_frequency:.0f} | {crossover:.0f} | "
                  f"{margin:.0f} | "
                  f"{lowpass / (2 * math.pi):.0f} | {trim_range * 100:.1f} |")
            if not 10 <= crossover <= 300 or margin < 45:
                print(f"  crossover {crossover:.0f} Hz with {margin:.0f} deg lies outside 10 Hz to 300 Hz "
                      "or under 45 deg")
                failures += 1
    return 1 if failures else 0


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    failures = 0

    # Bias currents of bias_ref
    print("bias_ref outputs, nA")
    currents = {}
    for corner in CORNERS:
        currents[corner] = bias(corner)
        print(f"  {corner}: G1 {currents[corner][0] * 1e9:.2f}, loop tail {currents[corner][1] * 1e9:.2f}")
    lowest_pair = core.PMOS_RATIO * currents["ff_hot"][0] * LOWEST

    # NMOS driver and clamp unit
    print("\nNMOS unit, 4 U_T and leakage of the drivers at V_GS = 0 against a fifth of the lowest pair current")
    print("| W, um | Series | Gate, um2 | Cgg, fF | Table V_GS at ff_hot, mV | V_GS start, least over 4 U_T, mV | "
          "V_GS lowest at ff_hot over 4 U_T, mV | Leakage at ff_hot, % of the lowest pair |")
    print("|---|---|---|---|---|---|---|---|")
    passing = []
    nmos_runs = {}
    for unit in NMOS_CANDIDATES:
        w, l, series = unit
        runs = nmos_runs[unit] = {corner: nmos_unit(corner, unit, currents[corner][0]) for corner in CORNERS}
        start = min(runs[corner]["start_vgs"] - pinloop.clamp_floor(spice.CORNERS[corner][1]) for corner in CORNERS)
        low = runs["ff_hot"]["low_vgs"] - pinloop.clamp_floor(spice.CORNERS["ff_hot"][1])
        share = pinloop.leakage_share(core.NMOS_RATIO * runs["ff_hot"]["leak"], lowest_pair)
        area = w * l * series
        estimate = table_vgs("sg13_lv_nmos", unit, "ff_hot", currents["ff_hot"][0])
        print(f"| {w:g} | {series} | {area:g} | {runs['tt']['gate'] * series * 1e15:.1f} | {estimate * 1e3:.0f} | "
              f"{start * 1e3:+.1f} | {low * 1e3:+.1f} | {share * 100:.1f} |")
        if start >= 0 and share <= LEAKAGE_SHARE:
            passing.append((area, unit))
    chosen = min(passing)[1] if passing else None
    print(f"smallest gate that keeps 4 U_T at the start-up bias and leaks under a fifth: {chosen}")
    if chosen != (*core.NMOS_UNIT, core.NMOS_SERIES):
        print(f"DEVICE TABLE DIFFERS: xo_core_devices holds {core.NMOS_UNIT} in {core.NMOS_SERIES}")
        failures += 1

    # PMOS driver and clamp unit
    table_unit = (*core.NMOS_UNIT, core.NMOS_SERIES)
    if table_unit in nmos_runs:
        table_run = nmos_runs[table_unit]["tt"]
    else:
        table_run = nmos_unit("tt", table_unit, currents["tt"][0])
    nmos_gate = table_run["gate"] * core.NMOS_SERIES
    print(f"\nPMOS unit, gate capacitance at most the NMOS unit's {nmos_gate * 1e15:.1f} fF, "
          f"{SAMPLES} mismatch samples at tt")
    print("| W, um | L, um | Gate, um2 | Cgg, fF | V_SG lowest over 4 U_T, least, mV | gm/ID at start, tt, /V | "
          "Driver over clamp, mean, % | Sigma, % |")
    print("|---|---|---|---|---|---|---|---|")
    ranked = []
    for unit in PMOS_CANDIDATES:
        w, l = unit
        runs = {corner: pmos_unit(corner, unit, currents[corner][0]) for corner in CORNERS}
        low = min(runs[corner]["low_vsg"] - pinloop.clamp_floor(spice.CORNERS[corner][1]) for corner in CORNERS)
        curve = gmid.table().curve("sg13_lv_pmos", l, "tt")
        nearest = min(range(len(curve.vgs)), key=lambda index: abs(curve.vgs[index] - runs["tt"]["start_vsg"]))
        ratio = curve.ratio[nearest]
        mean, sigma = pmos_mismatch(unit, currents["tt"][0])
        print(f"| {w:g} | {l:g} | {w * l:g} | {runs['tt']['gate'] * 1e15:.1f} | {low * 1e3:+.1f} | {ratio:.1f} | "
              f"{mean:+.2f} | {sigma:.2f} |")
        if low >= 0 and runs["tt"]["gate"] <= nmos_gate:
            ranked.append((sigma, unit))
    chosen = min(ranked)[1] if ranked else None
    print(f"least mismatch within the NMOS unit's gate capacitance and 4 U_T at both ends: {chosen}")
    if chosen != core.PMOS_UNIT:
        print(f"DEVICE TABLE DIFFERS: xo_core_devices holds {core.PMOS_UNIT}")
        failures += 1

    failures += loop_sizing(currents)
    print(f"CORE SIZING {'HOLDS' if not failures else 'DIFFERS'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
