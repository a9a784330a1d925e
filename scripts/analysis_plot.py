"""Plot of negative resistance against transconductance."""

import dataclasses
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))
from dasher_quartz.analysis import nodal, pierce, symmetric  # noqa: E402
from core_operating_point import OMEGA_32K, operating_core  # noqa: E402

OUTPUT = Path(__file__).resolve().parents[1] / "doc" / "analysis_rneg.png"


def sweep(low, high, points=200):
    return [low * (high / low) ** (index / (points - 1)) for index in range(points)]


def main():
    """Write doc/analysis_rneg.png. Needs matplotlib, which the unit tests do not."""

    # Sweep the worked example over the inverter's gm
    print("sweeping the worked example")
    inverter = sweep(1e-6, 300e-6)
    example = [-pierce.solve(gm, 0.5e-6, 40e-12, 35e-12, 10e-12, 2e5).ri for gm in inverter]

    # Take the starting point from the tt operating point
    print("running the tt operating point of the core")
    with tempfile.TemporaryDirectory(prefix="plot_op_") as folder:
        start_core, _ = operating_core("tt", folder)
    start_gm = start_core.gm_p + start_core.gm_n

    # Sweep the planned core over the pair's gm, output conductance scaled with it
    print("sweeping the planned core")
    pair = sweep(0.5e-6, 40e-6)
    core = []
    latched = []
    for gm in pair:
        model = dataclasses.replace(start_core, gm_p=gm / 2, gm_n=gm / 2,
                                    output=start_core.output * gm / start_gm)
        core.append(-nodal.impedance(model, OMEGA_32K).real)
        latched.append(bool(nodal.unstable(model)))
    if any(latched):
        raise SystemExit("the planned core latches somewhere on the sweep; the plot would hide it")

    # Mark the two worked points
    worked = -pierce.solve(30e-6, 0.5e-6, 40e-12, 35e-12, 10e-12, 2e5).ri
    start = -nodal.impedance(start_core, OMEGA_32K).real
    ceiling = symmetric.ceiling(0.0, 10e-12, OMEGA_32K)
    print(f"worked example {worked / 1e3:.1f} kOhm, starting point {start / 1e3:.1f} kOhm, "
          f"ceiling {ceiling / 1e3:.1f} kOhm")

    # Draw
    figure, axes = pyplot.subplots(figsize=(7, 4.5), dpi=100)
    axes.semilogx([gm * 1e6 for gm in inverter], [value / 1e3 for value in example],
                  label="Pierce, worked example (C_D 40 pF, C_G 35 pF, 31.83 kHz)")
    axes.semilogx([gm * 1e6 for gm in pair], [value / 1e3 for value in core],
                  label="planned core (N 12, Cc 0.5 pF, 32.768 kHz)")
    axes.axhline(ceiling / 1e3, color="grey", linestyle="--", label="ceiling for B >= 0, 32.768 kHz")
    axes.axhline(200, color="red", linestyle=":", label="rneg_startup minimum, 200 kOhm")
    axes.plot([30], [worked / 1e3], "o", color="C0")
    axes.plot([start_gm * 1e6], [start / 1e3], "o", color="C1")
    axes.set_xlabel("transconductance at the driving pin, uS")
    axes.set_ylabel("-Re(Z_i), kOhm")
    axes.set_ylim(0, 400)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
