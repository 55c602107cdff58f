import dataclasses
import math

import numpy as np
import pytest

from jorocheck.char import driver
from jorocheck.char.conditions import CornerConditions
from jorocheck.char.driver import DriverError, DriverReach, Edge
from jorocheck.corners import load_kit
from jorocheck.liberty.model import Arc, Table, Thresholds
from jorocheck.liberty.read import kit_liberty_path, read_library
from jorocheck.spice.measure import MeasureError, Record
from jorocheck.spice.run import Deck
from jorocheck.waveform import (FIELDS, MAX_POINTS, WAVEFORM_FILE, DriverShape, WaveformError, pwl_text,
                                read_shape, shape_problem)

PS, FF = 1e-12, 1e-15
THRESHOLDS = Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0)
COMMITTED = read_shape()
SHARES = COMMITTED.shares

# A straight ramp on the committed shape's shares, its 20% and 80% points one unit apart
RAMP = DriverShape("ramp", tuple(s / 0.6 for s in SHARES), SHARES)


def shifted(shape: DriverShape, share: float, by: float) -> DriverShape:
    """The shape with every point from `share` on moved later by `by` units."""
    times = tuple(t + by if s >= share else t for t, s in zip(shape.times, shape.shares))
    return DriverShape(shape.name, times, shape.shares)


# SHAPE_PROBLEM

def test_the_committed_shape_has_no_problem():
    assert shape_problem(COMMITTED.times, COMMITTED.shares) is None
    assert len(COMMITTED.points) == MAX_POINTS
    assert COMMITTED.points[0] == (0.0, 0.0) and COMMITTED.shares[-1] == 1.0


def test_thirteen_points_are_one_too_many():
    shares = list(np.linspace(0, 1, MAX_POINTS + 1))
    assert "13 points" in shape_problem([s / 0.6 for s in shares], shares)
    assert shape_problem([s / 0.6 for s in shares[:-2]] + [1 / 0.6], shares[:-2] + [1.0]) is None


@pytest.mark.parametrize("times, shares", [
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
])
def test_too_few_points_or_unpaired_ones_fail(times, shares):
    assert shape_problem(times, shares)


@pytest.mark.parametrize("bad", [math.nan, math.inf, "0.5", None])
def test_a_point_that_is_not_a_finite_number_fails(bad):
    assert "finite" in shape_problem([0.0, bad, 2.0], [0.0, 0.5, 1.0])
    assert "finite" in shape_problem([0.0, 1.0, 2.0], [0.0, bad, 1.0])


@pytest.mark.parametrize("times, shares, word", [
    ([0.0, 1.0, 1.0, 2.0], [0.0, 0.2, 0.8, 1.0], "times"),
    ([0.0, 1.0, 1.0 - 1e-12, 2.0], [0.0, 0.2, 0.8, 1.0], "times"),
    ([0.0, 1.0, 1.5, 2.0], [0.0, 0.5, 0.5, 1.0], "shares"),
    ([0.0, 1.0, 1.5, 2.0], [0.0, 0.5, 0.5 - 1e-12, 1.0], "shares"),
])
def test_a_time_or_share_that_does_not_increase_fails(times, shares, word):
    assert word in shape_problem(times, shares)


@pytest.mark.parametrize("times, shares", [
    ([1e-9, 1.0, 2.0], [0.0, 0.5, 1.0]),
    ([0.0, 1.0, 2.0], [1e-9, 0.5, 1.0]),
    ([0.0, 1.0, 2.0], [-1e-9, 0.5, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, 0.5, 1.0 - 1e-9]),
    ([0.0, 1.0, 2.0], [0.0, 0.5, 1.0 + 1e-9]),
])
def test_an_edge_off_its_start_or_end_fails(times, shares):
    assert "start at (0, 0) and end at share 1" in shape_problem(times, shares)


def test_a_shape_with_a_problem_is_refused_naming_its_file(tmp_path):
    path = tmp_path / "driver.toml"
    with pytest.raises(WaveformError, match=f"^{path}: times are not strictly increasing"):
        DriverShape("bad", (0.0, 1.0, 1.0, 2.0), (0.0, 0.2, 0.8, 1.0), path=path)


# READ_SHAPE

def shape_text(drop: str = "", points: str = "[[0.0, 0], [0.5, 0.2], [1.5, 0.8], [2.0, 1]]") -> str:
    fields = dict(name='"hand"', cell='"sg13g2_buf_1"', corner='"typ_1p20V_25C"', section='"mos_tt"',
                  run='"hand-run"', deck_sha256='"0"', generator='"hand"', points=points)
    assert set(fields) == set(FIELDS)
    return "".join(f"{k} = {v}\n" for k, v in fields.items() if k != drop)


def test_a_shape_file_reads_back(tmp_path):
    path = tmp_path / "driver.toml"
    path.write_text(shape_text())
    shape = read_shape(path)
    assert shape.points == [(0.0, 0.0), (0.5, 0.2), (1.5, 0.8), (2.0, 1.0)]
    assert (shape.name, shape.run, shape.path) == ("hand", "hand-run", path)
    shape.check_thresholds(THRESHOLDS)


def test_a_missing_shape_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="nowhere.toml: no such file"):
        read_shape(tmp_path / "nowhere.toml")


def test_a_garbled_shape_file_fails(tmp_path):
    path = tmp_path / "driver.toml"
    path.write_text(shape_text().replace("points = [[0.0, 0]", "points = [[0.0, 0"))
    with pytest.raises(WaveformError, match="driver.toml: not TOML"):
        read_shape(path)


@pytest.mark.parametrize("field", FIELDS)
def test_a_shape_file_without_a_field_fails(tmp_path, field):
    path = tmp_path / "driver.toml"
    path.write_text(shape_text(drop=field))
    with pytest.raises(WaveformError, match=f"driver.toml: no {field};"):
        read_shape(path)


@pytest.mark.parametrize("points", ["3", "[[0.0, 0, 1], [2.0, 1]]", "[[0.0, 0], 2.0]", '[["a", 0], [2.0, 1]]',
                                    "[[0.0, 0], [1.0, 1], [0.5, 1]]"])
def test_a_shape_file_with_garbled_points_fails(tmp_path, points):
    path = tmp_path / "driver.toml"
    path.write_text(shape_text(points=points))
    with pytest.raises(WaveformError, match="driver.toml: "):
        read_shape(path)


def test_the_committed_shape_fits_the_kit_thresholds():
    kit = read_library(kit_liberty_path(load_kit(), driver.CORNER), cells=[driver.CELL])
    COMMITTED.check_thresholds(kit.thresholds)
    assert COMMITTED.path == WAVEFORM_FILE
    assert COMMITTED.time_at(0.8) - COMMITTED.time_at(0.2) == pytest.approx(1.0, abs=1e-9)


# CHECK_THRESHOLDS

@pytest.mark.parametrize("shape", [COMMITTED, RAMP], ids=["committed", "ramp"])
@pytest.mark.parametrize("by, passes", [(0.5e-9, True), (-0.5e-9, True), (2e-9, False), (-2e-9, False)])
def test_the_slew_thresholds_must_be_one_unit_apart(shape, by, passes):
    moved = shifted(shape, 0.8, by)
    assert moved.time_at(0.8) - moved.time_at(0.2) == pytest.approx(1.0 + by, abs=1e-12)
    if passes:
        moved.check_thresholds(THRESHOLDS)
    else:
        with pytest.raises(WaveformError, match="units apart; expected 1"):
            moved.check_thresholds(THRESHOLDS)


@pytest.mark.parametrize("rise, fall, edge", [((10, 90), (20, 80), "rise"), ((20, 80), (10, 90), "fall")])
def test_each_edge_thresholds_are_checked(rise, fall, edge):
    thresholds = dataclasses.replace(THRESHOLDS, slew_lower_threshold_pct_rise=rise[0],
                                     slew_upper_threshold_pct_rise=rise[1], slew_lower_threshold_pct_fall=fall[0],
                                     slew_upper_threshold_pct_fall=fall[1])
    with pytest.raises(WaveformError, match=f"the {edge} slew thresholds are"):
        COMMITTED.check_thresholds(thresholds)


def test_the_falling_thresholds_are_mirrored():
    # fall 20/70 mirrors to shares 0.3 and 0.8, which the 20/80 span does not fit
    thresholds = dataclasses.replace(THRESHOLDS, slew_upper_threshold_pct_fall=70)
    with pytest.raises(WaveformError, match="the fall slew thresholds are"):
        COMMITTED.check_thresholds(thresholds)


def test_thresholds_that_are_not_points_of_the_shape_fail():
    thresholds = dataclasses.replace(THRESHOLDS, slew_lower_threshold_pct_rise=25, slew_upper_threshold_pct_rise=75)
    with pytest.raises(WaveformError, match=r"rise slew thresholds .*no point at 0.25, 0.75"):
        COMMITTED.check_thresholds(thresholds)


# TIME_AT, EDGE, PWL

def test_time_at_the_points_and_between_them():
    for t, s in COMMITTED.points:
        assert COMMITTED.time_at(s) == pytest.approx(t, abs=1e-15)
    t = dict(zip(SHARES, COMMITTED.times))
    assert COMMITTED.time_at(0.25) == pytest.approx(0.5 * (t[0.2] + t[0.3]), rel=1e-12)
    assert COMMITTED.time_at(0.975) == pytest.approx(0.5 * (t[0.95] + t[1.0]), rel=1e-12)
    assert COMMITTED.time_at(0.0) == 0.0
    assert COMMITTED.time_at(1.0) == COMMITTED.length == COMMITTED.times[-1]


@pytest.mark.parametrize("share", [-1e-9, 1 + 1e-9, math.nan])
def test_time_at_outside_the_swing_fails(share):
    with pytest.raises(WaveformError, match="outside 0..1"):
        COMMITTED.time_at(share)


def test_an_edge_is_the_shape_scaled_and_a_falling_one_mirrored():
    unit, start = 100 * PS, 10 * PS
    rise = COMMITTED.edge(0.0, 1.2, start, unit)
    fall = COMMITTED.edge(1.2, 0.0, start, unit)
    for (t, s), (tr, vr), (tf, vf) in zip(COMMITTED.points, rise, fall):
        assert tr == tf == pytest.approx(start + t * unit, rel=1e-12)
        assert vr == pytest.approx(1.2 * s, abs=1e-15)
        assert vf == pytest.approx(1.2 * (1 - s), abs=1e-15)


@pytest.mark.parametrize("unit", [0.0, -1e-12, math.nan])
def test_an_edge_needs_a_positive_unit(unit):
    with pytest.raises(WaveformError, match="expected a positive time"):
        COMMITTED.edge(0.0, 1.2, 0.0, unit)


def test_pwl_text_holds_the_first_level_from_zero():
    assert pwl_text([(0.0, 0.0), (1e-10, 1.2)]) == "0 0 1e-10 1.2"
    assert pwl_text([(1e-11, 1.2), (1e-10, 0.0)]) == "0 1.2 1e-11 1.2 1e-10 0"
    assert pwl_text([(1.0 / 3 * 1e-10, 0.4)]).split()[1:] == ["0.4", "3.33333333e-11", "0.4"]


def test_input_edge_scales_the_shape_by_slew_and_derate():
    conditions = CornerConditions("c", "mos_tt", 1.2, 25.0, dataclasses.replace(THRESHOLDS, slew_derate_from_library=0.5),
                                  COMMITTED)
    text, end = conditions.input_edge(200 * PS, "fall", 10 * PS)
    assert end == pytest.approx(10 * PS + COMMITTED.length * 100 * PS, rel=1e-12)
    values = [float(x) for x in text.split()]
    assert values[:2] == [0.0, 1.2] and values[-1] == 0.0
    with pytest.raises(WaveformError, match="no driver shape"):
        dataclasses.replace(conditions, shape=None).input_edge(200 * PS, "rise", 10 * PS)


# DRIVER: EDGES

MEASURED = sorted(set(driver.MEASURED_SHARES + driver.CHECK_SHARES))


def ramp_edge(moves: dict[float, float] | None = None) -> Edge:
    """A straight edge crossing share s at s x 100 ps, some crossings moved by the given times."""
    moves = moves or {}
    return Edge(60 * PS, 10 * FF, "rise", {s: s * 100 * PS + moves.get(s, 0.0) for s in MEASURED})


def test_an_edge_in_units_of_its_own_slew():
    edge = ramp_edge()
    assert edge.slew == pytest.approx(60 * PS, rel=1e-12)
    units = edge.unit_times()
    assert units[0.2] == 0.0 and units[0.8] == pytest.approx(1.0, rel=1e-12)
    assert units[0.01] == pytest.approx(-19 / 60, rel=1e-12)
    shape = edge.shape("own", "run")
    assert shape.shares == driver.SHAPE_SHARES and shape.run == "run"
    assert shape.times[0] == 0.0 and shape.times[-1] == pytest.approx(98 / 60, rel=1e-12)


@pytest.mark.parametrize("moves, worst", [
    ({}, 0.01),
    ({0.25: 5 * PS, 0.75: -2 * PS}, 0.04),
    ({0.25: -2 * PS, 0.75: 5 * PS}, 0.04),
    ({0.25: -3 * PS, 0.75: 2 * PS}, 0.04),
])
def test_fit_error_against_a_hand_value(moves, worst):
    # the ramp shape from the 1% crossing is 0.01 of the swing early everywhere; a check crossing
    # moved by t ps moves its error by t / 100
    assert driver.fit_error(RAMP, ramp_edge(moves)) == pytest.approx(worst, abs=1e-12)


@pytest.mark.parametrize("moves, worst", [
    ({}, 0.0),
    ({0.5: 3 * PS, 0.9: -1.2 * PS}, 0.05),
    ({0.5: 1.2 * PS, 0.9: -3 * PS}, 0.05),
    ({0.05: 9 * PS}, 0.0),
])
def test_largest_difference_against_a_hand_value(moves, worst):
    # from the 20% crossing, a ramp edge is the ramp shape; 0.05 is not a point of the shape
    assert driver.largest_difference(RAMP, ramp_edge(moves)) == pytest.approx(worst, abs=1e-12)


# DRIVER: LOADS

def sweep(slews_ps: list[float], loads_ff: list[float] = (1, 4, 16)) -> list[Edge]:
    return [Edge(60 * PS, c * FF, "rise", {0.2: 0.0, 0.8: s * PS}) for s, c in zip(slews_ps, loads_ff)]


def test_load_for_interpolates_on_log_load():
    edges = sweep([10, 20, 40])
    assert driver.load_for(edges, 15 * PS) == pytest.approx(2 * FF, rel=1e-9)
    assert driver.load_for(edges, 30 * PS) == pytest.approx(8 * FF, rel=1e-9)
    assert driver.load_for(edges, 10 * PS) == pytest.approx(1 * FF, rel=1e-9)
    assert driver.load_for(edges, 40 * PS) == pytest.approx(16 * FF, rel=1e-9)


@pytest.mark.parametrize("slew", [10 * PS * (1 - 1e-6), 40 * PS * (1 + 1e-6)])
def test_load_for_just_outside_the_sweep_is_out_of_reach(slew):
    with pytest.raises(DriverReach, match="outside the sweep's 10.0 to 40.0 ps"):
        driver.load_for(sweep([10, 20, 40]), slew)


@pytest.mark.parametrize("slews", [[10, 20, 20], [10, 30, 20], [40, 20, 10]])
def test_load_for_a_sweep_that_does_not_rise_fails_and_is_no_reach(slews):
    # driver_edges takes a DriverReach as a reason for a missing row; a broken sweep must not be one
    with pytest.raises(DriverError, match="does not rise with the load") as error:
        driver.load_for(sweep(slews), 15 * PS)
    assert not isinstance(error.value, DriverReach)


def test_middle_slew_is_the_middle_of_index_1_on_a_log_axis():
    table = Table("input_net_transition", np.array([10 * PS, 50 * PS, 1000 * PS]), np.zeros((3, 2)),
                  "total_output_net_capacitance", np.array([1 * FF, 2 * FF]))
    assert driver.middle_slew(Arc("A", tables={"cell_rise": table})) == pytest.approx(100 * PS, rel=1e-12)


# DRIVER: RECORDS AND THE FILE

def records(ends: list[float], missing: str | None = None) -> list[Record]:
    out = []
    for n, end in enumerate(ends):
        fields = {f"c{k}": 1e-12 * (k + 1) for k in range(len(MEASURED))}
        fields["vend"] = end
        if missing:
            fields[missing] = None
        out.append(Record(f"p{n}", fields, deck="driver/hand", line=n + 1))
    return out


CONDITIONS = CornerConditions("typ_1p20V_25C", "mos_tt", 1.2, 25.0, THRESHOLDS, COMMITTED)
DECK = Deck("driver/hand", "")


def test_read_edges_takes_every_crossing_in_share_order():
    (edge,) = driver.read_edges(CONDITIONS, DECK, records([1.2]), 60 * PS, [5 * FF], "rise")
    assert sorted(edge.crossings) == MEASURED
    assert [edge.crossings[s] for s in MEASURED] == pytest.approx([1e-12 * (k + 1) for k in range(len(MEASURED))])
    assert (edge.slew_in, edge.load, edge.edge) == (60 * PS, 5 * FF, "rise")


@pytest.mark.parametrize("edge, end, settles", [
    ("rise", 1.2 * (1 - 0.0099), True), ("rise", 1.2 * (1 - 0.0101), False),
    ("fall", 1.2 * 0.0099, True), ("fall", 1.2 * 0.0101, False),
])
def test_read_edges_needs_the_output_on_its_rail(edge, end, settles):
    if settles:
        driver.read_edges(CONDITIONS, DECK, records([end]), 60 * PS, [5 * FF], edge)
    else:
        with pytest.raises(DriverError, match="p0: X ends at"):
            driver.read_edges(CONDITIONS, DECK, records([end]), 60 * PS, [5 * FF], edge)


def test_read_edges_fails_on_a_failed_measure_or_a_missing_record():
    with pytest.raises(MeasureError, match="measure 'c3' failed"):
        driver.read_edges(CONDITIONS, DECK, records([1.2], missing="c3"), 60 * PS, [5 * FF], "rise")
    with pytest.raises(DriverError, match="1 records for 2 loads"):
        driver.read_edges(CONDITIONS, DECK, records([1.2]), 60 * PS, [5 * FF, 6 * FF], "rise")


def test_the_shape_file_written_reads_back(tmp_path):
    edge = Edge(216 * PS, 51 * FF, "rise", {s: s * 100 * PS + (s ** 3) * 20 * PS for s in MEASURED})
    shape = edge.shape("jorocheck_buf_1", "hand-run")
    path = tmp_path / "driver.toml"
    driver.write_shape(path, shape, edge, "* deck\n", "typ_1p20V_25C", "mos_tt", driver.fit_error(shape, edge))
    back = read_shape(path)
    assert (back.name, back.run, back.shares) == ("jorocheck_buf_1", "hand-run", shape.shares)
    assert back.times == pytest.approx(shape.times, abs=5e-7)
