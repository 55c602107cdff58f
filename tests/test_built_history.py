import json
import math
from pathlib import Path

import pytest

from jorocheck.char.history import ARCS, history_path, read_history
from jorocheck.char.plan import parse_state
from jorocheck.char.record import read_cell_record
from jorocheck.cli import BUILT_CORNERS

pytestmark = pytest.mark.built
BUILD = Path("build")


@pytest.mark.parametrize("corner", BUILT_CORNERS)
def test_the_history_is_of_the_built_run_and_holds_every_arc_on_both_edges(corner):
    found = read_history(history_path(BUILD, corner))
    assert found.run == json.loads((BUILD / "run.json").read_text())["id"]
    for arc in ARCS:
        rows = [row for row in found.rows if row.arc == arc]
        assert sorted((row.point, row.output_edge) for row in rows) == \
            sorted((point, edge) for point in ("low", "middle") for edge in ("rise", "fall")), arc


@pytest.mark.parametrize("corner", BUILT_CORNERS)
def test_the_value_from_dc_is_our_table_value_at_its_grid_point(corner):
    """The run from DC is the characterisation's own transient, so it gives our table's entry."""
    for row in read_history(history_path(BUILD, corner)).rows:
        record = read_cell_record(BUILD, corner, row.cell)
        groups = [g for g in record.groups if g.related_pin == row.related_pin and g.output == row.output
                  and len(g.states) == 1 and parse_state(g.states[0]) == parse_state(row.side)]
        assert len(groups) == 1, row.arc
        grid = groups[0].grids[row.output_edge]
        i = next(k for k, slew in enumerate(grid.index_1) if math.isclose(slew, row.slew, rel_tol=1e-9))
        j = next(k for k, load in enumerate(grid.loads) if math.isclose(load, row.load, rel_tol=1e-9))
        tables = groups[0].tables
        delay = tables[f"cell_{row.output_edge}"][i][j]
        transition = tables[f"{row.output_edge}_transition"][i][j]
        where = f"{row.arc} {row.output_edge} at {row.point}"
        assert row.from_dc.delay == pytest.approx(delay, rel=1e-3), where
        assert row.from_dc.transition == pytest.approx(transition, rel=1e-3), where
