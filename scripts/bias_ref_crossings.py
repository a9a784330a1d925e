# bias_ref at the locked corners and their crossings

import sys
from pathlib import Path

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root / "src"))

from dasher_quartz import reference, spice

# Crossings: MOS corner, resistor corner, temperature, supply
CASES = [
    ("tt", "typ", 27, 1.20),
    ("ss", "wcs", -40, 1.08),
    ("ff", "bcs", 85, 1.32),
    ("ss", "bcs", 85, 1.32),
    ("ff", "wcs", -40, 1.08),
    ("ff", "wcs", 85, 1.08),
    ("ss", "wcs", -40, 1.32),
    ("ss", "bcs", -40, 1.32),
]

def deck(process, resistor, temp, vdd):
    bench = (root / "benches" / "iref.sp").read_text()
    bench = bench.replace("xdut ", "x1 ").replace("xdut.", "x1.")
    bench = bench.replace("print core_na", reference.diode_probes() + "print core_na", 1)
    return (f"* bias_ref crossing\n{spice.model_lines(process, float(temp), resistor)}.param vdd={vdd}\n"
            f"{(root / 'cells' / 'bias_ref.spice').read_text()}\n{bench}")


def main():
    print("| MOS | rppd | Temperature, C | VDD, V | Core, nA | G1a, nA | G2a, nA | Worst ratio error, % | Own VDD current, nA | Weakest diode | Its V_GS over 4 U_T, mV |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for process, resistor, temp, vdd in CASES:
        print(f"running {process} {resistor} {temp} C {vdd} V", file=sys.stderr)
        values = spice.run(deck(process, resistor, temp, vdd), figures=("core_na", "idd_na"))
        errors = [values[f"{name}_ratio_pct"] for name in ("g1a", "g1b", "g2a", "g2b", "loopa", "loopb", "reg", "buf")]
        worst = max(errors, key=abs)
        name, margin = reference.weakest_diode({key: values[f"vgs_{key}"] for key in reference.DIODES}, temp)
        print(f"| {process} | {resistor} | {temp} | {vdd:.2f} | {values['core_na']:.2f} | {values['ig1a_na']:.2f} | "
              f"{values['ig2a_na']:.2f} | {worst:+.1f} | {values['idd_na']:.1f} | {name} | {margin * 1e3:+.0f} |")


if __name__ == "__main__":
    main()
