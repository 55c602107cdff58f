"""Leakage per input state: a DC operating point, power drawn from every source (Method,
"Leakage"); cell_leakage_power is the mean over the states."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from jorocheck.char.setup import LEAKAGE_OPTIONS, CellNetlist, CharSetup
from jorocheck.liberty import function
from jorocheck.liberty.model import Cell
from jorocheck.spice.deck import num, render
from jorocheck.spice.run import Deck, Runner


class LeakageError(RuntimeError):
    pass


@dataclass
class StateLeakage:
    when: str          # inputs only, as Liberty writes a `when`: !A&B
    power: float       # W


def leakage_deck(setup: CharSetup, netlist: CellNetlist, cell: Cell) -> tuple[Deck, list[str]]:
    inputs = [p.name for p in cell.inputs()]
    states, whens = [], []
    for n, s in enumerate(function.assignments(inputs)):
        states.append(dict(id=f"s{n}", levels=[(k, num(setup.vdd if v else 0.0)) for k, v in s.items()]))
        whens.append(function.state_string(s))
    text = render("leakage.sp.j2", cell=cell.name, section=setup.section, subckt=netlist.text.rstrip("\n"),
                  temp=num(setup.temp), options=LEAKAGE_OPTIONS, vdd=num(setup.vdd), inputs=inputs,
                  ports=netlist.instance_ports(), states=states)
    return Deck(f"leakage/{cell.name}", text), whens


def measure_leakage(setup: CharSetup, netlist: CellNetlist, cell: Cell, runner: Runner) -> list[StateLeakage]:
    deck, whens = leakage_deck(setup, netlist, cell)
    (rr,) = runner.run([deck])
    out = []
    for rec, when in zip(rr.records, whens):
        p = rec.require("p")
        if not p > 0:
            raise LeakageError(f"{deck.name} {when}: the sources deliver {p:.4g} W; a leaking cell draws power")
        out.append(StateLeakage(when, p))
    return out


def cell_leakage_power(states: list[StateLeakage]) -> float:
    if not states:
        raise LeakageError("no leakage state to average")
    return float(np.mean([s.power for s in states]))
