from __future__ import annotations

import csv
import io
import json
import time
import tomllib
from dataclasses import asdict, dataclass

import numpy as np
from pathlib import Path
from typing import Callable

from jorocheck.char import delay, g2, leakage, pins, tables
from jorocheck.char.conditions import CellNetlist, CornerConditions
from jorocheck.char.delay import EDGES
from jorocheck.char.grid import (GRID_DIR, TableGrid, TableKey, file_hashes, grid_path, read_grid, require,
                                 write_grid)
from jorocheck.char.plan import PinPlan, plan_cell, refine_grids, set_plan_grids, unseen_points
from jorocheck.char.record import (CellRecord, GridRecord, GroupRecord, LeakageRecord, PinCapRecord, WorstPoint,
                                   record_path, write_cell_record)
from jorocheck.corners import check_corner_header, load_corner, load_kit
from jorocheck.errors import JorocheckError
from jorocheck.files import replace_file
from jorocheck.liberty.model import table_edge
from jorocheck.liberty.read import kit_liberty_path, read_library
from jorocheck.netlist import write_cell_netlist
from jorocheck.spice.deck import DECKS
from jorocheck.spice.run import Runner, kit_models_digest
from jorocheck.table import lookup

CELLS = ("sg13g2_nor3_1", "sg13g2_a21oi_1", "sg13g2_xnor2_1", "sg13g2_mux2_1", "sg13g2_ebufn_2", "sg13g2_buf_8")

# progress(stage, decks done, decks in the stage, core-seconds so far)
Progress = Callable[[str, int, int, float], None]


class CharacteriseError(JorocheckError, ValueError):
    pass


@dataclass
class Stage:
    name: str
    fresh: int
    cached: int
    cpu_seconds: float
    wall_seconds: float


class _Stages:
    """Runs the flow's stages on one runner and books each one's decks and core-seconds."""

    def __init__(self, runner: Runner, progress: Progress | None):
        self.runner = runner
        self.progress = progress
        self.done: list[Stage] = []
        self.transients: dict[str, int] = {}     # transients asked for, by kind, before doubled windows
        self.name = ""
        runner.progress = self._deck_done if progress else None

    def _deck_done(self, done: int, total: int, cpu_seconds: float) -> None:
        self.progress(self.name, done, total, cpu_seconds)

    def run(self, name: str, fn):
        stats = self.runner.stats
        fresh, cached, cpu = stats.fresh, stats.cached, stats.cpu_seconds
        self.name = name
        start = time.monotonic()
        out = fn()
        self.done.append(Stage(name, stats.fresh - fresh, stats.cached - cached, stats.cpu_seconds - cpu,
                               time.monotonic() - start))
        return out


def characterise(corner_name: str, cells=CELLS, build: Path = Path("build"), jobs: int | None = None,
                 run_id: str = "", progress: Progress | None = None, refine: bool = False,
                 grids_root: Path = GRID_DIR) -> dict:
    """Every table on the committed grid (grids/CORNER.toml) and every unseen point; with refine,
    the grid is grown from the kit's at interval and cell centres first and written to that file."""
    unknown = [c for c in cells if c not in CELLS]
    if unknown:
        raise CharacteriseError(f"unknown cell {', '.join(unknown)}; expected one of {', '.join(CELLS)}")
    corner = load_corner(corner_name)
    kit = read_library(kit_liberty_path(load_kit(), corner_name), cells=list(cells))
    check_corner_header(corner, kit)
    conditions = CornerConditions(corner.name, corner.section, corner.vdd, corner.temp, kit.thresholds)
    limits = g2.load_limits()
    plans = {c: plan_cell(kit.cell(c)) for c in cells}
    all_plans = [plan for c in cells for plan in plans[c]]
    grid_file = grid_path(corner_name, grids_root)
    committed = None if refine else read_grid(grid_file, corner_name)
    if refine:
        _check_partial_refine(grid_file, corner_name, cells)
    netlists = {c: CellNetlist(c, write_cell_netlist(c, build / "netlists").read_bytes().decode())
                for c in cells}
    runner = Runner(build, jobs)
    stages = _Stages(runner, progress)
    start = time.monotonic()
    results: dict = {}
    unrefined: dict[str, float] = {}      # plans whose axes filled up with centre misses left

    def simulate_jobs(jobs_to_run, stage, kind):
        jobs_to_run = list({job.key: job for job in jobs_to_run if job.key not in results}.values())
        stages.transients[kind] = stages.transients.get(kind, 0) + len(jobs_to_run)
        results.update(stages.run(stage, lambda: delay.run_points(conditions, netlists, runner,
                                                                  jobs_to_run, stage)))

    # grid: refined at interval and cell centres, or the committed one
    if refine:
        def simulate(points_by_plan, stage):
            kind = "centre checks" if stage.startswith("interval centres") else "grid"
            simulate_jobs([job for plan, points in points_by_plan for job in delay.jobs_for(plan, points)],
                          stage, kind)

        def centre_ratios(plan: PinPlan, centres):
            ratios = []
            grids = {edge: (plan.index_1, plan.index_2) for edge in EDGES}
            for group in plan.groups:
                group_tables = tables.group_tables(results, plan, group, grids)
                for axis, ij, slew, load in centres:
                    for name, table in group_tables.items():
                        ours = lookup(table, slew, load)
                        simulated = tables.group_value(results, plan, group.states, name, slew, load)
                        ratios.append((axis, ij, g2.miss_ratio(ours, simulated, limits)))
            return ratios

        refine_grids(all_plans, simulate, centre_ratios)
        for plan in all_plans:
            set_plan_grids(plan)
            left = centre_misses_left(plan)
            if left:
                unrefined[plan.key] = left
    else:
        for plan in all_plans:
            for group in plan.groups:
                group.grids = {}
                for edge in EDGES:
                    entry = require(committed, table_key(plan, group, edge), grid_file)
                    group.grids[edge] = (np.array(entry.index_1), np.array(entry.loads))
        simulate_jobs([job for plan in all_plans for group in plan.groups for edge in EDGES
                       for job in delay.jobs_for(plan, _points(group.grid(edge)), group.states, edge)],
                      "grid", "grid")

    # unseen points, drawn on each table's grid with a seed of the pin and edge
    unseen = {(plan.key, group.index, edge): unseen_points(f"{plan.key}/{edge}", *group.grid(edge))
              for plan in all_plans for group in plan.groups for edge in EDGES}
    unseen_jobs = {job.key: job for plan in all_plans for group in plan.groups for edge in EDGES
                   for job in delay.jobs_for(plan, unseen[(plan.key, group.index, edge)], group.states, edge)}
    stages.transients["unseen points"] = len(unseen_jobs)
    unseen_results = stages.run("unseen points", lambda: delay.run_points(
        conditions, netlists, runner, list(unseen_jobs.values()), "unseen"))

    # pin capacitance and leakage
    capacitances, leakages = {}, {}

    def pins_and_leakage():
        for c in cells:
            capacitances[c] = pins.measure_pins(conditions, netlists[c], kit.cell(c), plans[c], runner)
            leakages[c] = leakage.measure_leakage(conditions, netlists[c], kit.cell(c), runner)
    stages.run("pin capacitance and leakage", pins_and_leakage)

    # records, G2 per group
    out_dir = build / "char" / corner_name
    g2_rows = []
    records = []
    for c in cells:
        record = CellRecord(c, corner_name, run_id, [], {},
                            [LeakageRecord(s.when, s.power) for s in leakages[c]])
        for plan in plans[c]:
            for group in plan.groups:
                group_tables = tables.group_tables(results, plan, group)
                judged = []
                for edge in EDGES:
                    verdict = g2.judge_group(
                        {name: t for name, t in group_tables.items() if table_edge(name) == edge},
                        unseen[(plan.key, group.index, edge)],
                        lambda name, slew, load: tables.group_value(unseen_results, plan, group.states, name,
                                                                    slew, load),
                        limits)
                    judged += verdict.points
                verdict = g2.GroupVerdict(judged)
                g2_rows += [dict(cell=c, output=plan.output, related_pin=plan.related_pin,
                                 timing_type=plan.timing_type, when=group.arc.when or "", group=group.index,
                                 table=p.table, input_net_transition=p.input_net_transition,
                                 load=p.load,
                                 ours=p.ours, ngspice=p.ngspice, error=p.error, allowed=p.allowed,
                                 passed=p.passed)
                            for p in verdict.points]
                worst = verdict.worst
                record.groups.append(GroupRecord(
                    output=plan.output, related_pin=plan.related_pin, index=group.index,
                    when=group.arc.when, sdf_cond=group.arc.sdf_cond, timing_type=group.arc.timing_type,
                    states=group.states,
                    grids={edge: GridRecord(_floats(group.grid(edge)[0]), _floats(group.grid(edge)[1]),
                                            _floats(plan.kit_index_1), _floats(plan.kit_index_2))
                           for edge in EDGES},
                    tables={name: table.values.tolist() for name, table in group_tables.items()},
                    g2_passed=verdict.passed,
                    g2_worst=WorstPoint(worst.table, worst.input_net_transition,
                                        worst.load, worst.ours, worst.ngspice,
                                        worst.error, worst.allowed),
                    refinement=plan.refinement))
        for pin, cap in capacitances[c].items():
            record.capacitance[pin] = PinCapRecord(cap.states, cap.rise, cap.fall)
        records.append(record)

    # written last, so a failed run leaves the earlier records whole
    if refine:
        write_refined_grid(grid_file, corner_name, run_id, all_plans)
    for record in records:
        write_cell_record(record_path(build, corner_name, record.cell), record)
    _write_g2(out_dir / "g2.csv", g2_rows, run_id)
    stats = runner.stats
    summary = {"corner": corner_name, "run": run_id, "cells": list(cells), "refined": refine,
               "centre_misses_left": unrefined,
               "stages": [asdict(s) for s in stages.done], "transients": stages.transients,
               "side_states": {c: sum(len(plan.states) for plan in plans[c]) for c in cells},
               "simulated_points": len(results) + len(unseen_results),
               "wall_seconds": time.monotonic() - start,
               "fresh_runs": stats.fresh, "cached_runs": stats.cached, "cpu_seconds": stats.cpu_seconds}
    replace_file(out_dir / "summary.json", json.dumps(summary, indent=1))
    return summary


def centre_misses_left(plan: PinPlan) -> float:
    """The worst centre miss ratio, over G2's bar, of any round in an interval that the final grid
    still holds (one that refinement could not split); 0 where none is left above 1."""
    final = {f"{a:.6g}..{b:.6g}" for index in (plan.index_1, plan.index_2) for a, b in zip(index, index[1:])}
    left = [r for step in plan.refinement for worst in (step["index_1_worst"], step["index_2_worst"])
            for interval, r in worst.items() if interval in final and r > 1 + g2.ROUNDING]
    return max(left, default=0.0)


# COMMITTED GRID

def table_key(plan: PinPlan, group, edge: str) -> TableKey:
    return TableKey(plan.cell, plan.output, plan.related_pin, plan.timing_type, group.arc.when or "", edge)


def _points(grid) -> list[tuple[float, float]]:
    index_1, loads = grid
    return [(float(slew), float(load)) for slew in index_1 for load in loads]


def grid_hashes() -> dict[str, str]:
    """The deck templates and the kit's ngspice models that a grid was refined with."""
    templates = sorted(DECKS.glob("*.j2"))
    hashes = {f"decks/{path.name}": digest for path, digest in
              zip(templates, file_hashes(templates).values())}
    hashes["ihp-sg13g2 ngspice models (.spiceinit, models/, osdi/)"] = kit_models_digest()
    return hashes


def _check_partial_refine(path: Path, corner: str, cells) -> None:
    """A file names one run and one set of hashes, so refining some cells keeps the others' entries
    only while the deck templates and models are those their entries were refined with."""
    if set(cells) == set(CELLS) or not path.exists():
        return
    read_grid(path, corner)
    stored = tomllib.loads(path.read_text()).get("hashes", {})
    changed = sorted(name for name in set(stored) | set(grid_hashes()) if stored.get(name) != grid_hashes().get(name))
    if changed:
        raise CharacteriseError(f"{path}: {', '.join(changed)} changed since the grid was refined; refine "
                                f"every cell (`jorocheck refine --corner {corner}`)")


def write_refined_grid(path: Path, corner: str, run_id: str, plans: list[PinPlan]) -> None:
    """Every table of the refined plans; the entries of other cells in an existing file stay."""
    grids = {}
    refined_cells = {plan.cell for plan in plans}
    if path.exists():
        grids = {key: grid for key, grid in read_grid(path, corner).items() if key.cell not in refined_cells}
    for plan in plans:
        for group in plan.groups:
            for edge in EDGES:
                index_1, loads = group.grid(edge)
                grids[table_key(plan, group, edge)] = TableGrid(tuple(_floats(index_1)), tuple(_floats(loads)))
    write_grid(path, corner, run_id, "jorocheck refine (jorocheck/char/plan.py refine_grids)", grid_hashes(),
               grids)


def _floats(values) -> list[float]:
    return [float(v) for v in values]


def _write_g2(path: Path, rows: list[dict], run_id: str) -> None:
    text = io.StringIO()
    text.write(f"# G2 unseen points, run {run_id}; times in s, capacitance in F\n")
    writer = csv.DictWriter(text, fieldnames=list(rows[0]))
    writer.writeheader()
    for row in rows:
        writer.writerow({k: (f"{v:.6e}" if isinstance(v, float) else v) for k, v in row.items()})
    replace_file(path, text.getvalue())
