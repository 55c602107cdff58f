"""Findings: each shipped delay and transition table against our own runs at the kit's grid points.

Definition (jorocheck architecture, section 5; Method, "Findings"): at each kit grid point,
error = (shipped - ours) / ours, and shipped - ours in ps. Shipped below ours is optimistic (the
kit promises a faster cell than ngspice gives), above is pessimistic. Per table: the median signed
error, the median |error| and the worst point; per corner: the median |error| over every delay and
transition point. signoff's G1 figure divides by the kit's value and samples our tables instead; the
two medians are defined differently and need not agree (design review, DR1).
"""
from __future__ import annotations

import csv
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jorocheck.liberty.model import TABLE_NAMES, Library


class FindingsError(RuntimeError):
    pass


@dataclass
class Point:
    corner: str
    cell: str
    output: str
    related_pin: str
    when: str
    table: str
    index_1: float        # s
    index_2: float        # F
    shipped: float        # s
    ours: float           # s

    @property
    def error(self) -> float:
        return (self.shipped - self.ours) / self.ours

    @property
    def error_s(self) -> float:
        return self.shipped - self.ours

    @property
    def sense(self) -> str:
        if self.shipped < self.ours:
            return "optimistic"
        if self.shipped > self.ours:
            return "pessimistic"
        return "equal"

    @property
    def arc(self) -> str:
        w = f" when {self.when}" if self.when else ""
        return f"{self.cell} {self.related_pin}->{self.output}{w}"


@dataclass
class TableFinding:
    arc: str
    table: str
    points: list[Point]

    @property
    def median(self) -> float:
        return float(np.median([p.error for p in self.points]))

    @property
    def median_abs(self) -> float:
        return float(np.median([abs(p.error) for p in self.points]))

    @property
    def worst(self) -> Point:
        # the first of equal |error| keeps a stable order
        return max(self.points, key=lambda p: abs(p.error))


def _at(index: list[float], x: float, what: str) -> int:
    for i, v in enumerate(index):
        if abs(v - x) <= 1e-9 * abs(x):
            return i
    raise FindingsError(f"{what}: kit grid value {x:.6g} is not in our grid; our tables must hold every kit point")


def compare(kit: Library, docs: dict[str, dict], corner: str) -> list[TableFinding]:
    """docs: cell -> its characterisation record (build/char/CORNER/CELL.json)."""
    out = []
    for cname, doc in docs.items():
        kc = kit.cell(cname)
        for ko in kc.outputs():
            groups = {g["index"]: g for g in doc["groups"] if g["output"] == ko.name}
            for gi, ka in enumerate(ko.arcs):
                g = groups.get(gi)
                if g is None or g["related_pin"] != ka.related_pin or g["when"] != ka.when:
                    raise FindingsError(f"{cname}.{ko.name} group {gi} ({ka.related_pin} when {ka.when}): "
                                        f"no matching characterised group")
                for tname in TABLE_NAMES:
                    kt = ka.tables.get(tname)
                    if kt is None:
                        raise FindingsError(f"{cname} {ka.related_pin}->{ko.name}: the kit has no {tname}")
                    ours = np.array(g["tables"][tname])
                    pts = []
                    for i, s in enumerate(kt.index_1):
                        oi = _at(g["index_1"], s, f"{cname} {tname} index_1")
                        for j, c in enumerate(kt.index_2):
                            oj = _at(g["index_2"], c, f"{cname} {tname} index_2")
                            pts.append(Point(corner, cname, ko.name, ka.related_pin, ka.when or "", tname,
                                             float(s), float(c), float(kt.values[i, j]), float(ours[oi, oj])))
                    out.append(TableFinding(pts[0].arc, tname, pts))
    return out


def corner_median_abs(findings: list[TableFinding]) -> float:
    errs = [abs(p.error) for f in findings for p in f.points]
    if not errs:
        raise FindingsError("no finding to take a median of")
    return float(np.median(errs))


def write_csv(path: Path, findings: list[TableFinding], time_unit: float, cap_unit: float, run_id: str) -> None:
    """Every point, in the Liberty header's units (index_1 and delays in time_unit, index_2 in cap_unit)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".csv.tmp")
    with tmp.open("w", newline="") as f:
        f.write(f"# findings, run {run_id}; error = (shipped - ours) / ours\n")
        w = csv.writer(f)
        w.writerow(["corner", "cell", "output", "related_pin", "when", "table", "index_1", "index_2",
                    "shipped", "ours", "error_pct", "error_ps", "sense"])
        for tf in findings:
            for p in tf.points:
                w.writerow([p.corner, p.cell, p.output, p.related_pin, p.when, p.table,
                            f"{p.index_1 / time_unit:.6g}", f"{p.index_2 / cap_unit:.6g}",
                            f"{p.shipped / time_unit:.6g}", f"{p.ours / time_unit:.6g}",
                            f"{100 * p.error:.3f}", f"{p.error_s * 1e12:.3f}", p.sense])
    os.replace(tmp, path)
