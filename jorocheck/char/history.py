from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

from jorocheck.char import delay
from jorocheck.char.characterise import table_key
from jorocheck.char.conditions import TRAN_OPTIONS, CellNetlist, CornerConditions
from jorocheck.char.grid import grid_path, read_grid, require
from jorocheck.char.plan import COMBINATIONAL, ArcPlan, GroupPlan, output_edge, parse_state, plan_cell
from jorocheck.corners import check_corner_header, load_corner, load_kit
from jorocheck.errors import JorocheckError
from jorocheck.files import read_json, replace_file
from jorocheck.liberty.model import Cell
from jorocheck.liberty.read import kit_liberty_path, read_library
from jorocheck.netlist import prepare_cell_netlist
from jorocheck.spice.deck import num, render
from jorocheck.spice.measure import Record
from jorocheck.spice.run import Deck, Runner
from jorocheck.waveform import read_shape

TEMPLATE = "history.sp.j2"
GENERATOR = "jorocheck history (jorocheck/char/history.py)"
EDGES = delay.EDGES
SPACING_WINDOWS = 1          # from the end of the opposite input edge to the start of the measured one

# A ring stage gets a note where the history moves its delay by this share of the delay from DC or
# more. Our delay measurement repeats to far better than this (reltol 1e-4), and it is half of the
# 2% within which we expect a ring period from our Liberty to lie.
RESIDUAL_BOUND = 0.01


class HistoryError(JorocheckError, ValueError):
    pass


@dataclass(frozen=True)
class HistoryArc:
    cell: str
    related_pin: str
    output: str
    side: str               # the side state the rings tie, e.g. A2&!B1

    def __str__(self) -> str:
        return f"{self.cell} {self.related_pin}->{self.output}" + (f" ({self.side})" if self.side else "")

    def matches(self, cell: str, related_pin: str, output: str, side: str) -> bool:
        return (cell, related_pin, output) == (self.cell, self.related_pin, self.output) \
            and parse_state(side) == parse_state(self.side)


# The arc of each cell that the stages of rings/*.ring use most, in the side state their ties give.
# mux2_s runs S->X as often with X following S as inverted, and the following one is taken.
ARCS = (
    HistoryArc("sg13g2_nor3_1", "A", "Y", "!B&!C"),
    HistoryArc("sg13g2_a21oi_1", "A1", "Y", "A2&!B1"),
    HistoryArc("sg13g2_xnor2_1", "A", "Y", "!B"),
    HistoryArc("sg13g2_mux2_1", "S", "X", "!A0&A1"),
    HistoryArc("sg13g2_ebufn_2", "A", "Z", "!TE_B"),
    HistoryArc("sg13g2_buf_8", "A", "X", ""),
)


def arc_of(cell: str, related_pin: str, output: str, side: str) -> HistoryArc | None:
    return next((arc for arc in ARCS if arc.matches(cell, related_pin, output, side)), None)


@dataclass(frozen=True)
class Measured:
    delay: float            # s
    transition: float       # s, after the derate


@dataclass(frozen=True)
class Row:
    cell: str
    related_pin: str
    output: str
    side: str
    point: str              # low or middle
    slew: float             # s
    load: float             # F, placed on the output
    total_load: float       # F, with a three-state output's own capacitance, as the ring loads count it
    input_edge: str
    output_edge: str
    spacing: float          # s, from the end of the opposite input edge to the start of the measured one
    from_dc: Measured
    after: Measured         # after the opposite input edge

    @property
    def arc(self) -> HistoryArc:
        return HistoryArc(self.cell, self.related_pin, self.output, self.side)

    def difference(self, quantity: str = "delay") -> float:
        return getattr(self.after, quantity) - getattr(self.from_dc, quantity)

    def relative(self, quantity: str = "delay") -> float:
        return self.difference(quantity) / getattr(self.from_dc, quantity)

    @property
    def shows_history(self) -> bool:
        return abs(self.relative("delay")) >= RESIDUAL_BOUND


@dataclass
class Case:
    arc: HistoryArc
    plan: ArcPlan
    point: str
    slew: float
    load: float
    in_edge: str
    out_edge: str


# POINTS

def grid_points(index_1, loads) -> list[tuple[str, float, float]]:
    """The second entry of each axis (low) and the middle one (middle) of a committed grid."""
    if len(index_1) < 4 or len(loads) < 4:
        raise HistoryError(f"a grid of {len(index_1)} slews and {len(loads)} loads; expected at least 4 of each, "
                           f"so the low and middle points differ")
    return [("low", float(index_1[1]), float(loads[1])),
            ("middle", float(index_1[len(index_1) // 2]), float(loads[len(loads) // 2]))]


def arc_plan(cell: Cell, arc: HistoryArc) -> tuple[ArcPlan, GroupPlan]:
    """The arc's plan and the timing group of its side state, a conditional group before one without
    `when`."""
    plans = [p for p in plan_cell(cell) if (p.related_pin, p.output, p.timing_type)
             == (arc.related_pin, arc.output, COMBINATIONAL)]
    if len(plans) != 1:
        raise HistoryError(f"{arc}: {len(plans)} combinational arc plans in the kit's Liberty; expected one")
    plan = plans[0]
    groups = [g for g in plan.groups if any(parse_state(s) == parse_state(arc.side) for s in g.states)]
    if not groups:
        raise HistoryError(f"{arc}: no timing group of the kit sensitises the arc in that side state "
                           f"(states: {', '.join(plan.states)})")
    groups.sort(key=lambda g: not g.arc.when)
    return plan, groups[0]


def cases_for(arc: HistoryArc, plan: ArcPlan, group: GroupPlan, grids: dict, path: Path) -> list[Case]:
    state = next(s for s in group.states if parse_state(s) == parse_state(arc.side))
    cases = []
    for in_edge in EDGES:
        out_edge = output_edge(plan, state, in_edge)
        if out_edge is None:
            raise HistoryError(f"{arc}: a {in_edge} input edge does not move the output")
        key = table_key(plan, group, out_edge)
        entry = require(grids, key, path)
        try:
            points = grid_points(entry.index_1, entry.loads)
        except HistoryError as error:
            raise HistoryError(f"{path}: {key}: {error}") from None
        cases += [Case(arc, plan, name, slew, load, in_edge, out_edge) for name, slew, load in points]
    return cases


# DECKS

def _opposite(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


def _later_edge(text: str) -> str:
    """An edge's PWL pairs without the point at t = 0 that pwl_text puts before an edge starting later."""
    words = text.split()
    if len(words) < 4 or float(words[0]) != 0.0:
        raise HistoryError(f"PWL {text[:40]!r}...; expected a first point at t = 0 before a later edge")
    return " ".join(words[2:])


def spacing(case: Case) -> float:
    """SPACING_WINDOWS of the window that the delay deck gives the opposite edge's output edge."""
    before = _opposite(case.in_edge)
    before_out = output_edge(case.plan, case.arc.side, before)
    if before_out != _opposite(case.out_edge):
        raise HistoryError(f"{case.arc}: a {before} input edge makes output edge {before_out}; expected "
                           f"{_opposite(case.out_edge)}")
    return SPACING_WINDOWS * delay.WINDOW_K * sum(delay.expected(case.plan, before_out, case.slew, case.load))


def deck_point(conditions: CornerConditions, case: Case, point_id: str) -> dict:
    vdd, thresholds = conditions.vdd, conditions.thresholds
    plan = case.plan
    gap = spacing(case)

    # from DC, as delay.sp.j2 runs it
    dc_pwl, dc_end = conditions.input_edge(case.slew, case.in_edge, delay.RAMP_START)
    window = delay.WINDOW_K * sum(delay.expected(plan, case.out_edge, case.slew, case.load))
    dc_tstop = dc_end + window

    # the opposite edge, its window to settle, then the measured edge
    first_pwl, first_end = conditions.input_edge(case.slew, _opposite(case.in_edge), delay.RAMP_START)
    second = first_end + gap
    second_pwl, second_end = conditions.input_edge(case.slew, case.in_edge, second)
    tstop = second_end + window

    lower = getattr(thresholds, f"slew_lower_threshold_pct_{case.out_edge}") / 100 * vdd
    upper = getattr(thresholds, f"slew_upper_threshold_pct_{case.out_edge}") / 100 * vdd
    return dict(
        id=point_id, load=num(case.load), in_edge=case.in_edge, out_edge=case.out_edge,
        dc_pwl=dc_pwl, dc_tstop=num(dc_tstop), dc_tend=num(dc_tstop * (1 - 1e-6)),
        pwl=f"{first_pwl} {_later_edge(second_pwl)}", spacing=num(gap), second=num(second),
        tstop=num(tstop), tend=num(tstop * (1 - 1e-6)),
        # one step for both transients, so that the difference is the history alone
        tstep=num(dc_tstop / delay.STEPS_PER_WINDOW),
        vin_mid=num(getattr(thresholds, f"input_threshold_pct_{case.in_edge}") / 100 * vdd),
        vout_mid=num(getattr(thresholds, f"output_threshold_pct_{case.out_edge}") / 100 * vdd),
        vs_from=num(lower if case.out_edge == "rise" else upper),
        vs_to=num(upper if case.out_edge == "rise" else lower),
    )


def history_deck(conditions: CornerConditions, netlist: CellNetlist, arc: HistoryArc, cases: list[Case]) -> Deck:
    plan = cases[0].plan
    side = parse_state(arc.side)
    sides = [(name, num(conditions.vdd if side[name] else 0.0)) for name in plan.inputs if name != plan.related_pin]
    points = [deck_point(conditions, case, f"p{n}") for n, case in enumerate(cases)]
    text = render(TEMPLATE, cell=arc.cell, pin=arc.related_pin, output=arc.output, state=arc.side or "-",
                  section=conditions.section, subckt=netlist.text.rstrip("\n"), temp=num(conditions.temp),
                  options=TRAN_OPTIONS, vdd=num(conditions.vdd), sides=sides, ports=netlist.instance_ports(),
                  points=points)
    return Deck(f"history/{conditions.corner}/{arc.cell}/{arc.related_pin}-{arc.output}/{arc.side or '-'}", text)


# RESULTS

def read_rows(conditions: CornerConditions, deck: Deck, records: list[Record], cases: list[Case]) -> list[Row]:
    by_id = {record.id: record for record in records}
    vdd = conditions.vdd
    derate = conditions.thresholds.slew_derate_from_library
    rows = []
    for n, case in enumerate(cases):
        found = {}
        for run in ("dc", "after"):
            record = by_id.get(f"p{n}.{run}")
            if record is None:
                raise HistoryError(f"{deck.name}: no record p{n}.{run}; expected two a point "
                                   f"(records: {', '.join(by_id) or 'none'})")
            found[run] = record
        end = vdd if case.out_edge == "rise" else 0.0
        start = vdd - end
        where = f"{deck.name} p{n} ({case.point}, {case.in_edge} input)"
        for run, record in found.items():
            if abs(record.require("vend") - end) > delay.SETTLE_FRACTION * vdd:
                raise HistoryError(f"{where} {run}: {case.arc.output} ends at {record.require('vend'):.4g} V; "
                                   f"expected within 1% of the swing of {end:g} V")
        if abs(found["after"].require("vbefore") - start) > delay.SETTLE_FRACTION * vdd:
            raise HistoryError(f"{where}: {case.arc.output} is at {found['after'].require('vbefore'):.4g} V when "
                               f"the measured edge starts; expected the opposite edge settled within 1% of "
                               f"the swing of {start:g} V")
        measured = {run: Measured(record.require("d"), record.require("s") / derate) for run, record in found.items()}
        own = case.plan.kit_pin_capacitance[case.out_edge]
        rows.append(Row(case.arc.cell, case.arc.related_pin, case.arc.output, case.arc.side, case.point,
                        case.slew, case.load, case.load + own, case.in_edge, case.out_edge, spacing(case),
                        measured["dc"], measured["after"]))
    return rows


def measure(corner_name: str, cells, build: Path, jobs: int | None, progress=None) -> tuple[list[Row], float]:
    """Every arc of ARCS whose cell is among `cells`, at its two grid points and on both output
    edges. Returns the rows and the core-seconds of the fresh ngspice runs."""
    arcs = [arc for arc in ARCS if arc.cell in cells]
    if not arcs:
        raise HistoryError(f"cells {', '.join(cells)}: none has an edge history arc; expected one of "
                           f"{', '.join(arc.cell for arc in ARCS)}")
    corner = load_corner(corner_name)
    kit = read_library(kit_liberty_path(load_kit(), corner_name), cells=[arc.cell for arc in arcs])
    check_corner_header(corner, kit)
    shape = read_shape()
    shape.check_thresholds(kit.thresholds)
    conditions = CornerConditions(corner.name, corner.section, corner.vdd, corner.temp, kit.thresholds, shape)

    # the points come from the committed grid, whose hashes the characterisation checks
    path = grid_path(corner_name)
    grids = read_grid(path, corner_name)
    runner = Runner(build, jobs, progress=progress)
    runner.prepare()
    decks, cases = [], []
    for arc in arcs:
        plan, group = arc_plan(kit.cell(arc.cell), arc)
        arc_cases = cases_for(arc, plan, group, grids, path)
        netlist = CellNetlist(arc.cell, prepare_cell_netlist(arc.cell, build / "netlists"))
        decks.append(history_deck(conditions, netlist, arc, arc_cases))
        cases.append(arc_cases)

    rows = []
    for deck, arc_cases, result in zip(decks, cases, runner.run(decks)):
        rows += read_rows(conditions, deck, result.records, arc_cases)
    return rows, runner.stats.cpu_seconds


# THE RECORD

@dataclass
class History:
    corner: str
    run: str
    core_seconds: float
    rows: list[Row]
    spacing_windows: int = SPACING_WINDOWS
    window_k: int = delay.WINDOW_K


def history_path(build: Path, corner: str) -> Path:
    return Path(build) / "char" / corner / "history.json"


def write_history(path: Path, history: History) -> None:
    document = dict(corner=history.corner, run=history.run, generator=GENERATOR,
                    spacing_windows=history.spacing_windows, window_k=history.window_k,
                    core_seconds=history.core_seconds, rows=[asdict(row) for row in history.rows])
    replace_file(path, json.dumps(document, indent=1, allow_nan=False) + "\n")


ROW_TEXTS = ("cell", "related_pin", "output", "side", "point", "input_edge", "output_edge")
ROW_NUMBERS = ("slew", "load", "total_load", "spacing")


def _number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_history(path: Path) -> History:
    document = read_json(path, HistoryError, "no edge history; run `jorocheck history` first", "an edge history")

    def fail(where: str, what: str):
        raise HistoryError(f"{path}: {where} {what}; expected history.json as `jorocheck history` writes it")

    if not isinstance(document, dict):
        fail("the file", f"is {type(document).__name__}")
    for name in ("corner", "run"):
        if not isinstance(document.get(name), str):
            fail(name, f"is {document.get(name)!r}")
    for name in ("core_seconds", "spacing_windows", "window_k"):
        if not _number(document.get(name)):
            fail(name, f"is {document.get(name)!r}")
    entries = document.get("rows")
    if not isinstance(entries, list) or not entries:
        fail("rows", f"is {entries!r}")
    rows = []
    for n, entry in enumerate(entries):
        where = f"row {n}"
        if not isinstance(entry, dict):
            fail(where, f"is {type(entry).__name__}")
        for name in ROW_TEXTS:
            if not isinstance(entry.get(name), str):
                fail(f"{where} {name}", f"is {entry.get(name)!r}")
        for name in ROW_NUMBERS:
            if not _number(entry.get(name)) or entry[name] <= 0:
                fail(f"{where} {name}", f"is {entry.get(name)!r}")
        for name in ("input_edge", "output_edge"):
            if entry[name] not in EDGES:
                fail(f"{where} {name}", f"is {entry[name]!r}")
        measured = {}
        for run in ("from_dc", "after"):
            values = entry.get(run)
            for quantity in ("delay", "transition"):
                value = values.get(quantity) if isinstance(values, dict) else None
                if not _number(value) or value <= 0:
                    fail(f"{where} {run}.{quantity}", f"is {value!r}")
            measured[run] = Measured(float(values["delay"]), float(values["transition"]))
        rows.append(Row(*(entry[name] for name in ("cell", "related_pin", "output", "side", "point")),
                        float(entry["slew"]), float(entry["load"]), float(entry["total_load"]),
                        entry["input_edge"], entry["output_edge"], float(entry["spacing"]), measured["from_dc"],
                        measured["after"]))
    return History(document["corner"], document["run"], float(document["core_seconds"]), rows,
                   document["spacing_windows"], document["window_k"])


# RING STAGES

def nearest(rows: list[Row], slew: float, load: float) -> Row:
    """The row nearest a stage's input slew and total load, on log axes; the first of equals."""
    if not rows:
        raise HistoryError("no measured point to choose from")
    return min(rows, key=lambda row: math.log(row.slew / slew) ** 2 + math.log(row.total_load / load) ** 2)
