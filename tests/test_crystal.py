"""Crystal models: hand values, ngspice measurement and ring-down."""

import math
import re

import pytest

from dasher_quartz import crystal
from dasher_quartz.crystal import CrystalError, Measurement

PAPER = crystal.CRYSTALS["xtal_paper"]
BINDING = crystal.CRYSTALS["xtal_32k"]
LOWQ = crystal.CRYSTALS["xtal_32k_lowq"]


def variant(folder, name, *changes, text=None):
    """Copy the model file with lines changed inside one subcircuit."""
    text = text or crystal.MODEL.read_text()
    block = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.MULTILINE | re.DOTALL)
    assert block, f"no subcircuit {name} in the model file"
    body = block.group(0)
    for old, new in changes:
        assert body.count(old) == 1, f"{old!r} is not once in {name}"
        body = body.replace(old, new)
    path = folder / "xtal_variant.spice"
    path.write_text(text[:block.start()] + body + text[block.end():])
    return path


def figure(findings, name):
    (item,) = [item for item in findings if item.figure == name]
    print("  ", item)
    return item


# Model file

def test_model_file_holds_every_crystal():
    parts = crystal.read()
    for name, part in crystal.CRYSTALS.items():
        read = parts[name]
        print(f"reading {name}: pins {read.pins}, parameters {read.parameters}")
        assert read.pins == ("a", "b")
        assert read.parameters == {"r1": 40e3}
        assert read.elements["c0"][1] == pytest.approx(part.shunt, rel=1e-12)
        if part.motional:
            assert read.elements["l1"][1] == pytest.approx(part.inductance, rel=1e-12)
            assert read.elements["c1"][1] == pytest.approx(part.capacitance, rel=1e-12)
            assert "preset" in read.nodes and read.elements["vmotional"][1] == 0


# Hand values

def test_hand_values_match_the_plan():
    assert crystal.series_resonance(PAPER) == pytest.approx(31830.989, abs=1e-3)
    binding = crystal.series_resonance(BINDING)
    print(f"xtal_32k series resonance by hand {binding:.6f} Hz")
    assert abs(binding / 32768 - 1) < 0.05e-6
    assert crystal.series_resonance(LOWQ) == pytest.approx(binding, rel=1e-12)
    assert crystal.quality(BINDING, 40e3) == pytest.approx(48570.23, rel=1e-6)
    assert crystal.quality(LOWQ, 40e3) == pytest.approx(485.7023, rel=1e-6)

    # Place the review's old L1 22.8 ppm low
    old = crystal.Crystal("old", 9436.7, 2.5e-15, 10e-12)
    assert (crystal.series_resonance(old) / 32768 - 1) * 1e6 == pytest.approx(-22.75, abs=0.01)


def test_parallel_resonance_tends_to_the_lossless_formula():
    lossless = crystal.parallel_lossless(BINDING)
    assert lossless - crystal.series_resonance(BINDING) == pytest.approx(4.0957, abs=1e-4)
    assert crystal.parallel_resonance(BINDING, 1.0) == pytest.approx(lossless, rel=1e-14)

    # Compare the loss term with its first order, -C0 r1^2 / (2 L1)
    shift = crystal.parallel_resonance(BINDING, 40e3) / lossless - 1
    first_order = -BINDING.shunt * 40e3 ** 2 / (2 * BINDING.inductance)
    print(f"loss shift of the parallel resonance {shift * 1e6:.4f} ppm, first order "
          f"{first_order * 1e6:.4f} ppm")
    assert shift == pytest.approx(first_order, rel=0.01)


def test_parallel_resonance_refuses_a_crystal_without_anti_resonance():
    with pytest.raises(CrystalError, match="no anti-resonance"):
        crystal.parallel_resonance(BINDING, 300e3)


# Measurement of the committed models

CASES = [("xtal_paper", 30e3), ("xtal_paper", 40e3), ("xtal_32k", 30e3), ("xtal_32k", 40e3),
         ("xtal_32k", 80e3), ("xtal_32k_lowq", 40e3), ("xtal_c0", 40e3)]


@pytest.mark.parametrize("name, r1", CASES)
def test_crystal_meets_its_hand_values(tmp_path, name, r1):
    print(f"measuring {name} at r1 = {r1:g} Ohm")
    findings = crystal.judge(crystal.measure(name, r1, folder=tmp_path))
    for item in findings:
        print("  ", item)
    crystal.require(findings)


def test_old_inductance_of_the_review_fails(tmp_path):
    model = variant(tmp_path, "xtal_32k", ("l1 preset series 9436.27", "l1 preset series 9436.7"))
    findings = crystal.judge(crystal.measure("xtal_32k", model=model, folder=tmp_path / "run"))
    series = figure(findings, "series")
    assert not series.passed and series.error == pytest.approx(-22.75, abs=0.05)
    with pytest.raises(CrystalError, match="FAIL xtal_32k series"):
        crystal.require(findings)


# Model changes just past and just inside each limit of xtal_32k
CHANGES = [
    ("series", False, [("l1 preset series 9436.27", f"l1 preset series {9436.27 * (1 + 2.2e-6)!r}")]),
    ("series", True, [("l1 preset series 9436.27", f"l1 preset series {9436.27 * (1 + 1.8e-6)!r}")]),
    ("series", False, [("l1 preset series 9436.27", f"l1 preset series {9436.27 * (1 - 2.0e-6)!r}")]),
    ("parallel", False, [("c0 a b 10p", "c0 a b 10.1p")]),
    ("parallel", True, [("c0 a b 10p", "c0 a b 10.06p")]),
    ("parallel", False, [("c0 a b 10p", "c0 a b 9.9p")]),
    ("resistance", False, [("r1 series probe {r1}", "r1 series probe 40048")]),
    ("resistance", True, [("r1 series probe {r1}", "r1 series probe 40032")]),
    ("resistance", False, [("r1 series probe {r1}", "r1 series probe 39952")]),
    ("quality", False, [("l1 preset series 9436.27", f"l1 preset series {9436.27 * 1.011!r}"),
                        ("c1 a preset 2.5f", f"c1 a preset {2.5e-15 / 1.011!r}")]),
    ("quality", True, [("l1 preset series 9436.27", f"l1 preset series {9436.27 * 1.009!r}"),
                       ("c1 a preset 2.5f", f"c1 a preset {2.5e-15 / 1.009!r}")]),
    ("quality", False, [("l1 preset series 9436.27", f"l1 preset series {9436.27 / 1.011!r}"),
                        ("c1 a preset 2.5f", f"c1 a preset {2.5e-15 * 1.011!r}")]),
]


@pytest.mark.parametrize("name, passes, changes", CHANGES)
def test_model_change_near_each_limit(tmp_path, name, passes, changes):
    print(f"changing xtal_32k: {changes}")
    model = variant(tmp_path, "xtal_32k", *changes)
    findings = crystal.judge(crystal.measure("xtal_32k", 40e3, model=model, folder=tmp_path / "run"))
    assert figure(findings, name).passed is passes


def test_shunt_capacitance_just_past_its_limit(tmp_path):
    for value, passes in (("10.011p", False), ("10.009p", True), ("9.989p", False)):
        model = variant(tmp_path, "xtal_c0", ("c0 a b 10p", f"c0 a b {value}"))
        findings = crystal.judge(crystal.measure("xtal_c0", model=model, folder=tmp_path / value))
        assert figure(findings, "shunt").passed is passes


# Judgement of given figures

def hand_measurement(name, r1, **changes):
    part = crystal.CRYSTALS[name]
    values = dict(series=part.target or crystal.series_resonance(part),
                  parallel=crystal.parallel_resonance(part, r1), resistance=r1,
                  quality=crystal.quality(part, r1))
    values.update(changes)
    return Measurement(name, r1, **values)


@pytest.mark.parametrize("name, scale, limit", [
    ("series", 1e-6, 1.0), ("parallel", 1e-6, 1.0), ("resistance", 1e-2, 0.1), ("quality", 1e-2, 1.0)])
def test_each_finding_fails_just_past_its_limit(name, scale, limit):
    exact = hand_measurement("xtal_32k", 40e3)
    assert all(item.passed for item in crystal.judge(exact))
    for sign in (+1, -1):
        for factor, passes in ((1.01, False), (0.99, True)):
            value = getattr(exact, name) * (1 + sign * factor * limit * scale)
            findings = crystal.judge(hand_measurement("xtal_32k", 40e3, **{name: value}))
            assert figure(findings, name).passed is passes


def test_shunt_and_ring_down_fail_just_past_their_limits():
    for value, passes in ((10.0101e-12, False), (10.0099e-12, True), (9.9899e-12, False)):
        findings = crystal.judge(Measurement("xtal_c0", 40e3, shunt=value))
        assert figure(findings, "shunt").passed is passes
    for value, passes in ((40400.4, False), (40399.6, True), (39599.6, False), (39600.4, True)):
        ring = crystal.RingDown("xtal_32k", 40e3, "trap", 1000, 300, 1e-6, 0.0, value, 600)
        assert crystal.judge_ring(ring).passed is passes


@pytest.mark.parametrize("value", [None, math.nan, -1.0, 0.0, "fast", True, 2e10])
def test_garbled_figure_is_refused(value):
    with pytest.raises(CrystalError, match="series"):
        crystal.judge(hand_measurement("xtal_32k", 40e3, series=value))


def test_require_lists_every_failure():
    findings = crystal.judge(hand_measurement("xtal_32k", 40e3, series=32768.1, quality=40000.0))
    with pytest.raises(CrystalError) as error:
        crystal.require(findings)
    print(error.value)
    assert "series" in str(error.value) and "quality" in str(error.value)
    assert "parallel" not in str(error.value)


# Garbled models

GARBLED = [
    ("missing parameter", [(".subckt xtal_32k a b r1=40k", ".subckt xtal_32k a b")],
     "uses parameter r1, which has no default"),
    ("negative r1", [(".subckt xtal_32k a b r1=40k", ".subckt xtal_32k a b r1=-40k")],
     "parameter r1 = -40000.0 must be above zero"),
    ("negative element", [("r1 series probe {r1}", "r1 series probe -40k")],
     "element r1 = -40000.0 must be above zero"),
    ("missing value", [("l1 preset series 9436.27", "l1 preset series")],
     "needs two nodes and one value"),
    ("unreadable value", [("l1 preset series 9436.27", "l1 preset series 9436.27H")],
     "is not a number"),
    ("third pin", [(".subckt xtal_32k a b r1=40k", ".subckt xtal_32k a b c r1=40k")],
     "not two"),
    ("missing probe", [("vmotional probe b 0", "rprobe probe b 1")],
     "lacks element vmotional"),
    ("renamed preset node", [("c1 a preset 2.5f", "c1 a inner 2.5f"),
                             ("l1 preset series 9436.27", "l1 inner series 9436.27")],
     "no node named preset"),
    ("live probe", [("vmotional probe b 0", "vmotional probe b 1m")],
     "must be 0 V"),
]


@pytest.mark.parametrize("case, changes, message", GARBLED)
def test_garbled_model_fails_clearly(tmp_path, case, changes, message):
    print(f"garbling xtal_32k: {case}")
    model = variant(tmp_path, "xtal_32k", *changes)
    with pytest.raises(CrystalError, match=re.escape(message)) as error:
        crystal.measure("xtal_32k", model=model, folder=tmp_path / "run")
    print("  refused:", error.value)


def test_missing_crystal_and_missing_file_fail(tmp_path):
    text = crystal.MODEL.read_text()
    start = text.index(".subckt xtal_32k_lowq")
    end = text.index(".ends xtal_32k_lowq") + len(".ends xtal_32k_lowq")
    (tmp_path / "short.spice").write_text(text[:start] + text[end:])
    with pytest.raises(CrystalError, match="lacks xtal_32k_lowq"):
        crystal.read(tmp_path / "short.spice")
    with pytest.raises(CrystalError, match="missing"):
        crystal.read(tmp_path / "absent.spice")
    with pytest.raises(CrystalError, match="no crystal named 'nokit'"):
        crystal.measure("nokit", folder=tmp_path)


@pytest.mark.parametrize("r1", [-40e3, 0, math.nan, "40k", 2e9])
def test_bad_r1_is_refused_before_a_run(tmp_path, r1):
    with pytest.raises(CrystalError, match="r1"):
        crystal.measure("xtal_32k", r1, folder=tmp_path)


# Sweep readings

def test_crossing_takes_the_one_crossing_in_its_sense():
    frequencies = [1.0, 2.0, 3.0, 4.0]
    assert crystal.crossing(frequencies, [3.0, 1.0, -1.0, -3.0], rising=False) == pytest.approx(2.5)
    assert crystal.crossing(frequencies, [-3.0, -1.0, 1.0, 3.0], rising=True) == pytest.approx(2.5)
    assert crystal.crossing(frequencies, [-1.0, 3.0, 1.0, -3.0], rising=True) == pytest.approx(1.25)
    assert crystal.crossing(frequencies, [-1.0, 3.0, 1.0, -3.0], rising=False) == pytest.approx(3.25)
    for values in ([1.0, 2.0, 3.0, 4.0], [1.0, -1.0, 1.0, -1.0]):
        with pytest.raises(CrystalError, match="falling zero crossing"):
            crystal.crossing(frequencies, values, rising=False)


# Ring-down

def synthetic_ring(rate, cycles, steps):
    times, values = [], []
    for index in range(cycles * steps + 1):
        # Space the samples unevenly, as a variable time step does
        time = (index + 0.3 * (index % 3 == 1)) / steps
        times.append(time)
        values.append(math.exp(-rate * time) * math.cos(2 * math.pi * time + 0.4))
    return times, values


def test_decay_rate_of_a_synthetic_ring():
    times, values = synthetic_ring(0.002, 300, 50)
    rate, count = crystal.decay_rate(times, values, 300)
    print(f"synthetic ring: rate {rate:.8f} from {count} peaks")
    assert rate == pytest.approx(0.002, rel=2e-3)
    assert count >= 598
    with pytest.raises(CrystalError, match="peaks"):
        crystal.decay_rate(times[:len(times) // 2], values[:len(values) // 2], 300)
    with pytest.raises(CrystalError, match="no peaks"):
        crystal.decay_rate([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 300)


def test_ring_down_with_trap_returns_r1(tmp_path):
    ring = crystal.ring_down("xtal_32k", 40e3, "trap", 1000, 300, 1e-6, folder=tmp_path)
    item = crystal.judge_ring(ring)
    print(f"trap at T/1000: start {ring.start:.6g} A, rate {ring.rate:.6f} 1/s, {ring.peaks} peaks")
    print("  ", item)
    assert ring.start == pytest.approx(1e-6, rel=1e-3)
    assert ring.rate == pytest.approx(40e3 / (2 * BINDING.inductance), rel=0.01)
    assert item.passed


@pytest.mark.parametrize("factor, passes", [(1.0102, False), (1.0098, True)])
def test_ring_down_just_past_its_limit(tmp_path, factor, passes):
    # Shorten L1, which speeds the decay as a larger R1 would and keeps the preset exact
    model = variant(tmp_path, "xtal_32k", ("l1 preset series 9436.27",
                                           f"l1 preset series {9436.27 / factor!r}"))
    ring = crystal.ring_down("xtal_32k", 40e3, model=model, folder=tmp_path / "run")
    item = crystal.judge_ring(ring)
    print("  ", item)
    assert item.passed is passes


@pytest.mark.parametrize("settings, message", [
    (dict(method="euler"), "neither trap nor gear"),
    (dict(steps=10), "steps a cycle"),
    (dict(cycles=2.5), "cycles"),
    (dict(name="xtal_c0"), "no motional arm"),
    (dict(current=-1e-6), "preset current"),
])
def test_ring_down_refuses_bad_settings(tmp_path, settings, message):
    with pytest.raises(CrystalError, match=message):
        crystal.ring_down(folder=tmp_path, **settings)
