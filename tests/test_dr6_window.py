import copy

import pytest

from jorocheck.char import delay, tables
from jorocheck.char.plan import plan_cell
from jorocheck.char.conditions import CellNetlist, CornerConditions
from jorocheck.corners import check_corner_header, load_corners
from jorocheck.liberty.read import kit_liberty_path, read_library
from jorocheck.netlist import write_cell_netlist
from jorocheck.waveform import read_shape

from counting_runner import CountingRunner

CELL = "sg13g2_nor3_1"
CORNER = "typ_1p20V_25C"

pytestmark = pytest.mark.spice


@pytest.fixture(scope="module")
def kit_a(tmp_path_factory):
    """(conditions, netlists, ArcPlan of A -> Y), as characterise.py builds them."""
    corner = load_corners()[CORNER]
    kit = read_library(kit_liberty_path("ihp-sg13g2", CORNER), cells=[CELL])
    check_corner_header(corner, kit)
    conditions = CornerConditions(corner.name, corner.section, corner.vdd, corner.temp, kit.thresholds,
                                  read_shape())
    path = write_cell_netlist(CELL, tmp_path_factory.mktemp("netlists"))
    netlists = {CELL: CellNetlist(CELL, path.read_bytes().decode())}
    (plan,) = [p for p in plan_cell(kit.cell(CELL)) if p.related_pin == "A"]
    assert plan.states == ["!B&!C"]
    return conditions, netlists, plan


def corners_of(plan):
    return [(float(plan.index_1[0]), float(plan.index_2[0])), (float(plan.index_1[-1]), float(plan.index_2[-1]))]


def runner(tmp_path) -> CountingRunner:
    return CountingRunner(tmp_path / "build", jobs=2, cache_dir=tmp_path / "cache")


@pytest.fixture(scope="module")
def honest(kit_a, tmp_path_factory):
    conditions, netlists, plan = kit_a
    r = runner(tmp_path_factory.mktemp("honest"))
    results = delay.run_points(conditions, netlists, r, delay.jobs_for(plan, corners_of(plan)), "dr6")
    return results, r


def test_grid_corners_settle_in_the_first_window(kit_a, honest):
    conditions, netlists, plan = kit_a
    results, r = honest
    assert len(results) == 4
    # one state, four jobs: one deck, at the first window, and nothing run again
    assert r.labels == [f"delay/{plan.key}/!B&!C/dr6/x1/0"]
    assert r.stats.fresh == 1 and r.stats.cached == 0 and r.stats.failed == 0
    for (_, _, slew, load, edge), res in results.items():
        assert res.out_edge == ("fall" if edge == "rise" else "rise")
        assert res.delay > 0 and res.transition > 0


def test_first_window_records_end_on_the_rail(kit_a, honest, tmp_path):
    conditions, netlists, plan = kit_a
    jobs = delay.jobs_for(plan, corners_of(plan))
    decks, index = delay._decks(conditions, netlists, jobs, "dr6", 1)
    assert len(decks) == 1
    (rr,) = runner(tmp_path).run(decks)
    assert len(rr.records) == 4
    for rec in rr.records:
        job, out_edge = index[(decks[0].name, rec.id)]
        rail = conditions.vdd if out_edge == "rise" else 0.0
        assert rec.require("d") > 0 and rec.require("s") > 0
        assert abs(rec.require("vend") - rail) <= delay.SETTLE_FRACTION * conditions.vdd, (job.slew, job.load, job.in_edge)


def short_plan(plan, scale=1e-3):
    """The plan with kit tables that promise delays and transitions `scale` times the shipped ones."""
    sp = copy.deepcopy(plan)
    for g in sp.groups:
        for t in g.arc.tables.values():
            t.values = t.values * scale
    return sp


def test_too_short_window_doubles_and_measures_the_same_delay(kit_a, honest, tmp_path):
    conditions, netlists, plan = kit_a
    results, _ = honest
    sp = short_plan(plan)
    slew, load = corners_of(plan)[0]
    # a falling A (Y rises, about 80 ps) in a window of the ramp plus 4 x (10 ps + 10 ps), the floor
    r = runner(tmp_path)
    got = delay.run_points(conditions, netlists, r, [delay.Job(sp, "!B&!C", slew, load, "fall")], "short")
    assert r.labels == [f"delay/{sp.key}/!B&!C/short/x{f}/0" for f in (1, 2, 4)]
    key = (plan.key, "!B&!C", *delay.point_key(slew, load), "fall")
    assert got[key].out_edge == "rise"
    assert got[key].delay == pytest.approx(results[key].delay, rel=1e-3)
    assert got[key].transition == pytest.approx(results[key].transition, rel=1e-3)


def test_missed_first_window_is_not_taken_as_a_result(kit_a, honest, tmp_path):
    conditions, netlists, plan = kit_a
    results, _ = honest
    sp = short_plan(plan)
    slew, load = corners_of(plan)[0]
    job = delay.Job(sp, "!B&!C", slew, load, "fall")
    decks, index = delay._decks(conditions, netlists, [job], "short", 1)
    (rr,) = runner(tmp_path).run(decks)
    (rec,) = rr.records
    vend = rec.require("vend")
    assert abs(vend - conditions.vdd) > delay.SETTLE_FRACTION * conditions.vdd       # a miss: doubled, not kept


def test_window_still_short_after_two_doublings_raises(kit_a, tmp_path):
    conditions, netlists, plan = kit_a
    sp = short_plan(plan)
    # the fastest edge into the heaviest load: the driver shape's tail is 2.6 slews long, so at the
    # slowest slew the output would settle while the input still moves
    slew, load = float(plan.index_1[0]), float(plan.index_2[-1])
    r = runner(tmp_path)
    jobs = [delay.Job(sp, "!B&!C", slew, load, e) for e in delay.EDGES]
    with pytest.raises(delay.DelayRunError, match=r"2 points did not settle or measure after 2 doublings") as e:
        delay.run_points(conditions, netlists, r, jobs, "short")
    assert f"delay/{sp.key}/!B&!C/short/x4/0" in str(e.value)
    assert r.labels == [f"delay/{sp.key}/!B&!C/short/x{f}/0" for f in (1, 2, 4)]
