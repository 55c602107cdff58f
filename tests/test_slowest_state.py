import itertools

import numpy as np
import pytest

from jorocheck.char import delay, tables
from jorocheck.char.plan import ArcPlan, GroupPlan
from jorocheck.char.delay import Result
from jorocheck.char.tables import TableError
from jorocheck.liberty.model import Arc

SLEW, LOAD = 50e-12, 10e-15
PS = 1e-12

# a21oi-like: Y = !(A1&A2 | B1); B1 acts in the three states where A1&A2 is false
B1_STATES = ["!A1&!A2", "!A1&A2", "A1&!A2"]


def b1_plan() -> ArcPlan:
    groups = [GroupPlan(0, Arc("B1", "negative_unate"), list(B1_STATES)),
              GroupPlan(1, Arc("B1", "negative_unate", when="A1&!A2"), ["A1&!A2"])]
    return ArcPlan("hand_a21oi", "Y", "B1", "!(A1&A2|B1)", ["A1", "A2", "B1"], groups,
                   np.array([SLEW]), np.array([LOAD]), list(B1_STATES))


def results_for(plan: ArcPlan, values: dict[tuple[str, str], tuple[float, float]]) -> dict:
    """values: (state, input edge) -> (delay, transition); the output edge from the function."""
    from jorocheck.char.plan import output_edge
    return {(plan.key, state, *delay.point_key(SLEW, LOAD), e): Result(output_edge(plan, state, e), d, t)
            for (state, e), (d, t) in values.items()}


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_unconditional_group_takes_the_slowest_state(order):
    plan = b1_plan()
    fall_delays = [30 * PS, 20 * PS, 10 * PS]          # unequal; the order moves the largest
    rise_delays = [11 * PS, 33 * PS, 22 * PS]
    values = {}
    for k, state in enumerate(B1_STATES):
        values[(state, "rise")] = (fall_delays[order[k]], 2 * fall_delays[order[k]])   # B1 rise: Y falls
        values[(state, "fall")] = (rise_delays[order[k]], 3 * rise_delays[order[k]])   # B1 fall: Y rises
    results = results_for(plan, values)
    uncond, cond = plan.groups
    assert tables.group_value(results, plan, uncond.states, "cell_fall", SLEW, LOAD) == 30 * PS
    assert tables.group_value(results, plan, uncond.states, "fall_transition", SLEW, LOAD) == 2 * (30 * PS)
    assert tables.group_value(results, plan, uncond.states, "cell_rise", SLEW, LOAD) == 33 * PS
    assert tables.group_value(results, plan, uncond.states, "rise_transition", SLEW, LOAD) == 3 * (33 * PS)
    # the conditional group's entry is its own state's, whatever the others hold
    own = B1_STATES.index("A1&!A2")
    assert tables.group_value(results, plan, cond.states, "cell_fall", SLEW, LOAD) == fall_delays[order[own]]
    assert tables.group_value(results, plan, cond.states, "cell_rise", SLEW, LOAD) == rise_delays[order[own]]
    assert tables.group_value(results, plan, cond.states, "rise_transition", SLEW, LOAD) == \
        3 * rise_delays[order[own]]


def test_largest_first_and_last_in_the_state_list():
    plan = b1_plan()
    for states in (B1_STATES, B1_STATES[::-1]):
        values = {(s, e): (d * PS, d * PS) for s, d in zip(B1_STATES, (40, 25, 5)) for e in ("rise", "fall")}
        results = results_for(plan, values)
        assert tables.group_value(results, plan, states, "cell_fall", SLEW, LOAD) == 40 * PS
        values = {(s, e): (d * PS, d * PS) for s, d in zip(B1_STATES, (5, 25, 40)) for e in ("rise", "fall")}
        results = results_for(plan, values)
        assert tables.group_value(results, plan, states, "cell_fall", SLEW, LOAD) == 40 * PS


def xor_plan() -> ArcPlan:
    groups = [GroupPlan(0, Arc("A", "non_unate"), ["!B", "B"])]
    return ArcPlan("hand_xor", "Y", "A", "A^B", ["A", "B"], groups, np.array([SLEW]), np.array([LOAD]), ["!B", "B"])


@pytest.mark.parametrize("slow_first", [True, False])
def test_non_unate_takes_the_slower_input_edge_for_each_output_edge(slow_first):
    plan = xor_plan()
    a, b = (70 * PS, 45 * PS) if slow_first else (45 * PS, 70 * PS)
    # Y rises on A rise when !B and on A fall when B; Y falls on the other two.
    # The falling-output runs are far slower, so a table taking the wrong output edge shows.
    values = {("!B", "rise"): (a, 2 * a), ("B", "fall"): (b, 2 * b),
              ("!B", "fall"): (500 * PS + a, 900 * PS), ("B", "rise"): (400 * PS + b, 800 * PS)}
    results = results_for(plan, values)
    assert results[(plan.key, "!B", *delay.point_key(SLEW, LOAD), "rise")].out_edge == "rise"
    assert results[(plan.key, "B", *delay.point_key(SLEW, LOAD), "rise")].out_edge == "fall"
    assert tables.group_value(results, plan, ["!B", "B"], "cell_rise", SLEW, LOAD) == 70 * PS
    assert tables.group_value(results, plan, ["!B", "B"], "rise_transition", SLEW, LOAD) == 140 * PS
    fall = max(500 * PS + a, 400 * PS + b)
    assert tables.group_value(results, plan, ["!B", "B"], "cell_fall", SLEW, LOAD) == fall
    assert tables.group_value(results, plan, ["!B", "B"], "fall_transition", SLEW, LOAD) == 900 * PS
    # each state alone: its own input edge
    assert tables.group_value(results, plan, ["B"], "cell_rise", SLEW, LOAD) == b
    assert tables.group_value(results, plan, ["!B"], "cell_rise", SLEW, LOAD) == a


def test_missing_run_raises():
    plan = b1_plan()
    values = {(s, e): (10 * PS, 10 * PS) for s in B1_STATES for e in ("rise", "fall")}
    del values[("!A1&A2", "rise")]
    results = results_for(plan, values)
    with pytest.raises(TableError, match=r"!A1&A2 rise"):
        tables.group_value(results, plan, B1_STATES, "cell_fall", SLEW, LOAD)
    # the missing run makes a falling output only; the rise tables still have every run they need
    assert tables.group_value(results, plan, B1_STATES, "cell_rise", SLEW, LOAD) == 10 * PS
    with pytest.raises(TableError, match=r"no run"):
        tables.group_value(results, plan, B1_STATES, "cell_rise", SLEW, 2 * LOAD)


def test_missing_run_in_a_non_unate_arc_raises():
    plan = xor_plan()
    values = {("!B", "rise"): (1 * PS, 1 * PS), ("B", "rise"): (1 * PS, 1 * PS), ("!B", "fall"): (1 * PS, 1 * PS)}
    results = results_for(plan, values)
    with pytest.raises(TableError, match=r"B fall"):
        tables.group_value(results, plan, ["!B", "B"], "cell_rise", SLEW, LOAD)


@pytest.mark.parametrize("slow_first", [True, False])
def test_non_unate_slew_takes_its_own_slower_edge_whatever_the_delays_say(slow_first):
    plan = xor_plan()
    # the rising output's slower delay comes from one input edge and its slower slew from the other
    slow, fast = (90 * PS, 30 * PS) if slow_first else (30 * PS, 90 * PS)
    values = {("!B", "rise"): (60 * PS, slow), ("B", "fall"): (50 * PS, fast),
              ("!B", "fall"): (40 * PS, fast), ("B", "rise"): (45 * PS, slow)}
    results = results_for(plan, values)
    assert tables.group_value(results, plan, ["!B", "B"], "cell_rise", SLEW, LOAD) == 60 * PS
    assert tables.group_value(results, plan, ["!B", "B"], "rise_transition", SLEW, LOAD) == 90 * PS
    assert tables.group_value(results, plan, ["!B", "B"], "cell_fall", SLEW, LOAD) == 45 * PS
    assert tables.group_value(results, plan, ["!B", "B"], "fall_transition", SLEW, LOAD) == 90 * PS
