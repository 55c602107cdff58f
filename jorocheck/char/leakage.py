from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from jorocheck.char.conditions import LEAKAGE_OPTIONS, CellNetlist, CornerConditions
from jorocheck.errors import JorocheckError
from jorocheck.liberty import function
from jorocheck.liberty.model import Cell
from jorocheck.spice.deck import num, render
from jorocheck.spice.run import Deck, Runner


TEMPLATE = "leakage.sp.j2"


class LeakageError(JorocheckError, RuntimeError):
    pass


@dataclass
class StateLeakage:
    when: str          # inputs only, as Liberty writes a `when`: !A&B
    power: float       # W


def leakage_deck(conditions: CornerConditions, netlist: CellNetlist, cell: Cell) -> tuple[Deck, list[str]]:
    inputs = [p.name for p in cell.inputs()]
    states, whens = [], []
    for n, state in enumerate(function.assignments(inputs)):
        states.append(dict(id=f"s{n}", levels=[(k, num(conditions.vdd if v else 0.0)) for k, v in state.items()]))
        whens.append(function.state_string(state))
    text = render(TEMPLATE, cell=cell.name, section=conditions.section, subckt=netlist.text.rstrip("\n"),
                  temp=num(conditions.temp), options=LEAKAGE_OPTIONS, vdd=num(conditions.vdd), inputs=inputs,
                  ports=netlist.instance_ports(), states=states)
    return Deck(f"leakage/{cell.name}", text), whens


def measure_leakage(conditions: CornerConditions, netlist: CellNetlist, cell: Cell, runner: Runner) -> list[StateLeakage]:
    deck, whens = leakage_deck(conditions, netlist, cell)
    (run,) = runner.run([deck])
    out = []
    for record, when in zip(run.records, whens):
        power = record.require("p")
        if not power > 0:
            raise LeakageError(f"{deck.name} {when}: the sources deliver {power:.4g} W; a leaking cell "
                               f"draws power")
        out.append(StateLeakage(when, power))
    return out


def cell_leakage_power(states: list[StateLeakage]) -> float:
    if not states:
        raise LeakageError("no leakage state to average")
    return float(np.mean([state.power for state in states]))
