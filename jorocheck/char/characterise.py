from __future__ import annotations

import time
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import Callable

import numpy as np

from jorocheck.char import delay, g2, leakage, pins, summary, tables
from jorocheck.char.conditions import CellNetlist, CornerConditions
from jorocheck.char.delay import EDGES
from jorocheck.char.grid import (GRID_DIR, FixedPoint, TableGrid, TableKey, check_hashes, file_hashes, grid_path,
                                 read_grid, read_misses, require, write_grid)
from jorocheck.char.plan import ArcPlan, GroupPlan, plan_cell, refine_grids, set_plan_grids, unseen_points
from jorocheck.char.record import (CellRecord, GridRecord, GroupRecord, LeakageRecord, PinCapRecord, WorstPoint,
                                   record_path, write_cell_record)
from jorocheck.corners import check_corner_header, load_corner, load_kit
from jorocheck.errors import JorocheckError
from jorocheck.liberty.model import Table, table_edge
from jorocheck.liberty.read import kit_liberty_path, read_library
from jorocheck.netlist import kit_spice_path, prepare_cell_netlist
from jorocheck.spice.deck import DECKS
from jorocheck.spice.run import Runner, kit_models_digest, simulator_digest
from jorocheck.table import lookup
from jorocheck.waveform import WAVEFORM_FILE, read_shape

CELLS = ("sg13g2_nor3_1", "sg13g2_a21oi_1", "sg13g2_xnor2_1", "sg13g2_mux2_1", "sg13g2_ebufn_2", "sg13g2_buf_8")
TEMPLATES = delay.TEMPLATES + (pins.TEMPLATE, leakage.TEMPLATE)
MODELS = "ihp-sg13g2 ngspice models (.spiceinit, models/, osdi/)"
PACKAGE = Path(__file__).resolve().parents[1]

# progress(step, decks done, decks in the step, core-seconds so far)
Progress = Callable[[str, int, int, float], None]


class CharacteriseError(JorocheckError, ValueError):
    pass


@dataclass
class Step:
    name: str
    fresh: int
    cached: int
    cpu_seconds: float
    wall_seconds: float


def characterise(corner_name: str, cells=CELLS, build: Path = Path("build"), jobs: int | None = None,
                 run_id: str = "", progress: Progress | None = None, refine: bool = False,
                 grids_root: Path = GRID_DIR, review_root: Path = g2.REVIEW_DIR) -> dict:
    """Every table on the committed grid (grids/CORNER.toml) and every unseen point, the seeded
    ones and the fixed ones; with refine, the grid is grown from the kit's at interval and cell
    centres first and written to that file. Returns the corner's run summary."""
    start = time.monotonic()
    flow = Characterisation(corner_name, cells, Path(build), jobs, run_id, progress, refine, grids_root,
                            review_root)
    if refine:
        flow.refine_grid()
    else:
        flow.simulate_grid()
    flow.simulate_unseen()
    flow.measure_pins_and_leakage()
    records, g2_rows = flow.judge()
    return flow.write(records, g2_rows, time.monotonic() - start)


class Characterisation:
    """The cells of one corner through the flow's steps, on one runner. Whatever can stop the run
    is checked when it is made, before the first deck."""

    def __init__(self, corner_name: str, cells, build: Path, jobs: int | None, run_id: str,
                 progress: Progress | None, refine: bool, grids_root: Path, review_root: Path = g2.REVIEW_DIR):
        unknown = [cell for cell in cells if cell not in CELLS]
        if unknown:
            raise CharacteriseError(f"unknown cell {', '.join(unknown)}; expected one of {', '.join(CELLS)}")
        self.corner_name = corner_name
        self.cells = list(cells)
        self.build = build
        self.run_id = run_id
        self.refine = refine

        # corner, kit and plans
        corner = load_corner(corner_name)
        self.kit_path = kit_liberty_path(load_kit(), corner_name)
        self.kit = read_library(self.kit_path, cells=self.cells)
        check_corner_header(corner, self.kit)
        shape = read_shape()
        shape.check_thresholds(self.kit.thresholds)
        self.conditions = CornerConditions(corner.name, corner.section, corner.vdd, corner.temp,
                                           self.kit.thresholds, shape)
        self.limits = g2.load_limits()
        self.plans = {cell: plan_cell(self.kit.cell(cell)) for cell in self.cells}
        self.all_plans = [plan for cell in self.cells for plan in self.plans[cell]]

        # the grid and G2's fixed points
        self.grid_file = grid_path(corner_name, grids_root)
        self.review_file = g2.review_path(corner_name, review_root)
        self.fixed: list[FixedPoint] = self._own_points(g2.read_review_points(self.review_file, corner_name),
                                                        self.review_file)
        if refine:
            _check_partial_refine(self.grid_file, corner_name, self.cells)
        else:
            self._use_committed_grid()
            self.fixed += self._own_points(read_misses(self.grid_file, corner_name), self.grid_file)

        # the records this run merges with, the cache and the netlists
        self.out_dir = build / "char" / corner_name
        self.setup = run_setup(self.kit_path, self.limits, self.review_file)
        self.earlier = summary.earlier(self.out_dir, corner_name, self.cells, CELLS, self.setup)
        self.runner = Runner(build, jobs)
        self.runner.prepare()
        self.netlists = {cell: CellNetlist(cell, prepare_cell_netlist(cell, build / "netlists")) for cell in self.cells}

        # bookkeeping
        self.progress = progress
        if progress:
            self.runner.progress = self._deck_done
        self.step = ""
        self.steps: list[Step] = []
        self.transients: dict[str, int] = {}     # transients asked for, by kind, before doubled windows
        self.results: dict = {}
        self.unseen: dict = {}
        self.unseen_results: dict = {}
        self.capacitances: dict = {}
        self.leakages: dict = {}
        self.unrefined: dict[str, float] = {}    # plans with centres past G2's bar after the last round

    def _own_points(self, points: list[FixedPoint], path: Path) -> list[FixedPoint]:
        """The fixed points of this run's cells; one of no table of the kit is an error."""
        tables = {table_key(plan, group, edge) for plan in self.all_plans for group in plan.groups for edge in EDGES}
        own = [point for point in points if point.key.cell in self.cells]
        for point in own:
            if point.key not in tables:
                raise CharacteriseError(f"{path}: a fixed G2 point of {point.key}, which is no table of the kit's "
                                        f"{point.key.cell} at {self.corner_name}")
        return own

    def _use_committed_grid(self) -> None:
        committed = read_grid(self.grid_file, self.corner_name)
        check_hashes(self.grid_file, self.corner_name, grid_hashes())
        for plan in self.all_plans:
            for group in plan.groups:
                group.grids = {}
                for edge in EDGES:
                    entry = require(committed, table_key(plan, group, edge), self.grid_file)
                    group.grids[edge] = (np.array(entry.index_1), np.array(entry.loads))

    # STEPS

    def _deck_done(self, done: int, total: int, cpu_seconds: float) -> None:
        self.progress(self.step, done, total, cpu_seconds)

    def run_step(self, name: str, work: Callable):
        stats = self.runner.stats
        fresh, cached, cpu = stats.fresh, stats.cached, stats.cpu_seconds
        self.step = name
        start = time.monotonic()
        out = work()
        self.steps.append(Step(name, stats.fresh - fresh, stats.cached - cached, stats.cpu_seconds - cpu,
                               time.monotonic() - start))
        return out

    def simulate(self, jobs: list[delay.Job], step: str, kind: str) -> None:
        new = list({job.key: job for job in jobs if job.key not in self.results}.values())
        self.transients[kind] = self.transients.get(kind, 0) + len(new)
        self.results.update(self.run_step(step, lambda: delay.run_points(self.conditions, self.netlists, self.runner,
                                                                         new, step)))

    # GRID

    def simulate_grid(self) -> None:
        self.simulate([job for plan in self.all_plans for group in plan.groups for edge in EDGES
                       for job in delay.jobs_for(plan, _points(group.grid(edge)), group.states, edge)],
                      "grid", "grid")

    def refine_grid(self) -> None:
        refine_grids(self.all_plans, self._simulate_points, self._centre_ratios)
        for plan in self.all_plans:
            set_plan_grids(plan)
            misses = refine_misses(plan)
            if misses:
                self.unrefined[plan.key] = max(point.ratio for point in misses)
                self.fixed += misses

    def _simulate_points(self, points_by_plan, step: str) -> None:
        kind = "centre checks" if step.startswith("interval centres") else "grid"
        self.simulate([job for plan, points in points_by_plan for job in delay.jobs_for(plan, points)], step, kind)

    def _centre_ratios(self, plan: ArcPlan, centres):
        """Each centre with the miss ratio of every table of every group there."""
        grids = {edge: (plan.index_1, plan.index_2) for edge in EDGES}
        found = {centre: [] for centre in centres}
        for group in plan.groups:
            group_tables = tables.group_tables(self.results, plan, group, grids)
            for centre in centres:
                _, _, slew, load = centre
                for name, table in group_tables.items():
                    ours = lookup(table, slew, load)
                    simulated = tables.group_value(self.results, plan, group.states, name, slew, load)
                    found[centre].append((group.arc.when or "", name, g2.miss_ratio(ours, simulated, self.limits)))
        return list(found.items())

    # UNSEEN POINTS

    def simulate_unseen(self) -> None:
        """Points drawn on each table's grid, with a seed of the plan and edge, and the fixed points
        of each table."""
        self.unseen, self.sources = {}, {}
        for plan in self.all_plans:
            for group in plan.groups:
                for edge in EDGES:
                    where = (plan.key, group.index, edge)
                    key = table_key(plan, group, edge)
                    fixed = sorted({(point.input_net_transition, point.load): point.source
                                    for point in self.fixed if point.key == key}.items())
                    self.unseen[where] = unseen_points(f"{plan.key}/{edge}", *group.grid(edge)) + \
                        [point for point, _ in fixed]
                    self.sources[where] = ["seeded"] * (len(self.unseen[where]) - len(fixed)) + \
                        [source for _, source in fixed]
        jobs = {job.key: job for plan in self.all_plans for group in plan.groups for edge in EDGES
                for job in delay.jobs_for(plan, self.unseen[(plan.key, group.index, edge)], group.states, edge)}
        self.transients["unseen points"] = len(jobs)
        self.unseen_results = self.run_step("unseen points", lambda: delay.run_points(
            self.conditions, self.netlists, self.runner, list(jobs.values()), "unseen"))

    # PIN CAPACITANCE AND LEAKAGE

    def measure_pins_and_leakage(self) -> None:
        def measure():
            for cell in self.cells:
                kit_cell = self.kit.cell(cell)
                self.capacitances[cell] = pins.measure_pins(self.conditions, self.netlists[cell], kit_cell,
                                                            self.plans[cell], self.runner)
                self.leakages[cell] = leakage.measure_leakage(self.conditions, self.netlists[cell], kit_cell,
                                                              self.runner)
        self.run_step("pin capacitance and leakage", measure)

    # RECORDS AND G2

    def judge(self) -> tuple[list[CellRecord], list[dict]]:
        """Each cell's record, with G2 judged per timing() group, and a row per G2 point."""
        records, rows = [], []
        for cell in self.cells:
            record = CellRecord(cell, self.corner_name, self.run_id, [], {},
                                [LeakageRecord(state.when, state.power) for state in self.leakages[cell]])
            for plan in self.plans[cell]:
                for group in plan.groups:
                    group_tables = tables.group_tables(self.results, plan, group)
                    verdict = self._judge_group(plan, group, group_tables)
                    rows += [_g2_values(plan, group, point) for point in verdict.points]
                    record.groups.append(_group_record(plan, group, group_tables, verdict))
            for pin, cap in self.capacitances[cell].items():
                record.capacitance[pin] = PinCapRecord(cap.states, cap.rise, cap.fall)
            records.append(record)
        return records, rows

    def _judge_group(self, plan: ArcPlan, group: GroupPlan, group_tables: dict[str, Table]) -> g2.GroupVerdict:
        def simulated(name, slew, load):
            return tables.group_value(self.unseen_results, plan, group.states, name, slew, load)

        judged = []
        for edge in EDGES:
            edge_tables = {name: table for name, table in group_tables.items() if table_edge(name) == edge}
            where = (plan.key, group.index, edge)
            judged += g2.judge_group(edge_tables, self.unseen[where], simulated, self.limits,
                                     self.sources[where]).points
        return g2.GroupVerdict(judged)

    # OUTPUT

    def write(self, records: list[CellRecord], g2_rows: list[dict], wall_seconds: float) -> dict:
        """Written last, so a failed run leaves the earlier records whole."""
        if self.refine:
            write_refined_grid(self.grid_file, self.corner_name, self.run_id, self.all_plans,
                               [point for point in self.fixed if point.source == "refine"])
        for record in records:
            write_cell_record(record_path(self.build, self.corner_name, record.cell), record)
        stats = self.runner.stats
        figures = {"corner": self.corner_name, "run": self.run_id, "cells": self.cells, "refined": self.refine,
                   "centre_misses_left": self.unrefined,
                   "steps": [asdict(step) for step in self.steps], "transients": self.transients,
                   "side_states": {cell: sum(len(plan.states) for plan in self.plans[cell]) for cell in self.cells},
                   "simulated_points": len(self.results) + len(self.unseen_results),
                   "wall_seconds": wall_seconds,
                   "fresh_runs": stats.fresh, "cached_runs": stats.cached, "cpu_seconds": stats.cpu_seconds}
        rows = [summary.g2_row(values, self.run_id) for values in g2_rows]
        return summary.write_corner(self.out_dir, self.setup, figures, rows, self.earlier, CELLS)


def _g2_values(plan: ArcPlan, group: GroupPlan, point: g2.UnseenPoint) -> dict:
    return dict(cell=plan.cell, output=plan.output, related_pin=plan.related_pin, timing_type=plan.timing_type,
                when=group.arc.when or "", group=group.index, table=point.table,
                input_net_transition=point.input_net_transition, load=point.load, ours=point.ours,
                ngspice=point.ngspice, error=point.error, allowed=point.allowed, passed=point.passed,
                source=point.source)


def _group_record(plan: ArcPlan, group: GroupPlan, group_tables: dict[str, Table],
                  verdict: g2.GroupVerdict) -> GroupRecord:
    worst = verdict.worst
    return GroupRecord(
        output=plan.output, related_pin=plan.related_pin, index=group.index,
        when=group.arc.when, sdf_cond=group.arc.sdf_cond, timing_type=group.arc.timing_type,
        states=group.states,
        grids={edge: GridRecord(_floats(group.grid(edge)[0]), _floats(group.grid(edge)[1]),
                                _floats(plan.kit_index_1), _floats(plan.kit_index_2))
               for edge in EDGES},
        tables={name: table.values.tolist() for name, table in group_tables.items()},
        g2_passed=verdict.passed,
        g2_worst=WorstPoint(worst.table, worst.input_net_transition, worst.load, worst.ours, worst.ngspice,
                            worst.error, worst.allowed),
        refinement=plan.refinement)


def refine_misses(plan: ArcPlan) -> list[FixedPoint]:
    """The centres still past G2's bar after the last round, a fixed point per table of each group
    that misses there."""
    groups = {group.arc.when or "": group for group in plan.groups}
    return [FixedPoint(table_key(plan, groups[when], table_edge(table)), table, slew, load, ratio, "refine")
            for slew, load, when, table, ratio in plan.misses_left]


def run_setup(kit_liberty: Path, limits: g2.Limits, review_file: Path) -> dict[str, str]:
    """What every record of a corner rests on besides its own cell's grid. Records of some cells
    are merged with the others' only while each of these is the same."""
    netlist = kit_spice_path()
    return {
        "jorocheck code": summary.digest(PACKAGE.rglob("*.py"), PACKAGE),
        "deck templates": summary.digest([DECKS / name for name in TEMPLATES], DECKS),
        "driver shape": driver_shape_digest(),
        "ngspice and the kit's models": simulator_digest(),
        "kit Liberty": summary.digest([kit_liberty], kit_liberty.parent),
        "kit SPICE netlist": summary.digest([netlist], netlist.parent),
        "G2 limits": f"{limits.arc_error_pct:g}% or {limits.arc_error_ps:g} ps",
        "G2 fixed points of reviews": summary.digest([review_file], review_file.parent),
    }


def driver_shape_digest() -> str:
    """The committed driver shape as the run setup names it."""
    return summary.digest([WAVEFORM_FILE], WAVEFORM_FILE.parent)


# COMMITTED GRID

def table_key(plan: ArcPlan, group: GroupPlan, edge: str) -> TableKey:
    return TableKey(plan.cell, plan.output, plan.related_pin, plan.timing_type, group.arc.when or "", edge)


def _points(grid) -> list[tuple[float, float]]:
    index_1, loads = grid
    return [(float(slew), float(load)) for slew in index_1 for load in loads]


def grid_hashes() -> dict[str, str]:
    """The deck templates of the grid's points, their driver shape and the kit's ngspice models, by
    the names a grid file gives them."""
    paths = [DECKS / name for name in delay.TEMPLATES]
    hashes = {f"decks/{path.name}": digest for path, digest in zip(paths, file_hashes(paths).values())}
    hashes[f"waveforms/{WAVEFORM_FILE.name}"] = file_hashes([WAVEFORM_FILE])[str(WAVEFORM_FILE)]
    hashes[MODELS] = kit_models_digest()
    return hashes


def _check_partial_refine(path: Path, corner: str, cells) -> None:
    """A file names one run and one set of hashes, so refining some cells keeps the others' entries
    only while the deck templates and models are those their entries were refined with."""
    if set(cells) == set(CELLS) or not path.exists():
        return
    read_grid(path, corner)
    check_hashes(path, corner, grid_hashes())


def write_refined_grid(path: Path, corner: str, run_id: str, plans: list[ArcPlan], misses: list[FixedPoint]) -> None:
    """Every table of the refined plans and their centres left past G2's bar; the entries of other
    cells in an existing file stay."""
    grids = {}
    refined_cells = {plan.cell for plan in plans}
    if path.exists():
        grids = {key: grid for key, grid in read_grid(path, corner).items() if key.cell not in refined_cells}
        misses = [point for point in read_misses(path, corner) if point.key.cell not in refined_cells] + list(misses)
    for plan in plans:
        for group in plan.groups:
            for edge in EDGES:
                index_1, loads = group.grid(edge)
                grids[table_key(plan, group, edge)] = TableGrid(tuple(_floats(index_1)), tuple(_floats(loads)))
    write_grid(path, corner, run_id, "jorocheck refine (jorocheck/char/plan.py refine_grids)", grid_hashes(),
               grids, misses)


def _floats(values) -> list[float]:
    return [float(v) for v in values]
