"""Pierce analysis against the worked example and an ngspice run."""

import math

import pytest

from dasher_quartz import spice
from dasher_quartz.analysis import inputs, pierce

# Worked example, section 5, in SI units
EXAMPLE = dict(gm=30e-6, gd=0.5e-6, cd=40e-12, cg=35e-12, c0=10e-12, omega=2e5)
C1 = 2.5e-15


def test_worked_example_reproduces_to_four_digits():
    result = pierce.solve(**EXAMPLE)
    offset = pierce.frequency_offset(result.xi, C1, EXAMPLE["omega"])
    print(f"G_i {result.gi * 1e6:.4f} uS against -1.433, B_i {result.bi * 1e6:.4f} uS against 2.820")
    print(f"R_i {result.ri / 1e3:.2f} kOhm against -143.3, X_i {result.xi / 1e3:.2f} kOhm against -282, "
          f"Omega {offset:.4e} against +7.05e-5")
    assert result.gi == pytest.approx(-1.433e-6, rel=5e-4)
    assert result.bi == pytest.approx(2.820e-6, rel=5e-4)
    assert result.ri == pytest.approx(-143.3e3, rel=5e-4)
    assert result.xi == pytest.approx(-281.9e3, rel=5e-4)
    assert offset == pytest.approx(7.047e-5, rel=5e-4)


def test_equation_17_as_printed_has_the_opposite_sign():
    result = pierce.solve(**EXAMPLE)
    printed = 0.5 * EXAMPLE["omega"] * C1 * result.xi
    corrected = pierce.frequency_offset(result.xi, C1, EXAMPLE["omega"])
    print(f"equation (17) as printed {printed:.4e}, with X_1 = -X_i {corrected:.4e}")
    assert printed == pytest.approx(-corrected)
    assert corrected > 0


def test_section_5_text_value_of_gm_does_not_give_the_example():
    result = pierce.solve(**dict(EXAMPLE, gm=60e-6))
    print(f"gm 60 uS: R_i {result.ri / 1e3:.1f} kOhm, X_i {result.xi / 1e3:.1f} kOhm")
    assert result.ri == pytest.approx(-145.7e3, rel=5e-4)
    assert result.xi == pytest.approx(-385.3e3, rel=5e-4)
    assert result.xi != pytest.approx(-282e3, rel=0.05)


def test_offset_follows_the_sign_of_the_reactance():
    assert pierce.frequency_offset(-1e5, C1, 2e5) > 0
    assert pierce.frequency_offset(1e5, C1, 2e5) < 0


def test_no_gain_gives_no_negative_resistance():
    result = pierce.solve(**dict(EXAMPLE, gm=0.0))
    assert result.ri > 0


def test_worked_example_matches_an_ngspice_run(tmp_path):
    frequency = EXAMPLE["omega"] / (2 * math.pi)

    # Tie the gate through 1 POhm so that ngspice finds an operating point; it adds 1e-15 S to 7 uS
    deck = f"""* Pierce small-signal circuit of the worked example
ggm d 0 g 0 {EXAMPLE['gm']!r}
rd d 0 {1 / EXAMPLE['gd']!r}
cd d 0 {EXAMPLE['cd']!r}
cg g 0 {EXAMPLE['cg']!r}
rg g 0 1e15
c0 g d {EXAMPLE['c0']!r}
idrive d g dc 0 ac 1
.control
ac lin 1 {frequency!r} {frequency!r}
let resistance = real(v(g) - v(d))
let reactance = imag(v(g) - v(d))
print resistance
print reactance
.endc
.end
"""
    values = spice.run(deck, tmp_path)
    result = pierce.solve(**EXAMPLE)
    print(f"R_i {result.ri:.5g} against ngspice {values['resistance']:.5g}, "
          f"X_i {result.xi:.5g} against {values['reactance']:.5g}")
    assert values["resistance"] == pytest.approx(result.ri, rel=1e-4)
    assert values["reactance"] == pytest.approx(result.xi, rel=1e-4)


@pytest.mark.parametrize("name, value", [
    ("cd", -1e-15),
    ("cg", float("nan")),
    ("cd", 40.0),
    ("gm", 30.0),
    ("omega", 31.83),
    ("c0", "10p"),
])
def test_garbled_input_is_refused(name, value):
    with pytest.raises(inputs.AnalysisError) as error:
        pierce.solve(**dict(EXAMPLE, **{name: value}))
    print(f"{name} = {value!r}: {error.value}")


def test_garbled_offset_input_is_refused():
    with pytest.raises(inputs.AnalysisError):
        pierce.frequency_offset(float("inf"), C1, 2e5)
    with pytest.raises(inputs.AnalysisError):
        pierce.frequency_offset(-2.8e5, 2.5e-3, 2e5)
