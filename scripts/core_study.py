# Pin loop study of the xo_core schematic

import argparse
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root / "src"))

from dasher_quartz import core_study, pinloop, spice  # noqa: E402

CORNERS = tuple(spice.CORNERS)
ENDS = core_study.ENDS
MODES = ("cm", "dm")

# Architecture budget at the start-up bias without the regulator, nA
BUDGET = {"tt": 237 - 6, "ff_hot": 352 - 9}


def operating(job):
    corner, seed, folder = job
    values = core_study.operating_point(corner, seed, folder / f"op_{corner}_{seed or 'nominal'}",
                                        leakage=corner == "ff_hot")
    return corner, seed, core_study.figures(values, corner), values


def held(job):
    corner, folder = job
    return corner, core_study.held_imbalance(corner, folder / f"held_{corner}")


def loop(job):
    corner, end, mode, folder = job
    (frequencies, closed, opened), _ = core_study.loop_impedances(corner, end, mode,
                                                                  folder / f"loop_{corner}_{end}_{mode}")
    return corner, end, mode, core_study.loop_figures(frequencies, closed, opened)


def power(job):
    corner, folder = job
    times, pin_a, pin_b = core_study.power_up(corner, folder / f"power_{corner}")
    return corner, {
        "settle_a": core_study.settling(times, pin_a), "settle_b": core_study.settling(times, pin_b),
        "final_a": pin_a[-1], "final_b": pin_b[-1], "peak": max(max(pin_a), max(pin_b)),
    }


def heading(title, columns):
    """Print a section title and the head of its table."""
    print(f"\n## {title}\n")
    print("| " + " | ".join(columns) + " |")
    print("|" + "---|" * len(columns))


def spread(values):
    return (f"{statistics.mean(values):+.2f} | {statistics.stdev(values):.2f} | {min(values):+.2f} | "
            f"{max(values):+.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=30, help="mismatch samples at each corner, seeds 1 to N")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at a time, one thread each")
    parser.add_argument("--folder", type=Path, default=Path("build/core_study"), help="run folder")
    args = parser.parse_args(argv)
    if args.samples < 2 or args.workers < 1:
        parser.error("give at least 2 samples and 1 worker")
    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    found = []

    # Run every bench, nominal and mismatch
    jobs = [(corner, None, folder) for corner in CORNERS]
    jobs += [(corner, seed, folder) for corner in CORNERS for seed in range(1, args.samples + 1)]
    loops = [(corner, end, mode, folder) for corner in CORNERS for end in ENDS for mode in MODES]
    print(f"running {len(jobs)} operating-point benches, {len(loops)} loop benches and 3 power-up benches "
          f"on {args.workers} workers")
    results = {}
    with ThreadPoolExecutor(args.workers) as pool:
        raw = {}
        for corner, seed, rows, values in pool.map(operating, jobs):
            results[corner, seed] = rows
            if seed is None:
                raw[corner] = values
            print(f"  op {corner} {'nominal' if seed is None else f'seed {seed}'} done, {time.time() - started:.0f} s")
        loop_results = {}
        for corner, end, mode, figures in pool.map(loop, loops):
            loop_results[corner, end, mode] = figures
            print(f"  loop {corner} {end} {mode}: {figures[0]:.1f} Hz, {figures[1]:.1f} deg")
        power_results = dict(pool.map(power, [(corner, folder) for corner in CORNERS]))
        held_results = dict(pool.map(held, [(corner, folder) for corner in CORNERS]))

    # Nominal figures
    heading("Nominal operating points", (
        "Corner", "End", "Pin offset a, mV", "Pin offset b, mV", "Imbalance a, %", "Trim a", "D_n V_GS over 4 U_T, mV",
        "D_p V_SG over 4 U_T, mV", "NMOS saturation margin, mV", "PMOS saturation margin, mV", "Pair, nA", "xo32k, nA"))
    for corner in CORNERS:
        for end in ENDS:
            row = results[corner, None][end]
            found += [f"MISS nominal {corner} {end} {text}" for _, text in core_study.misses(corner, end, row)]
            print(f"| {corner} | {end} | {row['offset_a'] * 1e3:+.1f} | {row['offset_b'] * 1e3:+.1f} | "
                  f"{row['imbalance_a'] * 100:+.2f} | {row['trim_a']:+.3f} | {row['clamp_n_a'] * 1e3:+.1f} | "
                  f"{row['clamp_p_a'] * 1e3:+.1f} | "
                  f"{row['saturation_n_a'] * 1e3:+.1f} | {row['saturation_p_a'] * 1e3:+.1f} | {row['pair_a']:.1f} | "
                  f"{row['current']:.1f} |")

    # Mismatch figures
    heading(f"{args.samples} mismatch samples, seeds 1 to {args.samples}", (
        "Corner", "End", "Worst pin offset, mV", "Imbalance mean, %", "Sigma, %", "Least, %", "Greatest, %",
        "Farthest trim", "Least D_n margin, mV", "Least D_p margin, mV", "Least saturation margin, mV",
        "Greatest leakage share, %"))
    for corner in CORNERS:
        for end in ENDS:
            rows = [(seed, results[corner, seed][end]) for seed in range(1, args.samples + 1)]
            for seed, row in rows:
                found += [f"MISS seed {seed} {corner} {end} {text}" for _, text in core_study.misses(corner, end, row)]
            (seed, side), offset = pinloop.worst({(seed, side): row[f"offset_{side}"]
                                                  for seed, row in rows for side in core_study.SIDES})
            imbalances = [row[f"imbalance_{side}"] * 100 for _, row in rows for side in core_study.SIDES]
            clamp_n = min(row[f"clamp_n_{side}"] for _, row in rows for side in core_study.SIDES)
            clamp_p = min(row[f"clamp_p_{side}"] for _, row in rows for side in core_study.SIDES)
            saturation = min(row[f"saturation_{kind}_{side}"] for _, row in rows for side in core_study.SIDES
                             for kind in ("n", "p"))
            _, trim = pinloop.worst({(seed, side): row[f"trim_{side}"]
                                     for seed, row in rows for side in core_study.SIDES})
            leakages = [row[f"leakage_{side}"] for _, row in rows for side in core_study.SIDES
                        if f"leakage_{side}" in row]
            leakage = f"{max(leakages) * 100:.1f}" if leakages else ""
            print(f"| {corner} | {end} | {offset * 1e3:+.1f} (seed {seed}, x{side}) | {spread(imbalances)} | {trim:+.3f} | "
                  f"{clamp_n * 1e3:+.1f} | {clamp_p * 1e3:+.1f} | {saturation * 1e3:+.1f} | "
                  f"{leakage} |")

    # Loop figures
    heading("Pin loops", ("Corner", "End", "Common-mode crossover, Hz", "Phase margin, deg",
                          "Differential crossover, Hz", "Phase margin, deg"))
    for corner in CORNERS:
        for end in ENDS:
            (cm_f, cm_pm), (dm_f, dm_pm) = loop_results[corner, end, "cm"], loop_results[corner, end, "dm"]
            for mode, (frequency, margin) in (("common-mode", (cm_f, cm_pm)), ("differential", (dm_f, dm_pm))):
                found += [f"MISS nominal {corner} {end} {mode} loop {text}"
                          for text in core_study.loop_misses(frequency, margin)]
            print(f"| {corner} | {end} | {cm_f:.1f} | {cm_pm:.1f} | {dm_f:.1f} | {dm_pm:.1f} |")

    # Power-up figures
    heading("Power-up", ("Corner", "xa within 10 mV after, ms", "xb within 10 mV after, ms", "Final xa, V",
                         "Final xb, V", "Highest pin, V"))
    for corner in CORNERS:
        row = power_results[corner]
        print(f"| {corner} | {row['settle_a'] * 1e3:.2f} | {row['settle_b'] * 1e3:.2f} | {row['final_a']:.4f} | "
              f"{row['final_b']:.4f} | {row['peak']:.4f} |")

    # Imbalance from the trim against the held bench
    heading("Imbalance at the start-up bias, two ways",
            ("Corner", "From the trim, xa, %", "Pins held, trims at the reference tap, xa, %"))
    for corner in CORNERS:
        print(f"| {corner} | {results[corner, None]['start']['imbalance_a'] * 100:+.2f} | "
              f"{held_results[corner]['a'] * 100:+.2f} |")

    # Supply current against the budget
    heading("Supply current at the start-up bias", (
        "Corner", "VDDX, pairs and PMOS clamps, nA", "VDD, nA", "bias_ref alone on VDD, nA", "Pin loops and NMOS trims, nA",
        "xo32k, nA", "Budget without the regulator, nA"))
    for corner in CORNERS:
        values = raw[corner]
        reference = core_study.reference_current(corner)
        vdd = values["supply_vdd_start_na"]
        budget = BUDGET.get(corner)
        print(f"| {corner} | {values['supply_vddx_start_na']:.1f} | {vdd:.1f} | {reference:.1f} | "
              f"{vdd - reference:.1f} | {values['current_start_na']:.1f} | {budget if budget else 'none'} |")

    print()
    for line in found:
        print(line)
    print(f"CORE STUDY {'MISSES ' + str(len(found)) if found else 'HOLDS'}, {time.time() - started:.0f} s")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
