from __future__ import annotations

import csv
import io
import json
import time
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import Callable

from jorocheck.char import delay, g2, leakage, pins, tables
from jorocheck.char.conditions import CellNetlist, CornerConditions
from jorocheck.char.plan import PinPlan, plan_cell, refine_grids, unseen_points
from jorocheck.char.record import (CellRecord, GroupRecord, LeakageRecord, PinCapRecord, WorstPoint,
                                   record_path, write_cell_record)
from jorocheck.corners import check_corner_header, load_corner, load_kit
from jorocheck.errors import JorocheckError
from jorocheck.files import replace_file
from jorocheck.liberty.read import kit_liberty_path, read_library
from jorocheck.netlist import write_cell_netlist
from jorocheck.spice.run import Runner
from jorocheck.table import lookup

CELLS = ("sg13g2_nor3_1", "sg13g2_a21oi_1")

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
                 run_id: str = "", progress: Progress | None = None) -> dict:
    unknown = [c for c in cells if c not in CELLS]
    if unknown:
        raise CharacteriseError(f"unknown cell {', '.join(unknown)}; expected one of {', '.join(CELLS)}")
    corner = load_corner(corner_name)
    kit = read_library(kit_liberty_path(load_kit(), corner_name), cells=list(cells))
    check_corner_header(corner, kit)
    conditions = CornerConditions(corner.name, corner.section, corner.vdd, corner.temp, kit.thresholds)
    limits = g2.load_limits()
    netlists = {c: CellNetlist(c, write_cell_netlist(c, build / "netlists").read_bytes().decode())
                for c in cells}
    runner = Runner(build, jobs)
    stages = _Stages(runner, progress)
    plans = {c: plan_cell(kit.cell(c)) for c in cells}
    all_plans = [plan for c in cells for plan in plans[c]]
    start = time.monotonic()

    # grid, refined at interval and cell centres
    results: dict = {}

    def simulate(points_by_plan, stage):
        jobs_to_run = [job for plan, points in points_by_plan for job in delay.jobs_for(plan, points)
                       if job.key not in results]
        results.update(stages.run(stage, lambda: delay.run_points(conditions, netlists, runner,
                                                                  jobs_to_run, stage)))

    def centre_ratios(plan: PinPlan, centres):
        ratios = []
        for group in plan.groups:
            group_tables = tables.group_tables(results, plan, group)
            for axis, ij, slew, load in centres:
                for name, table in group_tables.items():
                    ours = lookup(table, slew, load)
                    simulated = tables.group_value(results, plan, group.states, name, slew, load)
                    ratios.append((axis, ij, g2.miss_ratio(ours, simulated, limits)))
        return ratios

    refine_grids(all_plans, simulate, centre_ratios)

    # unseen points, drawn on the final grid
    unseen = {plan.key: unseen_points(plan.key, plan.index_1, plan.index_2) for plan in all_plans}
    unseen_jobs = [job for plan in all_plans for job in delay.jobs_for(plan, unseen[plan.key])]
    unseen_results = stages.run("unseen points", lambda: delay.run_points(conditions, netlists, runner,
                                                                          unseen_jobs, "unseen"))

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
                verdict = g2.judge_group(
                    group_tables, unseen[plan.key],
                    lambda name, slew, load: tables.group_value(unseen_results, plan, group.states, name,
                                                                slew, load),
                    limits)
                g2_rows += [dict(cell=c, output=plan.output, related_pin=plan.related_pin,
                                 when=group.arc.when or "", group=group.index, table=p.table,
                                 input_net_transition=p.input_net_transition,
                                 total_output_net_capacitance=p.total_output_net_capacitance,
                                 ours=p.ours, ngspice=p.ngspice, error=p.error, allowed=p.allowed,
                                 passed=p.passed)
                            for p in verdict.points]
                worst = verdict.worst
                record.groups.append(GroupRecord(
                    output=plan.output, related_pin=plan.related_pin, index=group.index,
                    when=group.arc.when, sdf_cond=group.arc.sdf_cond, timing_type=group.arc.timing_type,
                    states=group.states, index_1=_floats(plan.index_1), index_2=_floats(plan.index_2),
                    kit_index_1=_floats(plan.kit_index_1), kit_index_2=_floats(plan.kit_index_2),
                    tables={name: table.values.tolist() for name, table in group_tables.items()},
                    g2_passed=verdict.passed,
                    g2_worst=WorstPoint(worst.table, worst.input_net_transition,
                                        worst.total_output_net_capacitance, worst.ours, worst.ngspice,
                                        worst.error, worst.allowed),
                    refinement=plan.refinement))
        for pin, cap in capacitances[c].items():
            record.capacitance[pin] = PinCapRecord(cap.states, cap.rise, cap.fall)
        records.append(record)

    # written last, so a failed run leaves the earlier records whole
    for record in records:
        write_cell_record(record_path(build, corner_name, record.cell), record)
    _write_g2(out_dir / "g2.csv", g2_rows, run_id)
    stats = runner.stats
    summary = {"corner": corner_name, "run": run_id, "cells": list(cells),
               "stages": [asdict(s) for s in stages.done],
               "side_states": {c: sum(len(plan.states) for plan in plans[c]) for c in cells},
               "simulated_points": len(results) + len(unseen_results),
               "wall_seconds": time.monotonic() - start,
               "fresh_runs": stats.fresh, "cached_runs": stats.cached, "cpu_seconds": stats.cpu_seconds}
    replace_file(out_dir / "summary.json", json.dumps(summary, indent=1))
    return summary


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
