"""gm/ID table, sizing and budget against fresh ngspice runs and hand sums."""

import math

import pytest

from dasher_quartz import spice
from dasher_quartz.analysis import gmid, inputs

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# Design review figures: off-current at ff_hot, W = 1 um, gate at source
REVIEW = {0.13: 1.9e-9, 0.5: 13e-9, 10.0: 2.6e-9}

# Points checked against a fresh run: device, L in um, |VGS| in V, at tt
POINTS = {"n": (NMOS, 0.5, 0.6), "p": (PMOS, 1.0, 0.5)}
GATE_STEP = 0.002
DRAIN_STEP = 0.01

# Round-trip targets at tt: device, L in um, gm in S, current in A
TARGETS = {"sn": (NMOS, 0.5, 100e-6, 5e-6), "sp": (PMOS, 1.0, 60e-6, 5e-6)}


def instance(name, device, length, vgs, vds, supply):
    """A device with its own gate and drain sources, levels given as magnitudes."""
    if device == NMOS:
        gate, drain, rail = vgs, vds, "0"
    else:
        gate, drain, rail = supply - vgs, supply - vds, "vdd"
    return (f"x{name} d{name} g{name} {rail} {rail} {device} w=1u l={length}u ng=1\n"
            f"vg{name} g{name} 0 {gate}\n"
            f"vd{name} d{name} 0 {drain}\n")


def drain_current(device, value):
    """Drain current magnitude from the drain source's current, keeping a wrong sign visible."""
    return -value if device == NMOS else value


def fingers_of(width):
    """Fingers of about 1 um, the width the table holds."""
    return max(1, round(width))


def row(device, length, corner, vgs):
    curve = gmid.table().curve(device, length, corner)
    index = min(range(len(curve.vgs)), key=lambda position: abs(curve.vgs[position] - vgs))
    assert curve.vgs[index] == pytest.approx(vgs, abs=1e-9)
    return {"id": curve.current[index], "gm": curve.gm[index], "gm_id": curve.ratio[index],
            "gds": curve.gds[index], "cgg": curve.cgg[index]}


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    """One tt deck: table points with gate and drain steps, then a gate sweep of the sized devices."""
    _, _, supply, _ = spice.CORNERS["tt"]
    half = supply / 2
    widths = {name: gmid.size(device, gm, current, length, "tt")
              for name, (device, length, gm, current) in TARGETS.items()}

    lines = [f"* gm/ID checks at tt\n{spice.header('tt')}vdd vdd 0 {supply}\n"]
    prints = []
    for letter, (device, length, vgs) in POINTS.items():
        steps = {"c": (vgs, half), "gl": (vgs - GATE_STEP, half), "gh": (vgs + GATE_STEP, half),
                 "dl": (vgs, half - DRAIN_STEP), "dh": (vgs, half + DRAIN_STEP)}
        for suffix, (gate, drain) in steps.items():
            lines.append(instance(letter + suffix, device, length, gate, drain, supply))
            prints.append(f"let {letter}{suffix}_i = i(vd{letter}{suffix})")
        for quantity in ("gm", "gds", "cgg"):
            prints.append(f"let {letter}_{quantity} = @n.x{letter}c.n{device}[{quantity}]")

    # Drive the sized devices from one swept gate, the PMOS ones through an E source
    lines.append("vgs gs 0 0\negp gsp 0 vdd gs 1\n")
    vectors = []
    for name, (device, length, _, _) in TARGETS.items():
        gate, rail, level = ("gs", "0", half) if device == NMOS else ("gsp", "vdd", supply - half)
        for suffix, fingers in (("f", fingers_of(widths[name])), ("w", 1)):
            lines.append(f"x{name}{suffix} d{name}{suffix} {gate} {rail} {rail} {device} "
                         f"w={widths[name]}u l={length}u ng={fingers}\n"
                         f"vd{name}{suffix} d{name}{suffix} 0 {level}\n")
            vectors.append(f"i(vd{name}{suffix}) @n.x{name}{suffix}.n{device}[gm]")
    vectors = " ".join(vectors)
    names = " ".join(line.split()[1] for line in prints)
    deck = ("".join(lines) + ".control\nop\n" + "\n".join(prints) + f"\nprint {names}\n"
            f"save v(gs) {vectors}\ndc vgs 0 {supply} 0.001\nset wr_singlescale\n"
            f"wrdata sized.txt {vectors}\n.endc\n.end\n")

    folder = tmp_path_factory.mktemp("gmid_tt")
    values = spice.run(deck, folder)
    sweep = [[float(field) for field in line.split()]
             for line in (folder / "sized.txt").read_text().splitlines() if line.strip()]
    return values, widths, sweep


@pytest.fixture(scope="module")
def ff_hot_run(tmp_path_factory):
    """Off devices at ff_hot, gate at source and drain across the supply."""
    _, _, supply, _ = spice.CORNERS["ff_hot"]
    cases = [(NMOS, length) for length in REVIEW] + [(PMOS, 0.13)]
    lines = [f"* off-currents at ff_hot\n{spice.header('ff_hot')}vdd vdd 0 {supply}\n"]
    names = []
    for index, (device, length) in enumerate(cases):
        lines.append(instance(f"o{index}", device, length, 0.0, supply, supply))
        names.append(f"o{index}_i")
    deck = ("".join(lines) + ".control\nop\n"
            + "".join(f"let o{index}_i = i(vdo{index})\n" for index in range(len(cases)))
            + f"print {' '.join(names)}\n.endc\n.end\n")
    values = spice.run(deck, tmp_path_factory.mktemp("gmid_ff_hot"))
    return {case: drain_current(case[0], values[f"o{index}_i"]) for index, case in enumerate(cases)}


def test_off_current_matches_the_design_review():
    for length, figure in REVIEW.items():
        value = gmid.off_current(NMOS, 1.0, length, "ff_hot")
        note = "" if abs(value / figure - 1) <= 0.3 else ", more than 30 % apart"
        print(f"NMOS off at ff_hot, L = {length:g} um: table {value * 1e9:.3f} nA, "
              f"review {figure * 1e9:.1f} nA{note}")
    assert gmid.off_current(NMOS, 1.0, 0.13, "ff_hot") == pytest.approx(REVIEW[0.13], rel=0.3)


def test_off_current_matches_a_fresh_run(ff_hot_run):
    for (device, length), fresh in ff_hot_run.items():
        value = gmid.off_current(device, 1.0, length, "ff_hot")
        print(f"{device} off at ff_hot, L = {length:g} um: table {value * 1e9:.4f} nA, "
              f"fresh op {fresh * 1e9:.4f} nA")
        assert value == pytest.approx(fresh, rel=1e-3)
    scaled = gmid.off_current(NMOS, 3.0, 0.13, "ff_hot")
    assert scaled == pytest.approx(3 * gmid.off_current(NMOS, 1.0, 0.13, "ff_hot"), rel=1e-12)


def test_table_row_matches_a_fresh_op(tt_run):
    values, _, _ = tt_run
    for letter, (device, length, vgs) in POINTS.items():
        table = row(device, length, "tt", vgs)
        fresh = {"id": drain_current(device, values[f"{letter}c_i"]),
                 "gm": abs(values[f"{letter}_gm"]), "gds": abs(values[f"{letter}_gds"]),
                 "cgg": abs(values[f"{letter}_cgg"])}
        fresh["gm_id"] = fresh["gm"] / fresh["id"]
        for name in ("id", "gm", "gm_id", "gds", "cgg"):
            print(f"{device} L = {length:g} um |VGS| = {vgs} V {name}: table {table[name]:.5g}, "
                  f"fresh op {fresh[name]:.5g}")
            assert table[name] == pytest.approx(fresh[name], rel=1e-3)


@pytest.mark.parametrize("quantity, terminal, step, tolerance", [
    ("gm", "g", GATE_STEP, 0.02),
    ("gds", "d", DRAIN_STEP, 0.03),
])
def test_conductance_matches_a_voltage_step(tt_run, quantity, terminal, step, tolerance):
    values, _, _ = tt_run
    for letter, (device, length, vgs) in POINTS.items():
        low = drain_current(device, values[f"{letter}{terminal}l_i"])
        high = drain_current(device, values[f"{letter}{terminal}h_i"])
        slope = (high - low) / (2 * step)
        table = row(device, length, "tt", vgs)[quantity]
        print(f"{device} L = {length:g} um |VGS| = {vgs} V {quantity}: table {table:.5g} S, "
              f"slope over +/-{step * 1e3:g} mV at the {'gate' if terminal == 'g' else 'drain'} {slope:.5g} S")
        assert table == pytest.approx(slope, rel=tolerance)


def gm_at(sweep, column, device, current):
    """Gate voltage that sets a drain current in a gate sweep, and gm there."""
    gate = [point[0] for point in sweep]
    drain = [drain_current(device, point[1 + 2 * column]) for point in sweep]
    conductance = [abs(point[2 + 2 * column]) for point in sweep]
    index = next(position for position in range(1, len(drain)) if drain[position] >= current)
    fraction = ((math.log(current) - math.log(drain[index - 1]))
                / (math.log(drain[index]) - math.log(drain[index - 1])))
    vgs = gate[index - 1] + fraction * (gate[index] - gate[index - 1])
    return vgs, conductance[index - 1] + fraction * (conductance[index] - conductance[index - 1])


def test_sized_device_gives_its_gm(tt_run):
    _, widths, sweep = tt_run
    for position, (name, (device, length, gm, current)) in enumerate(TARGETS.items()):
        fingers = fingers_of(widths[name])
        vgs, fresh = gm_at(sweep, 2 * position, device, current)
        print(f"{device} L = {length:g} um sized to W = {widths[name]:.3f} um in {fingers} fingers: "
              f"{current * 1e6:g} uA at |VGS| = {vgs:.4f} V, gm {fresh * 1e6:.3f} uS against the target {gm * 1e6:g} uS")
        assert fresh == pytest.approx(gm, rel=0.02)

        # Show the width effect of the models on a single wide finger
        vgs, single = gm_at(sweep, 2 * position + 1, device, current)
        print(f"  the same W in one finger: {current * 1e6:g} uA at |VGS| = {vgs:.4f} V, "
              f"gm {single * 1e6:.3f} uS, {single / gm - 1:+.1%} off the target")


def test_size_refuses_each_limit():
    curve = gmid.table().curve(NMOS, 0.5, "tt")
    largest, smallest = max(curve.ratio), curve.ratio[-1]

    def width_at(ratio, width, length=0.5):
        """gm and current that give a width at a gm/ID."""
        current = width * gmid.table().curve(NMOS, length, "tt").solve(ratio)[1]
        return ratio * current, current

    # Check the gm/ID reach at both ends of the branch
    gm, current = width_at(largest * 0.999, 1.0)
    print(f"largest gm/ID {largest:.4g} /V, smallest {smallest:.4g} /V at tt, L = 0.5 um")
    assert gmid.size(NMOS, gm, current, 0.5, "tt") == pytest.approx(1.0, rel=1e-9)
    with pytest.raises(gmid.GmIdError, match="not reachable"):
        gmid.size(NMOS, largest * 1.001 * 1e-6, 1e-6, 0.5, "tt")
    gm, current = width_at(smallest * 1.001, 1.0)
    assert gmid.size(NMOS, gm, current, 0.5, "tt") == pytest.approx(1.0, rel=1e-9)
    with pytest.raises(gmid.GmIdError, match="beyond the supply"):
        gmid.size(NMOS, smallest * 0.999 * 1e-6, 1e-6, 0.5, "tt")

    # Check the width limits on either side, at a long L to keep the current small
    for width, allowed in ((0.151, True), (0.149, False), (9990.0, True), (10010.0, False)):
        gm, current = width_at(28.0, width, 10.0)
        print(f"W of {width} um from gm = {gm:.4g} S at {current:.4g} A: {'sized' if allowed else 'refused'}")
        if allowed:
            assert gmid.size(NMOS, gm, current, 10.0, "tt") == pytest.approx(width, rel=1e-9)
        else:
            with pytest.raises(gmid.GmIdError, match="W ="):
                gmid.size(NMOS, gm, current, 10.0, "tt")

    # Check the unit limits on gm and current
    assert gmid.size(NMOS, 1e-2, 1e-3, 0.13, "tt") > 0
    with pytest.raises(gmid.GmIdError, match="gm of"):
        gmid.size(NMOS, 1.001e-2, 1e-3, 0.13, "tt")
    with pytest.raises(gmid.GmIdError, match="current of"):
        gmid.size(NMOS, 1e-2, 1.001e-3, 0.13, "tt")
    for gm, current in ((0.0, 1e-6), (-1e-5, 1e-6), (1e-5, 0.0), (1e-5, -1e-6)):
        with pytest.raises(gmid.GmIdError, match="must lie above 0"):
            gmid.size(NMOS, gm, current, 0.5, "tt")
    with pytest.raises(gmid.GmIdError, match="W ="):
        gmid.size(NMOS, 1e-15, 1e-16, 0.5, "tt")
    for gm, current in ((math.nan, 1e-6), (math.inf, 1e-6), (1e-5, math.nan), ("1e-5", 1e-6), (True, 1e-6)):
        with pytest.raises(gmid.GmIdError):
            gmid.size(NMOS, gm, current, 0.5, "tt")

    # Check names and lengths against the table
    assert gmid.size(NMOS, 20e-6, 1e-6, 0.5 + 5e-7, "tt") == pytest.approx(gmid.size(NMOS, 20e-6, 1e-6, 0.5, "tt"))
    for length in (0.5 + 2e-6, 0.2, math.nan):
        with pytest.raises(gmid.GmIdError):
            gmid.size(NMOS, 20e-6, 1e-6, length, "tt")
    with pytest.raises(gmid.GmIdError, match="unknown device"):
        gmid.size("sg13_hv_nmos", 20e-6, 1e-6, 0.5, "tt")
    with pytest.raises(gmid.GmIdError, match="unknown corner"):
        gmid.size(NMOS, 20e-6, 1e-6, 0.5, "ss")
    with pytest.raises(gmid.GmIdError, match="no gm/ID table"):
        gmid.size(NMOS, 20e-6, 1e-6, 0.5, "tt", kit="nokit")


def test_narrow_finger_leaks_more_than_the_scaled_table(tmp_path):
    # Show the limit that the off_current docstring states, so that a kit update that removes it is seen
    _, _, supply, _ = spice.CORNERS["ff_hot"]
    deck = (f"* narrow off finger at ff_hot\n{spice.header('ff_hot')}"
            f"xn d 0 0 0 {NMOS} w=0.15u l=0.13u ng=1\nvd d 0 {supply}\n"
            ".control\nop\nlet leak = -i(vd)\nprint leak\n.endc\n.end\n")
    fresh = spice.run(deck, tmp_path)["leak"]
    scaled = gmid.off_current(NMOS, 0.15, 0.13, "ff_hot")
    print(f"NMOS W 0.15 um, L 0.13 um at ff_hot: fresh op {fresh / 0.15 * 1e9:.2f} nA/um, "
          f"table {scaled / 0.15 * 1e9:.2f} nA/um")
    assert fresh > 1.5 * scaled


def test_off_current_refuses_widths_past_the_limits():
    assert gmid.off_current(NMOS, 0.15, 0.13, "tt") > 0
    assert gmid.off_current(NMOS, 1e4, 0.13, "tt") > 0
    for width in (0.149, 10001.0, 0.0, -1.0, math.inf):
        with pytest.raises(gmid.GmIdError):
            gmid.off_current(NMOS, width, 0.13, "tt")


def test_budget_sums_branches_and_off_devices():
    core = gmid.Branch("core", {"tt": 30e-9, "ss_cold": 12e-9, "ff_hot": 45e-9})
    mirror = gmid.Branch("mirror", {"tt": 15e-9, "ss_cold": 6e-9, "ff_hot": 20e-9})
    pulls = gmid.Off("pull-downs", NMOS, 2.0, 0.13, count=3)
    result = gmid.budget([core, mirror, pulls])

    # Sum by hand from the table's off-current per um
    off = gmid.table().off
    expected = {corner: core.currents[corner] + mirror.currents[corner]
                + 3 * 2.0 * off[(NMOS, corner, 0.13)] for corner in spice.CORNERS}
    for corner in spice.CORNERS:
        print(f"budget at {corner}: {result.totals[corner] * 1e9:.4f} nA against {expected[corner] * 1e9:.4f} nA by hand")
        assert result.totals[corner] == pytest.approx(expected[corner], rel=1e-12)
    assert [name for name, _ in result.lines] == ["core", "mirror", "pull-downs"]
    assert result.lines[2][1]["ff_hot"] == pytest.approx(6 * 1.8791e-9, rel=1e-3)
    print(result.markdown())
    assert gmid.worst(result.totals) == "ff_hot"


def test_worst_takes_the_largest_total_in_either_order():
    assert gmid.worst({"tt": 5e-9, "ss_cold": 1e-9, "ff_hot": 3e-9}) == "tt"
    assert gmid.worst({"tt": 3e-9, "ss_cold": 1e-9, "ff_hot": 5e-9}) == "ff_hot"
    assert gmid.worst({"ff_hot": 5e-9, "ss_cold": 1e-9, "tt": 3e-9}) == "ff_hot"
    with pytest.raises(gmid.GmIdError):
        gmid.worst({})


def test_budget_refuses_bad_items():
    with pytest.raises(gmid.GmIdError, match="ss_cold"):
        gmid.budget([gmid.Branch("core", {"tt": 30e-9, "ff_hot": 45e-9})])
    with pytest.raises(gmid.GmIdError, match="unknown corner"):
        gmid.budget([gmid.Branch("core", {"tt": 1e-9, "ss_cold": 1e-9, "ff_hot": 1e-9, "ss": 1e-9})])
    with pytest.raises(gmid.GmIdError):
        gmid.budget([gmid.Branch("core", {"tt": -1e-9, "ss_cold": 1e-9, "ff_hot": 1e-9})])
    with pytest.raises(gmid.GmIdError):
        gmid.budget([gmid.Branch("core", {"tt": 2e-3, "ss_cold": 1e-9, "ff_hot": 1e-9})])
    with pytest.raises(gmid.GmIdError):
        gmid.budget([gmid.Off("pull", NMOS, 1.0, 0.13, count=0)])
    with pytest.raises(gmid.GmIdError):
        gmid.budget([])
    with pytest.raises(gmid.GmIdError, match="no gm/ID table"):
        gmid.budget([gmid.Branch("core", {"tt": 1e-9, "ss_cold": 1e-9, "ff_hot": 1e-9})], kit="nokit")


def small_table():
    """Header, three sweep points and an off row, cut from the committed table."""
    lines = (gmid.TABLES / "ihp-sg13g2.csv").read_text().splitlines()
    header = next(line for line in lines if line.startswith("kind,"))
    sweep = [line for line in lines if line.startswith(f"sweep,{NMOS},tt,0.13,")][:3]
    off = [line for line in lines if line.startswith(f"off,{NMOS},tt,0.13,")]
    return ["# cut from the committed table", header] + sweep + off


def test_reads_a_small_table(tmp_path):
    path = tmp_path / "small.csv"
    path.write_text("\n".join(small_table()) + "\n")
    table = gmid.read_table(path)
    print(f"small table holds {len(table.curve(NMOS, 0.13, 'tt').vgs)} points")
    assert len(table.curve(NMOS, 0.13, "tt").vgs) == 3
    assert table.off_current(NMOS, 0.13, "tt") == gmid.table().off_current(NMOS, 0.13, "tt")


@pytest.mark.parametrize("change, message", [
    ("drop gds_s", "line 2: column gds_s missing"),
    ("garble a number", "line 4: gm_s '1.2x' is not a number"),
    ("put in a nan", "line 3: id_a_per_um 'nan' is not finite"),
    ("cut a field", "line 5: 10 fields"),
    ("empty", "empty"),
])
def test_refuses_a_garbled_table(tmp_path, change, message):
    lines = small_table()
    columns = lines[1].split(",")
    if change == "drop gds_s":
        position = columns.index("gds_s")
        lines = [lines[0]] + [",".join(field for index, field in enumerate(line.split(",")) if index != position)
                              for line in lines[1:]]
    elif change == "garble a number":
        fields = lines[3].split(",")
        fields[columns.index("gm_s")] = "1.2x"
        lines[3] = ",".join(fields)
    elif change == "put in a nan":
        fields = lines[2].split(",")
        fields[columns.index("id_a_per_um")] = "nan"
        lines[2] = ",".join(fields)
    elif change == "cut a field":
        lines[4] = lines[4].rsplit(",", 1)[0]
    elif change == "empty":
        lines = lines[:2]
    path = tmp_path / "garbled.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.GmIdError, match=message) as error:
        gmid.read_table(path)
    print(f"{change}: {error.value}")


def test_sizing_limits_are_the_analysis_ranges():
    assert gmid.GM_LIMIT == inputs.RANGES["conductance"][1]
    assert gmid.CURRENT_LIMIT == inputs.RANGES["current"][1]
    with pytest.raises(inputs.AnalysisError):
        gmid.size(NMOS, 20e-6, 2e-3, 0.5, "tt")


def test_unknown_kit_is_refused():
    with pytest.raises(gmid.GmIdError, match="no gm/ID table for kit 'nokit'"):
        gmid.table("nokit")
