from __future__ import annotations

from dataclasses import dataclass, field

from jorocheck.errors import JorocheckError
from jorocheck.liberty.function import parse
from jorocheck.liberty.model import Arc, Library, Table, arc_name
from jorocheck.ring.laps import MAX_ROUNDS, SLEW_TOLERANCE, START_SLEW, settle_laps
from jorocheck.ring.model import EDGES, Ring, Stage
from jorocheck.table import lookup

# G3: each ring's period from our Liberty lies within 10% of the closed ring; the kit's ring
# error past the same figure is out of tolerance.
G3_PCT = 10.0

# An index compared with a slew or load carries the Liberty's printed digits, so a value on the
# axis end reads as inside.
AXIS_ROUNDING = 1e-9


class PredictError(JorocheckError):
    pass


@dataclass
class Lookup:
    """One stage of one lap: the timing group used and its two table values."""
    instance: str
    cell: str
    arc: str
    when: str | None
    input_edge: str
    output_edge: str
    input_slew: float       # s
    load: float             # F, total on the output net
    delay: float            # s
    output_slew: float      # s
    outside: list[str] = field(default_factory=list)   # tables looked up past an axis end


@dataclass
class PredictedLap:
    input_edge: str         # at the enable stage's ring input
    input_slew: float       # s
    stages: list[Lookup]

    @property
    def arrival(self) -> float:
        return sum(s.delay for s in self.stages)

    @property
    def output_edge(self) -> str:
        return self.stages[-1].output_edge

    @property
    def output_slew(self) -> float:
        return self.stages[-1].output_slew


@dataclass
class Prediction:
    ring: str
    library: str
    laps: dict[str, PredictedLap]   # by input edge
    rounds: int

    @property
    def period(self) -> float:
        return sum(lap.arrival for lap in self.laps.values())

    def lookup_of(self, instance: str, output_edge: str) -> Lookup:
        for lap in self.laps.values():
            for step in lap.stages:
                if step.instance == instance and step.output_edge == output_edge:
                    return step
        raise KeyError(f"{self.ring}: no stage {instance} with a {output_edge} output")

    def outside(self) -> list[str]:
        return [f"{s.instance} ({s.arc}) {text}" for lap in self.laps.values() for s in lap.stages
                for text in s.outside]


# ARC OF A STAGE

def stage_arc(library: Library, stage: Stage) -> Arc:
    """The stage's timing group: the one whose `when` holds under the ties where the pin has
    conditional groups, else the pin's one unconditional group."""
    cell = library.cell(stage.cell)
    try:
        pin = cell.pins[stage.output_pin]
    except KeyError:
        raise PredictError(f"{library.path}: {stage.cell} has no pin {stage.output_pin}") from None
    arcs = [a for a in pin.arcs if a.related_pin == stage.input_pin and a.timing_type == "combinational"]
    conditional = [a for a in arcs if a.when]
    chosen = [a for a in conditional if _holds(a.when, stage)]
    if not conditional:
        chosen = arcs
    if len(chosen) != 1:
        found = ", ".join(arc_name(stage.cell, a.related_pin, stage.output_pin, a.timing_type, a.when)
                          for a in chosen) or "none"
        raise PredictError(f"{library.path}: stage {stage.instance} ({stage.cell} {stage.input_pin}->"
                           f"{stage.output_pin}, side {_side_text(stage)}): expected one timing group "
                           f"for the ties, found {found}")
    return chosen[0]


def _holds(when: str, stage: Stage) -> bool:
    condition = parse(when)
    levels = [condition.eval({**stage.side, stage.input_pin: level}) for level in (False, True)]
    if levels[0] != levels[1]:
        raise PredictError(f"stage {stage.instance}: when {when!r} names the ring input {stage.input_pin}")
    return levels[0]


def _side_text(stage: Stage) -> str:
    return "&".join(p if v else f"!{p}" for p, v in stage.side.items()) or "-"


# LOOKUPS

def _outside(name: str, table: Table, slew: float, load: float) -> list[str]:
    found = []
    for variable, axis, x in ((table.variable_1, table.index_1, slew), (table.variable_2, table.index_2, load)):
        if axis is None:
            continue
        low, high = float(axis[0]), float(axis[-1])
        if x < low * (1 - AXIS_ROUNDING):
            found.append(f"{name} {variable} {x:.6g} below the first index {low:.6g}")
        elif x > high * (1 + AXIS_ROUNDING):
            found.append(f"{name} {variable} {x:.6g} above the last index {high:.6g}")
    return found


def stage_lookup(library: Library, stage: Stage, arc: Arc, input_edge: str, slew: float,
                 load: float) -> Lookup:
    out = stage.output_edge(input_edge)
    names = (f"cell_{out}", f"{out}_transition")
    missing = [n for n in names if n not in arc.tables]
    name = arc_name(stage.cell, arc.related_pin, stage.output_pin, arc.timing_type, arc.when)
    if missing:
        raise PredictError(f"{library.path}: {name} has no {', '.join(missing)}")
    delay_table, slew_table = (arc.tables[n] for n in names)
    outside = _outside(names[0], delay_table, slew, load) + _outside(names[1], slew_table, slew, load)
    return Lookup(stage.instance, stage.cell, name, arc.when, input_edge, out, slew, load,
                  lookup(delay_table, slew, load), lookup(slew_table, slew, load), outside)


def lap(library: Library, ring: Ring, arcs: dict[str, Arc], loads: dict[str, dict[str, float]],
        input_edge: str, slew: float) -> PredictedLap:
    stages = []
    edge = input_edge
    for stage in ring.stages:
        load = loads[stage.output_net][stage.output_edge(edge)]
        step = stage_lookup(library, stage, arcs[stage.instance], edge, slew, load)
        stages.append(step)
        edge, slew = step.output_edge, step.output_slew
    return PredictedLap(input_edge, stages[0].input_slew, stages)


def predict(ring: Ring, library: Library, loads: dict[str, dict[str, float]], start_slew: float = START_SLEW,
            max_rounds: int = MAX_ROUNDS, tolerance: float = SLEW_TOLERANCE) -> Prediction:
    """The ring's period as the sum of its stage delays over a rising and a falling lap, with the
    slew at the break iterated to a fixed point. loads are total net loads, F, by net and then by
    the net's edge."""
    missing = [stage.output_net for stage in ring.stages
               if not all(edge in loads.get(stage.output_net, {}) for edge in EDGES)]
    if missing:
        raise PredictError(f"ring {ring.name}: no load for net {', '.join(missing)}")
    arcs = {stage.instance: stage_arc(library, stage) for stage in ring.stages}

    # The falling lap starts from the slew the rising lap ends with, not from slews["fall"], so
    # each round closes the loop once. OpenSTA times both laps in one run and can't do this.
    def time_round(slews: dict[str, float]) -> Prediction:
        rising = lap(library, ring, arcs, loads, "rise", slews["rise"])
        falling = lap(library, ring, arcs, loads, "fall", rising.output_slew)
        return Prediction(ring.name, library.name, {"rise": rising, "fall": falling}, 0)

    result, rounds = settle_laps(ring, library, arcs, loads, time_round, PredictError, start_slew, max_rounds,
                                 tolerance)
    return Prediction(ring.name, library.name, result.laps, rounds)


# RANGE

def range_problems(prediction: Prediction, library: Library, ring: Ring) -> list[str]:
    """Why a prediction cannot be judged: a lookup past an axis end, a slew past the input pin's
    max_transition or a load past the output pin's max_capacitance."""
    problems = prediction.outside()
    default = library.attributes.get("default_max_transition")
    for predicted in prediction.laps.values():
        for step in predicted.stages:
            stage = ring.stage(step.instance)
            cell = library.cell(stage.cell)
            limit = cell.pins[stage.input_pin].max_transition
            if limit is None and default is not None:
                limit = float(default) * library.units.time
            if limit is not None and step.input_slew > limit * (1 + AXIS_ROUNDING):
                problems.append(f"{step.instance} ({step.arc}) input slew {step.input_slew:.6g} s above "
                                f"max_transition {limit:.6g} s")
            cap = cell.pins[stage.output_pin].max_capacitance
            if cap is not None and step.load > cap * (1 + AXIS_ROUNDING):
                problems.append(f"{step.instance} ({step.arc}) load {step.load:.6g} F above "
                                f"max_capacitance {cap:.6g} F")
    return problems


def period_error(predicted: float, simulated: float) -> float:
    """(predicted - simulated) / simulated: negative is optimistic (a shorter period than the ring's)."""
    return (predicted - simulated) / simulated


def direction(error: float) -> str:
    return "optimistic" if error < 0 else "pessimistic" if error > 0 else "exact"
