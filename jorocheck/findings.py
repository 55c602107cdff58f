from __future__ import annotations

import csv
import io
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jorocheck.char.plan import external_loads, kit_pin_capacitance
from jorocheck.char.record import CellRecord
from jorocheck.errors import JorocheckError
from jorocheck.files import replace_file
from jorocheck.liberty.model import TABLE_NAMES, Library, arc_name, table_edge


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
                            points.append(Point(corner, cell_name, kit_output.name, kit_arc.related_pin,
                                                kit_arc.when or "", table_name, float(slew), float(load),
                                                float(kit_table.values[i, j]), float(ours[our_i, our_j]),
                                                kit_arc.timing_type))
                    out.append(TableFinding(points[0].arc, table_name, points, kit_arc.timing_type))
    return out


def comparable(findings: list[TableFinding]) -> list[TableFinding]:
    return [f for f in findings if f.comparable]


def corner_median_abs(findings: list[TableFinding]) -> float:
    errs = [abs(p.error) for f in comparable(findings) for p in f.points]
    if not errs:
        raise FindingsError("no finding to take a median of")
    return float(np.median(errs))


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
    ours: float           # F, the mean over our side states

    @property
    def error(self) -> float:
        return (self.shipped - self.ours) / self.ours


def compare_pins(kit: Library, records: dict[str, CellRecord]) -> list[PinFinding]:
    """Every shipped rise and fall capacitance of a pin we measured (inputs and three-state outputs)."""
    out = []
    for cell_name, record in records.items():
        kit_cell = kit.cell(cell_name)
        for pin_name, cap in record.capacitance.items():
            kit_pin = kit_cell.pins.get(pin_name)
            if kit_pin is None:
                raise FindingsError(f"{cell_name}.{pin_name}: measured, but the kit has no such pin")
            for edge, ours in (("rise", cap.rise), ("fall", cap.fall)):
                shipped = getattr(kit_pin, f"{edge}_capacitance")
                if shipped is None:
                    shipped = kit_pin.capacitance
                if shipped is None:
                    raise FindingsError(f"{cell_name}.{pin_name}: the kit ships no {edge}_capacitance")
                out.append(PinFinding(cell_name, pin_name, f"{edge}_capacitance", float(shipped),
                                      float(np.mean(ours))))
    return out
