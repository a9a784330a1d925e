"""ngspice helper: corners, runs and parsing."""

import pytest

from dasher_quartz import spice


def test_header_names_the_corner_models():
    text = spice.header("ss_cold")
    assert "mos_ss" in text and "res_wcs" in text and "cap_wcs" in text and ".temp -40.0" in text


def test_unknown_corner_is_refused():
    with pytest.raises(spice.SpiceError):
        spice.header("nokit")


def test_run_returns_printed_values(tmp_path):
    deck = f"""* divider
{spice.header('tt')}
v1 a 0 1.2
r1 a b 1k
r2 b 0 2k
.control
op
let half = v(b)
print half
.endc
.end
"""
    values = spice.run(deck, tmp_path)
    print("divider gives", values)
    assert values["half"] == pytest.approx(0.8, rel=1e-6)


def test_failed_run_raises(tmp_path):
    deck = "* broken\nv1 a 0 1.2\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path)


def test_parse_keeps_last_value_and_refuses_empty_output():
    assert spice.parse("a = 1\nb = 2e-9\na = 3\n") == {"a": 3.0, "b": 2e-9}
    with pytest.raises(spice.SpiceError):
        spice.parse("no values here\n")
    with pytest.raises(spice.SpiceError):
        spice.parse("a = garbled\n")
