from __future__ import annotations

import math
import re
from dataclasses import dataclass

from jorocheck.char.g2 import ROUNDING       # a figure exactly at its limit passes
from jorocheck.errors import JorocheckError
from jorocheck.liberty import function
from jorocheck.liberty.model import Cell, Library

CLASSES = {
    "sg13g2_nor3_1": "simple inverting gates",
    "sg13g2_a21oi_1": "complex and XOR gates",
    "sg13g2_xnor2_1": "complex and XOR gates",
    "sg13g2_mux2_1": "multiplexers",
    "sg13g2_ebufn_2": "three-state buffers",
    "sg13g2_buf_8": "buffers",
}
SECOND_SIMULATION_PCT = 5.0

_LITERAL = re.compile(r"(!?)([A-Za-z_][A-Za-z0-9_]*)")


class G4Error(JorocheckError, ValueError):
    pass


@dataclass
class StateLeakage:
    when: str                  # as the characterisation records write it, e.g. !A1&A2&B1
    ours: float                # W
    kit: float | None          # W, the kit's group whose when holds in this state


@dataclass
class ClassBound:
    name: str
    bound: float               # W, the greatest state-to-state spread of a cell of the class
    cell: str
    low: str                   # the cell's least state
    high: str                  # and its greatest


@dataclass
class CellLeakage:
    cell: str
    klass: str
    ours: float                # W, the mean over our states
    kit: float                 # W, the kit's cell_leakage_power
    states: list[StateLeakage]
    bound: float               # W

    @property
    def error(self) -> float:
        return self.kit - self.ours

    @property
    def passed(self) -> bool:
        return abs(self.error) <= self.bound * (1 + ROUNDING)


@dataclass
class StateAgreement:
    when: str                  # the state, as the second simulation keys it
    written: float             # W, the leakage_power group whose when holds there
    second: float              # W
    label: str | None = None   # that group's when

    @property
    def relative(self) -> float:
        return (self.written - self.second) / self.second


# STATES

def _checked_states(cell: str, states: list[tuple[str, float]]) -> list[tuple[str, float]]:
    if len(states) < 2:
        raise G4Error(f"{cell}: {len(states)} leakage state(s); expected every input state, "
                      f"at least two")
    seen = set()
    for when, power in states:
        if isinstance(power, bool) or not isinstance(power, (int, float)) \
                or not math.isfinite(power) or power <= 0:
            raise G4Error(f"{cell} {when}: leakage {power!r}; expected a finite power above 0 W")
        if when in seen:
            raise G4Error(f"{cell} {when}: state given twice")
        seen.add(when)
    return states


def _assignment(cell: str, when: str) -> dict[str, bool]:
    """The input levels of a state written as a conjunction of pins: !A&B."""
    levels = {}
    for term in when.split("&"):
        match = _LITERAL.fullmatch(term.strip())
        if not match or match.group(2) in levels:
            raise G4Error(f"{cell}: cannot read state {when!r}; expected each input once, "
                          f"as A or !A, joined by &")
        levels[match.group(2)] = not match.group(1)
    return levels


def _holds(cell: str, text: str, env: dict[str, bool], absent: frozenset[str] = frozenset()) -> bool:
    """Whether a when or function holds in env. One that names a pin in `absent` (an output at
    high impedance) holds in no such state."""
    try:
        expression = function.parse(text)
    except function.FunctionError as e:
        raise G4Error(f"{cell}: cannot read {text!r} ({e})") from None
    names = expression.variables()
    if names & absent:
        return False
    unknown = sorted(names - set(env))
    if unknown:
        raise G4Error(f"{cell}: {text!r} names {', '.join(unknown)}; the state gives only "
                      f"{', '.join(env)}")
    return expression.eval(env)


def _with_outputs(cell: Cell, inputs: dict[str, bool]) -> tuple[dict[str, bool], frozenset[str]]:
    """The inputs and each output's level from its function, less the outputs at high impedance."""
    env, absent = dict(inputs), set()
    for pin in cell.outputs():
        if pin.function is None:
            continue
        if pin.three_state and _holds(cell.name, pin.three_state, inputs):
            absent.add(pin.name)
            continue
        env[pin.name] = _holds(cell.name, pin.function, inputs)
    return env, frozenset(absent)


def not_told_apart(states: list[tuple[str, float]],
                   pct: float = SECOND_SIMULATION_PCT) -> list[tuple[str, str, float]]:
    """Pairs of states of one cell closer than pct, with their difference in percent of the
    lesser."""
    pairs = []
    for i, (first, a) in enumerate(states):
        for second, b in states[i + 1:]:
            if not (math.isfinite(a) and math.isfinite(b) and min(a, b) > 0):
                raise G4Error(f"states {first} and {second}: leakage {a!r} and {b!r}; expected "
                              f"powers above 0 W")
            difference = 100.0 * abs(a - b) / min(a, b)
            if difference < pct:
                pairs.append((first, second, difference))
    return pairs


# AGAINST THE KIT

def class_bounds(ours: dict[str, list[tuple[str, float]]]) -> dict[str, ClassBound]:
    bounds: dict[str, ClassBound] = {}
    for cell, states in ours.items():
        if cell not in CLASSES:
            raise G4Error(f"{cell}: no leakage class; expected one of {', '.join(CLASSES)}")
        states = _checked_states(cell, states)
        low = min(states, key=lambda state: state[1])
        high = max(states, key=lambda state: state[1])
        spread = high[1] - low[1]
        name = CLASSES[cell]
        if name not in bounds or spread > bounds[name].bound:
            bounds[name] = ClassBound(name, spread, cell, low[0], high[0])
    return bounds


def against_kit(ours: dict[str, list[tuple[str, float]]], kit: Library) -> list[CellLeakage]:
    bounds = class_bounds(ours)
    cells = []
    for name, states in ours.items():
        kit_cell = kit.cells.get(name)
        if kit_cell is None:
            raise G4Error(f"{kit.path}: no cell {name}; expected the kit's Liberty to hold it")
        if kit_cell.cell_leakage_power is None:
            raise G4Error(f"{kit.path}: {name} has no cell_leakage_power")

        # The kit's group per state
        compared = []
        for when, power in states:
            env, absent = _with_outputs(kit_cell, _assignment(name, when))
            holding = [group for group in kit_cell.leakage_power
                       if group.when is not None and _holds(name, group.when, env, absent)]
            if len(holding) > 1:
                raise G4Error(f"{kit.path}: {name} {when}: the kit's when "
                              f"{' and '.join(group.when for group in holding)} both hold")
            compared.append(StateLeakage(when, power, holding[0].value if holding else None))

        mean = sum(power for _, power in states) / len(states)
        klass = CLASSES[name]
        cells.append(CellLeakage(name, klass, mean, kit_cell.cell_leakage_power, compared,
                                 bounds[klass].bound))
    return cells


# AGAINST THE SECOND SIMULATION

def _matched(cell: Cell, second: dict[str, float]) -> tuple[list[StateAgreement], list[str]]:
    """Each written leakage_power paired with the simulated states its when holds in, and a line
    per state the Liberty lacks or gives more than once."""
    if not second:
        raise G4Error(f"{cell.name}: no state of the second simulation")
    for when, power in second.items():
        if not math.isfinite(power) or power <= 0:
            raise G4Error(f"{cell.name} {when}: second simulation gives {power!r}; expected a "
                          f"finite power above 0 W")
    levels = {when: _assignment(cell.name, when) for when in second}

    pairs, misses = [], []
    count = dict.fromkeys(second, 0)
    for group in cell.leakage_power:
        if group.when is None:
            misses.append(f"{cell.name}: a leakage_power without when ({_pw(group.value)})")
            continue
        for when, env in levels.items():
            if _holds(cell.name, group.when, env):
                pairs.append(StateAgreement(when, group.value, second[when], group.when))
                count[when] += 1
    for when, n in count.items():
        if n == 0:
            misses.append(f"{cell.name} {when}: no leakage_power written; second simulation "
                          f"{_pw(second[when])}")
        elif n > 1:
            misses.append(f"{cell.name} {when}: {n} leakage_power groups hold; expected one")
    return pairs, misses


def state_agreement(cell: Cell, second: dict[str, float]) -> list[StateAgreement]:
    return _matched(cell, second)[0]


def worst_state(agreements: list[StateAgreement]) -> StateAgreement:
    # the first of equal errors, so the choice does not depend on the order of float noise
    return max(agreements, key=lambda agreement: abs(agreement.relative))


def against_second_simulation(cell: Cell, second: dict[str, float],
                              pct: float = SECOND_SIMULATION_PCT) -> list[str]:
    pairs, misses = _matched(cell, second)
    limit = pct / 100.0 * (1 + ROUNDING)
    for agreement in pairs:
        if abs(agreement.relative) > limit:
            label = "" if agreement.label == agreement.when else f" (written as {agreement.label})"
            misses.append(f"{cell.name} {agreement.when}{label}: written {_pw(agreement.written)}, "
                          f"second simulation {_pw(agreement.second)}, "
                          f"{100 * agreement.relative:+.2f}% against {pct:g}%")

    # The mean
    mean = sum(second.values()) / len(second)
    written = cell.cell_leakage_power
    if written is None:
        misses.append(f"{cell.name}: no cell_leakage_power written; second simulation mean "
                      f"{_pw(mean)}")
    elif abs((written - mean) / mean) > limit:
        misses.append(f"{cell.name} cell_leakage_power: written {_pw(written)}, second "
                      f"simulation mean {_pw(mean)}, {100 * (written - mean) / mean:+.2f}% "
                      f"against {pct:g}%")
    return misses


def _pw(power: float) -> str:
    return f"{power / 1e-12:.4g} pW"
