"""What to simulate for a cell: the side states of each timing() group, the grid, unseen points.

States follow the kit's arc structure: for each output pin and related pin, every timing() group
keeps its `when`; its side states are the assignments of the other inputs that sensitise the arc
and that its `when` allows (all sensitising states where it has none). The grid starts from the
kit's own index values so that findings compare at the kit's points (jorocheck architecture, section 4.4).
"""
from __future__ import annotations

import hashlib
from dataclasses import dataclass, field

import numpy as np

from jorocheck.char.gate import ROUNDING
from jorocheck.liberty import function
from jorocheck.liberty.model import Arc, Cell

MAX_POINTS_PER_AXIS = 9
UNSEEN_PER_PIN = 12
UNSEEN_IN_LAST_INTERVAL = 3   # per axis, among UNSEEN_PER_PIN
UNSEEN_SEED = 20261219


class PlanError(ValueError):
    pass


@dataclass
class GroupPlan:
    """One kit timing() group and the side states that make it."""
    index: int                  # position among the output pin's timing() groups
    arc: Arc                    # the kit's group (structure and tables; tables serve only for windows)
    states: list[str]           # side states as `state_string`, e.g. "A1&!A2"


@dataclass
class PinPlan:
    """All groups of one output pin that share one related pin, on one grid."""
    cell: str
    output: str
    related_pin: str
    function: str
    inputs: list[str]
    groups: list[GroupPlan]
    index_1: np.ndarray         # s
    index_2: np.ndarray         # F
    states: list[str] = field(default_factory=list)

    @property
    def key(self) -> str:
        return f"{self.cell}/{self.related_pin}-{self.output}"


def parse_state(text: str) -> dict[str, bool]:
    if not text:
        return {}
    out = {}
    for lit in text.split("&"):
        out[lit.lstrip("!")] = not lit.startswith("!")
    return out


def output_edge(pp: PinPlan, state: str, in_edge: str) -> str | None:
    """The output edge that an input edge makes in a side state, from the function."""
    f = function.parse(pp.function)
    side = parse_state(state)
    v0 = in_edge == "fall"
    o0 = f.eval({**side, pp.related_pin: v0})
    o1 = f.eval({**side, pp.related_pin: not v0})
    if o0 == o1:
        return None
    return "rise" if o1 else "fall"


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
    for g in groups:
        for t in g.arc.tables.values():
            if t.index_2 is None:
                raise PlanError(f"{cell} <- {g.arc.related_pin}: a 1-D delay table is not built yet")
            grids.add((tuple(t.index_1), tuple(t.index_2)))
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
    pts = [(1, (i, j), m1[i], float(index_2[j])) for i in new1 for j in range(n2)]
    pts += [(2, (i, j), float(index_1[i]), m2[j]) for j in new2 for i in range(n1)]
    pts += [(0, (i, j), m1[i], m2[j]) for i in range(n1 - 1) for j in range(n2 - 1) if i in new1 or j in new2]
    return pts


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
    pts = []
    for i in range(n):
        k1 = last_1 if i < n_last else int(rng.integers(0, last_1 + 1))
        k2 = last_2 if (i == 0 or n_last <= i < 2 * n_last) else int(rng.integers(0, last_2 + 1))
        f1, f2 = rng.uniform(0.15, 0.85, size=2)
        s = index_1[k1] + f1 * (index_1[k1 + 1] - index_1[k1])
        c = index_2[k2] + f2 * (index_2[k2 + 1] - index_2[k2])
        pts.append((float(s), float(c)))
    return pts
