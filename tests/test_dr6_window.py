"""DR6, the run window: the whole ramp plus WINDOW_K x the kit's expected delay and transition.
sg13g2_nor3_1 A -> Y at typ_1p20V_25C, at the grid's two corners, both input edges."""
import copy

import pytest

from jorocheck.char import timing
from jorocheck.char.plan import plan_cell
from jorocheck.char.setup import CellNetlist, CharSetup
from jorocheck.corners import check_corner_header, load_corners
from jorocheck.liberty.read import kit_liberty_path, read_library
from jorocheck.netlist import write_cell_netlist

from counting_runner import CountingRunner

CELL = "sg13g2_nor3_1"
CORNER = "typ_1p20V_25C"

pytestmark = pytest.mark.spice


@pytest.fixture(scope="module")
def kit_a(tmp_path_factory):
    """(setup, netlists, PinPlan of A -> Y), as characterise.py builds them."""
    corner = load_corners()[CORNER]
    kit = read_library(kit_liberty_path("ihp-sg13g2", CORNER), cells=[CELL])
    check_corner_header(corner, kit)
    setup = CharSetup(corner.name, corner.section, corner.vdd, corner.temp, kit.thresholds)
    path = write_cell_netlist(CELL, tmp_path_factory.mktemp("netlists"))
    netlists = {CELL: CellNetlist(CELL, path.read_bytes().decode())}
    (pp,) = [p for p in plan_cell(kit.cell(CELL)) if p.related_pin == "A"]
    assert pp.states == ["!B&!C"]
    return setup, netlists, pp


def corners_of(pp):
    return [(float(pp.index_1[0]), float(pp.index_2[0])), (float(pp.index_1[-1]), float(pp.index_2[-1]))]


def runner(tmp_path) -> CountingRunner:
    return CountingRunner(tmp_path / "build", jobs=2, cache_dir=tmp_path / "cache")


@pytest.fixture(scope="module")
def honest(kit_a, tmp_path_factory):
    setup, netlists, pp = kit_a
    r = runner(tmp_path_factory.mktemp("honest"))
    results = timing.run_points(setup, netlists, r, timing.jobs_for(pp, corners_of(pp)), "dr6")
    return results, r


def test_grid_corners_settle_in_the_first_window(kit_a, honest):
    setup, netlists, pp = kit_a
    results, r = honest
    assert len(results) == 4
    # one state, four jobs: one deck, at the first window, and nothing run again
    assert r.labels == [f"delay/{pp.key}/!B&!C/dr6/x1/0"]
    assert r.stats.fresh == 1 and r.stats.cached == 0 and r.stats.failed == 0
    for (_, _, slew, load, edge), res in results.items():
        assert res.out_edge == ("fall" if edge == "rise" else "rise")
        assert res.delay > 0 and res.transition > 0


def test_first_window_records_end_on_the_rail(kit_a, honest, tmp_path):
    setup, netlists, pp = kit_a
    jobs = timing.jobs_for(pp, corners_of(pp))
    decks, index = timing._decks(setup, netlists, jobs, "dr6", 1)
    assert len(decks) == 1
    (rr,) = runner(tmp_path).run(decks)
    assert len(rr.records) == 4
    for rec in rr.records:
        job, out_edge = index[(decks[0].name, rec.id)]
        rail = setup.vdd if out_edge == "rise" else 0.0
        assert rec.require("d") > 0 and rec.require("s") > 0
        assert abs(rec.require("vend") - rail) <= timing.SETTLE_FRACTION * setup.vdd, (job.slew, job.load, job.in_edge)


def short_plan(pp, scale=1e-3):
    """The plan with kit tables that promise delays and transitions `scale` times the shipped ones."""
    sp = copy.deepcopy(pp)
    for g in sp.groups:
        for t in g.arc.tables.values():
            t.values = t.values * scale
    return sp


def test_too_short_window_doubles_and_measures_the_same_delay(kit_a, honest, tmp_path):
    setup, netlists, pp = kit_a
    results, _ = honest
    sp = short_plan(pp)
    slew, load = corners_of(pp)[0]
    # a falling A (Y rises, about 80 ps) in a window of the ramp plus 4 x (10 ps + 10 ps), the floor
    r = runner(tmp_path)
    got = timing.run_points(setup, netlists, r, [timing.Job(sp, "!B&!C", slew, load, "fall")], "short")
    assert r.labels == [f"delay/{sp.key}/!B&!C/short/x{f}/0" for f in (1, 2, 4)]
    key = (pp.key, "!B&!C", *timing.point_key(slew, load), "fall")
    assert got[key].out_edge == "rise"
    assert got[key].delay == pytest.approx(results[key].delay, rel=1e-3)
    assert got[key].transition == pytest.approx(results[key].transition, rel=1e-3)


def test_missed_first_window_is_not_taken_as_a_result(kit_a, honest, tmp_path):
    setup, netlists, pp = kit_a
    results, _ = honest
    sp = short_plan(pp)
    slew, load = corners_of(pp)[0]
    job = timing.Job(sp, "!B&!C", slew, load, "fall")
    decks, index = timing._decks(setup, netlists, [job], "short", 1)
    (rr,) = runner(tmp_path).run(decks)
    (rec,) = rr.records
    vend = rec.require("vend")
    assert abs(vend - setup.vdd) > timing.SETTLE_FRACTION * setup.vdd       # a miss: doubled, not kept


def test_window_still_short_after_two_doublings_raises(kit_a, tmp_path):
    setup, netlists, pp = kit_a
    sp = short_plan(pp)
    slew, load = corners_of(pp)[1]
    r = runner(tmp_path)
    jobs = [timing.Job(sp, "!B&!C", slew, load, e) for e in timing.EDGES]
    with pytest.raises(timing.TimingError, match=r"2 points did not settle or measure after 2 doublings") as e:
        timing.run_points(setup, netlists, r, jobs, "short")
    assert f"delay/{sp.key}/!B&!C/short/x4/0" in str(e.value)
    assert r.labels == [f"delay/{sp.key}/!B&!C/short/x{f}/0" for f in (1, 2, 4)]
