import csv
import math
from pathlib import Path

import pytest

from jorocheck.char import g2
from jorocheck.char.grid import grid_path, read_misses
from jorocheck.cli import BUILT_CORNERS
from jorocheck.liberty.model import arc_name
from jorocheck.liberty.read import read_library

pytestmark = pytest.mark.built
BUILD = Path("build")
EDGE_TABLES = {"rise": {"cell_rise", "rise_transition"}, "fall": {"cell_fall", "fall_transition"}}
FIXED = {"review", "refine"}


def csv_rows(path: Path) -> list[dict]:
    with path.open(newline="") as f:
        return list(csv.DictReader(line for line in f if not line.startswith("#")))


def fixed_points(corner: str):
    return g2.read_review_points(g2.review_path(corner), corner) + read_misses(grid_path(corner), corner)


def group_of(row: dict) -> tuple:
    return row["cell"], row["output"], row["related_pin"], row["timing_type"], row["when"]


def unjudged(points, rows: list[dict]) -> list[str]:
    """Each fixed point and table of its edge that g2.csv holds no row of."""
    missing = []
    for point in points:
        key = point.key
        group = (key.cell, key.output, key.related_pin, key.timing_type, key.when)
        found = {r["table"] for r in rows
                 if r["source"] in FIXED and group_of(r) == group and r["table"] in EDGE_TABLES[key.edge]
                 and math.isclose(float(r["input_net_transition"]), point.input_net_transition, rel_tol=1e-6)
                 and math.isclose(float(r["load"]), point.load, rel_tol=1e-6)}
        missing += [f"{point}: no {table} row" for table in sorted(EDGE_TABLES[key.edge] - found)]
    return missing


def kept_misses(rows: list[dict], ours, left_out: set[str], limits) -> list[str]:
    """Each group that misses at a fixed point but is in our Liberty or not in left_out.csv."""
    missed = {group_of(r) for r in rows
              if r["source"] in FIXED and not g2.within(float(r["ours"]), float(r["ngspice"]), limits)}
    wrong = []
    for cell, output, related_pin, timing_type, when in sorted(missed):
        name = arc_name(cell, related_pin, output, timing_type, when or None)
        if cell not in ours.cells or output not in ours.cells[cell].pins:
            wrong.append(f"{name}: no {cell}.{output} in our Liberty {ours.path}")
            continue
        arcs = ours.cells[cell].pins[output].arcs
        if any((a.related_pin, a.timing_type, a.when or "") == (related_pin, timing_type, when) for a in arcs):
            wrong.append(f"{name}: misses G2 at a fixed point but is in our Liberty {ours.path}")
        if name not in left_out:
            wrong.append(f"{name}: misses G2 at a fixed point but is not in left_out.csv")
    return wrong


@pytest.mark.parametrize("corner", BUILT_CORNERS)
def test_every_fixed_point_is_judged_on_both_tables_of_its_edge(corner):
    points = fixed_points(corner)
    assert points, f"no fixed G2 point for {corner}: nothing to check"
    missing = unjudged(points, csv_rows(BUILD / "char" / corner / "g2.csv"))
    assert not missing, "\n".join(missing)


@pytest.mark.parametrize("corner", BUILT_CORNERS)
def test_a_group_that_misses_at_a_fixed_point_is_left_out(corner):
    rows = csv_rows(BUILD / "char" / corner / "g2.csv")
    assert any(r["source"] in FIXED for r in rows), f"no fixed point in {corner}'s g2.csv"
    lib = BUILD / "lib" / corner
    ours = read_library(lib / f"jorocheck_{corner}.lib")
    left_out = {r["arc"] for r in csv_rows(lib / "left_out.csv")}
    wrong = kept_misses(rows, ours, left_out, g2.load_limits())
    assert not wrong, "\n".join(wrong)
