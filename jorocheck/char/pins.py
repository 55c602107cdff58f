from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from jorocheck.char.conditions import TRAN_OPTIONS, CellNetlist, CornerConditions
from jorocheck.char.delay import EDGES, RAMP_START, STEPS_PER_WINDOW, WINDOW_K, expected
from jorocheck.char.plan import ArcPlan
from jorocheck.errors import JorocheckError
from jorocheck.liberty import function
from jorocheck.liberty.model import Cell
from jorocheck.spice.deck import num, render
from jorocheck.spice.run import Deck, Runner


TEMPLATE = "pincap.sp.j2"


class PinCapError(JorocheckError, RuntimeError):
    pass


@dataclass
class PinCap:
    pin: str
    rise: list[float]        # F, one per side state, in state order
    fall: list[float]
    states: list[str]

    @property
    def rise_capacitance(self) -> float:
        return float(np.mean(self.rise))

    @property
    def fall_capacitance(self) -> float:
        return float(np.mean(self.fall))

    @property
    def capacitance(self) -> float:
        return 0.5 * (self.rise_capacitance + self.fall_capacitance)


def charge_to_capacitance(q: float, in_edge: str, vdd: float) -> float:
    """ngspice's source current flows from its + node through it: a rising pin draws charge out of
    the source (q < 0), a falling one returns it (q > 0)."""
    c = (-q if in_edge == "rise" else q) / vdd
    if not c > 0:
        raise PinCapError(f"a {in_edge} edge moved {q:.4g} C: the pin took no charge from its source")
    return c


def pincap_deck(conditions: CornerConditions, netlist: CellNetlist, cell: Cell, pin: str, slew: float, load: float,
                window: float, sides: list[dict[str, bool]] | None = None) -> tuple[Deck, list[tuple[str, str]]]:
    """The pin is driven by its own source, with the driver shape, while every other input is held at each side assignment in
    turn (by default all of them) and every other output carries the load."""
    others = [p.name for p in cell.inputs() if p.name != pin]
    if sides is None:
        sides = list(function.assignments(others))
    for side in sides:
        if list(side) != others:
            raise PinCapError(f"{cell.name}.{pin}: a side state holds {', '.join(side) or 'nothing'}, "
                              f"expected {', '.join(others) or 'nothing'}")
    points, index = [], []
    for n, side in enumerate(sides):
        state = function.state_string(side)
        for edge in EDGES:
            pwl, end = conditions.input_edge(slew, edge, RAMP_START)
            tstop = end + window
            points.append(dict(
                id=f"p{n}{edge[0]}", sides=[(k, num(conditions.vdd if v else 0.0)) for k, v in side.items()],
                pwl=pwl, tstep=num(tstop / STEPS_PER_WINDOW),
                tstop=num(tstop), tend=num(tstop * (1 - 1e-6))))
            index.append((state, edge))
    text = render(TEMPLATE, cell=cell.name, pin=pin, section=conditions.section,
                  subckt=netlist.text.rstrip("\n"), temp=num(conditions.temp), options=TRAN_OPTIONS,
                  vdd=num(conditions.vdd), side_names=others, ports=netlist.instance_ports(),
                  outputs=[p.name for p in cell.outputs() if p.name != pin], load=num(load), points=points)
    return Deck(f"pincap/{cell.name}/{pin}", text), index


def three_state_sides(cell: Cell, pin: str) -> list[dict[str, bool]]:
    """The assignments of every input that turn the output's driver off."""
    expression = cell.pins[pin].three_state
    try:
        off = function.parse(expression)
        sides = [side for side in function.assignments([p.name for p in cell.inputs()]) if off.eval(side)]
    except function.FunctionError as error:
        raise PinCapError(f"{cell.name}.{pin}: three_state {expression!r}: {error}") from None
    if not sides:
        raise PinCapError(f"{cell.name}.{pin}: three_state {expression!r} is never true, so the driver "
                          f"is never off")
    return sides


def cap_conditions(kit_cell: Cell, plans: list[ArcPlan], pin: str) -> tuple[float, float, float]:
    """(input_net_transition, load, window) for a pin: the kit grid's first slew and load, and a window
    of WINDOW_K x the slowest expected delay plus transition of the pin's arcs there."""
    mine = [plan for plan in plans if plan.related_pin == pin]
    if not mine:
        raise PinCapError(f"{kit_cell.name}.{pin}: no timing arc starts at this pin")
    slew, load = float(mine[0].kit_index_1[0]), float(mine[0].kit_index_2[0])
    worst = max(sum(expected(plan, edge, slew, load)) for plan in mine for edge in EDGES)
    return slew, load, WINDOW_K * worst


def output_cap_conditions(kit_cell: Cell, plans: list[ArcPlan], pin: str) -> tuple[float, float, float]:
    """(input_net_transition, load, window) for a three-state output: the kit grid's first slew and load
    of the cell's first plan, and a window of WINDOW_K x the slowest expected delay plus transition of
    every arc of the cell, because none starts at the output."""
    if not plans:
        raise PinCapError(f"{kit_cell.name}.{pin}: the cell has no timing arc to size the window")
    slew, load = float(plans[0].kit_index_1[0]), float(plans[0].kit_index_2[0])
    worst = max(sum(expected(plan, edge, slew, float(plan.kit_index_2[0]))) for plan in plans for edge in EDGES)
    return slew, load, WINDOW_K * worst


def measure_pins(conditions: CornerConditions, netlist: CellNetlist, kit_cell: Cell, plans: list[ArcPlan],
                 runner: Runner) -> dict[str, PinCap]:
    decks, indexes, pins = [], [], []
    for pin in kit_cell.inputs():
        slew, load, window = cap_conditions(kit_cell, plans, pin.name)
        deck, index = pincap_deck(conditions, netlist, kit_cell, pin.name, slew, load, window)
        decks.append(deck)
        indexes.append(index)
        pins.append(pin.name)

    # three-state outputs, driver off
    for pin in kit_cell.outputs():
        if pin.three_state is None:
            continue
        sides = three_state_sides(kit_cell, pin.name)
        slew, load, window = output_cap_conditions(kit_cell, plans, pin.name)
        deck, index = pincap_deck(conditions, netlist, kit_cell, pin.name, slew, load, window, sides)
        decks.append(deck)
        indexes.append(index)
        pins.append(pin.name)

    out = {}
    for pin, deck, index, run in zip(pins, decks, indexes, runner.run(decks)):
        if len(run.records) != len(index):
            raise PinCapError(f"{deck.name}: {len(run.records)} records, expected {len(index)}")
        caps = {"rise": [], "fall": []}
        states = []
        for record, (state, edge) in zip(run.records, index):
            try:
                caps[edge].append(charge_to_capacitance(record.require("q"), edge, conditions.vdd))
            except PinCapError as error:
                raise PinCapError(f"{deck.name} in state {state or '-'}: {error}") from None
            if edge == "rise":
                states.append(state)
        out[pin] = PinCap(pin, caps["rise"], caps["fall"], states)
    return out
