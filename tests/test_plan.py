import numpy as np
import pytest

from jorocheck.char import plan

IDX = np.array([1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0])


def worst(*entries):
    """{interval: (ratio, position)} with the position at the interval's arithmetic centre."""
    return {k: (r, 0.5 * (IDX[k] + IDX[k + 1])) for k, r in entries}


def test_refine_adds_a_point_in_every_interval_that_missed():
    new = plan.refine(IDX, worst((0, 1.5), (3, 3.0), (5, 2.0), (1, 0.7)))
    assert list(new) == [1.0, 1.5, 2.0, 4.0, 8.0, 12.0, 16.0, 32.0, 48.0, 64.0]      # not 3.0: 0.7 is kept
    # with every interval missing, the axis grows past nine points: no cap
    every = plan.refine(IDX, worst(*[(k, 2.0) for k in range(len(IDX) - 1)]))
    assert len(every) == 2 * len(IDX) - 1 > 9


def test_refine_puts_the_point_at_the_probe_that_missed():
    assert list(plan.refine(IDX, {0: (1.2, 1.4142)})) == [1.0, 1.4142, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0]


def test_refine_limit_is_the_share_of_the_bar_exactly():
    assert plan.REFINE_SHARE == 0.8
    assert list(plan.refine(IDX, worst((2, 0.8)))) == list(IDX)          # at the share: kept
    assert 6.0 in plan.refine(IDX, worst((2, 0.8001)))                  # just past it: refined


def test_geometric_centre_only_past_twice_the_start():
    centres = plan.interval_centres(np.array([1.0, 2.0, 4.01, 5.0, 20.0]))
    assert centres[0] == [1.5]                                   # exactly twice: the arithmetic centre alone
    assert centres[1] == pytest.approx([np.sqrt(2.0 * 4.01), 3.005])   # just past twice: both, geometric first
    assert centres[2] == [4.505]
    assert centres[3] == pytest.approx([10.0, 12.5])


def test_centre_points_cover_every_interval_and_cell():
    pts = plan.centre_points(np.array([1.0, 2.0, 4.0]), np.array([10.0, 20.0]))
    assert (1, (0, 0), 1.5, 10.0) in pts and (1, (1, 1), 3.0, 20.0) in pts and (2, (2, 0), 4.0, 15.0) in pts
    assert (0, (1, 0), 3.0, 15.0) in pts
    assert len(pts) == 2 * 2 + 1 * 3 + 2 * 1
    done = {plan.centre_key(axis, slew, load) for axis, _, slew, load in pts}
    assert plan.centre_points(np.array([1.0, 2.0, 4.0]), np.array([10.0, 20.0]), done) == []
    # a new slew row brings its own intervals' centres, the cells beside it and the load centre on the row
    again = plan.centre_points(np.array([1.0, 2.0, 3.0, 4.0]), np.array([10.0, 20.0]), done)
    assert sorted(again) == [(0, (1, 0), 2.5, 15.0), (0, (2, 0), 3.5, 15.0), (1, (1, 0), 2.5, 10.0),
                            (1, (1, 1), 2.5, 20.0), (1, (2, 0), 3.5, 10.0), (1, (2, 1), 3.5, 20.0),
                            (2, (2, 0), 3.0, 15.0)]


def test_centre_points_of_a_wide_interval_hold_both_probes_and_their_combinations():
    pts = plan.centre_points(np.array([1.0, 9.0]), np.array([1.0, 4.0]))
    assert sorted((axis, slew, load) for axis, _, slew, load in pts) == [
        (0, 3.0, 2.0), (0, 3.0, 2.5), (0, 5.0, 2.0), (0, 5.0, 2.5),
        (1, 3.0, 1.0), (1, 3.0, 4.0), (1, 5.0, 1.0), (1, 5.0, 4.0),
        (2, 1.0, 2.0), (2, 1.0, 2.5), (2, 9.0, 2.0), (2, 9.0, 2.5)]


def test_cell_centre_miss_goes_to_the_axis_whose_sides_miss_more():
    def r(axis, ij, ratio, slew=1.0, load=1.0):
        return ((axis, ij, slew, load), ratio)
    base = [r(1, (0, 0), 0.2), r(1, (0, 1), 0.3), r(2, (0, 0), 0.6), r(2, (1, 0), 0.1)]
    w1, w2 = plan.attribute_misses(base + [r(0, (0, 0), 1.4, 1.5, 2.5)])
    assert w2[0] == (1.4, 2.5) and w1[0][0] == 0.3
    # the sides' values swapped: the miss goes to the other axis, at the cell centre's slew
    swapped = [r(1, (0, 0), 0.6), r(1, (0, 1), 0.3), r(2, (0, 0), 0.2), r(2, (1, 0), 0.1)]
    w1, w2 = plan.attribute_misses(swapped + [r(0, (0, 0), 1.4, 1.5, 2.5)])
    assert w1[0] == (1.4, 1.5) and w2[0][0] == 0.2
    # order of the records does not matter
    assert plan.attribute_misses(list(reversed(swapped + [r(0, (0, 0), 1.4, 1.5, 2.5)]))) == (w1, w2)


def test_the_worst_probe_of_an_interval_sets_the_position_in_either_order():
    geometric, arithmetic = ((1, (0, 0), 3.0, 1.0), 1.8), ((1, (0, 0), 5.0, 1.0), 1.2)
    assert plan.attribute_misses([geometric, arithmetic])[0][0] == (1.8, 3.0)
    assert plan.attribute_misses([arithmetic, geometric])[0][0] == (1.8, 3.0)
    swapped = [((1, (0, 0), 3.0, 1.0), 1.2), ((1, (0, 0), 5.0, 1.0), 1.8)]
    assert plan.attribute_misses(swapped)[0][0] == (1.8, 5.0)
    assert plan.attribute_misses(list(reversed(swapped)))[0][0] == (1.8, 5.0)
    # equal ratios keep the lower position, whatever the order
    tie = [((1, (0, 0), 5.0, 1.0), 1.5), ((1, (0, 0), 3.0, 1.0), 1.5)]
    assert plan.attribute_misses(tie)[0][0] == plan.attribute_misses(tie[::-1])[0][0] == (1.5, 3.0)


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


# THE REFINEMENT LOOP ON A KNOWN SURFACE

def surface_plan(index_1, index_2):
    return plan.ArcPlan("c", "Y", "A", "!A", ["A"], [], np.array(index_1), np.array(index_2))


def bilinear_ratios(surface, bar=0.05):
    """centre_ratios for a plan whose table is `surface` on its grid: |lookup - surface| over bar x surface."""
    def centre_ratios(p, centres):
        found = []
        for centre in centres:
            _, _, slew, load = centre
            i = min(np.searchsorted(p.index_1, slew) - 1, len(p.index_1) - 2)
            j = min(np.searchsorted(p.index_2, load) - 1, len(p.index_2) - 2)
            s0, s1, c0, c1 = p.index_1[i], p.index_1[i + 1], p.index_2[j], p.index_2[j + 1]
            u, v = (slew - s0) / (s1 - s0), (load - c0) / (c1 - c0)
            ours = ((1 - u) * (1 - v) * surface(s0, c0) + u * (1 - v) * surface(s1, c0)
                    + (1 - u) * v * surface(s0, c1) + u * v * surface(s1, c1))
            found.append((centre, [("", "cell_rise", abs(ours - surface(slew, load)) / (bar * surface(slew, load)))]))
        return found
    return centre_ratios


def test_refinement_on_a_flat_surface_adds_nothing():
    p = surface_plan([1.0, 2.0, 4.0], [1.0, 30.0])
    rounds = []
    plan.refine_grids([p], lambda points, step: rounds.append(step), bilinear_ratios(lambda s, c: 3 * s + 2 * c + 1))
    assert list(p.index_1) == [1.0, 2.0, 4.0] and list(p.index_2) == [1.0, 30.0]
    assert p.misses_left == [] and rounds == ["grid, round 0", "interval centres, round 0", "grid, last fill"]


def test_a_bend_near_the_start_of_a_wide_interval_is_found_at_its_geometric_centre():
    # a curve that climbs steeply just past the first load and then runs straight: the arithmetic
    # centre alone passes, the geometric centre misses and sets the new point
    def bend(slew, load):
        return 1.0 + load - 0.6 * np.exp(-(load - 1.0) / 2.0)
    p = surface_plan([1.0, 2.0], [1.0, 24.0])
    arithmetic = bilinear_ratios(bend)(p, [(2, (0, 0), 1.0, 12.5)])[0][1][0][2]
    assert arithmetic <= plan.REFINE_SHARE
    plan.refine_grids([p], lambda points, step: None, bilinear_ratios(bend))
    assert p.refinement[0]["added_2"] == [pytest.approx(np.sqrt(24.0))]
    assert p.misses_left == []


def test_refinement_stops_after_the_last_round_and_keeps_what_still_misses():
    def cliff(slew, load):          # no bilinear table of a few points holds a step
        return 1.0 + 9.0 / (1.0 + np.exp(-(slew - 1.37) * 400.0))
    p = surface_plan([1.0, 2.0], [1.0, 2.0])
    rounds = []
    plan.refine_grids([p], lambda points, step: rounds.append(step), bilinear_ratios(cliff))
    assert len(p.refinement) == plan.MAX_ROUNDS + 1
    assert all(step["added_1"] for step in p.refinement[:-1]) and not p.refinement[-1]["added_1"]
    assert rounds[-2] == f"interval centres, round {plan.MAX_ROUNDS}" and rounds[-1] == "grid, last fill"
    assert p.misses_left and all(ratio > 1.0 for *_, ratio in p.misses_left)
    assert all(p.index_1[0] < slew < p.index_1[-1] and slew not in p.index_1 for slew, *_ in p.misses_left)
