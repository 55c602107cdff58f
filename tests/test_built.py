import csv
import json
from pathlib import Path

import numpy as np
import pytest

from jorocheck.char import g2
from jorocheck.char.characterise import CELLS
from jorocheck.char.plan import external_loads, kit_pin_capacitance
from jorocheck.cli import BUILT_CORNERS
from jorocheck.liberty.model import TABLE_NAMES
from jorocheck.liberty.read import kit_liberty_path, read_library

pytestmark = pytest.mark.built
BUILD = Path("build")


def g2_rows(corner):
    path = BUILD / "char" / corner / "g2.csv"
    with path.open() as f:
        return list(csv.DictReader(line for line in f if not line.startswith("#")))


def arc_id(cell, related_pin, when, timing_type="combinational"):
    return (cell, related_pin, when or "", timing_type)


@pytest.mark.parametrize("corner", BUILT_CORNERS)
def test_g2_every_arc_of_our_liberty_lies_within_the_bar_at_unseen_points(corner):
    """G2: fails CI when missed. An arc that misses is left out of our Liberty (and listed, see
    test_pending.py); every arc that is in it passes at every unseen point, each table."""
    limits = g2.load_limits()
    ours = read_library(BUILD / "lib" / corner / f"jorocheck_{corner}.lib")
    rows = g2_rows(corner)
    by_arc = {}
    for r in rows:
        by_arc.setdefault(arc_id(r["cell"], r["related_pin"], r["when"], r["timing_type"]), []).append(r)
    written = 0
    for cell in ours.cells.values():
        for pin in cell.outputs():
            for arc in pin.arcs:
                got = by_arc.get(arc_id(cell.name, arc.related_pin, arc.when, arc.timing_type))
                assert got, f"{cell.name} {arc.related_pin} when {arc.when}: in our Liberty with no unseen point run"
                assert {r["table"] for r in got} == set(TABLE_NAMES)
                for r in got:
                    # recompute from the figures, not the stored verdict
                    ok = g2.within(float(r["ours"]), float(r["ngspice"]), limits)
                    assert ok, (f"G2 missed: {cell.name} {arc.related_pin} when {arc.when} {r['table']} at "
                                f"{r['input_net_transition']} s, {r['load']} F: ours "
                                f"{r['ours']} s, ngspice {r['ngspice']} s")
                    assert r["passed"] == "True"
                written += 1
    assert written > 0


@pytest.mark.parametrize("corner", BUILT_CORNERS)
def test_seeded_unseen_points_are_off_our_grid_and_reach_each_last_interval(corner):
    rows = g2_rows(corner)
    for cell in CELLS:
        doc = json.loads((BUILD / "char" / corner / f"{cell}.json").read_text())
        for g in doc["groups"]:
            for edge, tables in (("rise", ("cell_rise", "rise_transition")), ("fall", ("cell_fall", "fall_transition"))):
                i1, i2 = np.array(g["grids"][edge]["index_1"]), np.array(g["grids"][edge]["loads"])
                pts = {(float(r["input_net_transition"]), float(r["load"]))
                       for r in rows if r["cell"] == cell and r["related_pin"] == g["related_pin"]
                       and r["when"] == (g["when"] or "") and r["timing_type"] == g["timing_type"]
                       and r["table"] in tables and r["source"] == "seeded"}
                assert len(pts) >= 10
                for s, c in pts:
                    assert np.min(np.abs(i1 - s)) > 1e-3 * s and np.min(np.abs(i2 - c)) > 1e-3 * c
                assert any(s > i1[-2] for s, _ in pts) and any(c > i2[-2] for _, c in pts)


@pytest.mark.parametrize("corner", BUILT_CORNERS)
def test_our_grid_holds_the_kit_grid(corner):
    kit = read_library(kit_liberty_path("ihp-sg13g2", corner), cells=list(CELLS))
    for cell in CELLS:
        doc = json.loads((BUILD / "char" / corner / f"{cell}.json").read_text())
        for g in doc["groups"]:
            kit_output = kit.cell(cell).pins[g["output"]]
            own = kit_pin_capacitance(kit.cell(cell), kit_output)
            karc = kit_output.arcs[g["index"]]
            for edge in ("rise", "fall"):
                kt = karc.tables[f"cell_{edge}"]
                grid = g["grids"][edge]
                for ours, kit_index in ((grid["index_1"], kt.index_1),
                                        (grid["loads"], external_loads(kt.index_2, own[edge]))):
                    for x in kit_index:
                        assert min(abs(o - x) for o in ours) <= 1e-9 * x


@pytest.mark.parametrize("corner", BUILT_CORNERS)
def test_findings_cover_every_shipped_table_point(corner):
    kit = read_library(kit_liberty_path("ihp-sg13g2", corner), cells=list(CELLS))
    want = sum(t.values.size for c in CELLS for p in kit.cell(c).outputs() for a in p.arcs
               for t in a.tables.values())
    with (BUILD / "report" / corner / "findings.csv").open() as f:
        rows = [r for r in csv.DictReader(line for line in f if not line.startswith("#"))]
    assert len(rows) == want
    for r in rows:
        allowed = {"not comparable"} if r["timing_type"] == "three_state_disable" else \
            {"optimistic", "pessimistic", "equal"}
        assert r["direction"] in allowed, r
