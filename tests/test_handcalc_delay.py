import math

import numpy as np
import pytest

from jorocheck.char import delay, tables
from jorocheck.char.plan import ArcPlan, GroupPlan
from jorocheck.char.conditions import CellNetlist, CornerConditions
from jorocheck.liberty.model import Arc, Table, Thresholds
from jorocheck.waveform import read_shape

from counting_runner import CountingRunner

VDD = 1.2
SHAPE = read_shape()
CONDITIONS = CornerConditions("typ_1p20V_25C", "mos_tt", VDD, 25.0, Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0),
                              SHAPE)
R_UP, R_DN = 20e3, 10e3
R_BUF = 10e3
HAND_REL = 1e-3              # the linear buffer meets its closed form to about 2e-5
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


def rc_pwl_response(points: list[tuple[float, float]], tau: float):
    """v(t) of an RC driven by a piecewise-linear source through (time, share) points, the source
    held at its first share before its first point and at its last after its last. The source is a
    sum of ramps, one per change of slope, so the response is the sum of their closed forms."""
    slopes = [(v1 - v0) / (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:])] + [0.0]
    ramps = [(t, slope - before) for (t, _), slope, before in zip(points, slopes, [0.0] + slopes)]

    def v(t):
        total = points[0][1]
        for start, change in ramps:
            x = t - start
            if x > 0:
                total += change * (x - tau * -math.expm1(-x / tau))
        return total
    return v


def crossings(v, fractions, end: float) -> list[float]:
    """Times at which a rising response crosses each fraction of the swing, by bisection."""
    out = []
    for f in fractions:
        lo, hi = 0.0, end
        for _ in range(200):
            mid = 0.5 * (lo + hi)
            lo, hi = (mid, hi) if v(mid) < f else (lo, mid)
        out.append(0.5 * (lo + hi))
    return out


def shape_points(start: float, unit: float) -> list[tuple[float, float]]:
    return [(start + t * unit, s) for t, s in SHAPE.points]


def test_rc_pwl_formula_limits():
    # one ramp much slower than RC lags by RC; a step gives RC ln 2
    t50, = crossings(rc_pwl_response([(0.0, 0.0), (1e-9, 1.0)], 1e-12), [0.5], 2e-9)
    assert t50 - 0.5e-9 == pytest.approx(1e-12, rel=1e-3)
    t50, = crossings(rc_pwl_response([(0.0, 0.0), (1e-15, 1.0)], 1e-10), [0.5], 5e-9)
    assert t50 == pytest.approx(1e-10 * math.log(2), rel=1e-3)

    # the shape much slower than RC: every inner crossing lags the source's own by RC
    unit, tau = 1e-6, 1e-12
    response = rc_pwl_response(shape_points(0.0, unit), tau)
    for share in (0.1, 0.2, 0.5, 0.8, 0.9):
        t, = crossings(response, [share], 3 * unit)
        assert t - SHAPE.time_at(share) * unit == pytest.approx(tau, rel=1e-2), share


def test_rc_pwl_formula_against_a_numerical_integration():
    # the shape with an RC of its own unit, against dv/dt = (u - v) / RC stepped by the trapezoidal rule
    unit = tau = 100e-12
    points = shape_points(10e-12, unit)
    times = np.linspace(0.0, points[-1][0] + 8 * tau, 400001)
    source = np.interp(times, [t for t, _ in points], [s for _, s in points])
    step = times[1] - times[0]
    v = np.zeros_like(times)
    a = step / (2 * tau)
    for n in range(1, len(times)):
        v[n] = (v[n - 1] * (1 - a) + a * (source[n] + source[n - 1])) / (1 + a)
    response = rc_pwl_response(points, tau)
    assert max(abs(response(t) - x) for t, x in zip(times[::2000], v[::2000])) < 1e-6


@pytest.mark.spice
@pytest.mark.parametrize("load", (5e-15, 20e-15))
def test_linear_buffer_under_the_shaped_edge_follows_the_rc_response(tmp_path, load):
    slew = 200e-12
    plan = arc_plan("linbuf", "A", "positive_unate", R_BUF, R_BUF)
    results, runner = run(tmp_path, plan, LINBUF, [(slew, load)])
    assert all("/x1/" in label for label in runner.labels), runner.labels
    points = shape_points(delay.RAMP_START, slew)
    t20, t50, t80 = crossings(rc_pwl_response(points, R_BUF * load), [0.2, 0.5, 0.8], points[-1][0] + 50 * R_BUF * load)
    hand_delay, hand_transition = t50 - (delay.RAMP_START + SHAPE.time_at(0.5) * slew), t80 - t20

    # a straight ramp of the same slew, which the deck no longer drives, lands 4% to 9% away
    ramp = slew / 0.6
    r20, r50, r80 = crossings(rc_pwl_response([(0.0, 0.0), (ramp, 1.0)], R_BUF * load), [0.2, 0.5, 0.8],
                              ramp + 50 * R_BUF * load)
    ramp_delay, ramp_transition = r50 - ramp / 2, r80 - r20
    for edge, (d, t) in (("rise", ("cell_rise", "rise_transition")), ("fall", ("cell_fall", "fall_transition"))):
        r = results[(plan.key, "", *delay.point_key(slew, load), edge)]
        assert r.out_edge == edge
        measured_delay = tables.group_value(results, plan, [""], d, slew, load)
        measured_transition = tables.group_value(results, plan, [""], t, slew, load)
        assert measured_delay == pytest.approx(hand_delay, rel=HAND_REL)
        assert measured_transition == pytest.approx(hand_transition, rel=HAND_REL)
        assert abs(measured_delay / ramp_delay - 1) > 20 * HAND_REL
        assert abs(measured_transition / ramp_transition - 1) > 20 * HAND_REL
