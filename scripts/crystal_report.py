"""Crystal model figures for the user guide."""

import argparse
import math
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from dasher_quartz import crystal  # noqa: E402

MEASUREMENTS = [("xtal_paper", 30e3), ("xtal_paper", 40e3), ("xtal_32k", 30e3),
                ("xtal_32k", 40e3), ("xtal_32k", 80e3), ("xtal_32k_lowq", 40e3)]
RINGS = [("trap", 1000), ("trap", 200), ("gear", 1000), ("gear", 200)]


def gear_extra(part, steps):
    """Hand estimate of the resistance that second-order Gear adds to the arm.

    Its principal root on a lossless oscillator shrinks by about (w h)^4 / 4 a
    step, so the envelope decays at w^4 h^3 / 4 more than the arm's own rate.
    """
    omega = 2 * math.pi * crystal.series_resonance(part)
    step = 1 / (crystal.series_resonance(part) * steps)
    return 2 * part.inductance * omega ** 4 * step ** 3 / 4


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=None, help="run folder, a fresh one if not given")
    arguments = parser.parse_args()
    folder = Path(arguments.folder or tempfile.mkdtemp(prefix="crystal_report_"))
    print(f"running in {folder}", file=sys.stderr)

    # Measure every motional crystal with .ac
    print("| Crystal | r1 (kOhm) | fs (Hz) | fs error (ppm) | fa (Hz) | fa error (ppm) "
          "| fp lossless (Hz) | arm at fs (kOhm) | Q | Q error (%) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for name, r1 in MEASUREMENTS:
        print(f"measuring {name} at {r1:g} Ohm", file=sys.stderr)
        result = crystal.measure(name, r1, folder=folder / f"{name}_{r1:.0f}")
        series, parallel, _, quality = crystal.require(crystal.judge(result))
        lossless = crystal.parallel_lossless(crystal.CRYSTALS[name])
        print(f"| {name} | {r1 / 1e3:g} | {result.series:.4f} | {series.error:+.3f} "
              f"| {result.parallel:.4f} | {parallel.error:+.3f} | {lossless:.4f} "
              f"| {result.resistance / 1e3:.4f} | {result.quality:.1f} | {quality.error:+.4f} |")

    # Measure the shunt capacitor alone
    print("measuring xtal_c0", file=sys.stderr)
    result = crystal.measure("xtal_c0", folder=folder / "xtal_c0")
    (shunt,) = crystal.require(crystal.judge(result))
    print()
    print(f"xtal_c0 reads {result.shunt * 1e12:.6f} pF at 32.768 kHz, {shunt.error:+.5f} % "
          "from 10 pF.")

    # Ring xtal_32k down with each method and step
    print()
    print("| Method | Steps a cycle | Apparent R1 (kOhm) | Error (%) | Added by hand (kOhm) |")
    print("|---|---|---|---|---|")
    part = crystal.CRYSTALS["xtal_32k"]
    for method, steps in RINGS:
        print(f"ringing xtal_32k down with {method} at T/{steps}", file=sys.stderr)
        ring = crystal.ring_down("xtal_32k", 40e3, method, steps, 300, 1e-6,
                                 folder=folder / f"ring_{method}_{steps}")
        error = crystal.judge_ring(ring).error
        hand = f"{gear_extra(part, steps) / 1e3:.3f}" if method == "gear" else "0"
        print(f"| {method} | {steps} | {ring.resistance / 1e3:.4f} | {error:+.3f} | {hand} |")


if __name__ == "__main__":
    main()
