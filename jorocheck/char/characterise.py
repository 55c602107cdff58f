"""One corner's characterisation: kit grid, interval-centre checks, refinement, unseen points (G2),
pin capacitance and leakage. Writes build/char/CORNER/CELL.json and build/char/CORNER/g2.csv."""
from __future__ import annotations

import csv
import json
import os
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jorocheck.char import gate, leakage, pins, timing
from jorocheck.char.plan import (MAX_POINTS_PER_AXIS, PinPlan, attribute_misses, centre_points, intervals,
                                 plan_cell, refine,
                                 unseen_points)
from jorocheck.char.setup import CellNetlist, CharSetup
from jorocheck.corners import check_corner_header, load_corners
from jorocheck.liberty.model import TABLE_NAMES, Table
from jorocheck.liberty.read import kit_liberty_path, read_library
from jorocheck.netlist import write_cell_netlist
from jorocheck.spice.run import Runner
from jorocheck.table import lookup

CELLS = ("sg13g2_nor3_1", "sg13g2_a21oi_1")


@dataclass
class Stage:
    name: str
    fresh: int
    cached: int
    cpu_seconds: float
    wall_seconds: float


def _stats(runner: Runner) -> tuple[int, int, float]:
    s = runner.stats
    return s.fresh, s.cached, s.cpu_seconds


def _run_stage(name, runner, stages, fn):
    f0, c0, cpu0 = _stats(runner)
    t0 = time.monotonic()
    out = fn()
    f1, c1, cpu1 = _stats(runner)
    stages.append(Stage(name, f1 - f0, c1 - c0, cpu1 - cpu0, time.monotonic() - t0))
    return out


def grid_points(index_1, index_2):
    return [(float(s), float(c)) for s in index_1 for c in index_2]


def group_tables(results, pp: PinPlan, group, index_1, index_2, template: str) -> dict[str, Table]:
    return {t: timing.build_table(results, pp, group.states, t, index_1, index_2, template) for t in TABLE_NAMES}


def centre_misses(results, pp: PinPlan, limits: gate.Limits, checked: set) -> tuple[dict, dict]:
    """The worst miss ratio of bilinear interpolation at the centres not yet checked, per interval."""
    ratios = []
    pts = centre_points(pp.index_1, pp.index_2, checked)
    for g in pp.groups:
        tables = group_tables(results, pp, g, pp.index_1, pp.index_2, "")
        for axis, ij, s, c in pts:
            for name, tab in tables.items():
                sim = timing.group_value(results, pp, g.states, name, s, c)
                ratios.append((axis, ij, gate.miss_ratio(lookup(tab, s, c), sim, limits)))
    return attribute_misses(ratios)


def missing_grid_jobs(all_pp, results) -> list:
    return [j for pp in all_pp for j in timing.jobs_for(pp, grid_points(pp.index_1, pp.index_2))
            if (pp.key, j.state, *timing.point_key(j.slew, j.load), j.in_edge) not in results]


def characterise(corner_name: str, cells=CELLS, build: Path = Path("build"), jobs: int | None = None,
                 run_id: str = "") -> dict:
    corner = load_corners()[corner_name]
    kit = read_library(kit_liberty_path("ihp-sg13g2", corner_name), cells=list(cells))
    check_corner_header(corner, kit)
    setup = CharSetup(corner.name, corner.section, corner.vdd, corner.temp, kit.thresholds)
    limits = gate.load_limits()
    netlists = {c: CellNetlist(c, write_cell_netlist(c, build / "netlists").read_bytes().decode()) for c in cells}
    runner = Runner(build, jobs)
    plans = {c: plan_cell(kit.cell(c)) for c in cells}
    all_pp = [pp for c in cells for pp in plans[c]]
    kit_grid = {pp.key: (pp.index_1.copy(), pp.index_2.copy()) for pp in all_pp}
    stages: list[Stage] = []
    t_start = time.monotonic()

    results: dict = {}
    checked = {pp.key: set() for pp in all_pp}
    refinement = {pp.key: {"rounds": []} for pp in all_pp}
    for rnd in range(2 * MAX_POINTS_PER_AXIS):
        grid_jobs = missing_grid_jobs(all_pp, results)
        results |= _run_stage(f"grid, round {rnd}", runner, stages,
                              lambda: timing.run_points(setup, netlists, runner, grid_jobs, f"grid{rnd}"))
        centre_jobs = [j for pp in all_pp for j in timing.jobs_for(
            pp, [(s, c) for _, _, s, c in centre_points(pp.index_1, pp.index_2, checked[pp.key])])]
        if not centre_jobs:
            break
        results |= _run_stage(f"interval centres, round {rnd}", runner, stages,
                              lambda: timing.run_points(setup, netlists, runner, centre_jobs, f"centre{rnd}"))
        grown = False
        for pp in all_pp:
            w1, w2 = centre_misses(results, pp, limits, checked[pp.key])
            checked[pp.key] |= intervals(pp.index_1, pp.index_2)
            new_1, new_2 = refine(pp.index_1, w1), refine(pp.index_2, w2)
            refinement[pp.key]["rounds"].append({
                "index_1_worst": {f"{pp.index_1[k]:.6g}..{pp.index_1[k + 1]:.6g}": r for k, r in w1.items()},
                "index_2_worst": {f"{pp.index_2[k]:.6g}..{pp.index_2[k + 1]:.6g}": r for k, r in w2.items()},
                "added_1": sorted(set(map(float, new_1)) - set(map(float, pp.index_1))),
                "added_2": sorted(set(map(float, new_2)) - set(map(float, pp.index_2)))})
            grown |= len(new_1) > len(pp.index_1) or len(new_2) > len(pp.index_2)
            pp.index_1, pp.index_2 = new_1, new_2
        if not grown:
            break
    else:
        raise RuntimeError("grid refinement did not end within its round count")
    fill_jobs = missing_grid_jobs(all_pp, results)
    results |= _run_stage("grid, last fill", runner, stages,
                          lambda: timing.run_points(setup, netlists, runner, fill_jobs, "fill"))

    unseen = {pp.key: unseen_points(pp.key, pp.index_1, pp.index_2) for pp in all_pp}
    unseen_jobs = [j for pp in all_pp for j in timing.jobs_for(pp, unseen[pp.key])]
    unseen_results = _run_stage("unseen points", runner, stages,
                                lambda: timing.run_points(setup, netlists, runner, unseen_jobs, "unseen"))

    caps, leaks = {}, {}

    def _pins_and_leakage():
        for c in cells:
            caps[c] = pins.measure_pins(setup, netlists[c], kit.cell(c), plans[c], runner)
            leaks[c] = leakage.measure_leakage(setup, netlists[c], kit.cell(c), runner)
    _run_stage("pin capacitance and leakage", runner, stages, _pins_and_leakage)

    out_dir = build / "char" / corner_name
    out_dir.mkdir(parents=True, exist_ok=True)
    g2_rows = []
    summary = {"corner": corner_name, "run": run_id, "cells": list(cells), "stages": [], "side_states": {}}
    for c in cells:
        cell_doc = {"cell": c, "corner": corner_name, "run": run_id, "groups": [], "capacitance": {},
                    "leakage": [{"when": s.when, "power": s.power} for s in leaks[c]]}
        for pp in plans[c]:
            k1, k2 = kit_grid[pp.key]
            for g in pp.groups:
                tables = group_tables(results, pp, g, pp.index_1, pp.index_2, "")
                arc_rows = []
                for s, load in unseen[pp.key]:
                    for name, tab in tables.items():
                        sim = timing.group_value(unseen_results, pp, g.states, name, s, load)
                        ours = lookup(tab, s, load)
                        arc_rows.append(dict(cell=c, output=pp.output, related_pin=pp.related_pin,
                                             when=g.arc.when or "", group=g.index, table=name,
                                             input_net_transition=s, total_output_net_capacitance=load,
                                             ours=ours, ngspice=sim, error=ours - sim,
                                             allowed=gate.allowed(sim, limits),
                                             passed=gate.within(ours, sim, limits)))
                g2_rows += arc_rows
                worst = max(arc_rows, key=lambda r: abs(r["error"]) / r["allowed"])
                cell_doc["groups"].append({
                    "output": pp.output, "related_pin": pp.related_pin, "index": g.index,
                    "when": g.arc.when, "sdf_cond": g.arc.sdf_cond, "timing_type": g.arc.timing_type,
                    "states": g.states, "index_1": list(map(float, pp.index_1)),
                    "index_2": list(map(float, pp.index_2)), "kit_index_1": list(map(float, k1)),
                    "kit_index_2": list(map(float, k2)),
                    "tables": {n: t.values.tolist() for n, t in tables.items()},
                    "g2_passed": all(r["passed"] for r in arc_rows),
                    "g2_worst": {k: worst[k] for k in ("table", "input_net_transition",
                                                       "total_output_net_capacitance", "ours", "ngspice",
                                                       "error", "allowed")},
                    "refinement": refinement[pp.key]})
        for pin, pc in caps[c].items():
            cell_doc["capacitance"][pin] = {"states": pc.states, "rise": pc.rise, "fall": pc.fall}
        _write_json(out_dir / f"{c}.json", cell_doc)
        summary["side_states"][c] = sum(len(pp.states) for pp in plans[c])
    _write_g2(out_dir / "g2.csv", g2_rows, run_id)
    summary["stages"] = [s.__dict__ for s in stages]
    summary["simulated_points"] = len(results) + len(unseen_results)
    summary["wall_seconds"] = time.monotonic() - t_start
    summary["fresh_runs"], summary["cached_runs"], summary["cpu_seconds"] = _stats(runner)
    _write_json(out_dir / "summary.json", summary)
    return summary


def _write_json(path: Path, doc) -> None:
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(json.dumps(doc, indent=1, default=_json_default))
    os.replace(tmp, path)


def _json_default(x):
    if isinstance(x, (np.floating, np.integer)):
        return x.item()
    if isinstance(x, np.bool_):
        return bool(x)
    raise TypeError(f"cannot write {type(x).__name__} as JSON")


def _write_g2(path: Path, rows: list[dict], run_id: str) -> None:
    tmp = path.with_suffix(".csv.tmp")
    with tmp.open("w", newline="") as f:
        f.write(f"# G2 unseen points, run {run_id}; times in s, capacitance in F\n")
        w = csv.DictWriter(f, fieldnames=list(rows[0]))
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{v:.6e}" if isinstance(v, float) else v) for k, v in r.items()})
    os.replace(tmp, path)
