"""Input ranges of the hand analysis."""

import pytest

from dasher_quartz.analysis import inputs


@pytest.mark.parametrize("quantity", sorted(inputs.RANGES))
def test_each_range_holds_its_edges_and_refuses_just_past_them(quantity):
    low, high, _ = inputs.RANGES[quantity]
    assert inputs.check("value", low, quantity) == low
    assert inputs.check("value", high, quantity) == high
    below = low - max(abs(low), 1e-30) * 1e-6
    above = high + abs(high) * 1e-6
    for value in (below, above):
        with pytest.raises(inputs.AnalysisError) as error:
            inputs.check("value", value, quantity)
        print(f"{quantity} {value!r}: {error.value}")


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -float("inf"), None, "1p", [1], True])
def test_non_numbers_are_refused(value):
    with pytest.raises(inputs.AnalysisError):
        inputs.check("value", value, "capacitance")


def test_positive_refuses_zero():
    assert inputs.check("value", 1e-15, "capacitance", positive=True) == 1e-15
    with pytest.raises(inputs.AnalysisError):
        inputs.check("value", 0.0, "capacitance", positive=True)


def test_message_names_the_unit():
    with pytest.raises(inputs.AnalysisError, match="in F"):
        inputs.check("C_D", 40, "capacitance")
