from __future__ import annotations

import hashlib
import math
from dataclasses import dataclass, field
from typing import Callable

import numpy as np

from jorocheck.char.g2 import ROUNDING
from jorocheck.errors import JorocheckError
from jorocheck.liberty import function
from jorocheck.liberty.model import Arc, Cell, table_edge

MAX_ROUNDS = 4              # rounds of refinement that add points
REFINE_SHARE = 0.8          # of G2's bar: a probe past it splits its interval
GEOMETRIC_SPAN = 2.0        # an interval wider than this ratio is probed at its geometric centre too
UNSEEN_POINTS = 12            # per arc plan and output edge
UNSEEN_IN_LAST_INTERVAL = 3   # per axis, among UNSEEN_POINTS
UNSEEN_SEED = 20261219

COMBINATIONAL = "combinational"
ENABLE = "three_state_enable"
DISABLE = "three_state_disable"
TIMING_TYPES = (COMBINATIONAL, ENABLE, DISABLE)


class PlanError(JorocheckError, ValueError):
    pass


@dataclass
class GroupPlan:
    index: int                  # position among the output pin's timing() groups
    arc: Arc                    # the kit's group; its tables serve only to size windows
    states: list[str]           # side states as `state_string`, e.g. "A1&!A2"
    grids: dict = field(default_factory=dict)   # edge -> (index_1 s, loads F) of its tables

    def grid(self, edge: str) -> tuple[np.ndarray, np.ndarray]:
        if edge not in self.grids:
            raise PlanError(f"{self.arc.related_pin} group {self.index}: no {edge} grid set")
        return self.grids[edge]


@dataclass
class ArcPlan:
    """Every timing() group of one output pin, one related pin and one timing_type, refined on one
    grid. The grid starts as the kit's, which stays in kit_index_1 and kit_index_2 while refinement
    grows index_1 and index_2. The load axis is the capacitance the deck places on the output: for
    an output with a capacitance of its own the kit's index_2 less the kit's capacitance for the
    table's edge (kit_pin_capacitance)."""
    cell: str
    output: str
    related_pin: str
    function: str
    inputs: list[str]
    groups: list[GroupPlan]
    kit_index_1: np.ndarray     # s
    kit_index_2: np.ndarray     # F, external load
    states: list[str] = field(default_factory=list)
    index_1: np.ndarray = None
    index_2: np.ndarray = None
    checked: set = field(default_factory=set)          # centre_key of each centre simulated
    refinement: list[dict] = field(default_factory=list)   # one entry per round
    misses_left: list = field(default_factory=list)    # (slew, load, when, table, ratio) after the last round
    timing_type: str = COMBINATIONAL
    three_state: str | None = None                     # the output's three_state expression
    kit_pin_capacitance: dict = field(default_factory=lambda: {"rise": 0.0, "fall": 0.0})   # F

    def __post_init__(self):
        if self.index_1 is None:
            self.index_1 = np.array(self.kit_index_1, dtype=float)
        if self.index_2 is None:
            self.index_2 = np.array(self.kit_index_2, dtype=float)

    @property
    def key(self) -> str:
        kind = "" if self.timing_type == COMBINATIONAL else f"/{self.timing_type}"
        return f"{self.cell}/{self.related_pin}-{self.output}{kind}"

    def grid_points(self) -> list[tuple[float, float]]:
        return [(float(slew), float(load)) for slew in self.index_1 for load in self.index_2]


def parse_state(text: str) -> dict[str, bool]:
    if not text:
        return {}
    levels = {}
    for literal in text.split("&"):
        levels[literal.lstrip("!")] = not literal.startswith("!")
    return levels


def output_edge(plan: ArcPlan, state: str, in_edge: str) -> str | None:
    """The output edge that an input edge makes in a side state. A combinational arc follows the
    function. An enable arc drives the output from the other rail to the function's value. A
    disable arc releases the output, which leaves its driven rail through the pull, so a driven 1
    makes the fall tables (1 to Z) and a driven 0 the rise tables (0 to Z)."""
    side = parse_state(state)
    before = in_edge == "fall"
    at_before = {**side, plan.related_pin: before}
    at_after = {**side, plan.related_pin: not before}
    expression = function.parse(plan.function)
    if plan.timing_type == COMBINATIONAL:
        out_before, out_after = expression.eval(at_before), expression.eval(at_after)
        if out_before == out_after:
            return None
        return "rise" if out_after else "fall"
    off = function.parse(plan.three_state)
    if plan.timing_type == ENABLE and off.eval(at_before) and not off.eval(at_after):
        return "rise" if expression.eval(at_after) else "fall"
    if plan.timing_type == DISABLE and not off.eval(at_before) and off.eval(at_after):
        return "fall" if expression.eval(at_before) else "rise"
    return None


def _driver_states(cell: Cell, out, arc, inputs: list[str]) -> list[dict]:
    """Side states of a group: for a combinational arc those that sensitise it with the driver on;
    for an enable or disable arc those in which the related pin turns the driver on or off."""
    off = function.parse(out.three_state) if out.three_state else None
    if arc.timing_type == COMBINATIONAL:
        states = function.sensitising_states(out.function, arc.related_pin, inputs, arc.when)
        if off is not None:
            states = [s for s in states if not off.eval({**s, arc.related_pin: False})
                      and not off.eval({**s, arc.related_pin: True})]
        return states
    if off is None:
        raise PlanError(f"{cell.name}.{out.name} <- {arc.related_pin}: {arc.timing_type} on an output "
                        f"with no three_state")
    condition = function.parse(arc.when) if arc.when else None
    others = [name for name in inputs if name != arc.related_pin]
    states = []
    for side in function.assignments(others):
        if condition is not None and not any(condition.eval({**side, arc.related_pin: v}) for v in (False, True)):
            continue
        if off.eval({**side, arc.related_pin: False}) != off.eval({**side, arc.related_pin: True}):
            states.append(side)
    return states


def kit_pin_capacitance(cell: Cell, out) -> dict[str, float]:
    """The kit's own capacitance of an output for each edge, which its tables' index_2 includes."""
    if out.three_state is None:
        return {"rise": 0.0, "fall": 0.0}
    rise = out.rise_capacitance if out.rise_capacitance is not None else out.capacitance
    fall = out.fall_capacitance if out.fall_capacitance is not None else out.capacitance
    if rise is None or fall is None:
        raise PlanError(f"{cell.name}.{out.name}: a three-state output with no capacitance in the kit")
    return {"rise": float(rise), "fall": float(fall)}


def plan_cell(cell: Cell) -> list[ArcPlan]:
    """One ArcPlan per (output pin, related pin, timing_type) of the kit cell's arcs."""
    inputs = [p.name for p in cell.inputs()]
    plans: list[ArcPlan] = []
    for out in cell.outputs():
        if out.function is None:
            raise PlanError(f"{cell.name}.{out.name}: an output with no function")
        by_pin: dict[tuple[str, str], list[GroupPlan]] = {}
        for i, arc in enumerate(out.arcs):
            if arc.timing_type not in TIMING_TYPES:
                raise PlanError(f"{cell.name}.{out.name} <- {arc.related_pin}: timing_type "
                                f"{arc.timing_type} is not built yet")
            states = _driver_states(cell, out, arc, inputs)
            if not states:
                raise PlanError(f"{cell.name}.{out.name} <- {arc.related_pin} when {arc.when!r}: "
                                f"no side state sensitises the arc")
            names = [function.state_string(s) for s in states]
            by_pin.setdefault((arc.related_pin, arc.timing_type), []).append(GroupPlan(i, arc, names))
        own = kit_pin_capacitance(cell, out)
        for (pin, timing_type), groups in by_pin.items():
            index_1, index_2 = kit_grid(cell.name, groups, own)
            states = sorted({s for g in groups for s in g.states})
            plans.append(ArcPlan(cell.name, out.name, pin, out.function, inputs, groups,
                                 index_1, index_2, states, timing_type=timing_type,
                                 three_state=out.three_state, kit_pin_capacitance=own))
    return plans


def external_loads(index_2, capacitance: float) -> np.ndarray:
    """A kit load axis less the kit's own pin capacitance. The kit prints its index_2 to six
    significant digits, so the difference is rounded to six as well (0.134099 - 0.0044993 pF is
    0.1296 pF, as 0.137004 - 0.00740361 pF is)."""
    if capacitance == 0.0:
        return np.array(index_2, dtype=float)
    return np.array([float(f"{float(x) - capacitance:.6g}") for x in index_2])


def kit_grid(cell: str, groups: list[GroupPlan], own: dict[str, float] | None = None
             ) -> tuple[np.ndarray, np.ndarray]:
    own = own or {"rise": 0.0, "fall": 0.0}
    grids = set()
    for group in groups:
        for name, table in group.arc.tables.items():
            if table.index_2 is None:
                raise PlanError(f"{cell} <- {group.arc.related_pin}: a 1-D delay table is not built yet")
            loads = external_loads(table.index_2, own[table_edge(name)])
            if loads[0] <= 0:
                raise PlanError(f"{cell} <- {group.arc.related_pin} {name}: the kit's first index_2 "
                                f"{table.index_2[0]:.6g} F is not above its pin capacitance "
                                f"{own[table_edge(name)]:.6g} F")
            grids.add((tuple(table.index_1), tuple(loads)))
    if len(grids) != 1:
        raise PlanError(f"{cell} <- {groups[0].arc.related_pin}: the kit's tables use {len(grids)} "
                        f"grids; one shared grid was expected")
    index_1, index_2 = grids.pop()
    return np.array(index_1), np.array(index_2)


def set_plan_grids(plan: ArcPlan) -> None:
    """Every table of every group on the plan's own (refined) grid."""
    for group in plan.groups:
        group.grids = {edge: (np.array(plan.index_1), np.array(plan.index_2)) for edge in ("rise", "fall")}


def interval_centres(index: np.ndarray) -> list[list[float]]:
    """The probes of each interval: its arithmetic centre, and its geometric centre first where the
    interval's end is more than GEOMETRIC_SPAN times its start."""
    centres = []
    for a, b in zip(index, index[1:]):
        a, b = float(a), float(b)
        probes = [0.5 * (a + b)]
        if b > GEOMETRIC_SPAN * a:
            probes.insert(0, math.sqrt(a * b))
        centres.append(probes)
    return centres


def centre_key(axis: int, slew: float, load: float) -> tuple[int, float, float]:
    return (axis, float(f"{slew:.9e}"), float(f"{load:.9e}"))


def centre_points(index_1: np.ndarray, index_2: np.ndarray, checked: set | None = None
                  ) -> list[tuple[int, tuple, float, float]]:
    """The centres to check: each interval's probes on each axis at every grid value of the other axis
    (axis 1 moves the slew, axis 2 the load), and each grid cell at every combination of its two
    intervals' probes (axis 0), where bilinear interpolation's cross term shows. Returns (axis, (i, j),
    slew, load): for axis 1 the interval i and load row j, for axis 2 the slew row i and interval j,
    for axis 0 the cell (i, j). Centres whose `centre_key` is in `checked` are left out."""
    checked = checked or set()
    probes_1, probes_2 = interval_centres(index_1), interval_centres(index_2)
    centres = [(1, (i, j), slew, float(load)) for i, slews in enumerate(probes_1) for j, load in enumerate(index_2)
               for slew in slews]
    centres += [(2, (i, j), float(slew), load) for i, slew in enumerate(index_1) for j, loads in enumerate(probes_2)
                for load in loads]
    centres += [(0, (i, j), slew, load) for i, slews in enumerate(probes_1) for j, loads in enumerate(probes_2)
                for slew in slews for load in loads]
    return [centre for centre in centres if centre_key(centre[0], centre[2], centre[3]) not in checked]


def attribute_misses(ratios: list[tuple[tuple, float]]) -> tuple[dict[int, tuple[float, float]],
                                                                   dict[int, tuple[float, float]]]:
    """The worst miss ratio per interval of each axis and the probe it was seen at, as
    {interval: (ratio, position)}. A cell centre's miss goes to the axis whose own interval centres
    on that cell's sides miss more (the larger of the two; axis 1 on a tie). Of equal ratios in one
    interval the lower position is kept, so the result does not depend on the order given."""
    worst_1: dict[int, tuple[float, float]] = {}
    worst_2: dict[int, tuple[float, float]] = {}
    sides_1: dict[tuple, float] = {}     # per grid cell, the worst axis-1 centre on its sides
    sides_2: dict[tuple, float] = {}

    def keep(worst: dict, k: int, ratio: float, position: float) -> None:
        old = worst.get(k)
        if old is None or (ratio, -position) > (old[0], -old[1]):
            worst[k] = (ratio, position)

    for (axis, (i, j), slew, load), ratio in ratios:
        if axis == 1:
            keep(worst_1, i, ratio, slew)
            for cell in ((i, j), (i, j - 1)):
                sides_1[cell] = max(sides_1.get(cell, 0.0), ratio)
        elif axis == 2:
            keep(worst_2, j, ratio, load)
            for cell in ((i, j), (i - 1, j)):
                sides_2[cell] = max(sides_2.get(cell, 0.0), ratio)
    for (axis, (i, j), slew, load), ratio in ratios:
        if axis == 0:
            if sides_1.get((i, j), 0.0) >= sides_2.get((i, j), 0.0):
                keep(worst_1, i, ratio, slew)
            else:
                keep(worst_2, j, ratio, load)
    return worst_1, worst_2


def refine(index: np.ndarray, worst_by_interval: dict[int, tuple[float, float]]) -> np.ndarray:
    """A point at the worst probe of each interval whose probe is past REFINE_SHARE of G2's bar. The
    error between probes can exceed the probes' own, so the split comes before the bar is reached."""
    added = [position for ratio, position in worst_by_interval.values() if ratio > REFINE_SHARE * (1.0 + ROUNDING)]
    return np.array(sorted([float(x) for x in index] + added))


# GRID REFINEMENT

Simulate = Callable[[list[tuple["ArcPlan", list[tuple[float, float]]]], str], None]
CentreRatios = Callable[["ArcPlan", list[tuple[int, tuple, float, float]]],
                        list[tuple[tuple, list[tuple[str, str, float]]]]]


def refine_grids(plans: list[ArcPlan], simulate: Simulate, centre_ratios: CentreRatios) -> None:
    """Grow each plan's grid for MAX_ROUNDS rounds, each adding a point at the worst probe of every
    interval whose centres are past REFINE_SHARE of G2's bar, then check the last round's new
    centres once more. What still misses the bar itself there stays in plan.misses_left, one entry
    per centre and table.
    simulate(points per plan, step) runs the points not run yet; centre_ratios(plan, centres) gives
    each centre with (group's when, table, miss ratio) of every table, from those runs."""
    for plan in plans:
        plan.misses_left = []
    for round_number in range(MAX_ROUNDS + 1):
        simulate([(plan, plan.grid_points()) for plan in plans], f"grid, round {round_number}")

        # centres not yet checked
        centres = {plan.key: centre_points(plan.index_1, plan.index_2, plan.checked) for plan in plans}
        if not any(centres.values()):
            break
        simulate([(plan, [(slew, load) for _, _, slew, load in centres[plan.key]]) for plan in plans],
                 f"interval centres, round {round_number}")

        # a point at the worst probe where a centre missed; after the last round only the record
        grown = False
        for plan in plans:
            found = centre_ratios(plan, centres[plan.key])
            plan.checked |= {centre_key(axis, slew, load) for axis, _, slew, load in centres[plan.key]}
            worst_1, worst_2 = attribute_misses([(centre, max(r for _, _, r in tables)) for centre, tables in found])
            last = round_number == MAX_ROUNDS
            new_1 = plan.index_1 if last else refine(plan.index_1, worst_1)
            new_2 = plan.index_2 if last else refine(plan.index_2, worst_2)
            plan.refinement.append({
                "index_1_worst": {f"{plan.index_1[k]:.6g}..{plan.index_1[k + 1]:.6g}": r
                                  for k, (r, _) in sorted(worst_1.items())},
                "index_2_worst": {f"{plan.index_2[k]:.6g}..{plan.index_2[k + 1]:.6g}": r
                                  for k, (r, _) in sorted(worst_2.items())},
                "added_1": sorted(set(map(float, new_1)) - set(map(float, plan.index_1))),
                "added_2": sorted(set(map(float, new_2)) - set(map(float, plan.index_2)))})
            if last:
                plan.misses_left = [(slew, load, when, table, ratio) for (_, _, slew, load), tables in found
                                    for when, table, ratio in tables if ratio > 1.0 + ROUNDING]
            grown |= len(new_1) > len(plan.index_1) or len(new_2) > len(plan.index_2)
            plan.index_1, plan.index_2 = new_1, new_2
        if not grown:
            break

    simulate([(plan, plan.grid_points()) for plan in plans], "grid, last fill")


# UNSEEN POINTS

def _seed(key: str) -> int:
    digest = hashlib.sha256(f"{UNSEEN_SEED}:{key}".encode()).digest()
    return int.from_bytes(digest[:8], "little")


def unseen_points(key: str, index_1: np.ndarray, index_2: np.ndarray,
                  n: int = UNSEEN_POINTS, n_last: int = UNSEEN_IN_LAST_INTERVAL) -> list[tuple[float, float]]:
    """Points never used to build the tables: off the grid in both axes, some in each last interval.

    The seed is fixed and derived from the key (arc plan and edge), so a table always gets the same points."""
    if len(index_1) < 2 or len(index_2) < 2:
        raise PlanError(f"{key}: unseen points need at least two points on each axis")
    rng = np.random.default_rng(_seed(key))
    last_1, last_2 = len(index_1) - 2, len(index_2) - 2
    points = []
    for i in range(n):
        interval_1 = last_1 if i < n_last else int(rng.integers(0, last_1 + 1))
        interval_2 = last_2 if (i == 0 or n_last <= i < 2 * n_last) else int(rng.integers(0, last_2 + 1))
        fraction_1, fraction_2 = rng.uniform(0.15, 0.85, size=2)
        slew = index_1[interval_1] + fraction_1 * (index_1[interval_1 + 1] - index_1[interval_1])
        load = index_2[interval_2] + fraction_2 * (index_2[interval_2 + 1] - index_2[interval_2])
        points.append((float(slew), float(load)))
    return points
