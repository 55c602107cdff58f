from __future__ import annotations

import hashlib
from dataclasses import dataclass, field
from typing import Callable

import numpy as np

from jorocheck.char.g2 import ROUNDING
from jorocheck.errors import JorocheckError
from jorocheck.liberty import function
from jorocheck.liberty.model import Arc, Cell

MAX_POINTS_PER_AXIS = 9
UNSEEN_PER_PIN = 12
UNSEEN_IN_LAST_INTERVAL = 3   # per axis, among UNSEEN_PER_PIN
UNSEEN_SEED = 20261219


class PlanError(JorocheckError, ValueError):
    pass


@dataclass
class GroupPlan:
    index: int                  # position among the output pin's timing() groups
    arc: Arc                    # the kit's group; its tables serve only to size windows
    states: list[str]           # side states as `state_string`, e.g. "A1&!A2"


@dataclass
class PinPlan:
    """Every timing() group of one output pin and one related pin, on one grid. The grid starts as
    the kit's, which stays in kit_index_1 and kit_index_2 while refinement grows index_1 and index_2."""
    cell: str
    output: str
    related_pin: str
    function: str
    inputs: list[str]
    groups: list[GroupPlan]
    kit_index_1: np.ndarray     # s
    kit_index_2: np.ndarray     # F
    states: list[str] = field(default_factory=list)
    index_1: np.ndarray = None
    index_2: np.ndarray = None
    checked: set = field(default_factory=set)          # intervals whose centres were simulated
    refinement: list[dict] = field(default_factory=list)   # one entry per round

    def __post_init__(self):
        if self.index_1 is None:
            self.index_1 = np.array(self.kit_index_1, dtype=float)
        if self.index_2 is None:
            self.index_2 = np.array(self.kit_index_2, dtype=float)

    @property
    def key(self) -> str:
        return f"{self.cell}/{self.related_pin}-{self.output}"

    def grid_points(self) -> list[tuple[float, float]]:
        return [(float(slew), float(load)) for slew in self.index_1 for load in self.index_2]


def parse_state(text: str) -> dict[str, bool]:
    if not text:
        return {}
    out = {}
    for lit in text.split("&"):
        out[lit.lstrip("!")] = not lit.startswith("!")
    return out


def output_edge(plan: PinPlan, state: str, in_edge: str) -> str | None:
    """The output edge that an input edge makes in a side state, from the function."""
    expression = function.parse(plan.function)
    side = parse_state(state)
    before = in_edge == "fall"
    out_before = expression.eval({**side, plan.related_pin: before})
    out_after = expression.eval({**side, plan.related_pin: not before})
    if out_before == out_after:
        return None
    return "rise" if out_after else "fall"


def plan_cell(cell: Cell) -> list[PinPlan]:
    """One PinPlan per (output pin, related pin) of the kit cell's combinational arcs."""
    inputs = [p.name for p in cell.inputs()]
    plans: list[PinPlan] = []
    for out in cell.outputs():
        if out.function is None:
            raise PlanError(f"{cell.name}.{out.name}: an output with no function")
        by_pin: dict[str, list[GroupPlan]] = {}
        for i, arc in enumerate(out.arcs):
            if arc.timing_type != "combinational":
                raise PlanError(f"{cell.name}.{out.name} <- {arc.related_pin}: timing_type "
                                f"{arc.timing_type} is not built yet (combinational only)")
            states = function.sensitising_states(out.function, arc.related_pin, inputs, arc.when)
            if not states:
                raise PlanError(f"{cell.name}.{out.name} <- {arc.related_pin} when {arc.when!r}: "
                                f"no side state sensitises the arc")
            names = [function.state_string(s) for s in states]
            by_pin.setdefault(arc.related_pin, []).append(GroupPlan(i, arc, names))
        for pin, groups in by_pin.items():
            index_1, index_2 = kit_grid(cell.name, groups)
            states = sorted({s for g in groups for s in g.states})
            plans.append(PinPlan(cell.name, out.name, pin, out.function, inputs, groups,
                                 index_1, index_2, states))
    return plans


def kit_grid(cell: str, groups: list[GroupPlan]) -> tuple[np.ndarray, np.ndarray]:
    grids = set()
    for group in groups:
        for table in group.arc.tables.values():
            if table.index_2 is None:
                raise PlanError(f"{cell} <- {group.arc.related_pin}: a 1-D delay table is not built yet")
            grids.add((tuple(table.index_1), tuple(table.index_2)))
    if len(grids) != 1:
        raise PlanError(f"{cell} <- {groups[0].arc.related_pin}: the kit's tables use {len(grids)} "
                        f"grids; one shared grid was expected")
    i1, i2 = grids.pop()
    return np.array(i1), np.array(i2)


def centre_points(index_1: np.ndarray, index_2: np.ndarray, checked: set | None = None
                  ) -> list[tuple[int, tuple, float, float]]:
    """The centres to check: each interval's centre on each axis at every grid value of the other axis
    (axis 1 moves the slew, axis 2 the load), and the centre of each grid cell (axis 0), where
    bilinear interpolation's cross term shows. Returns (axis, (i, j), slew, load): for axis 1 the
    interval i and load row j, for axis 2 the slew row i and interval j, for axis 0 the cell (i, j).
    Intervals and cells in `checked` (see `intervals`) are left out."""
    checked = checked or set()
    n1, n2 = len(index_1), len(index_2)
    m1 = [float(0.5 * (index_1[i] + index_1[i + 1])) for i in range(n1 - 1)]
    m2 = [float(0.5 * (index_2[j] + index_2[j + 1])) for j in range(n2 - 1)]
    new1 = [i for i in range(n1 - 1) if (1, float(index_1[i]), float(index_1[i + 1])) not in checked]
    new2 = [j for j in range(n2 - 1) if (2, float(index_2[j]), float(index_2[j + 1])) not in checked]
    centres = [(1, (i, j), m1[i], float(index_2[j])) for i in new1 for j in range(n2)]
    centres += [(2, (i, j), float(index_1[i]), m2[j]) for j in new2 for i in range(n1)]
    centres += [(0, (i, j), m1[i], m2[j]) for i in range(n1 - 1) for j in range(n2 - 1)
                if i in new1 or j in new2]
    return centres


def intervals(index_1: np.ndarray, index_2: np.ndarray) -> set[tuple[int, float, float]]:
    return ({(1, float(a), float(b)) for a, b in zip(index_1, index_1[1:])}
            | {(2, float(a), float(b)) for a, b in zip(index_2, index_2[1:])})


def attribute_misses(ratios: list[tuple[int, tuple, float]]) -> tuple[dict[int, float], dict[int, float]]:
    """Worst miss ratio per interval of each axis. A cell centre's miss goes to the axis whose own
    interval centres on that cell's sides miss more (the larger of the two; axis 1 on a tie)."""
    w1: dict[int, float] = {}
    w2: dict[int, float] = {}
    side1: dict[tuple, float] = {}
    side2: dict[tuple, float] = {}
    for axis, (i, j), r in ratios:
        if axis == 1:
            w1[i] = max(w1.get(i, 0.0), r)
            for cell in ((i, j), (i, j - 1)):
                side1[cell] = max(side1.get(cell, 0.0), r)
        elif axis == 2:
            w2[j] = max(w2.get(j, 0.0), r)
            for cell in ((i, j), (i - 1, j)):
                side2[cell] = max(side2.get(cell, 0.0), r)
    for axis, (i, j), r in ratios:
        if axis == 0:
            if side1.get((i, j), 0.0) >= side2.get((i, j), 0.0):
                w1[i] = max(w1.get(i, 0.0), r)
            else:
                w2[j] = max(w2.get(j, 0.0), r)
    return w1, w2


def refine(index: np.ndarray, worst_by_interval: dict[int, float]) -> np.ndarray:
    """Add the midpoint of each interval whose centre missed G2's bar (ratio > 1), worst first, up to 9 points."""
    room = MAX_POINTS_PER_AXIS - len(index)
    missed = sorted((r, k) for k, r in worst_by_interval.items() if r > 1.0 + ROUNDING)
    chosen = [k for r, k in sorted(missed, reverse=True)[:max(room, 0)]]
    mids = [0.5 * (index[k] + index[k + 1]) for k in chosen]
    return np.array(sorted(list(index) + mids))


# GRID REFINEMENT

Simulate = Callable[[list[tuple["PinPlan", list[tuple[float, float]]]], str], None]
CentreRatios = Callable[["PinPlan", list[tuple[int, tuple, float, float]]], list[tuple[int, tuple, float]]]


def refine_grids(plans: list[PinPlan], simulate: Simulate, centre_ratios: CentreRatios) -> None:
    """Grow each plan's grid until bilinear interpolation meets G2's bar at every interval and cell
    centre, or the axis holds MAX_POINTS_PER_AXIS points. simulate(points per plan, stage) runs the
    points not run yet; centre_ratios(plan, centres) gives (axis, (i, j), miss ratio) per centre and
    table, from those runs."""
    for round_number in range(2 * MAX_POINTS_PER_AXIS):
        simulate([(plan, plan.grid_points()) for plan in plans], f"grid, round {round_number}")

        # interval and cell centres not yet checked
        centres = {plan.key: centre_points(plan.index_1, plan.index_2, plan.checked) for plan in plans}
        if not any(centres.values()):
            break
        simulate([(plan, [(slew, load) for _, _, slew, load in centres[plan.key]]) for plan in plans],
                 f"interval centres, round {round_number}")

        # midpoints where a centre missed
        grown = False
        for plan in plans:
            worst_1, worst_2 = attribute_misses(centre_ratios(plan, centres[plan.key]))
            plan.checked |= intervals(plan.index_1, plan.index_2)
            new_1, new_2 = refine(plan.index_1, worst_1), refine(plan.index_2, worst_2)
            plan.refinement.append({
                "index_1_worst": {f"{plan.index_1[k]:.6g}..{plan.index_1[k + 1]:.6g}": r
                                  for k, r in worst_1.items()},
                "index_2_worst": {f"{plan.index_2[k]:.6g}..{plan.index_2[k + 1]:.6g}": r
                                  for k, r in worst_2.items()},
                "added_1": sorted(set(map(float, new_1)) - set(map(float, plan.index_1))),
                "added_2": sorted(set(map(float, new_2)) - set(map(float, plan.index_2)))})
            grown |= len(new_1) > len(plan.index_1) or len(new_2) > len(plan.index_2)
            plan.index_1, plan.index_2 = new_1, new_2
        if not grown:
            break
    else:
        raise PlanError(f"grid refinement did not end within {2 * MAX_POINTS_PER_AXIS} rounds")

    simulate([(plan, plan.grid_points()) for plan in plans], "grid, last fill")


# UNSEEN POINTS

def _seed(key: str) -> int:
    digest = hashlib.sha256(f"{UNSEEN_SEED}:{key}".encode()).digest()
    return int.from_bytes(digest[:8], "little")


def unseen_points(key: str, index_1: np.ndarray, index_2: np.ndarray,
                  n: int = UNSEEN_PER_PIN, n_last: int = UNSEEN_IN_LAST_INTERVAL) -> list[tuple[float, float]]:
    """Points never used to build the tables: off the grid in both axes, some in each last interval.

    The seed is fixed and derived from the pin's key, so the same pin always gets the same points."""
    if len(index_1) < 2 or len(index_2) < 2:
        raise PlanError(f"{key}: unseen points need at least two points on each axis")
    rng = np.random.default_rng(_seed(key))
    last_1, last_2 = len(index_1) - 2, len(index_2) - 2
    points = []
    for i in range(n):
        k1 = last_1 if i < n_last else int(rng.integers(0, last_1 + 1))
        k2 = last_2 if (i == 0 or n_last <= i < 2 * n_last) else int(rng.integers(0, last_2 + 1))
        f1, f2 = rng.uniform(0.15, 0.85, size=2)
        slew = index_1[k1] + f1 * (index_1[k1 + 1] - index_1[k1])
        load = index_2[k2] + f2 * (index_2[k2 + 1] - index_2[k2])
        points.append((float(slew), float(load)))
    return points
