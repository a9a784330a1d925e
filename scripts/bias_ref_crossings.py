# bias_ref at crossed corners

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
    ("ss", "bcs", -40, 1.08),
    ("ss", "bcs", 85, 1.32),
    ("ff", "wcs", 85, 1.32),
    ("ff", "wcs", -40, 1.08),
]


def deck(process, resistor, temp, vdd):
    return f"""* bias_ref crossing
.lib cornerMOSlv.lib mos_{process}
.lib cornerRES.lib res_{resistor}
.temp {temp}
{(root / "cells" / "bias_ref.spice").read_text()}
{reference.bench_loads(vdd)}.control
op
let flat_na = -i(vg1a) * 1e9
let own_na = (-i(vsupply) - i(vg2a) - i(vg2b)) * 1e9
let ptat_na = -i(vptat) * 1e9
print flat_na own_na ptat_na
.endc
.end
"""


def main():
    print("| MOS | rhigh and rppd | Temperature, C | VDD, V | Flat, nA | Flat against tt | Own VDD current, nA | PTAT, nA |")
    print("|---|---|---|---|---|---|---|---|")
    reference = None
    for case in CASES:
        values = spice.run(deck(*case))
        reference = reference or values["flat_na"]
        process, resistor, temp, vdd = case
        print(f"| {process} | {resistor} | {temp} | {vdd:.2f} | {values['flat_na']:.2f} | "
              f"{values['flat_na'] / reference - 1:+.0%} | {values['own_na']:.1f} | {values['ptat_na']:.2f} |")


if __name__ == "__main__":
    main()
