"""bias_ref device table."""

from dataclasses import dataclass

PORTS = ("vdd", "vss", "g1a", "g1b", "g2a", "g2b", "loopa", "loopb", "reg", "buf", "regulated")

# Unit transistors, W and L in um
CORE_UNIT = (0.3, 20.0)
LINE_UNIT = (1.0, 20.0)
PMOS_UNIT = (1.0, 20.0)
CASCODE_PMOS = (2.0, 2.0)
CASCODE_NMOS = (0.15, 20.0)

# Series units of each gate line device
CORE_SERIES = 2
PMOS_SERIES = 3
REGULATED_DIODE_SERIES = 4
REGULATED_OUTPUT_SERIES = 5

# Unregulated outputs on the core's own gate line: series units, against the two of xmn1
UNREGULATED = {"loopa": 4, "loopb": 4, "reg": 4, "buf": 2}

# Core resistor, rppd of 0.5 um width in equal straight segments, about 29,000 squares
R1_WIDTH = 0.5
R1_SEGMENTS = 708
R1_SEGMENT = 20.48
R1_SQUARES = R1_SEGMENTS * R1_SEGMENT / R1_WIDTH


def r1_segment():
    """Body length of one segment of the core resistor in um."""
    return R1_SEGMENT


@dataclass(frozen=True)
class Device:
    """One schematic device: a stack of series units, each unit repeated in parallel.

    The bulk is vdd for PMOS and vss for NMOS unless well names a net. A well
    of "source" puts every unit in its own well, tied to that unit's source.
    Parallel copies take the letters a to h, or numbers from 1 when numbered.
    """

    name: str
    kind: str
    w: float
    l: float
    drain: str
    gate: str
    source: str
    series: int = 1
    parallel: int = 1
    well: str = ""
    numbered: bool = False

    def nodes(self):
        """Drain-to-source nets of the stack, inner nets named after the device."""
        return [self.drain] + [f"{self.name}_{index}" for index in range(1, self.series)] + [self.source]

    def units(self):
        """Instance name, drain, gate, source and bulk of every unit."""
        nodes = self.nodes()
        bulk = self.well or ("vdd" if self.kind == "pmos" else "vss")
        found = []
        for position in range(self.series):
            for copy in range(self.parallel):
                name = "x" + self.name
                if self.series > 1:
                    name += f"_{position + 1}"
                if self.parallel > 1:
                    name += f"_{copy + 1}" if self.numbered else "abcdefgh"[copy]
                unit_bulk = nodes[position + 1] if bulk == "source" else bulk
                found.append((name, nodes[position], self.gate, nodes[position + 1], unit_bulk))
        return found

    def instances(self):
        """SPICE lines of every unit on the kit's low-voltage MOS model."""
        return [f"{name} {drain} {gate} {source} {bulk} sg13_lv_{self.kind} w={self.w:g}u l={self.l:g}u ng=1"
                for name, drain, gate, source, bulk in self.units()]


def ratio(series_out, series_reference):
    """Current ratio of two stacks of equal units under one gate line."""
    return series_reference / series_out


# Design ratios of each output to the core current
DESIGN_RATIOS = {
    "g1a": ratio(REGULATED_OUTPUT_SERIES, REGULATED_DIODE_SERIES),
    "g1b": ratio(REGULATED_OUTPUT_SERIES, REGULATED_DIODE_SERIES),
    "g2a": ratio(REGULATED_OUTPUT_SERIES, REGULATED_DIODE_SERIES),
    "g2b": ratio(REGULATED_OUTPUT_SERIES, REGULATED_DIODE_SERIES),
    **{name: ratio(series, CORE_SERIES) for name, series in UNREGULATED.items()},
}


def devices():
    """Every transistor of bias_ref, in schematic order."""
    core_w, core_l = CORE_UNIT
    line_w, line_l = LINE_UNIT
    pmos_w, pmos_l = PMOS_UNIT
    table = [
        # PTAT core, 1:4 NMOS pair with the resistor in the source of the large side
        Device("mn1", "nmos", core_w, core_l, "nbias", "nbias", "vss", series=CORE_SERIES),
        Device("mn2", "nmos", core_w, core_l, "pcasc", "nbias", "rsource", series=CORE_SERIES, parallel=4),
        Device("mp1", "pmos", pmos_w, pmos_l, "ptop", "pbias", "vdd", series=PMOS_SERIES),
        Device("mp2", "pmos", pmos_w, pmos_l, "pbias", "pbias", "vdd", series=PMOS_SERIES),
        Device("mp1c", "pmos", *CASCODE_PMOS, "nbias", "pcasc", "ptop"),
        Device("mp2c", "pmos", *CASCODE_PMOS, "pcasc", "pcasc", "pbias"),

        # Start-up: gate leakage lifts detect while the core is off, and msi then joins the
        # PMOS cascode line to the NMOS gate line until a copy of the core pulls detect low
        Device("msp", "nmos", 0.3, 1.0, "detect", "vdd", "detect"),
        Device("mss", "nmos", core_w, core_l, "detect", "nbias", "vss"),
        Device("msi", "nmos", 0.3, 1.0, "pcasc", "detect", "nbias"),

        # Regulated line, fed by a cascoded copy of the core
        Device("mpr", "pmos", pmos_w, pmos_l, "rtop", "pbias", "vdd", series=PMOS_SERIES),
        Device("mprc", "pmos", *CASCODE_PMOS, "regcasc", "pcasc", "rtop"),
        Device("mnrc", "nmos", *CASCODE_NMOS, "regcasc", "regcasc", "regulated"),
        Device("mnr", "nmos", line_w, line_l, "regulated", "regulated", "vss", series=REGULATED_DIODE_SERIES),
    ]

    # Cascoded outputs of the regulated line: stack, cascode, output net and the net between
    for name, output, top in (("mg1a", "g1a", "g1atop"), ("mg1b", "g1b", "g1btop"), ("mnq", "g2casc", "nqtop")):
        table += [
            Device(name, "nmos", line_w, line_l, top, "regulated", "vss", series=REGULATED_OUTPUT_SERIES),
            Device(f"{name}c", "nmos", *CASCODE_NMOS, output, "regcasc", top),
        ]

    # G2 sources, a cascoded PMOS mirror of the regulated line
    table += [
        Device("mpq", "pmos", pmos_w, pmos_l, "g2gate", "g2gate", "vdd", series=PMOS_SERIES),
        Device("mpqc", "pmos", *CASCODE_PMOS, "g2casc", "g2casc", "g2gate"),
    ]
    for name, output, top in (("mg2a", "g2a", "g2atop"), ("mg2b", "g2b", "g2btop")):
        table += [
            Device(name, "pmos", pmos_w, pmos_l, top, "g2gate", "vdd", series=PMOS_SERIES),
            Device(f"{name}c", "pmos", *CASCODE_PMOS, output, "g2casc", top),
        ]

    # Unregulated outputs on the core's gate line
    for name, series in UNREGULATED.items():
        table.append(Device(f"m{name}", "nmos", core_w, core_l, name, "nbias", "vss", series=series))
    return table


def netlist():
    """Schematic of bias_ref as SPICE text."""
    lines = [
        "* bias_ref: nA current reference and bias tree",
        "* Written by scripts/schematics.py from src/dasher_quartz/blocks/bias_ref_devices.py",
        "",
        f".subckt bias_ref {' '.join(PORTS)}",
    ]
    for device in devices():
        lines += device.instances()
    nodes = ["rsource"] + [f"r1_{index}" for index in range(1, R1_SEGMENTS)] + ["vss"]
    for index in range(R1_SEGMENTS):
        lines.append(f"xr1_{index + 1} {nodes[index]} {nodes[index + 1]} vss rppd "
                     f"w={R1_WIDTH:g}u l={r1_segment():g}u b=0")
    lines += [".ends bias_ref", ""]
    return "\n".join(lines)
