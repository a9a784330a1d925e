"""Kit module: names, rules and PCells."""

import pytest

from dasher_quartz import kit


def test_wrong_kit_name_is_refused():
    print("asking for the kit 'nokit'")
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.new_layout("nokit")


def test_kit_name_is_accepted():
    layout = kit.new_layout(kit.KIT)
    assert layout.technology_name == kit.TECHNOLOGY
    assert layout.dbu == pytest.approx(kit.DBU)


def test_unknown_layer_and_rule_are_refused():
    layout = kit.new_layout()
    with pytest.raises(kit.KitError):
        kit.layer(layout, "Metal9")
    with pytest.raises(kit.KitError):
        kit.rule("M9.a")
    assert kit.layer(layout, "Metal1") == layout.layer(8, 0)


def test_lengths_snap_to_the_grid():
    assert kit.to_dbu(0.3) == 300
    assert kit.to_dbu(0.3024) == 300
    assert kit.to_dbu(0.3026) == 305
    assert kit.um(2) == "2u"
    for value in (0, -1, float("nan"), "2u"):
        with pytest.raises(kit.KitError):
            kit.um(value)


def test_pcell_draws_with_string_parameters():
    layout = kit.new_layout()
    cell = kit.pcell(layout, "nmos", w="0.3u", l="20u", ng="1")
    width = cell.dbbox().width()
    print(f"nmos W 0.3 L 20 PCell is {width:.2f} um wide")
    assert width > 20


def test_pcell_refuses_bad_requests():
    layout = kit.new_layout()
    with pytest.raises(kit.KitError, match="no PCell"):
        kit.pcell(layout, "nokit_device", w="1u")
    with pytest.raises(kit.KitError, match="no parameter"):
        kit.pcell(layout, "nmos", width="1u")
    with pytest.raises(kit.KitError, match="string"):
        kit.pcell(layout, "nmos", w=1e-6)
