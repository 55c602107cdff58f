import numpy as np
import pytest

from jorocheck.char import plan

IDX = np.array([1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0])


def test_refine_adds_worst_midpoints_up_to_nine_points():
    worst = {0: 1.5, 3: 3.0, 5: 2.0, 1: 0.9}
    new = plan.refine(IDX, worst)
    assert len(new) == plan.MAX_POINTS_PER_AXIS
    assert 12.0 in new and 48.0 in new and 1.5 not in new       # intervals 3 and 5 are the worst two
    # the same misses in the other order pick the same intervals
    assert list(plan.refine(IDX, dict(reversed(list(worst.items()))))) == list(new)
    # unequal values swapped between intervals: the choice follows the values
    swapped = plan.refine(IDX, {0: 3.0, 3: 1.5, 5: 2.0})
    assert 1.5 in swapped and 48.0 in swapped and 12.0 not in swapped


def test_refine_limit_is_one_exactly():
    assert list(plan.refine(IDX, {2: 1.0})) == list(IDX)          # at the bar: a pass
    assert 6.0 in plan.refine(IDX, {2: 1.0001})                  # just past it: refined


def test_refine_never_exceeds_nine_points():
    nine = np.arange(1.0, 10.0)
    assert list(plan.refine(nine, {0: 5.0})) == list(nine)


def test_centre_points_cover_every_interval_and_cell():
    pts = plan.centre_points(np.array([1.0, 2.0, 4.0]), np.array([10.0, 20.0]))
    assert (1, (0, 0), 1.5, 10.0) in pts and (1, (1, 1), 3.0, 20.0) in pts and (2, (2, 0), 4.0, 15.0) in pts
    assert (0, (1, 0), 3.0, 15.0) in pts
    assert len(pts) == 2 * 2 + 1 * 3 + 2 * 1
    done = plan.intervals(np.array([1.0, 2.0, 4.0]), np.array([10.0, 20.0]))
    assert plan.centre_points(np.array([1.0, 2.0, 4.0]), np.array([10.0, 20.0]), done) == []
    # a new interval brings its own centres and the cells beside it, nothing else
    again = plan.centre_points(np.array([1.0, 2.0, 3.0, 4.0]), np.array([10.0, 20.0]), done)
    assert sorted(again) == [(0, (1, 0), 2.5, 15.0), (0, (2, 0), 3.5, 15.0), (1, (1, 0), 2.5, 10.0),
                            (1, (1, 1), 2.5, 20.0), (1, (2, 0), 3.5, 10.0), (1, (2, 1), 3.5, 20.0)]


def test_cell_centre_miss_goes_to_the_axis_whose_sides_miss_more():
    base = [(1, (0, 0), 0.2), (1, (0, 1), 0.3), (2, (0, 0), 0.6), (2, (1, 0), 0.1)]
    w1, w2 = plan.attribute_misses(base + [(0, (0, 0), 1.4)])
    assert w2[0] == 1.4 and w1[0] == 0.3
    # the sides' values swapped: the miss goes to the other axis
    swapped = [(1, (0, 0), 0.6), (1, (0, 1), 0.3), (2, (0, 0), 0.2), (2, (1, 0), 0.1)]
    w1, w2 = plan.attribute_misses(swapped + [(0, (0, 0), 1.4)])
    assert w1[0] == 1.4 and w2[0] == 0.2
    # order of the records does not matter
    assert plan.attribute_misses(list(reversed(swapped + [(0, (0, 0), 1.4)]))) == (w1, w2)


def test_unseen_points_fixed_off_grid_and_in_last_intervals():
    i1, i2 = IDX * 1e-11, np.array([1, 2, 4, 8, 16, 32, 64.0]) * 1e-15
    a = plan.unseen_points("cell/A-Y", i1, i2)
    assert a == plan.unseen_points("cell/A-Y", i1, i2)           # fixed seed
    assert a != plan.unseen_points("cell/B-Y", i1, i2)
    for s, c in a:
        assert i1[0] < s < i1[-1] and i2[0] < c < i2[-1]
        assert np.min(np.abs(i1 - s)) > 0.1 * 1e-11 and np.min(np.abs(i2 - c)) > 0.1 * 1e-15
    assert sum(s > i1[-2] for s, _ in a) >= plan.UNSEEN_IN_LAST_INTERVAL
    assert sum(c > i2[-2] for _, c in a) >= plan.UNSEEN_IN_LAST_INTERVAL
    assert any(s > i1[-2] and c > i2[-2] for s, c in a)


def test_unseen_points_need_two_points_per_axis():
    with pytest.raises(plan.PlanError):
        plan.unseen_points("k", np.array([1.0]), np.array([1.0, 2.0]))
