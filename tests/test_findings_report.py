import csv
import math

import numpy as np
import pytest

from jorocheck import findings
from jorocheck.findings import FindingsError, Point, TableFinding
from jorocheck.liberty.model import Arc, Cell, Library, Pin, Table, Thresholds, Units

PS, FF = 1e-12, 1e-15
BOUND = 0.25


def table_finding(errors, table="cell_rise", cell="c", pin="A", timing_type="combinational"):
    points = [Point("typ", cell, "Y", pin, "", table, 0.1e-9, 1e-15, 100 * PS * (1 + e), 100 * PS, timing_type)
              for e in errors]
    return TableFinding(points[0].arc, table, points, timing_type)


# DIRECTION

@pytest.mark.parametrize("errors, direction", [
    ([0.0101, 0.0101, -0.5], "pessimistic"),         # median past 1%, two of three share its sign
    ([0.0099, 0.0099, 0.5], "mixed"),                # median just short of 1%
    ([-0.0101, -0.0101, 0.5], "optimistic"),
    ([0.02, -0.01, -0.01, 0.03, 0.03], "mixed"),     # median +2%, three of five share its sign
    ([0.02, 0.02, 0.02, 0.02, -0.01, -0.01], "pessimistic"),   # exactly two thirds share the sign
    ([0.02, 0.02, 0.02, -0.01, -0.01, 0.0, 0.02], "mixed"),    # four of seven, short of two thirds
])
def test_direction_comes_from_the_median_past_its_floor_and_share(errors, direction):
    assert table_finding(errors).direction == direction


def test_direction_and_worst_point_can_disagree():
    """DR20's shape: a median just positive and a worst point far negative."""
    f = table_finding([0.00011, 0.00011, 0.05, -0.42, 0.03])
    assert f.worst.error == pytest.approx(-0.42) and f.worst.direction == "optimistic"
    assert f.direction == "mixed"
    g = table_finding([0.04, 0.05, -0.42, 0.03, 0.06])
    assert g.direction == "pessimistic" and g.worst.direction == "optimistic"


def test_out_of_tolerance_just_past_the_bound():
    assert table_finding([0.2501, -0.2501, 0.2501]).out_of_tolerance(BOUND)
    assert not table_finding([0.2499, -0.2499, 0.2499]).out_of_tolerance(BOUND)
    disable = table_finding([0.9, 0.9, 0.9], timing_type="three_state_disable")
    assert not disable.comparable and not disable.out_of_tolerance(BOUND)
    past = findings.PinFinding("c", "A", "rise_capacitance", 1.2501 * FF, 1.0 * FF)
    short = findings.PinFinding("c", "A", "fall_capacitance", 0.7501 * FF, 1.0 * FF)
    assert past.out_of_tolerance(BOUND) and not short.out_of_tolerance(BOUND)
    assert findings.PinFinding("c", "A", "fall_capacitance", 0.7499 * FF, 1.0 * FF).out_of_tolerance(BOUND)


def test_plain_bound_from_the_locked_limits(tmp_path):
    assert findings.plain_bound() == 0.25
    good = tmp_path / "limits.toml"
    good.write_text("[limits]\nreference_plain_pct = 10\n")
    assert findings.plain_bound(good) == pytest.approx(0.10)
    for text in ("[limits]\n", "[limits]\nreference_plain_pct = 'x'\n", "[limits]\nreference_plain_pct = 0\n",
                 "[limits\n"):
        good.write_text(text)
        with pytest.raises(FindingsError):
            findings.plain_bound(good)
    with pytest.raises(FindingsError, match="no locked limits"):
        findings.plain_bound(tmp_path / "none.toml")


# HISTOGRAMS

def test_histogram_counts_against_a_count_of_the_points():
    delays = table_finding([-0.30, -0.25, -0.0001, 0.0, 0.024999, 0.025, 0.25, 2.0])
    falls = table_finding([0.01, 0.01], table="cell_fall")
    slews = table_finding([-0.26, 0.049], table="fall_transition")
    disable = table_finding([0.01] * 5, table="cell_rise", timing_type="three_state_disable")
    counts = findings.histograms([delays, falls, slews, disable])
    bins = findings.histogram_bins()
    assert len(bins) == 22 and bins[0] == (-math.inf, -25.0) and bins[-1] == (25.0, math.inf)

    def at(kind, low):
        return counts[kind][[b[0] for b in bins].index(low)]
    # -30% below the range, -25% on the first closed bin's lower edge
    assert at("delay", -math.inf) == 1 and at("delay", -25.0) == 1
    assert at("delay", -2.5) == 1                      # -0.01%
    assert at("delay", 0.0) == 4                       # 0, 2.4999% and the two cell_fall points at 1%
    assert at("delay", 2.5) == 1                       # 2.5% on its bin's lower edge
    assert at("delay", 25.0) == 2                      # 25% and 200%
    assert sum(counts["delay"]) == 10                  # the disable table stays out
    assert at("transition", -math.inf) == 1 and at("transition", 2.5) == 1 and sum(counts["transition"]) == 2


# SENSES

def hand_library(a_sense="negative_unate", enable_sense="negative_unate", when_sense="positive_unate"):
    y = Pin("Y", "output", function="!(A+B)", arcs=[
        Arc("A", a_sense), Arc("B", "negative_unate")])
    z = Pin("Z", "output", function="A", three_state="EN_B", arcs=[
        Arc("A", "positive_unate"), Arc("EN_B", enable_sense, "three_state_enable"),
        Arc("EN_B", "positive_unate", "three_state_disable")])
    x = Pin("X", "output", function="(A^B)", arcs=[
        Arc("A", when_sense, when="!B"), Arc("A", "negative_unate", when="B"), Arc("A", "non_unate")])
    cell = Cell("hand", pins={"A": Pin("A", "input"), "B": Pin("B", "input"), "EN_B": Pin("EN_B", "input"),
                              "Y": y, "Z": z, "X": x})
    units = Units("1ns", "1,pf", "1V", "1pW", None, None, 1e-9, 1e-12, 1.0, 1e-12)
    return Library("hand", None, units, Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0), 1.0, 1.2, 25.0,
                   cells={"hand": cell})


def test_senses_agree_on_a_right_library():
    assert findings.sense_disagreements(hand_library(), "kit", ["hand"]) == []


def test_each_flipped_sense_is_a_finding_on_its_arc():
    found = findings.sense_disagreements(hand_library(a_sense="positive_unate"), "ours", ["hand"])
    assert [(f.arc, f.written, f.expected) for f in found] == [("hand A->Y", "positive_unate", "negative_unate")]
    found = findings.sense_disagreements(hand_library(enable_sense="positive_unate"), "ours", ["hand"])
    assert [(f.arc, f.written, f.expected) for f in found] == [
        ("hand EN_B->Z three_state_enable", "positive_unate", "negative_unate")]
    # under when !B, xnor's A is positive; negative there is wrong
    found = findings.sense_disagreements(hand_library(when_sense="negative_unate"), "kit", ["hand"])
    assert [(f.arc, f.written, f.expected) for f in found] == [("hand A->X when !B", "negative_unate", "positive_unate")]


def test_a_missing_sense_and_a_pin_that_does_not_act_are_findings():
    lib = hand_library(a_sense=None)
    lib.cells["hand"].pins["Y"].arcs.append(Arc("EN_B", "negative_unate"))
    found = findings.sense_disagreements(lib, "kit", ["hand"])
    assert [(f.arc, f.written, f.expected) for f in found] == [
        ("hand A->Y", None, "negative_unate"), ("hand EN_B->Y", "negative_unate", "none (the pin does not act)")]


# MONOTONICITY

def test_a_reversal_is_listed_only_past_its_floor():
    def finding(values_ps, size_ps):
        return findings.MonotonicFinding("kit", "c A->Y", "cell_rise", "index_1", 0, 1 * FF,
                                         [v * PS for v in values_ps], size_ps * PS, "changes direction")
    # floor 0.2 ps below 40 ps, 0.5% of the largest value above it
    assert finding([10, 20, 19.79], 0.21).listed and not finding([10, 20, 19.81], 0.19).listed
    assert finding([100, 200, 198.99], 1.01).listed and not finding([100, 200, 199.01], 0.99).listed


def test_nonmonotonic_names_the_arc_table_and_index():
    lib = hand_library()
    values = np.array([[10, 20, 30], [12, 19, 31], [11, 21, 29]]) * PS
    lib.cells["hand"].pins["Y"].arcs[0].tables["rise_transition"] = Table(
        "input_net_transition", np.array([0.1, 0.2, 0.4]) * 1e-9, values, "total_output_net_capacitance",
        np.array([1, 2, 4]) * FF)
    found = findings.nonmonotonic(lib, "kit", ["hand"])
    assert [(m.arc, m.table, m.axis, m.position, round(m.size / PS, 6)) for m in found] == [
        ("hand A->Y", "rise_transition", "index_1", 0, 1.0),         # 10, 12, 11: up 2, down 1
        ("hand A->Y", "rise_transition", "index_1", 1, 1.0),         # 20, 19, 21
        ("hand A->Y", "rise_transition", "index_1", 2, 1.0)]         # 30, 31, 29: up 1, down 2
    assert found[0].at == pytest.approx(1 * FF)


# REGRESSION RECORD

def corner(tables, pins=()):
    return findings.CornerFindings("typ", "RUN-1", BOUND, tables, list(pins), [], [])


def rows(corner_findings):
    return {row["item"]: row for row in corner_findings.record_rows()}


def test_record_written_and_read_back(tmp_path):
    path = tmp_path / "findings_typ.csv"
    found = corner([table_finding([0.05, 0.06, 0.04]),
                    table_finding([0.5] * 3, table="cell_rise", timing_type="three_state_disable")],
                   [findings.PinFinding("c", "A", "rise_capacitance", 1.1 * FF, 1.0 * FF)])
    findings.write_record(path, found)
    run, record = findings.read_record(path)
    assert run == "RUN-1"
    assert record["c A->Y cell_rise"]["median_pct"] == "5.000"
    assert record["c A->Y cell_rise"]["direction"] == "pessimistic"
    assert record["c A->Y three_state_disable cell_rise"]["direction"] == "not comparable"
    assert record["c.A rise_capacitance"]["error_pct"] == "10.000"
    assert findings.record_changes(rows(found), record) == []


@pytest.mark.parametrize("text, match", [
    ("", "expected '# Generated"),
    ("# Generated by `jorocheck findings --record` (x) from run R; y\nkind,item\n", "columns"),
    ("# Generated by `jorocheck findings --record` (x) from run R; y\n"
     "kind,item,cell,table,median_pct,median_abs_pct,direction,error_pct\n", "no rows"),
    ("# Generated by `jorocheck findings --record` (x) from run R; y\n"
     "kind,item,cell,table,median_pct,median_abs_pct,direction,error_pct\ntable,a,c,cell_rise,x,1,mixed,\n",
     "not a number"),
    ("# Generated by `jorocheck findings --record` (x) from run R; y\n"
     "kind,item,cell,table,median_pct,median_abs_pct,direction,error_pct\ntable,a,c,cell_rise,1,1,up,\n",
     "direction"),
    ("# Generated by `jorocheck findings --record` (x) from run R; y\n"
     "kind,item,cell,table,median_pct,median_abs_pct,direction,error_pct\npin,a,c,x,,,,nan\n", "finite"),
    ("# Generated by `jorocheck findings --record` (x) from run R; y\n"
     "kind,item,cell,table,median_pct,median_abs_pct,direction,error_pct\npin,a,c,x,,,,1\npin,a,c,x,,,,1\n",
     "twice"),
    ("# Generated by `jorocheck findings --record` (x) from run R; y\n"
     "kind,item,cell,table,median_pct,median_abs_pct,direction,error_pct\npin,a,c\n", "fields"),
])
def test_a_garbled_record_fails(tmp_path, text, match):
    path = tmp_path / "r.csv"
    path.write_text(text)
    with pytest.raises(FindingsError, match=match):
        findings.read_record(path)
    with pytest.raises(FindingsError, match="no regression record"):
        findings.read_record(tmp_path / "none.csv")


def test_a_median_may_move_three_points_and_no_more_in_either_direction():
    base = rows(corner([table_finding([0.05] * 3)]))
    for moved, changes in ((0.0799, 0), (0.0801, 1), (0.0201, 0), (0.0199, 1)):
        now = rows(corner([table_finding([moved] * 3)]))
        assert bool(findings.record_changes(now, base)) == changes, moved
        assert bool(findings.record_changes(base, now)) == changes, moved


def test_a_direction_change_counts_only_where_both_runs_give_one():
    # +1.5% pessimistic against -1.4% optimistic: inside three points, but the direction flips
    flipped = findings.record_changes(rows(corner([table_finding([0.015] * 3)])),
                                      rows(corner([table_finding([-0.014] * 3)])))
    assert flipped == ["c A->Y cell_rise: pessimistic against optimistic in the record"]
    # +1.5% against +0.5% (mixed): no direction to compare
    assert findings.record_changes(rows(corner([table_finding([0.015] * 3)])),
                                   rows(corner([table_finding([0.005] * 3)]))) == []


def test_a_pin_error_may_move_three_points_and_items_must_match():
    def pin(shipped):
        return findings.PinFinding("c", "A", "rise_capacitance", shipped * FF, 1.0 * FF)
    base = rows(corner([], [pin(1.10)]))
    assert findings.record_changes(rows(corner([], [pin(1.1299)])), base) == []
    assert len(findings.record_changes(rows(corner([], [pin(1.1301)])), base)) == 1
    assert len(findings.record_changes(rows(corner([], [pin(1.0699)])), base)) == 1
    extra = rows(corner([table_finding([0.05] * 3)], [pin(1.10)]))
    assert findings.record_changes(extra, base) == ["c A->Y cell_rise: not in the record"]
    assert findings.record_changes(base, extra) == ["c A->Y cell_rise: in the record, not in this run"]


# WATCH

def document(found):
    return found.as_json()


def test_watch_catches_a_table_going_out_of_tolerance_and_passes_a_clean_run():
    record = rows(corner([table_finding([0.05] * 3), table_finding([0.04] * 3, table="cell_fall")]))
    clean = corner([table_finding([0.05] * 3), table_finding([0.04] * 3, table="cell_fall")])
    assert findings.watch(document(clean), record, [], ["c"], None, None) == []
    faulty = corner([table_finding([-0.2501] * 3), table_finding([0.04] * 3, table="cell_fall")])
    assert findings.watch(document(faulty), record, [], ["c"], None, None) == [
        "out of tolerance: c A->Y cell_rise, median |error| 25.01% past 25% (record 5.00%)"]
    assert findings.watch(document(faulty), record, ["cell_fall"], ["c"], None, None) == []
    for edge in (-0.2499, -0.25):          # just inside, and exactly at the bound
        inside = corner([table_finding([edge] * 3), table_finding([0.04] * 3, table="cell_fall")])
        assert findings.watch(document(inside), record, [], ["c"], None, None) == []


def test_watch_of_an_item_out_of_tolerance_in_the_record_looks_for_a_move():
    def pin(name, shipped):
        return findings.PinFinding("c", name, "fall_capacitance", shipped * FF, 1.0 * FF)
    record = rows(corner([], [pin("A", 1.05), pin("Z", 1.468)]))
    assert findings.watch(document(corner([], [pin("A", 1.05), pin("Z", 1.4979)])), record, None, None, [], None) == []
    assert findings.watch(document(corner([], [pin("A", 1.05), pin("Z", 1.498)])), record, None, None, [], None) == []
    caught = findings.watch(document(corner([], [pin("A", 1.05), pin("Z", 1.4981)])), record, None, None,
                            [], None)
    assert caught == ["moved against the record: pin capacitance c.Z fall_capacitance, +49.81% against +46.80% (out "
                      "of tolerance in the record already)"]
    f2 = findings.watch(document(corner([], [pin("A", 0.00105), pin("Z", 0.001468)])), record, None, None, [], None)
    assert f2[0].startswith("out of tolerance: pin capacitance c.A fall_capacitance, error -99.89% past 25%")
    assert f2[1].startswith("moved against the record: pin capacitance c.Z fall_capacitance")


def test_watch_names_a_sense_disagreement_of_ours_only():
    found = corner([])
    found.senses = [findings.SenseFinding("ours", "a21", "Y", "A1", "combinational", None, "positive_unate",
                                          "negative_unate"),
                    findings.SenseFinding("kit", "a21", "Y", "A2", "combinational", None, "positive_unate",
                                          "negative_unate")]
    found.tables = [table_finding([0.05] * 3, cell="a21")]
    assert findings.watch(document(found), {}, None, None, None, ["a21"]) == [
        "sense disagreement: ours a21 A1->Y: timing_sense positive_unate, the function gives negative_unate"]
    with pytest.raises(FindingsError, match="other is not among the cells"):
        findings.watch(document(found), {}, None, None, None, ["other"])


def test_watch_of_nothing_or_of_an_item_missing_from_the_record_fails():
    record = rows(corner([table_finding([0.05] * 3)]))
    with pytest.raises(FindingsError, match="other is not among the cells"):
        findings.watch(document(corner([table_finding([0.05] * 3)])), record, [], ["other"], None, None)
    with pytest.raises(FindingsError, match="unknown table bogus"):
        findings.watch(document(corner([table_finding([0.05] * 3)])), record, ["cell_rise", "bogus"], ["c"], None,
                       None)
    with pytest.raises(FindingsError, match="no table of c"):
        findings.watch(document(corner([table_finding([0.05] * 3)])), record, ["cell_fall"], ["c"], None, None)
    with pytest.raises(FindingsError, match="not in the record"):
        findings.watch(document(corner([table_finding([0.05] * 3), table_finding([0.05] * 3, table="cell_fall")])),
                       record, [], ["c"], None, None)
    with pytest.raises(FindingsError, match="no pin capacitance"):
        findings.watch(document(corner([table_finding([0.05] * 3)])), record, None, None, [], None)


def test_read_json_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(FindingsError, match="run `jorocheck findings` first"):
        findings.read_json(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text("{")
    with pytest.raises(FindingsError, match="not a findings file"):
        findings.read_json(bad)
    bad.write_text('{"corner": "typ"}')
    with pytest.raises(FindingsError, match="no run"):
        findings.read_json(bad)


def test_watch_catches_a_table_that_changes_comparability_either_way():
    plain = corner([table_finding([0.05] * 3)])
    apart = corner([table_finding([0.05] * 3, timing_type="three_state_disable")])
    apart.tables[0].arc = plain.tables[0].arc            # the same item, listed apart
    for now, then in ((apart, plain), (plain, apart)):
        caught = findings.watch(document(now), rows(then), [], ["c"], None, None)
        assert len(caught) == 1 and caught[0].startswith("comparability changed: c A->Y cell_rise")


def test_exact_limits_fall_inside():
    """Exactly 25%, exactly 3 points and exactly 1% are inside, through float rounding."""
    assert not findings.PinFinding("c", "A", "rise_capacitance", 6.25e-15, 5e-15).out_of_tolerance(BOUND)
    assert not findings.PinFinding("c", "A", "rise_capacitance", 0.75e-15, 1e-15).out_of_tolerance(BOUND)
    assert findings.median_direction((0.101 - 0.1) / 0.1, [0.01] * 3) == "pessimistic"
    then = {"t": {"kind": "table", "item": "t", "direction": "pessimistic", "median_pct": "5.941",
                  "median_abs_pct": "5.941"}}
    now = {"t": {**then["t"], "median_pct": "8.941", "median_abs_pct": "8.941"}}
    assert findings.record_changes(now, then) == []
    now = {"t": {**then["t"], "median_pct": "8.942", "median_abs_pct": "8.942"}}
    assert len(findings.record_changes(now, then)) == 2


def test_nonmonotonic_findings_rank_by_size_in_both_orders():
    lib = hand_library()
    small = np.array([[10, 20], [11, 21], [10.5, 22]]) * PS     # column 0: up 1, down 0.5
    large = np.array([[10, 20], [14, 21], [12, 22]]) * PS       # column 0: up 4, down 2
    for first, second in ((small, large), (large, small)):
        arcs = lib.cells["hand"].pins["Y"].arcs
        for arc, values in zip(arcs, (first, second)):
            arc.tables["cell_rise"] = Table("input_net_transition", np.array([0.1, 0.2, 0.4]) * 1e-9, values,
                                            "total_output_net_capacitance", np.array([1, 2]) * FF)
        found = findings.nonmonotonic(lib, "kit", ["hand"])
        assert [round(m.size / PS, 6) for m in found] == [2.0, 0.5]


# ONE ROW A TABLE

def read_tables(path):
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Generated by `jorocheck findings` (jorocheck/findings.py) from run RUN-1; the tables at typ,")
    return list(csv.DictReader(lines[1:]))


def test_tables_csv_holds_one_row_a_table_ranked_by_median_in_both_orders(tmp_path):
    """The first has the larger median and the smaller worst point; the disable table comes last."""
    wide = table_finding([0.30, 0.30, 0.32])                              # median +30%, worst +32%
    narrow = table_finding([-0.05, -0.05, 0.90], table="cell_fall")       # median -5%, worst +90%
    disable = table_finding([0.5] * 3, table="cell_rise", timing_type="three_state_disable")
    for tables in ([wide, narrow, disable], [disable, narrow, wide]):
        findings.write_tables_csv(tmp_path / "tables.csv", corner(tables))
        rows = read_tables(tmp_path / "tables.csv")
        assert tuple(rows[0]) == findings.TABLE_COLUMNS
        assert [(r["arc"], r["table"]) for r in rows] == [("c A->Y", "cell_rise"), ("c A->Y", "cell_fall"),
                                                          ("c A->Y three_state_disable", "cell_rise")]
        first, second, apart = rows
        assert (first["points"], first["median_pct"], first["median_abs_pct"], first["direction"],
                first["out_of_tolerance"]) == ("3", "30.000", "30.000", "pessimistic", "yes")
        # the worst point keeps its own sign beside the median's direction
        assert (second["median_pct"], second["direction"], second["worst_pct"], second["worst_ps"],
                second["out_of_tolerance"]) == ("-5.000", "optimistic", "90.000", "90.000", "no")
        assert (second["worst_index_1_ps"], second["worst_index_2_ff"]) == ("100", "1")
        assert apart["direction"] == "not comparable" and apart["median_pct"] == apart["worst_pct"] == ""


def test_a_direction_change_against_mixed_counts_in_neither_order():
    mixed = rows(corner([table_finding([0.005] * 3)]))
    for direction in ([0.015] * 3, [-0.015] * 3):
        given = rows(corner([table_finding(direction)]))
        assert findings.record_changes(given, mixed) == [] and findings.record_changes(mixed, given) == []
