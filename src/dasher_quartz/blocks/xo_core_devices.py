"""xo_core device table."""

from .bias_ref_devices import LINE_UNIT, REGULATED_DIODE_SERIES, Device

PORTS = ("vdd", "vddx", "vss", "xa", "xb", "g1a", "g1b", "g2a", "g2b", "loopa", "loopb", "regulated")
TOP_PORTS = ("vdd", "vddx", "vss", "xa", "xb")

# Driver and clamp units, W and L in um
NMOS_UNIT = (0.15, 20.0)
NMOS_SERIES = 3
PMOS_UNIT = (1.0, 10.0)

# Mirror ratios of the drivers to their clamps
PMOS_RATIO = 12
NMOS_RATIO = 10

# Pin loop devices, W and L in um
LOOP_PMOS = (0.5, 10.0)
PAIR = (1.0, 5.0)
DEGENERATION = (1.0, 5.0)
PUSH_UNIT = (0.15, 20.0)
REFERENCE_UNIT = (0.3, 20.0)

# Series units of the pin loop mirrors
PROPORTIONAL_SERIES = 4
MIRROR_SERIES = 4
RETURN_SERIES = 2
RETURN_COPY_SERIES = 2
PUSH_SERIES = 16
PULL_SERIES = 80
TRIM_TAIL_SERIES = 12
REFERENCE_STACK = 6

# Capacitor sides in um: the integrator's part to vdd, its part to vss, and each half of the filter
INTEGRATOR_TOP = 36.4
INTEGRATOR_BOTTOM = 25.8
FILTER_HALF = 18.2


def unit(*args, **options):
    """A Device whose parallel copies are numbered, since the drivers have more than eight."""
    return Device(*args, numbered=True, **options)


def pair_devices(side):
    """Driver pair, clamps and pin loop of the pin x<side>."""
    pin = f"x{side}"
    pmos_gate, nmos_gate = f"g1{side}", f"g2{side}"
    table = [
        # Driver pair on VDDX, and the clamps that set the gates
        unit(f"driver_p{side}", "pmos", *PMOS_UNIT, pin, pmos_gate, "vddx", parallel=PMOS_RATIO, well="vddx"),
        unit(f"clamp_p{side}", "pmos", *PMOS_UNIT, pmos_gate, pmos_gate, "vddx", well="vddx"),
        unit(f"driver_n{side}", "nmos", *NMOS_UNIT, pin, nmos_gate, "vss", series=NMOS_SERIES, parallel=NMOS_RATIO),
        unit(f"clamp_n{side}", "nmos", *NMOS_UNIT, nmos_gate, nmos_gate, "vss", series=NMOS_SERIES),

        # Transconductor on the unregulated line, comparing the filtered pin with the reference
        unit(f"sense_f{side}", "nmos", *PAIR, f"load_f{side}", f"filter_{side}", f"loop{side}"),
        unit(f"sense_r{side}", "nmos", *PAIR, f"load_r{side}", "reference", f"loop{side}"),
        unit(f"load_f{side}", "pmos", *LOOP_PMOS, f"load_f{side}", f"load_f{side}", "vdd"),
        unit(f"load_r{side}", "pmos", *LOOP_PMOS, f"load_r{side}", f"load_r{side}", "vdd"),

        # Proportional path, a quarter of each side's current pushed into or pulled out of the pin
        unit(f"push_p{side}", "pmos", *LOOP_PMOS, pin, f"load_r{side}", "vdd", series=PROPORTIONAL_SERIES),
        unit(f"feed_p{side}", "pmos", *LOOP_PMOS, f"pull_{side}", f"load_f{side}", "vdd", series=PROPORTIONAL_SERIES),
        unit(f"diode_p{side}", "nmos", *NMOS_UNIT, f"pull_{side}", f"pull_{side}", "vss", series=MIRROR_SERIES),
        unit(f"pull_p{side}", "nmos", *NMOS_UNIT, pin, f"pull_{side}", "vss", series=MIRROR_SERIES),

        # Low-pass follower of the pin, which keeps the 32 kHz swing out of the transconductor
        unit(f"filter_t{side}", "pmos", *LOOP_PMOS, f"filter_tail_{side}", f"load_r{side}", "vdd"),
        unit(f"filter_p{side}", "pmos", *PAIR, f"filter_diode_{side}", pin, f"filter_tail_{side}",
             well=f"filter_tail_{side}"),
        unit(f"filter_o{side}", "pmos", *PAIR, f"filter_{side}", f"filter_{side}", f"filter_tail_{side}",
             well=f"filter_tail_{side}"),
        unit(f"filter_d{side}", "nmos", *NMOS_UNIT, f"filter_diode_{side}", f"filter_diode_{side}", "vss",
             series=MIRROR_SERIES),
        unit(f"filter_m{side}", "nmos", *NMOS_UNIT, f"filter_{side}", f"filter_diode_{side}", "vss",
             series=MIRROR_SERIES),

        # Integral path, about a hundredth of each side's current into the integrator
        unit(f"push_i{side}", "pmos", *PUSH_UNIT, f"integrator_{side}", f"load_f{side}", "vdd", series=PUSH_SERIES),
        unit(f"feed_i{side}", "pmos", *LOOP_PMOS, f"return_{side}", f"load_r{side}", "vdd", series=RETURN_COPY_SERIES),
        unit(f"diode_i{side}", "nmos", *NMOS_UNIT, f"return_{side}", f"return_{side}", "vss", series=RETURN_SERIES),
        unit(f"pull_i{side}", "nmos", *NMOS_UNIT, f"integrator_{side}", f"return_{side}", "vss", series=PULL_SERIES),

        # Trim pair on a copy of the regulated line, steering part of it into the NMOS clamp
        unit(f"trim_t{side}", "nmos", *LINE_UNIT, f"trim_tail_{side}", "regulated", "vss", series=TRIM_TAIL_SERIES),
        unit(f"trim_a{side}", "nmos", *PAIR, f"trim_drain_{side}", f"integrator_{side}", f"trim_a{side}_source"),
        unit(f"trim_b{side}", "nmos", *PAIR, "vdd", "reference_high", f"trim_b{side}_source"),
        unit(f"degenerate_a{side}", "nmos", *DEGENERATION, f"trim_a{side}_source", f"trim_a{side}_source",
             f"trim_tail_{side}"),
        unit(f"degenerate_b{side}", "nmos", *DEGENERATION, f"trim_b{side}_source", f"trim_b{side}_source",
             f"trim_tail_{side}"),
        unit(f"trim_d{side}", "pmos", *LOOP_PMOS, f"trim_drain_{side}", f"trim_drain_{side}", "vdd"),
        unit(f"trim_c{side}", "pmos", *LOOP_PMOS, nmos_gate, f"trim_drain_{side}", "vdd"),
    ]
    return table


def reference_devices():
    """Stack of matched diode-connected PMOS from vdd to vss, each in its own well."""
    nets = ["vdd", "stack_5", "reference_high", "reference", "stack_2", "stack_1", "vss"]
    return [unit(f"stack_{index + 1}", "pmos", *REFERENCE_UNIT, nets[index + 1], nets[index + 1], nets[index],
                 well="source")
            for index in range(REFERENCE_STACK)]


def devices():
    """Every transistor of xo_core, in schematic order."""
    return pair_devices("a") + pair_devices("b") + reference_devices()


def capacitors():
    """Name, plus net, minus net and side in um of every cap_cmim of the pin loops."""
    found = []
    for side in "ab":
        found += [
            (f"integrator_top_{side}", f"integrator_{side}", "vdd", INTEGRATOR_TOP),
            (f"integrator_bottom_{side}", f"integrator_{side}", "vss", INTEGRATOR_BOTTOM),
            (f"filter_top_{side}", f"filter_{side}", "vdd", FILTER_HALF),
            (f"filter_bottom_{side}", f"filter_{side}", "vss", FILTER_HALF),
        ]
    return found


def trim_tail_ratio():
    """Trim tail current over the regulated line's diode current, both stacks of bias_ref's line unit."""
    return REGULATED_DIODE_SERIES / TRIM_TAIL_SERIES


def integral_ratios():
    """Push and pull of the integral path as fractions of one transconductor side's current.

    The push copies a LOOP_PMOS diode into a stack of narrower units, so its
    ratio is the W/L of the diode over that of the stack. The pull halves the
    other side in a PMOS copy and divides it again in the NMOS stacks.
    """
    diode = LOOP_PMOS[0] / LOOP_PMOS[1]
    push = PUSH_UNIT[0] / (PUSH_UNIT[1] * PUSH_SERIES) / diode
    pull = (1 / RETURN_COPY_SERIES) * RETURN_SERIES / PULL_SERIES
    return push, pull


def netlist():
    """Schematic of xo_core as SPICE text."""
    lines = [
        "* xo_core: driver pairs, clamps and pin loops of the oscillator core",
        "* Written by scripts/schematics.py from src/dasher_quartz/blocks/xo_core_devices.py",
        "",
        f".subckt xo_core {' '.join(PORTS)}",
    ]
    for device in devices():
        lines += device.instances()
    for name, plus, minus, side in capacitors():
        lines.append(f"x{name} {plus} {minus} cap_cmim w={side:g}u l={side:g}u")
    lines += ["xcoupling xa xb g2a g1a g2b g1b vss xo_ccap", ".ends xo_core", ""]
    return "\n".join(lines)


def top_netlist():
    """Schematic of xo32k, bias_ref feeding xo_core, as SPICE text."""
    return "\n".join([
        "* xo32k: 32.768 kHz crystal oscillator, reference and core",
        "* Written by scripts/schematics.py from src/dasher_quartz/blocks/xo_core_devices.py",
        "",
        f".subckt xo32k {' '.join(TOP_PORTS)}",
        "xreference vdd vss g1a g1b g2a g2b loopa loopb reg buf regulated bias_ref",
        "xcore vdd vddx vss xa xb g1a g1b g2a g2b loopa loopb regulated xo_core",
        ".ends xo32k",
        "",
    ])
