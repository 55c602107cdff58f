from __future__ import annotations

import re
from decimal import Decimal, InvalidOperation

from jorocheck.errors import JorocheckError

PREFIX_EXPONENTS = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "": 0, "k": 3}

# Quantity -> base unit and allowed prefixes. Units are matched in lower case, so "m" is
# always milli, and no quantity here takes mega.
QUANTITIES = {
    "time": ("s", ("f", "p", "n", "u", "m", "")),
    "capacitance": ("f", ("f", "p", "n", "u", "")),
    "voltage": ("v", ("u", "m", "")),
    "current": ("a", ("p", "n", "u", "m", "")),
    "power": ("w", ("f", "p", "n", "u", "m", "")),
    "resistance": ("ohm", ("", "k")),
}

_NUMBER = r"(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?"
_UNIT_RE = re.compile(rf"^\s*({_NUMBER})\s*([A-Za-z]+)\s*$")


class UnitError(JorocheckError, ValueError):
    """A Liberty unit string that is missing, garbled or of the wrong kind."""


SPELLING = {"s": "s", "f": "F", "v": "V", "a": "A", "w": "W", "ohm": "ohm"}


def _expected(quantity: str) -> str:
    base, prefixes = QUANTITIES[quantity]
    return ", ".join(f"1{p}{SPELLING[base]}" for p in prefixes)


def _factor(multiplier: str, unit: str, quantity: str, text: str) -> float:
    base, prefixes = QUANTITIES[quantity]
    lowered = unit.strip().lower()
    if not lowered.endswith(base) or lowered[: len(lowered) - len(base)] not in prefixes:
        raise UnitError(f"{quantity} unit {text!r}: unknown unit {unit.strip()!r}; "
                        f"expected a multiplier and one of {_expected(quantity)}")
    try:
        scale = Decimal(str(multiplier).strip())
    except InvalidOperation:
        raise UnitError(f"{quantity} unit {text!r}: multiplier {multiplier!r} is not a number; "
                        f"expected e.g. {_expected(quantity).split(', ')[0]}") from None
    if not scale.is_finite() or scale <= 0:
        raise UnitError(f"{quantity} unit {text!r}: multiplier must be a positive number")
    exponent = PREFIX_EXPONENTS[lowered[: len(lowered) - len(base)]]
    return float(scale.scaleb(exponent))


def _parse(text: str, quantity: str) -> float:
    if not isinstance(text, str):
        raise UnitError(f"{quantity} unit {text!r}: expected a string such as "
                        f"{_expected(quantity).split(', ')[0]}")
    match = _UNIT_RE.match(text)
    if match is None:
        raise UnitError(f"{quantity} unit {text!r}: expected a multiplier and one of "
                        f"{_expected(quantity)}")
    return _factor(match.group(1), match.group(2), quantity, text)


def time_factor(text: str) -> float:
    """Seconds per time_unit, e.g. "1ns" -> 1e-9."""
    return _parse(text, "time")


def capacitance_factor(value: float | int | str, unit: str) -> float:
    """Farads per capacitive_load_unit (value, unit), e.g. (1, "pf") -> 1e-12."""
    text = f"({value}, {unit})"
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise UnitError(f"capacitance unit {text}: multiplier {value!r} is not a number; "
                        f"expected e.g. (1, pf)")
    if not isinstance(unit, str):
        raise UnitError(f"capacitance unit {text}: unit {unit!r} is not a name; "
                        f"expected one of ff, pf, nf, uf, f")
    return _factor(str(value), unit, "capacitance", text)


def voltage_factor(text: str) -> float:
    """Volts per voltage_unit, e.g. "1mV" -> 1e-3."""
    return _parse(text, "voltage")


def current_factor(text: str) -> float:
    """Amperes per current_unit, e.g. "1uA" -> 1e-6."""
    return _parse(text, "current")


def power_factor(text: str) -> float:
    """Watts per leakage_power_unit, e.g. "1pW" -> 1e-12."""
    return _parse(text, "power")


def resistance_factor(text: str) -> float:
    """Ohms per pulling_resistance_unit, e.g. "1kohm" -> 1e3."""
    return _parse(text, "resistance")
