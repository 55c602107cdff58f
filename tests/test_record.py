import json

import pytest

from jorocheck.char.record import (CellRecord, GridRecord, GroupRecord, LeakageRecord, PinCapRecord, RecordError,
                                   WorstPoint, read_cell_record, record_path, write_cell_record)
from jorocheck.liberty.model import TABLE_NAMES

CORNER = "typ_1p20V_25C"
CELL = "sg13g2_nor3_1"


def grids(fall_loads=(1e-15, 5e-15, 2e-14)) -> dict:
    return {"rise": GridRecord([1e-11, 2e-10], [1e-15, 5e-15, 2e-14], [1e-11, 2e-10], [1e-15, 2e-14]),
            "fall": GridRecord([1e-11, 2e-10], list(fall_loads), [1e-11, 2e-10], [1e-15, 2e-14])}


def a_record() -> CellRecord:
    tables = {name: [[1e-11 * (i + 1) + 1e-12 * j for j in range(3)] for i in range(2)] for name in TABLE_NAMES}
    group = GroupRecord("Y", "A", 0, None, None, "combinational", ["!B&!C"], grids(), tables, True,
                        WorstPoint("cell_fall", 5e-11, 3e-15, 4.1e-11, 4.0e-11, 1e-12, 2e-12),
                        [{"added_1": [], "added_2": [5e-15]}])
    conditional = GroupRecord("Y", "B", 1, "!A&!C", "~A&~C", "combinational", ["!A&!C"],
                              grids((2e-15, 6e-15, 3e-14)), tables, False,
                              WorstPoint("rise_transition", 5e-11, 3e-15, 4.1e-11, 3.0e-11, 1.1e-11, 2e-12))
    return CellRecord(CELL, CORNER, "run X", [group, conditional],
                      {"A": PinCapRecord(["!B&!C", "B&C"], [2e-15, 2.1e-15], [1.9e-15, 2e-15])},
                      [LeakageRecord("!A&!B&!C", 9e-11), LeakageRecord("A&B&C", 6.5e-11)])


def test_write_then_read_gives_the_same_record(tmp_path):
    record = a_record()
    write_cell_record(record_path(tmp_path, CORNER, CELL), record)
    assert read_cell_record(tmp_path, CORNER, CELL) == record


def test_missing_record_names_the_file_and_the_command(tmp_path):
    with pytest.raises(RecordError, match=rf"{CELL}\.json: no characterisation of {CELL} at {CORNER}; run "
                                          rf"`jorocheck characterise --corner {CORNER}` first"):
        read_cell_record(tmp_path, CORNER, CELL)


def garble(tmp_path, change) -> str:
    path = record_path(tmp_path, CORNER, CELL)
    write_cell_record(path, a_record())
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(RecordError) as e:
        read_cell_record(tmp_path, CORNER, CELL)
    assert str(path) in str(e.value)
    return str(e.value)


def test_garbled_records_fail_naming_the_field(tmp_path):
    assert "groups[1]: no field 'g2_passed'" in garble(tmp_path, lambda d: d["groups"][1].pop("g2_passed"))
    assert "groups[0].tables.cell_fall: expected 2 rows of 3 values" in garble(
        tmp_path, lambda d: d["groups"][0]["tables"]["cell_fall"][1].pop())
    assert "groups[0].grids.fall.loads[1]: expected a finite number, got '5e-15'" in garble(
        tmp_path, lambda d: d["groups"][0]["grids"]["fall"]["loads"].__setitem__(1, "5e-15"))
    assert "groups[0].grids: holds ['rise']; expected ['rise', 'fall']" in garble(
        tmp_path, lambda d: d["groups"][0]["grids"].pop("fall"))
    assert "groups[1].tables.cell_rise: expected 2 rows of 4 values" in garble(
        tmp_path, lambda d: d["groups"][1]["grids"]["rise"]["loads"].append(4e-14))
    assert "leakage[0].power: expected a finite number, got None" in garble(
        tmp_path, lambda d: d["leakage"][0].__setitem__("power", None))
    assert "holds sg13g2_a21oi_1 at" in garble(tmp_path, lambda d: d.__setitem__("cell", "sg13g2_a21oi_1"))


def test_not_json_fails_naming_the_file(tmp_path):
    path = record_path(tmp_path, CORNER, CELL)
    path.parent.mkdir(parents=True)
    path.write_text('{"cell": ')
    with pytest.raises(RecordError, match=r"not a characterisation record"):
        read_cell_record(tmp_path, CORNER, CELL)
