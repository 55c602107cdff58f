from __future__ import annotations

import csv
import io
import json
import math
import re
import tomllib
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from jorocheck import table as lookup_table
from jorocheck.char.g2 import LIMITS_FILE, ROUNDING
from jorocheck.char.plan import external_loads, kit_pin_capacitance
from jorocheck.char.record import CellRecord
from jorocheck.errors import JorocheckError
from jorocheck.files import read_json as read_json_file, replace_file
from jorocheck.liberty.model import TABLE_NAMES, Library, arc_name, table_edge

DIRECTION_FLOOR = 0.01            # a signed median under 1% gives no direction (DR20)
RECORD_POINTS = 3.0               # percentage points a median or a pin error may move against the record


class FindingsError(JorocheckError, RuntimeError):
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
    timing_type: str = "combinational"

    @property
    def error(self) -> float:
        """(shipped - ours) / ours. signoff's G1 figure divides by the kit's value instead, and samples
        our tables, so the two medians need not agree (design review, DR1)."""
        return (self.shipped - self.ours) / self.ours

    @property
    def error_s(self) -> float:
        return self.shipped - self.ours

    @property
    def direction(self) -> str:
        """A shipped value below ours promises a faster cell than ngspice gives."""
        if self.shipped < self.ours:
            return "optimistic"
        if self.shipped > self.ours:
            return "pessimistic"
        return "equal"

    @property
    def arc(self) -> str:
        return arc_name(self.cell, self.related_pin, self.output, self.timing_type, self.when)


# The kit's disable tables come from a measurement we do not know (its cell_rise equals its
# rise_transition, flat over load), so they are listed without an error or a direction.
NOT_COMPARABLE = {"three_state_disable": "the kit's disable measurement is not known. Ours follows our own "
                                         "definition (a 10 kOhm pull). signoff does not simulate disable arcs, "
                                         "so G2 and a separately written deck judge ours"}


@dataclass
class TableFinding:
    arc: str
    table: str
    points: list[Point]
    timing_type: str = "combinational"

    @property
    def comparable(self) -> bool:
        return self.timing_type not in NOT_COMPARABLE

    @property
    def median(self) -> float:
        return float(np.median([p.error for p in self.points]))

    @property
    def median_abs(self) -> float:
        return float(np.median([abs(p.error) for p in self.points]))

    @property
    def worst(self) -> Point:
        return max(self.points, key=lambda p: abs(p.error))   # the first of equal |error|

    @property
    def direction(self) -> str:
        """From the signed median, where it is at least 1% and two thirds of the points share its
        sign; otherwise "mixed"."""
        return median_direction(self.median, [p.error for p in self.points])

    def out_of_tolerance(self, bound: float) -> bool:
        return self.comparable and past(self.median_abs, bound)


def past(value: float, limit: float) -> bool:
    """value exceeds limit, where a value exactly at the limit, up to float rounding, does not."""
    return value > limit * (1 + ROUNDING)


def median_direction(median: float, errors: list[float]) -> str:
    if not abs(median) >= DIRECTION_FLOOR * (1 - ROUNDING):
        return "mixed"
    shared = sum(1 for e in errors if e * median > 0)
    if 3 * shared < 2 * len(errors):
        return "mixed"
    return "optimistic" if median < 0 else "pessimistic"


def plain_bound(path: Path = LIMITS_FILE) -> float:
    """The specification's plain-netlist bound, as a fraction: a shipped table whose median |error|
    exceeds it, or a pin capacitance that differs by more, is out of tolerance."""
    try:
        limits = tomllib.loads(Path(path).read_text())
        value = limits["limits"]["reference_plain_pct"]
    except FileNotFoundError:
        raise FindingsError(f"{path}: no locked limits; expected the specification's limits file") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as e:
        raise FindingsError(f"{path}: no [limits] reference_plain_pct ({e})") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 100:
        raise FindingsError(f"{path}: reference_plain_pct is {value!r}; expected a percentage above 0")
    return value / 100.0


def _at(index: list[float], x: float, what: str) -> int:
    for i, v in enumerate(index):
        if abs(v - x) <= 1e-9 * abs(x):
            return i
    raise FindingsError(f"{what} {x:.6g} is not in our grid; our tables must hold every kit point")


def compare(kit: Library, records: dict[str, CellRecord], corner: str) -> list[TableFinding]:
    """Every shipped table of the kit's cells against our records, at the kit's grid points and, for
    an output whose index_2 holds its own capacitance, at equal external load (the kit's index less
    the kit's capacitance for that edge; ours was simulated at that load)."""
    out = []
    for cell_name, record in records.items():
        kit_cell = kit.cell(cell_name)
        for kit_output in kit_cell.outputs():
            groups = {g.index: g for g in record.groups if g.output == kit_output.name}
            own = kit_pin_capacitance(kit_cell, kit_output)
            for index, kit_arc in enumerate(kit_output.arcs):
                group = groups.get(index)
                if group is None or (group.related_pin, group.when, group.timing_type) != \
                        (kit_arc.related_pin, kit_arc.when, kit_arc.timing_type):
                    raise FindingsError(f"{cell_name}.{kit_output.name} group {index} ({kit_arc.related_pin} "
                                        f"{kit_arc.timing_type} when {kit_arc.when}): no matching "
                                        f"characterised group")
                for table_name in TABLE_NAMES:
                    kit_table = kit_arc.tables.get(table_name)
                    if kit_table is None:
                        raise FindingsError(f"{cell_name} {kit_arc.related_pin}->{kit_output.name}: the kit "
                                            f"has no {table_name}")
                    edge = table_edge(table_name)
                    grid = group.grids[edge]
                    loads = external_loads(kit_table.index_2, own[edge])
                    ours = np.array(group.tables[table_name])
                    points = []
                    where = f"{arc_name(cell_name, kit_arc.related_pin, kit_output.name, kit_arc.timing_type, kit_arc.when)} " \
                            f"{table_name}"
                    for i, slew in enumerate(kit_table.index_1):
                        our_i = _at(grid.index_1, slew, f"{where}: kit index_1 value")
                        for j, load in enumerate(kit_table.index_2):
                            our_j = _at(grid.loads, loads[j], f"{where}: kit index_2 value {load:.6g} as "
                                                              f"external load")
                            shipped, mine = float(kit_table.values[i, j]), float(ours[our_i, our_j])
                            if not (math.isfinite(shipped) and math.isfinite(mine) and mine != 0):
                                raise FindingsError(f"{where} at index_1 {slew:.6g} s, index_2 {load:.6g} F: "
                                                    f"shipped {shipped:.6g} s, ours {mine:.6g} s; expected "
                                                    f"finite values and ours not zero")
                            points.append(Point(corner, cell_name, kit_output.name, kit_arc.related_pin,
                                                kit_arc.when or "", table_name, float(slew), float(load),
                                                shipped, mine, kit_arc.timing_type))
                    out.append(TableFinding(points[0].arc, table_name, points, kit_arc.timing_type))
    return out


def comparable(findings: list[TableFinding]) -> list[TableFinding]:
    return [f for f in findings if f.comparable]


def ranked(findings: list[TableFinding]) -> list[TableFinding]:
    """The comparable tables by median |error|, greatest first. Equal medians go by the worst
    point's |error|, then by arc and table name."""
    return sorted(comparable(findings), key=lambda f: (-f.median_abs, -abs(f.worst.error), f.arc, f.table))


def corner_median_abs(findings: list[TableFinding]) -> float:
    errs = [abs(p.error) for f in comparable(findings) for p in f.points]
    if not errs:
        raise FindingsError("no finding to take a median of")
    return float(np.median(errs))


TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def kind_medians(findings: list[TableFinding]) -> dict[str, tuple[int, float, float]]:
    """For each table kind: the points, their median |error| and their signed median, over every
    comparable table of that kind (every timing_type)."""
    out = {}
    for kind in TABLE_KINDS:
        errors = [p.error for f in comparable(findings) if f.table == kind for p in f.points]
        if not errors:
            raise FindingsError(f"no comparable {kind} table to take a median of")
        out[kind] = (len(errors), float(np.median(np.abs(errors))), float(np.median(errors)))
    return out


def write_csv(path: Path, findings: list[TableFinding], time_unit: float, cap_unit: float, run_id: str) -> None:
    """Every point, in the Liberty header's units (index_1 and delays in time_unit, index_2 in cap_unit)."""
    text = io.StringIO()
    text.write(f"# findings, run {run_id}; error = (shipped - ours) / ours\n")
    writer = csv.writer(text)
    writer.writerow(["corner", "cell", "output", "related_pin", "timing_type", "when", "table", "index_1",
                     "index_2", "shipped", "ours", "error_pct", "error_ps", "direction"])
    for finding in findings:
        for p in finding.points:
            if finding.comparable:
                error = [f"{100 * p.error:.3f}", f"{p.error_s * 1e12:.3f}", p.direction]
            else:
                error = ["", "", "not comparable"]
            writer.writerow([p.corner, p.cell, p.output, p.related_pin, p.timing_type, p.when, p.table,
                             f"{p.index_1 / time_unit:.6g}", f"{p.index_2 / cap_unit:.6g}",
                             f"{p.shipped / time_unit:.6g}", f"{p.ours / time_unit:.6g}", *error])
    replace_file(path, text.getvalue())


# PIN CAPACITANCE

@dataclass
class PinFinding:
    cell: str
    pin: str
    edge: str             # rise_capacitance or fall_capacitance
    shipped: float        # F
    ours: float           # F, as our Liberty gives it

    @property
    def name(self) -> str:
        return f"{self.cell}.{self.pin} {self.edge}"

    @property
    def error(self) -> float:
        return (self.shipped - self.ours) / self.ours

    def out_of_tolerance(self, bound: float) -> bool:
        return past(abs(self.error), bound)


def compare_pins(kit: Library, ours: Library, cells: list[str]) -> list[PinFinding]:
    """Every shipped rise and fall capacitance of an input or three-state output against ours, as
    read back from our Liberty (the figure OpenSTA uses)."""
    out = []
    for cell_name in cells:
        kit_cell, our_cell = kit.cell(cell_name), ours.cell(cell_name)
        kit_pins = [pin.name for pin in kit_cell.pins.values() if pin.direction == "input" or pin.three_state]
        our_pins = [pin.name for pin in our_cell.pins.values() if pin.direction == "input" or pin.three_state]
        if sorted(kit_pins) != sorted(our_pins):
            raise FindingsError(f"{cell_name}: pins with a capacitance {', '.join(our_pins)} in our Liberty, "
                                f"{', '.join(kit_pins)} in the kit's; expected the same")
        for pin_name in kit_pins:
            kit_pin, our_pin = kit_cell.pins[pin_name], our_cell.pins[pin_name]
            for edge in ("rise", "fall"):
                shipped = _capacitance(kit_pin, edge)
                mine = _capacitance(our_pin, edge)
                if shipped is None or mine is None:
                    which = "the kit" if shipped is None else "our Liberty"
                    raise FindingsError(f"{cell_name}.{pin_name}: {which} gives no {edge}_capacitance")
                if not mine > 0:
                    raise FindingsError(f"{cell_name}.{pin_name}: our {edge}_capacitance is {mine:g} F; "
                                        f"expected a positive capacitance")
                out.append(PinFinding(cell_name, pin_name, f"{edge}_capacitance", float(shipped), float(mine)))
    return out


def _capacitance(pin, edge: str) -> float | None:
    value = getattr(pin, f"{edge}_capacitance")
    return value if value is not None else pin.capacitance


# HISTOGRAMS

HISTOGRAM_EDGES_PCT = tuple(float(x) for x in np.arange(-25.0, 25.0 + 1e-9, 2.5))
HISTOGRAM_KINDS = {"delay": ("cell_rise", "cell_fall"), "transition": ("rise_transition", "fall_transition")}


def histogram_bins() -> list[tuple[float, float]]:
    """Bins [low, high) in percent, with one open bin at each end."""
    edges = (-math.inf, *HISTOGRAM_EDGES_PCT, math.inf)
    return list(zip(edges[:-1], edges[1:]))


def histograms(findings: list[TableFinding]) -> dict[str, list[int]]:
    """Signed error counts per bin, delays and transitions apart; disable tables stay out."""
    counts = {}
    bins = histogram_bins()
    for kind, tables in HISTOGRAM_KINDS.items():
        # Rounded to 1e-9 percent, so a point that lies on a bin edge is not moved by float noise.
        errors = [round(100 * p.error, 9) for f in comparable(findings) if f.table in tables for p in f.points]
        row = [0] * len(bins)
        for e in errors:
            row[next(k for k, (low, high) in enumerate(bins) if low <= e < high)] += 1
        counts[kind] = row
    return counts


# SENSES

@dataclass
class SenseFinding:
    library: str          # kit or ours
    cell: str
    output: str
    related_pin: str
    timing_type: str
    when: str | None
    written: str | None   # timing_sense as the Liberty gives it
    expected: str         # from function, or three_state for an enable or disable arc

    @property
    def arc(self) -> str:
        return arc_name(self.cell, self.related_pin, self.output, self.timing_type, self.when)


SENSE_TYPES = ("combinational", "three_state_enable", "three_state_disable")


def sense_disagreements(library: Library, label: str, cells: list[str]) -> list[SenseFinding]:
    """timing_sense of every delay arc against the sense its function (or three_state) gives,
    restricted by when."""
    from jorocheck.char.library import OurLibraryError, timing_sense
    out = []
    for cell_name in cells:
        cell = library.cell(cell_name)
        inputs = [p.name for p in cell.inputs()]
        for pin in cell.outputs():
            for arc in pin.arcs:
                if arc.timing_type not in SENSE_TYPES:
                    continue
                try:
                    expected = timing_sense(pin.function, arc.related_pin, inputs, arc.when, arc.timing_type,
                                            pin.three_state)
                except OurLibraryError:
                    expected = "none (the pin does not act)"
                if arc.timing_sense != expected:
                    out.append(SenseFinding(label, cell_name, pin.name, arc.related_pin, arc.timing_type, arc.when,
                                            arc.timing_sense, expected))
    return out


# MONOTONICITY

MONOTONIC_FLOOR = 0.005           # reversals under 0.5% of the row's largest value or 0.2 ps are only counted
MONOTONIC_FLOOR_S = 0.2e-12


@dataclass
class MonotonicFinding:
    library: str
    arc: str
    table: str
    axis: str             # index_2: a row along load; index_1: a column along slew
    position: int
    at: float             # the index value that holds the row or column, s or F
    values: list[float]   # s
    size: float           # s
    kind: str

    @property
    def listed(self) -> bool:
        largest = max(abs(v) for v in self.values)
        return self.size > max(MONOTONIC_FLOOR * largest, MONOTONIC_FLOOR_S)


def nonmonotonic(library: Library, label: str, cells: list[str]) -> list[MonotonicFinding]:
    """Every row that falls as load grows and every column that changes direction along slew, in
    every delay and transition table of the cells."""
    out = []
    for cell_name in cells:
        cell = library.cell(cell_name)
        for pin in cell.outputs():
            for arc in pin.arcs:
                name = arc_name(cell_name, arc.related_pin, pin.name, arc.timing_type, arc.when)
                for table_name in TABLE_NAMES:
                    table = arc.tables.get(table_name)
                    if table is None or table.index_2 is None:
                        continue
                    for r in lookup_table.reversals(table.values):
                        index = table.index_1 if r.axis == "index_2" else table.index_2
                        out.append(MonotonicFinding(label, name, table_name, r.axis, r.position,
                                                    float(index[r.position]), [float(v) for v in r.values],
                                                    float(r.size), r.kind))
    return sorted(out, key=lambda m: -m.size)


# A CORNER'S FINDINGS

@dataclass
class RingLeakage:
    ring: str
    ours: float | None    # W, summed over the instances
    kit: float | None
    not_summed: str = ""  # why a ring has no sum, where a cell of it is not in our Liberty


@dataclass
class CornerFindings:
    corner: str
    run: str
    bound: float                          # the plain-netlist bound, as a fraction
    tables: list[TableFinding]
    pins: list[PinFinding]
    senses: list[SenseFinding]
    monotonic: list[MonotonicFinding]
    leakage: list = field(default_factory=list)          # g4.CellLeakage
    classes: dict = field(default_factory=dict)          # g4.ClassBound by class name
    apart: dict = field(default_factory=dict)            # cell -> states not told apart
    rings: list[RingLeakage] = field(default_factory=list)

    def out_of_tolerance(self) -> tuple[list[TableFinding], list[PinFinding]]:
        return ([f for f in self.tables if f.out_of_tolerance(self.bound)],
                [p for p in self.pins if p.out_of_tolerance(self.bound)])

    def record_rows(self) -> list[dict]:
        """Each table's median and direction and each pin capacitance's error, in percent."""
        rows = []
        for f in self.tables:
            figures = (f"{100 * f.median:.3f}", f"{100 * f.median_abs:.3f}", f.direction) if f.comparable \
                else ("", "", "not comparable")
            rows.append(dict(zip(RECORD_COLUMNS, ("table", f"{f.arc} {f.table}", f.points[0].cell, f.table,
                                                  *figures, ""))))
        for p in self.pins:
            rows.append(dict(zip(RECORD_COLUMNS, ("pin", p.name, p.cell, p.edge, "", "", "",
                                                  f"{100 * p.error:.3f}"))))
        return rows

    def as_json(self) -> dict:
        tables = []
        for f in self.tables:
            entry = {"arc": f.arc, "cell": f.points[0].cell, "table": f.table, "timing_type": f.timing_type,
                     "comparable": f.comparable, "points": len(f.points)}
            if f.comparable:
                worst = f.worst
                entry.update(median=f.median, median_abs=f.median_abs, direction=f.direction,
                             out_of_tolerance=f.out_of_tolerance(self.bound),
                             worst={"error": worst.error, "error_s": worst.error_s, "index_1": worst.index_1,
                                    "index_2": worst.index_2})
            tables.append(entry)
        return {
            "corner": self.corner, "run": self.run, "bound": self.bound,
            "cells": sorted({f.points[0].cell for f in self.tables} | {p.cell for p in self.pins}),
            "tables": tables,
            "pins": [{"item": p.name, "cell": p.cell, "pin": p.pin, "attribute": p.edge, "shipped": p.shipped,
                      "ours": p.ours, "error": p.error, "out_of_tolerance": p.out_of_tolerance(self.bound)}
                     for p in self.pins],
            "senses": [{**asdict(s), "arc": s.arc} for s in self.senses],
            "monotonic": [{**asdict(m), "listed": m.listed} for m in self.monotonic],
            "histograms": {"bins_pct": [[low, high] for low, high in histogram_bins()], **histograms(self.tables)},
            "leakage": [{**asdict(c), "error": c.error, "passed": c.passed} for c in self.leakage],
            "classes": {name: asdict(b) for name, b in self.classes.items()},
            "apart": self.apart,
            "rings": [asdict(r) for r in self.rings],
            "record": self.record_rows(),
        }


def write_json(path: Path, corner: CornerFindings) -> None:
    replace_file(path, json.dumps(corner.as_json(), indent=1, default=_json_number) + "\n")


def _json_number(value):
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    raise TypeError(f"{type(value).__name__} is not written to findings.json")


TABLE_COLUMNS = ("cell", "arc", "table", "points", "median_pct", "median_abs_pct", "direction", "out_of_tolerance",
                 "worst_pct", "worst_ps", "worst_index_1_ps", "worst_index_2_ff")


def write_tables_csv(path: Path, corner: CornerFindings) -> None:
    """One row a table in the order of findings.md, the tables listed apart last."""
    text = io.StringIO()
    text.write(f"# Generated by `jorocheck findings` (jorocheck/findings.py) from run {corner.run}; the tables at "
               f"{corner.corner}, ranked by median |error|. Percent of (shipped - ours) / ours; the worst point at "
               f"the kit's index_1 and index_2\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(TABLE_COLUMNS)
    for f in ranked(corner.tables):
        worst = f.worst
        writer.writerow([f.points[0].cell, f.arc, f.table, len(f.points), f"{100 * f.median:.3f}",
                         f"{100 * f.median_abs:.3f}", f.direction,
                         "yes" if f.out_of_tolerance(corner.bound) else "no", f"{100 * worst.error:.3f}",
                         f"{worst.error_s * 1e12:.3f}", f"{worst.index_1 * 1e12:.6g}", f"{worst.index_2 * 1e15:.6g}"])
    for f in corner.tables:
        if not f.comparable:
            writer.writerow([f.points[0].cell, f.arc, f.table, len(f.points), "", "", "not comparable", "no",
                             "", "", "", ""])
    replace_file(path, text.getvalue())


def read_json(path: Path) -> dict:
    doc = read_json_file(path, FindingsError, "no findings; run `jorocheck findings` first", "a findings file")
    missing = [k for k in ("corner", "run", "bound", "cells", "tables", "pins", "record", "senses") if k not in doc]
    if missing:
        raise FindingsError(f"{path}: no {', '.join(missing)}; expected the file `jorocheck findings` writes")
    return doc


# REGRESSION RECORD

RECORD_COLUMNS = ("kind", "item", "cell", "table", "median_pct", "median_abs_pct", "direction", "error_pct")
RECORD_DIRECTIONS = ("optimistic", "pessimistic", "mixed", "not comparable", "")
RECORD_HEAD = re.compile(r"^# Generated by `jorocheck findings --record` .*? from run (.+?); ")


def record_path(corner: str, root: Path = Path("tests/expected")) -> Path:
    return Path(root) / f"findings_{corner}.csv"


def write_record(path: Path, corner: CornerFindings) -> None:
    text = io.StringIO()
    text.write(f"# Generated by `jorocheck findings --record` (jorocheck/findings.py) from run {corner.run}; "
               f"the regression record of the findings at {corner.corner}. Percent; median and error are "
               f"(shipped - ours) / ours.\n")
    writer = csv.DictWriter(text, fieldnames=RECORD_COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(corner.record_rows())
    replace_file(path, text.getvalue())


def read_record(path: Path) -> tuple[str, dict[str, dict]]:
    """The run a record names and its rows by item."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise FindingsError(f"{path}: no regression record; `jorocheck findings --record` writes it") from None
    head = lines[0] if lines else ""
    found = RECORD_HEAD.search(head)
    if found is None:
        raise FindingsError(f"{path}:1: expected '# Generated by `jorocheck findings --record` ... from run ID;'")
    reader = csv.DictReader(lines[1:])
    if tuple(reader.fieldnames or ()) != RECORD_COLUMNS:
        raise FindingsError(f"{path}:2: columns {reader.fieldnames}; expected {', '.join(RECORD_COLUMNS)}")
    rows = {}
    for n, row in enumerate(reader, start=3):
        where = f"{path}:{n}"
        if None in row or any(v is None for v in row.values()):
            raise FindingsError(f"{where}: expected {len(RECORD_COLUMNS)} fields")
        if row["kind"] not in ("table", "pin") or row["direction"] not in RECORD_DIRECTIONS:
            raise FindingsError(f"{where}: kind {row['kind']!r}, direction {row['direction']!r}; expected table "
                                f"or pin, and one of {', '.join(d for d in RECORD_DIRECTIONS if d)}")
        wanted = ("median_pct", "median_abs_pct") if row["kind"] == "table" and row["direction"] != "not comparable" \
            else ("error_pct",) if row["kind"] == "pin" else ()
        for name in wanted:
            try:
                value = float(row[name])
            except ValueError:
                raise FindingsError(f"{where}: {name} {row[name]!r} is not a number") from None
            if not math.isfinite(value):
                raise FindingsError(f"{where}: {name} is {row[name]}; expected a finite number")
        if row["item"] in rows:
            raise FindingsError(f"{where}: {row['item']} is listed twice")
        rows[row["item"]] = row
    if not rows:
        raise FindingsError(f"{path}: no rows")
    return found.group(1), rows


def _moved(now: dict, then: dict, name: str) -> float:
    return abs(float(now[name]) - float(then[name]))


def record_changes(now: dict[str, dict], then: dict[str, dict], points: float = RECORD_POINTS) -> list[str]:
    """Where a run's findings part from the record: an item added or gone, a median or a pin's error
    moved by more than `points`, or a direction changed where both runs give one."""
    changes = [f"{item}: not in the record" for item in now if item not in then]
    changes += [f"{item}: in the record, not in this run" for item in then if item not in now]
    for item, row in now.items():
        old = then.get(item)
        if old is None:
            continue
        if row["kind"] != old["kind"] or (row["direction"] == "not comparable") != (old["direction"] == "not comparable"):
            changes.append(f"{item}: {row['kind']} {row['direction'] or ''} against {old['kind']} "
                           f"{old['direction'] or ''} in the record")
            continue
        names = ("error_pct",) if row["kind"] == "pin" else () if row["direction"] == "not comparable" \
            else ("median_pct", "median_abs_pct")
        for name in names:
            if past(_moved(row, old, name), points):
                changes.append(f"{item}: {name} {float(row[name]):+.1f} against {float(old[name]):+.1f} in the "
                               f"record, moved more than {points:g} points")
        directions = (row["direction"], old["direction"])
        if all(d in ("optimistic", "pessimistic") for d in directions) and directions[0] != directions[1]:
            changes.append(f"{item}: {directions[0]} against {directions[1]} in the record")
    return changes


# WATCH

def watch(doc: dict, record: dict[str, dict], tables: list[str] | None, cells: list[str] | None,
          pins: list[str] | None, senses: list[str] | None) -> list[str]:
    """The lines of a watch that catches something, empty where nothing moved. A watched table or pin
    within tolerance in the record is caught when it goes out of tolerance; one already out of
    tolerance in the record is caught when it moves more than the record allows. A watch of
    something the findings do not hold is an error, never a pass."""
    bound_pct = 100 * float(doc["bound"])
    now = {row["item"]: row for row in doc["record"]}
    flagged = {f"{t['arc']} {t['table']}": t.get("out_of_tolerance", False) for t in doc["tables"]}
    flagged |= {p["item"]: p["out_of_tolerance"] for p in doc["pins"]}
    unknown = sorted(set(tables or ()) - set(TABLE_NAMES))
    if unknown:
        raise FindingsError(f"watch: unknown table {', '.join(unknown)}; expected one of {', '.join(TABLE_NAMES)}")
    for cell in (cells or []) + (pins or []) + (senses or []):
        if cell not in doc["cells"]:
            raise FindingsError(f"watch: {cell} is not among the cells of the findings ({', '.join(doc['cells'])})")

    watched = []
    if cells is not None:
        watched += [row for row in now.values() if row["kind"] == "table" and row["cell"] in cells
                    and (not tables or row["table"] in tables)]
        if not watched:
            raise FindingsError(f"watch: no table of {', '.join(cells)} in the findings")
    if pins is not None:
        chosen = [row for row in now.values() if row["kind"] == "pin" and (not pins or row["cell"] in pins)]
        if not chosen:
            raise FindingsError(f"watch: no pin capacitance of {', '.join(pins) or 'any cell'} in the findings")
        watched += chosen

    caught = []
    for row in watched:
        old = record.get(row["item"])
        if old is None:
            raise FindingsError(f"watch: {row['item']} is not in the record; run `jorocheck findings --record` on a "
                                f"clean run")
        comparable_now, comparable_then = (r["direction"] != "not comparable" for r in (row, old))
        if comparable_now != comparable_then:
            caught.append(f"comparability changed: {row['item']} is {'' if comparable_now else 'not '}comparable, "
                          f"the record says {old['direction'] or 'comparable'}")
            continue
        if not comparable_now:
            continue
        pin = row["kind"] == "pin"
        name = "error_pct" if pin else "median_abs_pct"
        what = "pin capacitance " if pin else ""
        figure = "error {:+.2f}%" if pin else "median |error| {:.2f}%"
        if not past(abs(float(old[name])), bound_pct):
            if flagged[row["item"]]:
                caught.append(f"out of tolerance: {what}{row['item']}, {figure.format(float(row[name]))} past "
                              f"{bound_pct:g}% (record {figure.format(float(old[name])).split()[-1]})")
        else:
            moved = "error_pct" if pin else "median_pct"
            if past(_moved(row, old, moved), RECORD_POINTS):
                caught.append(f"moved against the record: {what}{row['item']}, {float(row[moved]):+.2f}% against "
                              f"{float(old[moved]):+.2f}% (out of tolerance in the record already)")

    for cell in senses or ():
        ours = [s for s in doc["senses"] if s["library"] == "ours" and s["cell"] == cell]
        caught += [f"sense disagreement: ours {s['arc']}: timing_sense {s['written']}, the "
                   f"{'function' if s['timing_type'] == 'combinational' else 'three_state'} gives {s['expected']}"
                   for s in ours]
    return caught
