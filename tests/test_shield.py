"""Tests of the shielded route and the xo_route test layout."""

import math

import klayout.db as db
import pytest

from conftest import drawn_gds
from dasher_quartz import kit, magic
from dasher_quartz.blocks import xo_route
from dasher_quartz.checks.guards import Shield, guard_faults
from dasher_quartz.primitives import line_capacitance, shielded_route
from dasher_quartz.primitives.part import pin_label, region
from dasher_quartz.primitives.shield import END_CLEAR, wide_space

def draw(points, **options):
    layout = kit.new_layout()
    part = shielded_route(layout, points, net="xa", **options)
    print(f"route of {part.info['length'] / 1000:g} um, {part.info['ties']} ties, "
          f"{part.info['capacitance']:.4f} fF/um from the drawn sizes")
    return layout, part


def signal_of(part):
    """The Metal3 polygon that carries the signal, found under the start via."""
    metal = region(part.cell, "Metal3")
    vias = region(part.cell, "Via2")
    start = part.pins["start"][0]
    via = min(vias.each(), key=lambda polygon: polygon.bbox().center().distance(start.center()))
    return metal.interacting(db.Region(via))


# Geometry

@pytest.mark.parametrize("points", [
    [(0, 0), (100, 0)],
    [(0, 0), (0, -60)],
    [(0, 0), (40, 0), (40, 30), (80, 30)],
    [(10, 10), (10, 50), (-30, 50)],
])
def test_signal_is_covered_above_and_below_over_its_whole_length(points):
    layout, part = draw(points)
    signal = signal_of(part)
    assert signal.count() == 1
    for layer_name in ("Metal1", "Metal5"):
        uncovered = signal - region(part.cell, layer_name)
        assert uncovered.is_empty(), f"{layer_name} leaves {uncovered} open"
        assert region(part.cell, layer_name).count() == 1


def test_side_shields_keep_their_space_along_the_route():
    layout, part = draw([(0, 0), (40, 0), (40, 30), (80, 30)], space=0.5)
    signal = signal_of(part)
    others = region(part.cell, "Metal3") - signal
    assert others.count() == 2
    near = signal.separation_check(others, 501)
    assert near.count() > 0
    assert min(pair.distance() for pair in near.each()) == 500
    assert signal.separation_check(others, 500).is_empty()


def test_a_side_without_a_shield_keeps_only_the_tie_pads():
    layout, part = draw([(0, 0), (100, 0)], sides=("left",))
    signal = signal_of(part)
    others = region(part.cell, "Metal3") - signal
    below = [polygon for polygon in others.each() if polygon.bbox().top < 0]
    above = [polygon for polygon in others.each() if polygon.bbox().bottom > 0]
    assert len(above) == 1 and above[0].bbox().width() == 100000
    assert len(below) == part.info["ties"] // 2
    assert all(polygon.bbox().width() == 500 for polygon in below)


def test_every_tie_stacks_four_vias_on_one_point():
    layout, part = draw([(0, 0), (100, 0)])
    cuts = [sorted((polygon.bbox().left, polygon.bbox().bottom) for polygon in region(part.cell, name).each())
            for name in ("Via1", "Via3", "Via4")]
    assert cuts[0] == cuts[1] == cuts[2]
    assert len(cuts[0]) == part.info["ties"] == 22


def test_exits_leave_on_metal2_past_the_planes():
    layout, part = draw([(0, 0), (100, 0)])
    plane = region(part.cell, "Metal1").bbox()
    start, end = part.pins["start"][0], part.pins["end"][0]
    assert start.right <= plane.left and end.left >= plane.right
    metal2 = region(part.cell, "Metal2")
    for pin in (start, end):
        assert not (metal2 & db.Region(pin)).is_empty()
    assert part.info["pin_layers"] == {"start": "Metal2", "end": "Metal2", "shield": "Metal3"}


@pytest.mark.parametrize("points", [[(0, 0), (60, 0)], [(60, 0), (0, 0)], [(0, 60), (0, 0)]])
def test_shield_pins_are_the_tie_pads_nearest_the_first_point(points):
    layout, part = draw(points)
    start = part.pins["start"][0].center()
    pads = [box.center() for box in part.pins["shield"]]
    assert len(pads) == 2
    assert all(abs(pad.distance(start) - pads[0].distance(start)) < 1 for pad in pads)
    assert max(pad.distance(start) for pad in pads) < 3500


def test_part_names_its_shield_net():
    layout, part = draw([(0, 0), (50, 0)], shield="vss")
    assert part.info["shield"] == "vss"
    assert part.info["net"] == "xa"


# Wide-metal spaces

def test_space_beside_a_wide_line_just_past_the_rule():
    # A 0.40 um line is wide for Mn.e, so 0.239 um is refused and 0.24 um is drawn
    with pytest.raises(ValueError, match="wide-metal"):
        draw([(0, 0), (50, 0)], width=0.4, space=0.235)
    layout, part = draw([(0, 0), (50, 0)], width=0.4, space=0.24)
    assert part.info["space"] == 240


def test_narrow_lines_need_only_the_plain_space():
    assert wide_space(390, 300) == kit.to_dbu(kit.rule("M3.b"))
    assert wide_space(395, 300) == kit.to_dbu(kit.rule("Mn.e"))
    assert wide_space(300, 395) == kit.to_dbu(kit.rule("Mn.e"))
    assert wide_space(10005, 300) == kit.to_dbu(kit.rule("Mn.f"))
    layout, part = draw([(0, 0), (50, 0)], width=0.39, space=0.21)
    assert part.info["space"] == 210


# Refusals

@pytest.mark.parametrize("points, message", [
    ([(0, 0)], "at least two"),
    ([(0, 0), (10, 10)], "neither horizontal"),
    ([(0, 0), (0, 0)], "repeats"),
    ([(0, 0), (20, 0), (40, 0)], "straight through"),
    ([(0, 0), (1.5, 0)], "too short"),
    ("0,0 10,0", "list of"),
    ([(0, 0), (10.0001, 0)], "grid"),
    ([(0, 0), (30, 0), (30, 2), (0, 2)], "turns back"),
])
def test_refuses_a_bad_route(points, message):
    with pytest.raises(ValueError, match=message):
        draw(points)


@pytest.mark.parametrize("options, message", [
    ({"width": 0.15}, "width"),
    ({"width": 0.305}, "10 nm"),
    ({"shield_width": 0.315}, "10 nm"),
    ({"space": 0.2}, "space"),
    ({"sides": "left"}, "sides"),
    ({"sides": ("up",)}, "sides"),
    ({"shield": "xa"}, "different"),
    ({"tie_pitch": 1.0}, "tie_pitch"),
])
def test_refuses_bad_options(options, message):
    with pytest.raises(ValueError, match=message):
        draw([(0, 0), (50, 0)], **options)


def test_shortest_route_holds_one_tie_on_each_side():
    layout, part = draw([(0, 0), (2 * END_CLEAR / 1000, 0)])
    assert part.info["ties"] == 2


# Capacitance per um

def test_line_capacitance_against_a_hand_sum():
    # 0.3 um line, 1 um to each shield, planes 1.8 um beyond each edge:
    # plate 0.3 * 46.244 = 13.873, sidewall 2 * 37.679 / 0.955 = 78.909,
    # fringe 2 * 61.794 * (2 / pi) atan(0.5) = 36.480, together 129.26 aF/um
    assert line_capacitance(0.3, (1.0, 1.0), 1.8) == pytest.approx(0.12926, rel=2e-4)


def test_line_capacitance_grows_as_the_shields_close_in():
    far = line_capacitance(0.3, (2.0, 2.0), 2.8)
    near = line_capacitance(0.3, (0.24, 0.24), 2.8)
    assert near > 3 * far


def test_line_capacitance_is_the_same_for_either_side():
    assert line_capacitance(0.3, (0.5, 2.0), 2.8) == pytest.approx(line_capacitance(0.3, (2.0, 0.5), 2.8), rel=1e-12)
    assert line_capacitance(0.3, (None, 1.0), 2.8) == pytest.approx(line_capacitance(0.3, (1.0, None), 2.8), rel=1e-12)
    assert line_capacitance(0.3, (0.5, 2.0), 2.8) > line_capacitance(0.3, (2.0, 2.0), 2.8)


@pytest.mark.parametrize("arguments", [
    (0.0, (1.0, 1.0), 1.8),
    (0.3, (1.0,), 1.8),
    (0.3, (1.0, -1.0), 1.8),
    (0.3, (1.0, 1.0), float("nan")),
    ("0.3", (1.0, 1.0), 1.8),
])
def test_line_capacitance_refuses_garbled_sizes(arguments):
    with pytest.raises(ValueError):
        line_capacitance(*arguments)


def test_route_reports_the_line_figure_of_its_sizes():
    layout, part = draw([(0, 0), (100, 0)])
    assert part.info["capacitance"] == pytest.approx(line_capacitance(0.3, (1.0, 1.0), 1.8), rel=1e-12)


# Extraction of xo_route

def test_read_capacitors_sums_parallel_elements_with_their_units(tmp_path):
    path = tmp_path / "route.spice"
    path.write_text("* route\nC0 xa vss 25.5f\nC1 vss xa 0.5e-15\nC2 xa xb 1.2e-3p\nR0 xa xb 1\n")
    found = magic.read_capacitors(path)
    assert found[frozenset(("xa", "vss"))] == pytest.approx(26.0e-15, rel=1e-12)
    assert found[frozenset(("xa", "xb"))] == pytest.approx(1.2e-15, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    ("C0 xa vss 1.2x\n", "unparsed"),
    ("C0 xa vss\n", "unparsed"),
    ("C0 xa vss -1f\n", "unparsed"),
    ("* nothing\n", "no capacitor"),
])
def test_read_capacitors_refuses_a_garbled_netlist(tmp_path, text, message):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        magic.read_capacitors(path)


def test_read_capacitors_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(FileNotFoundError):
        magic.read_capacitors(tmp_path / "none.spice")


def test_extraction_of_a_missing_gds_fails(tmp_path):
    with pytest.raises(RuntimeError, match="did not extract"):
        magic.extract(tmp_path / "none.gds", "TOP", tmp_path / "run")


@pytest.fixture(scope="module")
def route_extraction(tmp_path_factory):
    gds = drawn_gds(tmp_path_factory, "xo_route")
    folder = tmp_path_factory.mktemp("magic")
    print("extracting xo_route with Magic")
    return gds, magic.read_capacitors(magic.extract(gds, "xo_route", folder))


def test_extracted_route_capacitance_matches_the_drawn_figure(route_extraction):
    gds, capacitors = route_extraction
    layout = kit.new_layout()
    part = shielded_route(layout, [(0, 0), (xo_route.LENGTH, 0)], width=xo_route.WIDTH, net="xa")
    for net in ("xa", "xb"):
        extracted = capacitors[frozenset((net, "vss"))] * 1e15 / xo_route.LENGTH
        print(f"{net} to vss: {extracted:.4f} fF/um extracted, {part.info['capacitance']:.4f} fF/um drawn")
        assert extracted == pytest.approx(part.info["capacitance"], rel=0.05)


def test_shield_keeps_xa_and_xb_apart(route_extraction):
    gds, capacitors = route_extraction
    coupling = capacitors.get(frozenset(("xa", "xb")), 0.0)
    ground = capacitors[frozenset(("xa", "vss"))]
    print(f"xa to xb {coupling * 1e15:.4f} fF against {ground * 1e15:.3f} fF to vss")
    assert coupling < 0.005 * ground


def test_route_wiring_stays_under_the_pin_budget(route_extraction):
    gds, capacitors = route_extraction
    total = sum(value for pair, value in capacitors.items() if "xa" in pair)
    print(f"xa carries {total * 1e15:.2f} fF of wiring over {xo_route.LENGTH:g} um")
    assert total < 0.5e-12


# Guard declarations

def test_xo_route_passes_its_shield_declaration(route_extraction):
    gds, _ = route_extraction
    faults = guard_faults(str(gds), "xo_route", xo_route.GUARDS, report=print)
    assert faults == []


def test_a_route_without_its_upper_plane_fails_the_shield_check(tmp_path):
    layout, part = draw([(0, 0), (60, 0)])
    top = layout.create_cell("TOP")
    top.insert(db.CellInstArray(part.cell.cell_index(), db.Trans()))
    part.cell.shapes(kit.layer(layout, "Metal5")).clear()
    pin_label(top, "Metal2", "xa", part.pins["start"][0])
    pin_label(top, "Metal3", "vss", part.pins["shield"][0])
    faults = guard_faults(layout, "TOP", (Shield("xa", "Metal3", "vss", "Metal1", "Metal5"),), report=print)
    assert faults and all("Metal5" in fault for fault in faults)
    assert math.isfinite(part.info["capacitance"])
