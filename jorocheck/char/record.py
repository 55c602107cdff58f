from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

from jorocheck.errors import JorocheckError
from jorocheck.files import read_json, replace_file
from jorocheck.liberty.model import TABLE_NAMES, table_edge

EDGES = ("rise", "fall")


class RecordError(JorocheckError, ValueError):
    pass


@dataclass
class WorstPoint:
    table: str
    input_net_transition: float            # s
    load: float                            # F, on the output, without its own pin capacitance
    ours: float                            # s
    ngspice: float                         # s
    error: float                           # s, ours - ngspice
    allowed: float                         # s


@dataclass
class GridRecord:
    index_1: list[float]                   # s
    loads: list[float]                     # F, the capacitance the deck places on the output
    kit_index_1: list[float]               # s
    kit_loads: list[float]                 # F, the kit's index_2 less the kit's own pin capacitance


@dataclass
class GroupRecord:
    output: str
    related_pin: str
    index: int                             # position among the output pin's timing() groups
    when: str | None
    sdf_cond: str | None
    timing_type: str
    states: list[str]
    grids: dict[str, GridRecord]           # "rise": cell_rise, rise_transition; "fall": the other two
    tables: dict[str, list[list[float]]]   # cell_rise ... fall_transition, [index_1][loads], s
    g2_passed: bool
    g2_worst: WorstPoint
    refinement: list[dict] = field(default_factory=list)


@dataclass
class PinCapRecord:
    states: list[str]
    rise: list[float]                      # F, one per state
    fall: list[float]


@dataclass
class LeakageRecord:
    when: str
    power: float                           # W


@dataclass
class CellRecord:
    cell: str
    corner: str
    run: str
    groups: list[GroupRecord]
    capacitance: dict[str, PinCapRecord]
    leakage: list[LeakageRecord]


def record_path(build: Path, corner: str, cell: str) -> Path:
    return Path(build) / "char" / corner / f"{cell}.json"


def write_cell_record(path: Path, record: CellRecord) -> None:
    replace_file(path, json.dumps(asdict(record), indent=1, allow_nan=False))


# READING

class _Fields:
    """A JSON object read field by field; a missing or ill-typed field names the file and the place."""

    def __init__(self, data, where: str):
        if not isinstance(data, dict):
            raise RecordError(f"{where}: expected an object, got {type(data).__name__}")
        self.data = data
        self.where = where

    def _get(self, key):
        if key not in self.data:
            raise RecordError(f"{self.where}: no field {key!r}")
        return self.data[key]

    def text(self, key, optional=False) -> str | None:
        value = self._get(key)
        if value is None and optional:
            return None
        if not isinstance(value, str):
            raise RecordError(f"{self.where}.{key}: expected a string, got {value!r}")
        return value

    def integer(self, key) -> int:
        value = self._get(key)
        if isinstance(value, bool) or not isinstance(value, int):
            raise RecordError(f"{self.where}.{key}: expected an integer, got {value!r}")
        return value

    def flag(self, key) -> bool:
        value = self._get(key)
        if not isinstance(value, bool):
            raise RecordError(f"{self.where}.{key}: expected true or false, got {value!r}")
        return value

    def number(self, key) -> float:
        return _number(self._get(key), f"{self.where}.{key}")

    def numbers(self, key) -> list[float]:
        value = self._get(key)
        if not isinstance(value, list) or not value:
            raise RecordError(f"{self.where}.{key}: expected a list of numbers")
        return [_number(v, f"{self.where}.{key}[{i}]") for i, v in enumerate(value)]

    def texts(self, key) -> list[str]:
        value = self._get(key)
        if not isinstance(value, list) or not all(isinstance(v, str) for v in value):
            raise RecordError(f"{self.where}.{key}: expected a list of strings")
        return value

    def objects(self, key) -> list[_Fields]:
        value = self._get(key)
        if not isinstance(value, list):
            raise RecordError(f"{self.where}.{key}: expected a list")
        return [_Fields(v, f"{self.where}.{key}[{i}]") for i, v in enumerate(value)]

    def mapping(self, key) -> dict:
        value = self._get(key)
        if not isinstance(value, dict):
            raise RecordError(f"{self.where}.{key}: expected an object")
        return value


def _number(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(f"{where}: expected a finite number, got {value!r}")
    return float(value)


def _grids(fields: _Fields) -> dict[str, GridRecord]:
    raw = fields.mapping("grids")
    if sorted(raw) != sorted(EDGES):
        raise RecordError(f"{fields.where}.grids: holds {sorted(raw)}; expected {list(EDGES)}")
    grids = {}
    for edge in EDGES:
        grid = _Fields(raw[edge], f"{fields.where}.grids.{edge}")
        grids[edge] = GridRecord(grid.numbers("index_1"), grid.numbers("loads"), grid.numbers("kit_index_1"),
                                 grid.numbers("kit_loads"))
    return grids


def _group(fields: _Fields) -> GroupRecord:
    grids = _grids(fields)
    tables = {}
    raw = fields.mapping("tables")
    if sorted(raw) != sorted(TABLE_NAMES):
        raise RecordError(f"{fields.where}.tables: holds {sorted(raw)}; expected {list(TABLE_NAMES)}")
    for name in TABLE_NAMES:
        rows = raw[name]
        place = f"{fields.where}.tables.{name}"
        grid = grids[table_edge(name)]
        index_1, index_2 = grid.index_1, grid.loads
        if not isinstance(rows, list) or len(rows) != len(index_1) \
                or any(not isinstance(row, list) or len(row) != len(index_2) for row in rows):
            raise RecordError(f"{place}: expected {len(index_1)} rows of {len(index_2)} values")
        tables[name] = [[_number(v, f"{place}[{i}][{j}]") for j, v in enumerate(row)]
                        for i, row in enumerate(rows)]
    worst = _Fields(fields.mapping("g2_worst"), f"{fields.where}.g2_worst")
    refinement = fields._get("refinement")
    if not isinstance(refinement, list):
        raise RecordError(f"{fields.where}.refinement: expected a list")
    return GroupRecord(
        output=fields.text("output"), related_pin=fields.text("related_pin"), index=fields.integer("index"),
        when=fields.text("when", optional=True), sdf_cond=fields.text("sdf_cond", optional=True),
        timing_type=fields.text("timing_type"), states=fields.texts("states"), grids=grids,
        tables=tables, g2_passed=fields.flag("g2_passed"),
        g2_worst=WorstPoint(worst.text("table"), worst.number("input_net_transition"),
                            worst.number("load"), worst.number("ours"),
                            worst.number("ngspice"), worst.number("error"), worst.number("allowed")),
        refinement=refinement)


def read_cell_record(build: Path, corner: str, cell: str) -> CellRecord:
    path = record_path(build, corner, cell)
    data = read_json(path, RecordError, f"no characterisation of {cell} at {corner}; run `jorocheck "
                     f"characterise --corner {corner}` first", "a characterisation record")
    top = _Fields(data, str(path))
    if (top.text("cell"), top.text("corner")) != (cell, corner):
        raise RecordError(f"{path}: holds {data['cell']} at {data['corner']}, expected {cell} at {corner}")
    capacitance = {}
    for pin, value in top.mapping("capacitance").items():
        pin_fields = _Fields(value, f"{path}.capacitance.{pin}")
        capacitance[pin] = PinCapRecord(pin_fields.texts("states"), pin_fields.numbers("rise"),
                                        pin_fields.numbers("fall"))
    return CellRecord(
        cell=cell, corner=corner, run=top.text("run"),
        groups=[_group(g) for g in top.objects("groups")],
        capacitance=capacitance,
        leakage=[LeakageRecord(s.text("when"), s.number("power")) for s in top.objects("leakage")])
