"""ngspice helper: corners, runs and parsing."""

import pytest

from dasher_quartz import spice


def test_header_names_the_corner_models():
    text = spice.header("ss_cold")
    assert "mos_ss" in text and "res_wcs" in text and "cap_wcs" in text and ".temp -40.0" in text


@pytest.mark.parametrize("crossing, lines", [
    ("ff_cold", ("mos_ff", "res_wcs", "cap_wcs", ".temp -40.0")),
    ("ss_hot", ("mos_ss", "res_bcs", "cap_bcs", ".temp 85.0")),
    ("ff_hot_low", ("mos_ff", "res_bcs", "cap_bcs", ".temp 85.0")),
])
def test_header_names_the_crossing_models(crossing, lines):
    text = spice.header(crossing)
    assert all(line in text for line in lines)
    assert crossing not in spice.CORNERS


def test_crossings_move_one_thing_at_a_time_or_swap_the_mos_corner():
    assert spice.CONDITIONS["ff_hot_low"][2] == 1.08 and spice.CONDITIONS["ss_cold_high"][2] == 1.32
    for crossing, locked in (("ss_hot", "ff_hot"), ("ff_cold", "ss_cold")):
        assert spice.CROSSINGS[crossing][1:] == spice.CORNERS[locked][1:]
        assert spice.CROSSINGS[crossing][0] != spice.CORNERS[locked][0]


def test_unknown_corner_is_refused():
    with pytest.raises(spice.SpiceError):
        spice.header("nokit")


@pytest.mark.parametrize("corner, process", [("tt", "tt"), ("ss_cold", "ss"), ("ff_hot", "ff")])
def test_header_with_a_seed_takes_the_mismatch_models(corner, process):
    text = spice.header(corner, 7)
    print(text)
    assert text.startswith(".options seed=7\n")
    assert f".lib cornerMOSlv.lib mos_{process}_mismatch\n" in text
    assert f"mos_{process}\n" not in text
    assert text.endswith(spice.header(corner).replace(f"mos_{process}\n", f"mos_{process}_mismatch\n"))


@pytest.mark.parametrize("seed", [0, -1, True, 1.0, "1"])
def test_header_refuses_a_seed_that_is_not_a_whole_number_from_1(seed):
    with pytest.raises(spice.SpiceError, match="seed") as error:
        spice.header("tt", seed)
    print("refused:", error.value)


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


# Printed figures

GOOD_OUTPUT = """Circuit: * divider
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 332
tr                  =  2.235469e-06
tdiff               =  1.443919e-06 targ=  3.150378e-06 trig=  1.706459e-06
vmax                =  9.999715e-01 at=  1.200000e-05
half = 8.000000e-01
count = 12
small = -.5E-3
"""


def test_parse_reads_a_good_output():
    values = spice.parse(GOOD_OUTPUT, figures=("tr", "tdiff", "vmax", "half"))
    print(values)
    assert values == {"tr": 2.235469e-06, "tdiff": 1.443919e-06, "vmax": 9.999715e-01,
                      "half": 0.8, "count": 12.0, "small": -0.5e-3}


def test_parse_keeps_last_value_and_refuses_empty_output():
    assert spice.parse("a = 1\nb = 2e-9\na = 3\n") == {"a": 3.0, "b": 2e-9}
    with pytest.raises(spice.SpiceError, match="no values"):
        spice.parse("no values here\n")
    with pytest.raises(spice.SpiceError, match="no values"):
        spice.parse("")


@pytest.mark.parametrize("line", [
    "a = garbled", "a = nan", "a = NaN", "a = inf", "a = -inf", "a = 0,1", "a = 3mV", "a = 1.0k",
    "a = 1_000", "a =", "a = 1 2", "a = 1 at=", "a = 1 at= x", "a = 1 near= 2", "a = failed",
    "a = 1e", "a = .", "a = 0x10",
])
def test_parse_refuses_an_unreadable_figure(line):
    with pytest.raises(spice.SpiceError, match=f"line 2: cannot read {line!r}"):
        spice.parse("b = 1\n" + line + "\nc = 2\n")


def test_parse_refuses_a_vector_that_is_not_available():
    text = "b = 1\nWarning from checkvalid: vector tbad is not available or has zero length.\nc = 2\n"
    with pytest.raises(spice.SpiceError, match="line 2: .*tbad is not available"):
        spice.parse(text)


def test_parse_refuses_a_missing_figure():
    assert spice.parse("b = 1\nc = 2\n", figures=("c", "b")) == {"b": 1.0, "c": 2.0}
    with pytest.raises(spice.SpiceError, match="printed no d$"):
        spice.parse("b = 1\nc = 2\n", figures=("b", "d"))
    with pytest.raises(spice.SpiceError, match="printed no d, e"):
        spice.parse("b = 1\nc = 2\n", figures=("d", "e", "c"))


def test_run_refuses_a_failed_measurement(tmp_path):
    deck = f"""* divider with a measurement that never fires
{spice.header('tt')}
v1 a 0 1.2
r1 a b 1k
c1 b 0 1n
.control
tran 0.1u 10u
meas tran vend find v(b) at=10u
let half = vend / 2
print half
print tnever
.endc
.end
"""
    with pytest.raises(spice.SpiceError, match="tnever is not available"):
        spice.run(deck, tmp_path, figures=("half",))


def test_run_refuses_a_missing_figure(tmp_path):
    deck = f"* divider\n{spice.header('tt')}\nv1 a 0 1.2\nr1 a 0 1k\n.control\nop\nlet i = -i(v1)\nprint i\n.endc\n.end\n"
    assert spice.run(deck, tmp_path / "good", figures=("i",))["i"] == pytest.approx(1.2e-3)
    with pytest.raises(spice.SpiceError, match="printed no half"):
        spice.run(deck, tmp_path / "missing", figures=("i", "half"))


# Data files written by wrdata

def write(folder, text):
    path = folder / "wave.txt"
    path.write_text(text)
    return path


def test_data_reads_every_row(tmp_path):
    path = write(tmp_path, "0.0 1.0 2.0\n\n1e-6 -3.5e-9 4\n")
    assert spice.data(path, 3) == [[0.0, 1.0, 2.0], [1e-6, -3.5e-9, 4.0]]


@pytest.mark.parametrize("line", ["1e-6 garbled", "3.2768e4 nan", "3.2768e4", "3.2768e4 1.0 2.0",
                                  "3.2768e4 1,0", "3.2768e4 1.0k", "3.2768e4 inf", "3.2768e4 1_0"])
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
