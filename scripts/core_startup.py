# Start-up study of the xo_core schematic

import argparse
import dataclasses
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root / "src"))

from dasher_quartz import core_study, spice, startup  # noqa: E402
from dasher_quartz.analysis import nodal  # noqa: E402

CONDITIONS = tuple(spice.CONDITIONS)
OMEGA = 2 * math.pi * startup.FREQUENCY

# Describing-function sweep at ss_cold: pin amplitudes peak-to-peak in V, the loads in Ohm, and the
# small amplitude that is compared with the .ac figure
SWEEP_CORNER = "ss_cold"
SWEEP = (0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.7, 0.8)
LOADS = (40e3, 80e3)
SMALL = 0.01
SMALL_LIMIT = 0.05

# Architecture budget of the binding parts at the start-up bias, and its regulator line, nA
BUDGET = {"tt": (237, 6), "ff_hot": (352, 9)}

# Coupling capacitors that the nodal model tries on each operating point, F
COUPLINGS = [step * 0.01e-12 for step in range(30, 151)]


def start(job):
    condition, folder = job
    return condition, core_study.start_up(condition, folder / f"ac_{condition}")


def drive(job):
    amplitude, folder = job
    return amplitude, core_study.describing(SWEEP_CORNER, amplitude, folder / f"df_{amplitude * 1e3:.0f}mV")


def coupling_reach(core):
    """Greatest -Re(Z_i) in Ohm over COUPLINGS on both gates with every mode stable, with its Cc, and the
    least Cc that latches."""
    best, best_coupling, latch = 0.0, None, None
    for coupling in COUPLINGS:
        trial = dataclasses.replace(core, coupling=coupling, coupling_n=coupling)
        if nodal.unstable(trial):
            latch = latch or coupling
            continue
        rneg = -nodal.impedance(trial, OMEGA).real
        if rneg > best:
            best, best_coupling = rneg, coupling
    return best, best_coupling, latch


def heading(title, columns):
    """Print a section title and the head of its table."""
    print(f"\n## {title}\n")
    print("| " + " | ".join(columns) + " |")
    print("|" + "---|" * len(columns))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at a time, one thread each")
    parser.add_argument("--folder", type=Path, default=Path("build/core_startup"), help="run folder")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("give at least 1 worker")
    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sys.stdout.reconfigure(line_buffering=True)
    started = time.time()
    found = []

    # Run the ac bench everywhere and the sweep at ss_cold
    amplitudes = SWEEP + (SMALL,)
    print(f"running {len(CONDITIONS)} ac benches and {len(amplitudes)} describing-function runs at "
          f"{SWEEP_CORNER} on {args.workers} workers")
    with ThreadPoolExecutor(args.workers) as pool:
        runs = {}
        for condition, figures in pool.map(start, [(condition, folder) for condition in CONDITIONS]):
            runs[condition] = figures
            print(f"  ac {condition}: -Re(Z_i) {figures['rneg'] / 1e3:.1f} kOhm, kick_growth {figures['growth']:.3g}, "
                  f"{figures['current']:.1f} nA, {time.time() - started:.0f} s")
        sweep = {}
        for amplitude, (measured, rneg) in pool.map(drive, [(amplitude, folder) for amplitude in amplitudes]):
            sweep[amplitude] = measured, rneg
            print(f"  drive {amplitude * 1e3:.0f} mV: {measured * 1e3:.1f} mV, -Re(Z_i) {rneg / 1e3:.1f} kOhm, "
                  f"{time.time() - started:.0f} s")

    # Start-up figures at each corner and crossing
    heading("Start-up bias, every corner and crossing", (
        "Condition", "MOS", "R and C", "Temperature, C", "VDD, V", "-Re(Z_i) by .ac, kOhm", "Im(Z_i), kOhm",
        "Nodal -Re(Z_i), kOhm", "Nodal over .ac, %", "Least stable mode, 1/s", "kick_growth", "Kick, mV",
        "Pair, nA", "VDD, nA", "VDDX, nA", "xo32k, nA"))
    for condition in CONDITIONS:
        figures = runs[condition]
        process, temp, supply, passive = spice.CONDITIONS[condition]
        model = -nodal.impedance(figures["core"], OMEGA).real
        mode = nodal.modes(figures["core"])[0]
        found += [f"MISS {condition} {text}" for text in
                  startup.misses(figures["rneg"], figures["growth"], figures["current"])]
        if mode.real > 0:
            found.append(f"MISS {condition} the nodal model has an unstable mode at {mode.real:.4g} 1/s")
        print(f"| {condition} | {process} | {passive} | {temp:g} | {supply:.2f} | {figures['rneg'] / 1e3:.1f} | "
              f"{figures['reactance'] / 1e3:.1f} | {model / 1e3:.1f} | {(model / figures['rneg'] - 1) * 100:+.1f} | "
              f"{mode.real:.4g} | {figures['growth']:.4f} | {figures['kick'] * 1e3:.3f} | {figures['pair']:.1f} | "
              f"{figures['vdd']:.1f} | {figures['vddx']:.1f} | {figures['current']:.1f} |")

    # Worst of each figure
    rneg_at, rneg = startup.least({condition: runs[condition]["rneg"] for condition in CONDITIONS})
    growth_at, growth = startup.greatest({condition: runs[condition]["growth"] for condition in CONDITIONS})
    current_at, current = startup.greatest({condition: runs[condition]["current"] for condition in CONDITIONS})
    print(f"\nLeast -Re(Z_i) {rneg / 1e3:.1f} kOhm at {rneg_at}, greatest kick_growth {growth:.4f} at {growth_at}, "
          f"greatest current {current:.1f} nA at {current_at}")

    # Small-signal elements of the nodal model
    heading("Nodal model of each operating point", (
        "Condition", "gm_p, uS", "gm_n, uS", "N_p", "N_n", "C_gate_p, pF", "C_gate_n, pF", "Cc, pF", "C_pin, pF",
        "g_out, nS", "Greatest -Re(Z_i) with Cc alone, kOhm", "At Cc, pF", "Least Cc that latches, pF"))
    for condition in CONDITIONS:
        core = runs[condition]["core"]
        best, best_coupling, latch = coupling_reach(core)
        print(f"| {condition} | {core.gm_p * 1e6:.3f} | {core.gm_n * 1e6:.3f} | {core.ratio:.2f} | "
              f"{core.nmos_ratio:.2f} | {core.gate_p * 1e12:.3f} | {core.gate_n * 1e12:.3f} | "
              f"{core.coupling * 1e12:.3f} | {core.pin * 1e12:.4f} | {core.output * 1e9:.2f} | {best / 1e3:.1f} | "
              f"{best_coupling * 1e12:.2f} | {f'{latch * 1e12:.2f}' if latch else 'none'} |")

    # Current against the budget
    heading("Supply current at the start-up bias against the budget", (
        "Condition", "xo32k, nA", "Budget of the binding parts, nA", "Budget without the regulator, nA",
        "Limit, nA"))
    for condition in CONDITIONS:
        total, regulator = BUDGET.get(condition, (None, None))
        print(f"| {condition} | {runs[condition]['current']:.1f} | {total or 'none'} | "
              f"{total - regulator if total else 'none'} | {startup.CURRENT_LIMIT:g} |")

    # Describing-function sweep
    heading(f"Describing function at {SWEEP_CORNER}, start-up bias", (
        "Drive, mV", "Pin peak-to-peak, mV", "Large-signal -Re(Z_i), kOhm"))
    for amplitude in SWEEP:
        measured, resistance = sweep[amplitude]
        print(f"| {amplitude * 1e3:.0f} | {measured * 1e3:.1f} | {resistance / 1e3:.1f} |")
    measured = [sweep[amplitude][0] for amplitude in SWEEP]
    resistances = [sweep[amplitude][1] for amplitude in SWEEP]
    heading("Steady amplitude at the start-up bias", (
        "R1, kOhm", "Pin peak-to-peak, mV", f"Margin over {startup.TARGET_SHARE:g} of {startup.TARGET * 1e3:.0f} mV, %"))
    for load in LOADS:
        try:
            amplitude = startup.crossing(measured, resistances, load)
        except startup.StartupError as error:
            print(f"| {load / 1e3:.0f} | {error} | |")
            if load == max(LOADS):
                found.append(f"MISS {SWEEP_CORNER} R1 {load / 1e3:.0f} kOhm: {error}")
            continue
        margin = startup.amplitude_margin(amplitude)
        print(f"| {load / 1e3:.0f} | {amplitude * 1e3:.1f} | {margin * 100:+.1f} |")
        if load == max(LOADS) and margin < 0:
            found.append(f"MISS {SWEEP_CORNER} R1 {load / 1e3:.0f} kOhm gives {amplitude * 1e3:.1f} mV, under "
                         f"{startup.TARGET_SHARE * startup.TARGET * 1e3:.0f} mV")

    # Small drive against .ac
    small = sweep[SMALL][1]
    ac = runs[SWEEP_CORNER]["rneg"]
    difference = small / ac - 1
    print(f"\nDescribing function at {SMALL * 1e3:.0f} mV: {small / 1e3:.2f} kOhm against {ac / 1e3:.2f} kOhm by .ac "
          f"at {SWEEP_CORNER}, {difference * 100:+.2f} %")
    if abs(difference) > SMALL_LIMIT:
        found.append(f"MISS the describing function at {SMALL * 1e3:.0f} mV differs from .ac by {difference * 100:+.1f} %")

    print()
    for line in found:
        print(line)
    print(f"CORE START-UP {'MISSES ' + str(len(found)) if found else 'HOLDS'}, {time.time() - started:.0f} s")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
