import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jorocheck.liberty.read import read_library
from jorocheck.table import Reversal, reversals

CONTEST = Path(__file__).parent / "cases" / "contest"
CASE = CONTEST / "bufx1_tables.lib"
SCRIPT = CONTEST / "extract_bufx1.py"

NS = 1e-9


def column(values):
    return [[value] for value in values]


# ROWS ALONG LOAD

def test_row_that_falls_reports_largest_step_down():
    # steps +2, -0.5, -1.0, +2.5: the largest fall is 1.0
    found = reversals([[1.0, 3.0, 2.5, 1.5, 4.0]])
    assert found == [Reversal("index_2", 0, (1.0, 3.0, 2.5, 1.5, 4.0), pytest.approx(1.0),
                              "falls as load grows")]


def test_row_falling_throughout_is_a_reversal():
    found = reversals([[4.0, 3.0, 1.0]])
    assert [(r.axis, r.size) for r in found] == [("index_2", pytest.approx(2.0))]


# COLUMNS ALONG SLEW

@pytest.mark.parametrize("values, size", [
    ([1.0, 4.0, 3.5], 0.5),              # up 3, down 0.5
    ([1.0, 1.25, 0.0], 0.25),            # up 0.25, down 1.25
    ([4.0, 1.0, 1.75], 0.75),            # down 3, up 0.75
    ([4.0, 3.5, 6.0], 0.5),              # down 0.5, up 2.5
    ([0.0, 1.0, 3.0, 2.5, 2.0, 0.5], 1.5),  # largest up 2, largest down 1.5
])
def test_column_that_changes_direction_reports_smaller_extreme(values, size):
    found = reversals(column(values))
    assert found == [Reversal("index_1", 0, tuple(values), pytest.approx(size),
                              "changes direction")]


def test_flat_column_with_one_wiggle():
    found = reversals(column([5.0, 5.0, 5.0, 5.25, 5.0, 5.0]))
    assert [(r.axis, r.position, r.size) for r in found] == [("index_1", 0, pytest.approx(0.25))]


@pytest.mark.parametrize("values", [
    [1.0, 1.0, 2.0, 2.0, 3.0],
    [3.0, 3.0, 2.0, 2.0, 2.0, 1.0],
    [2.0, 2.0, 2.0],
])
def test_zero_steps_do_not_count_as_a_change_of_direction(values):
    assert reversals(column(values)) == []


def test_zero_step_in_a_row_is_not_a_fall():
    assert reversals([[1.0, 1.0, 2.0]]) == []


def test_column_that_only_falls_is_monotonic():
    assert reversals([[3.0, 4.0], [2.0, 5.0], [1.0, 6.0]]) == []


# WHOLE TABLES

def test_monotonic_table_has_no_reversal():
    grid = np.array([[1.0, 2.0, 4.0],
                     [1.5, 2.5, 4.5],
                     [2.5, 3.5, 5.5]])
    assert reversals(grid) == []


def test_rows_come_first_then_columns_by_position():
    grid = [[1.0, 2.0, 1.5],
            [2.0, 3.0, 4.0],
            [1.0, 4.0, 3.5]]
    found = reversals(grid)
    assert [(r.axis, r.position, r.kind) for r in found] == [
        ("index_2", 0, "falls as load grows"),
        ("index_2", 2, "falls as load grows"),
        ("index_1", 0, "changes direction"),
        ("index_1", 2, "changes direction"),
    ]
    # col 0 is 1, 2, 1: up 1, down 1; col 2 is 1.5, 4, 3.5: up 2.5, down 0.5
    assert [r.size for r in found] == pytest.approx([0.5, 0.5, 1.0, 0.5])
    assert found[3].values == (1.5, 4.0, 3.5)


def test_one_by_one_table():
    assert reversals([[3.0]]) == []


def test_one_row_table_is_checked_along_load_only():
    assert reversals([[1.0, 2.0, 3.0]]) == []
    found = reversals([[1.0, 3.0, 2.0]])
    assert [(r.axis, r.position) for r in found] == [("index_2", 0)]


# GARBLED INPUT

@pytest.mark.parametrize("values, message", [
    ([[1.0, math.nan], [2.0, 3.0]], "NaN or infinity"),
    ([[1.0, math.inf]], "NaN or infinity"),
    ([1.0, 2.0, 3.0], "2-D"),
    ([], "empty"),
    ([[]], "empty"),
    ([[1.0, 2.0], [3.0]], "2-D array of numbers"),
    ([["a", "b"]], "2-D array of numbers"),
])
def test_garbled_values_fail(values, message):
    with pytest.raises(ValueError, match=message):
        reversals(values)


# THE CONTEST'S BUFX1

@pytest.fixture(scope="module")
def bufx1_tables():
    library = read_library(CASE)
    (arc,) = library.cells["BUFX1"].pins["Y"].arcs
    return arc.tables


def test_case_holds_four_7x7_tables(bufx1_tables):
    assert set(bufx1_tables) == {"cell_rise", "rise_transition", "cell_fall",
                                 "fall_transition"}
    for table in bufx1_tables.values():
        assert table.values.shape == (7, 7)


def test_bufx1_cell_rise_columns_change_direction(bufx1_tables):
    found = reversals(bufx1_tables["cell_rise"].values)
    assert [(r.axis, r.position) for r in found] == [("index_1", j) for j in range(7)]

    # First column as printed, ns: rises to 0.102056 at 0.9 ns slew, then falls.
    printed = [0.059814, 0.071968, 0.092836, 0.102056, 0.099924, 0.089415, 0.071630]
    largest_rise = 0.092836 - 0.071968  # 0.020868
    largest_fall = 0.089415 - 0.071630  # 0.017785
    assert found[0].values == pytest.approx([x * NS for x in printed], rel=1e-12)
    assert found[0].size == pytest.approx(min(largest_rise, largest_fall) * NS, rel=1e-9)
    assert found[0].size == pytest.approx(17.785e-12, rel=1e-9)


def test_bufx1_cell_fall_is_monotonic(bufx1_tables):
    assert reversals(bufx1_tables["cell_fall"].values) == []


def test_bufx1_transition_tables_have_small_column_reversals(bufx1_tables):
    rise = reversals(bufx1_tables["rise_transition"].values)
    fall = reversals(bufx1_tables["fall_transition"].values)
    assert [(r.axis, r.position) for r in rise] == [("index_1", j) for j in range(1, 7)]
    assert [(r.axis, r.position) for r in fall] == [("index_1", 1), ("index_1", 3)]

    # rise_transition column 1 is 0.181793, 0.181763, 0.182942, ...: down 0.00003 ns first
    assert rise[0].size == pytest.approx((0.181793 - 0.181763) * NS, rel=1e-6)
    # fall_transition column 1 is 0.168009, 0.168002, 0.170717, ...: down 0.000007 ns
    # column 3 is 0.609373, 0.609376, 0.609361, ...: down 0.000015 ns
    assert [r.size for r in fall] == pytest.approx([7e-6 * NS, 15e-6 * NS], rel=1e-6)
    assert all(0 < r.size < 0.05e-12 for r in rise + fall)


def test_bufx1_no_row_falls_as_load_grows(bufx1_tables):
    for table in bufx1_tables.values():
        assert [r for r in reversals(table.values) if r.axis == "index_2"] == []


# EXTRACTION SCRIPT

INDEX_1 = '"0.03, 0.1"'
INDEX_2 = '"0.00035, 0.021, 0.0385"'
ROWS = ['"0.062397, 0.153531, 0.226701"', '"0.079646, 0.170871, 0.244063"']

# One group as the flattened problem text gives it, with a page number before it.
PROBLEM_TEXT = (
    'values follow. } 4 cell_fall(delay_template_7x7) { '
    f'index_1 ({INDEX_1}); index_2 ({INDEX_2}); '
    f'values ( \\ {ROWS[0]}, \\ {ROWS[1]}); }} 5 The cell_leakage_power attribute ...'
)


def run_script(tmp_path, text):
    problem = tmp_path / "problem.txt"
    problem.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(problem)],
                          capture_output=True, text=True, check=False)


def test_script_copies_a_group_unchanged(tmp_path):
    result = run_script(tmp_path, PROBLEM_TEXT)
    assert result.returncode == 0, result.stderr
    for quoted in [INDEX_1, INDEX_2, *ROWS]:
        assert quoted in result.stdout

    # The page numbers are left behind, so the output reads as Liberty.
    case = tmp_path / "case.lib"
    case.write_text(result.stdout)
    (arc,) = read_library(case).cells["BUFX1"].pins["Y"].arcs
    assert set(arc.tables) == {"cell_fall"}
    table = arc.tables["cell_fall"]
    assert table.index_1 == pytest.approx([0.03 * NS, 0.1 * NS], rel=1e-12)
    assert table.index_2 == pytest.approx([0.00035e-12, 0.021e-12, 0.0385e-12], rel=1e-12)
    expected = [[0.062397, 0.153531, 0.226701], [0.079646, 0.170871, 0.244063]]
    assert table.values == pytest.approx(np.array(expected) * NS, rel=1e-12)


def test_script_fails_without_a_group(tmp_path):
    result = run_script(tmp_path, "cell (BUFX1) { cell_leakage_power : 5.187 ; }")
    assert result.returncode == 1
    assert "delay_template_7x7" in result.stderr
