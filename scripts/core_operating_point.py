"""Nodal model of the core at the start-up bias."""

import math
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))
from dasher_quartz import spice  # noqa: E402
from dasher_quartz.analysis import nodal  # noqa: E402

RATIO = 12
COUPLING = 0.5e-12
PIN = 0.5e-12
OMEGA_32K = 2 * math.pi * 32768

# Pair current of the start-up bias law, A
PAIR = {"tt": 80e-9, "ss_cold": 52e-9, "ff_hot": 116e-9}


def deck(corner):
    """One driver pair and its clamps at the corner's pair current, pin at half the supply.

    | Device | Units | Each unit |
    | --- | --- | --- |
    | NMOS driver | 12 | W 0.3 um, L 20 um |
    | NMOS clamp D_n | 1 | W 0.3 um, L 20 um |
    | PMOS driver | 12 | W 1 um, L 2 um |
    | PMOS clamp D_p | 1 | W 1 um, L 2 um |

    The NMOS sizes are the plan's long narrow units. The PMOS driver has no
    size yet, and the one above is a placeholder for the core study.
    """
    supply = spice.CORNERS[corner][2]
    clamp = PAIR[corner] / RATIO
    return f"""* driver pair and clamps at {corner}
{spice.header(corner)}
vdd vdd 0 {supply}
vpin pin 0 {supply / 2}
ign gn 0 dc {-clamp}
xdn gn gn 0 0 sg13_lv_nmos w=0.3u l=20u ng=1
xmn pin gn 0 0 sg13_lv_nmos w=3.6u l=20u ng=12
igp gp 0 dc {clamp}
xdp gp gp vdd vdd sg13_lv_pmos w=1u l=2u ng=1
xmp pin gp vdd vdd sg13_lv_pmos w=12u l=2u ng=12
.control
op
let gmn = @n.xmn.nsg13_lv_nmos[gm]
let gmp = @n.xmp.nsg13_lv_pmos[gm]
let gaten = @n.xmn.nsg13_lv_nmos[cgg] + @n.xdn.nsg13_lv_nmos[cgg]
let gatep = @n.xmp.nsg13_lv_pmos[cgg] + @n.xdp.nsg13_lv_pmos[cgg]
let output = @n.xmn.nsg13_lv_nmos[gds] + @n.xmp.nsg13_lv_pmos[gds]
let idn = @n.xmn.nsg13_lv_nmos[ids]
let idp = @n.xmp.nsg13_lv_pmos[ids]
let vgsn = v(gn)
let vsgp = v(vdd) - v(gp)
print gmn
print gmp
print gaten
print gatep
print output
print idn
print idp
print vgsn
print vsgp
.endc
.end
"""


def operating_core(corner, folder):
    """Nodal model of the core built from the corner's operating point, with the raw values."""
    values = spice.run(deck(corner), Path(folder) / corner)
    core = nodal.Core(gm_p=values["gmp"], gm_n=values["gmn"], ratio=RATIO, coupling=COUPLING,
                      gate_p=abs(values["gatep"]), gate_n=abs(values["gaten"]), pin=PIN,
                      output=values["output"])
    return core, values


def main():
    print("| Corner | Pair current, nA | NMOS, PMOS driver current, nA | gm_n, gm_p, uS | "
          "C_gate_n, C_gate_p, pF | g_out, nS | -Re(Z_i), kOhm | least stable mode, 1/s |")
    print("|---|---|---|---|---|---|---|---|")
    with tempfile.TemporaryDirectory(prefix="core_op_") as folder:
        for corner in PAIR:
            print(f"running {corner}", file=sys.stderr)
            core, values = operating_core(corner, folder)
            impedance = nodal.impedance(core, OMEGA_32K)
            least = nodal.modes(core)[0]
            print(f"| {corner} | {PAIR[corner] * 1e9:.0f} | {abs(values['idn']) * 1e9:.1f}, "
                  f"{abs(values['idp']) * 1e9:.1f} | {core.gm_n * 1e6:.3f}, {core.gm_p * 1e6:.3f} | "
                  f"{core.gate_n * 1e12:.3f}, {core.gate_p * 1e12:.3f} | {core.output * 1e9:.1f} | "
                  f"{-impedance.real / 1e3:.1f} | {least.real:.4g} |")


if __name__ == "__main__":
    main()
