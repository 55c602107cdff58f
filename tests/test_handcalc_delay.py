import math

import numpy as np
import pytest

from jorocheck.char import delay, tables
from jorocheck.char.plan import ArcPlan, GroupPlan
from jorocheck.char.conditions import CellNetlist, CornerConditions
from jorocheck.liberty.model import Arc, Table, Thresholds

from counting_runner import CountingRunner

VDD = 1.2
CONDITIONS = CornerConditions("typ_1p20V_25C", "mos_tt", VDD, 25.0, Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0))
R_UP, R_DN = 20e3, 10e3
R_BUF = 10e3
INDEX_1 = np.array([2e-12, 400e-12])        # s, input_net_transition
INDEX_2 = np.array([1e-15, 20e-15])         # F, total_output_net_capacitance
LOADS = (3e-15, 12e-15)

SWINV = CellNetlist("swinv", "\n".join([
    ".subckt swinv Y A VDD VSS",
    ".model swm sw vt=0.6 vh=0 ron=1 roff=1e12",
    "enb nb VSS VDD A 1",
    "sup VDD mu nb VSS swm",
    "rup mu Y 20k",
    "sdn Y md A VSS swm",
    "rdn md VSS 10k",
    ".ends",
]) + "\n")

LINBUF = CellNetlist("linbuf", "\n".join([
    ".subckt linbuf Y A VDD VSS",
    "ecopy m VSS A VSS 1",
    "rbuf m Y 10k",
    "rvdd VDD VSS 1e9",
    ".ends",
]) + "\n")


def kit_like_table(fn) -> Table:
    """A 2x2 table of the order of the expected values (they serve only for the run's window)."""
    values = np.array([[fn(s, c) for c in INDEX_2] for s in INDEX_1])
    return Table("input_net_transition", INDEX_1.copy(), values, "total_output_net_capacitance",
                 INDEX_2.copy(), "hand_2x2")


def arc_plan(cell: str, function: str, sense: str, r_rise: float, r_fall: float) -> ArcPlan:
    tables = {"cell_rise": kit_like_table(lambda s, c: r_rise * c * math.log(2) + 0.5 * s),
              "cell_fall": kit_like_table(lambda s, c: r_fall * c * math.log(2) + 0.5 * s),
              "rise_transition": kit_like_table(lambda s, c: r_rise * c * math.log(4) + s),
              "fall_transition": kit_like_table(lambda s, c: r_fall * c * math.log(4) + s)}
    arc = Arc("A", sense, tables=tables)
    return ArcPlan(cell, "Y", "A", function, ["A"], [GroupPlan(0, arc, [""])], INDEX_1.copy(), INDEX_2.copy(),
                   [""])


def run(tmp_path, plan: ArcPlan, netlist: CellNetlist, points) -> tuple[dict, CountingRunner]:
    runner = CountingRunner(tmp_path / "build", jobs=2, cache_dir=tmp_path / "cache")
    results = delay.run_points(CONDITIONS, {plan.cell: netlist}, runner, delay.jobs_for(plan, points), "hand")
    return results, runner


@pytest.fixture(scope="module")
def swinv_results(tmp_path_factory):
    plan = arc_plan("swinv", "!A", "negative_unate", R_UP, R_DN)
    results, runner = run(tmp_path_factory.mktemp("swinv"), plan, SWINV, [(3e-12, c) for c in LOADS])
    return plan, results, runner


@pytest.mark.spice
def test_switch_inverter_settles_in_its_first_window(swinv_results):
    _, results, runner = swinv_results
    assert len(results) == 2 * len(LOADS)
    assert runner.labels and all("/x1/" in label for label in runner.labels), runner.labels


@pytest.mark.spice
@pytest.mark.parametrize("load", LOADS)
def test_switch_inverter_is_rc_from_the_switch_instant(swinv_results, load):
    plan, results, _ = swinv_results
    ln2, ln4 = math.log(2), math.log(4)
    hand = {"cell_rise": R_UP * load * ln2, "cell_fall": R_DN * load * ln2,
            "rise_transition": R_UP * load * ln4, "fall_transition": R_DN * load * ln4}
    got = {t: tables.group_value(results, plan, [""], t, 3e-12, load) for t in hand}
    for t in hand:
        assert got[t] == pytest.approx(hand[t], rel=0.02), t
    # a rising input makes the falling output (negative unate), through R_dn
    key = (plan.key, "", *delay.point_key(3e-12, load))
    assert results[key + ("rise",)].out_edge == "fall"
    assert results[key + ("fall",)].out_edge == "rise"
    assert got["cell_rise"] / got["cell_fall"] == pytest.approx(2.0, rel=0.02)
    assert got["rise_transition"] / got["fall_transition"] == pytest.approx(2.0, rel=0.02)


@pytest.mark.spice
def test_switch_inverter_table_rows_follow_the_load(swinv_results):
    plan, results, _ = swinv_results
    tab = tables.build_table(results, plan, [""], "cell_fall", np.array([3e-12]), np.array(LOADS), "t")
    assert tab.values.shape == (1, 2)
    assert tab.values[0] == pytest.approx([R_DN * c * math.log(2) for c in LOADS], rel=0.02)
    tab = tables.build_table(results, plan, [""], "rise_transition", np.array([3e-12]), np.array(LOADS), "t")
    assert tab.values[0] == pytest.approx([R_UP * c * math.log(4) for c in LOADS], rel=0.02)


def rc_ramp_crossings(ramp: float, tau: float, fractions) -> list[float]:
    """Times (from the ramp's start) at which an RC driven by a 0 -> 1 ramp of duration `ramp` crosses
    each fraction of the swing, by bisection on the closed-form response."""
    def v(t):
        if t <= ramp:
            return (t - tau * (1.0 - math.exp(-t / tau))) / ramp
        v_end = (ramp - tau * (1.0 - math.exp(-ramp / tau))) / ramp
        return 1.0 - (1.0 - v_end) * math.exp(-(t - ramp) / tau)

    out = []
    for f in fractions:
        lo, hi = 0.0, ramp + 50 * tau
        for _ in range(200):
            mid = 0.5 * (lo + hi)
            lo, hi = (mid, hi) if v(mid) < f else (lo, mid)
        out.append(0.5 * (lo + hi))
    return out


def test_rc_ramp_formula_limits():
    # a ramp much slower than RC lags by RC; a step gives RC ln 2
    t50, = rc_ramp_crossings(1e-9, 1e-12, [0.5])
    assert t50 - 0.5e-9 == pytest.approx(1e-12, rel=1e-3)
    t50, = rc_ramp_crossings(1e-15, 1e-10, [0.5])
    assert t50 == pytest.approx(1e-10 * math.log(2), rel=1e-3)


@pytest.mark.spice
@pytest.mark.parametrize("load", (5e-15, 20e-15))
def test_linear_buffer_under_a_slow_ramp_follows_the_rc_ramp_response(tmp_path, load):
    slew = 200e-12
    plan = arc_plan("linbuf", "A", "positive_unate", R_BUF, R_BUF)
    results, runner = run(tmp_path, plan, LINBUF, [(slew, load)])
    assert all("/x1/" in label for label in runner.labels), runner.labels
    ramp = delay.ramp_time(CONDITIONS, slew, "rise")
    assert ramp == pytest.approx(slew / 0.6, rel=1e-12)
    t20, t50, t80 = rc_ramp_crossings(ramp, R_BUF * load, [0.2, 0.5, 0.8])
    hand_delay, hand_transition = t50 - ramp / 2, t80 - t20
    for edge, (d, t) in (("rise", ("cell_rise", "rise_transition")), ("fall", ("cell_fall", "fall_transition"))):
        r = results[(plan.key, "", *delay.point_key(slew, load), edge)]
        assert r.out_edge == edge
        assert tables.group_value(results, plan, [""], d, slew, load) == pytest.approx(hand_delay, rel=0.01)
        assert tables.group_value(results, plan, [""], t, slew, load) == pytest.approx(hand_transition, rel=0.01)
