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


# Data files written by wrdata

def write(folder, text):
    path = folder / "wave.txt"
    path.write_text(text)
    return path


def test_data_reads_every_row(tmp_path):
    path = write(tmp_path, "0.0 1.0 2.0\n\n1e-6 -3.5e-9 4\n")
    assert spice.data(path, 3) == [[0.0, 1.0, 2.0], [1e-6, -3.5e-9, 4.0]]


@pytest.mark.parametrize("line", ["1e-6 garbled", "3.2768e4 nan", "3.2768e4", "3.2768e4 1.0 2.0",
                                  "3.2768e4 1,0", "3.2768e4 1.0k", "3.2768e4 inf"])
def test_data_refuses_a_garbled_line(tmp_path, line):
    path = write(tmp_path, "0.0 1.0\n" + line + "\n2.0 1.0\n")
    with pytest.raises(spice.SpiceError, match="wave.txt line 2"):
        spice.data(path, 2)


def test_data_refuses_an_empty_short_or_missing_file(tmp_path):
    with pytest.raises(spice.SpiceError, match="0 rows"):
        spice.data(write(tmp_path, ""), 2)
    with pytest.raises(spice.SpiceError, match="2 rows, fewer than 3"):
        spice.data(write(tmp_path, "0.0 1.0\n1.0 1.0\n"), 2, least=3)
    assert len(spice.data(write(tmp_path, "0.0 1.0\n1.0 1.0\n2.0 1.0\n"), 2, least=3)) == 3
    with pytest.raises(spice.SpiceError, match="wrote no absent.txt"):
        spice.data(tmp_path / "absent.txt", 2)
