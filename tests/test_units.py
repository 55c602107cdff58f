import pytest

from jorocheck.errors import JorocheckError
from jorocheck.units import (
    UnitError, capacitance_factor, current_factor, power_factor, resistance_factor,
    time_factor, voltage_factor,
)


@pytest.mark.parametrize("text, factor", [
    ("1ns", 1e-9), ("10ps", 1e-11), ("100ps", 1e-10), ("1ps", 1e-12), ("1us", 1e-6),
    ("1NS", 1e-9), ("1 ns", 1e-9), ("2.5ns", 2.5e-9), ("1s", 1.0), ("1fs", 1e-15),
])
def test_time(text, factor):
    assert time_factor(text) == factor


@pytest.mark.parametrize("value, unit, factor", [
    (1, "pf", 1e-12), (1, "pF", 1e-12), (1, "ff", 1e-15), (1, "fF", 1e-15),
    (1000, "ff", 1e-12), (10, "ff", 1e-14), (1.0, "pf", 1e-12), ("1", "pf", 1e-12),
])
def test_capacitance(value, unit, factor):
    assert capacitance_factor(value, unit) == factor


@pytest.mark.parametrize("parse, text, factor", [
    (voltage_factor, "1V", 1.0), (voltage_factor, "1mV", 1e-3), (voltage_factor, "1v", 1.0),
    (current_factor, "1uA", 1e-6), (current_factor, "1mA", 1e-3), (current_factor, "1nA", 1e-9),
    (current_factor, "1UA", 1e-6),
    (power_factor, "1pW", 1e-12), (power_factor, "1nW", 1e-9), (power_factor, "1uW", 1e-6),
    (power_factor, "1mW", 1e-3), (power_factor, "1W", 1.0), (power_factor, "10nW", 1e-8),
    (power_factor, "100pw", 1e-10),
    (resistance_factor, "1kohm", 1e3), (resistance_factor, "1ohm", 1.0),
    (resistance_factor, "1KOhm", 1e3), (resistance_factor, "10ohm", 10.0),
])
def test_other_units(parse, text, factor):
    assert parse(text) == factor


@pytest.mark.parametrize("parse, text, expected", [
    (time_factor, "", "1ns"),
    (time_factor, "ns", "1ns"),
    (time_factor, "1", "1ns"),
    (time_factor, "1xs", "1ns"),
    (time_factor, "1nsec", "1ns"),
    (time_factor, "1V", "1ns"),
    (time_factor, "-1ns", "1ns"),
    (time_factor, "0ns", "positive"),
    (time_factor, "1..0ns", "1ns"),
    (voltage_factor, "1kV", "1mV"),
    (current_factor, "1uW", "1uA"),
    (power_factor, "1pA", "1pW"),
    (resistance_factor, "1mohm", "1kohm"),
    (resistance_factor, "1kΩ", "1kohm"),
])
def test_garbled_unit_names_string_and_expectation(parse, text, expected):
    with pytest.raises(UnitError) as error:
        parse(text)
    assert repr(text) in str(error.value)
    assert expected in str(error.value)


def test_unit_error_is_a_jorocheck_error_and_a_value_error():
    assert issubclass(UnitError, JorocheckError)
    assert issubclass(UnitError, ValueError)


def test_non_string_unit():
    with pytest.raises(UnitError, match="expected a string"):
        time_factor(1.0)


@pytest.mark.parametrize("value, unit", [
    (1, "pv"), (1, "p"), (0, "ff"), (-1, "pf"), ("x", "pf"), (True, "pf"), (1, 5),
    (float("nan"), "pf"), (float("inf"), "ff"),
])
def test_garbled_capacitance_unit(value, unit):
    with pytest.raises(UnitError, match="capacitance unit") as error:
        capacitance_factor(value, unit)
    assert "expected" in str(error.value) or "positive" in str(error.value)
