import numpy as np
import pytest

from jorocheck import findings
from jorocheck.char.record import CellRecord, GridRecord, GroupRecord, WorstPoint
from jorocheck.findings import FindingsError
from jorocheck.liberty.model import Arc, Cell, Library, Pin, Table, Thresholds, Units

NS, PS, FF = 1e-9, 1e-12, 1e-15
KIT_1 = [20 * PS, 200 * PS]
KIT_2 = [1 * FF, 10 * FF]
# our grid holds the kit's points and one more between them on each axis
OUR_1 = [20 * PS, 100 * PS, 200 * PS]
OUR_2 = [1 * FF, 4 * FF, 10 * FF]

# ours at the kit points (ns), and the error the kit's value carries there, row-major [i][j]
OURS = {"cell_rise": [[0.050, 0.300], [0.100, 0.625]],
        "cell_fall": [[0.040, 0.200], [0.100, 0.500]],
        "rise_transition": [[0.070, 0.350], [0.150, 0.900]],
        "fall_transition": [[0.030, 0.150], [0.080, 0.400]]}
ERRORS = {"cell_rise": [[+0.05, +0.10], [+0.10, -0.20]],          # worst last
          "cell_fall": [[-0.04, +0.02], [-0.10, +0.06]],
          "rise_transition": [[+0.40, +0.10], [-0.05, +0.20]],    # worst first
          "fall_transition": [[+0.01, -0.03], [+0.07, -0.08]]}


def table(values, i1, i2) -> Table:
    return Table("input_net_transition", np.array(i1), np.array(values), "total_output_net_capacitance",
                 np.array(i2), "hand_2x2")


def kit_library(errors=ERRORS) -> Library:
    tables = {t: table(np.array(OURS[t]) * NS * (1 + np.array(errors[t])), KIT_1, KIT_2) for t in OURS}
    cell = Cell("hand_inv", area=1.0, pins={
        "A": Pin("A", "input", capacitance=1 * FF),
        "Y": Pin("Y", "output", function="!A", arcs=[Arc("A", "negative_unate", tables=tables)])})
    units = Units("1ns", "1,pf", "1V", "1pW", None, None, 1e-9, 1e-12, 1.0, 1e-12)
    return Library("hand", None, units, Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0), 1.0, 1.2, 25.0,
                   cells={"hand_inv": cell})


def our_record(index_1=OUR_1, index_2=OUR_2, related_pin="A") -> CellRecord:
    tables = {}
    for t, v in OURS.items():
        # the extra row and column hold values far from every kit point, so a wrong index shows
        full = np.full((3, 3), 9.99 * NS)
        for i, oi in enumerate((0, 2)):
            for j, oj in enumerate((0, 2)):
                full[oi, oj] = v[i][j] * NS
        tables[t] = full.tolist()
    group = GroupRecord(output="Y", related_pin=related_pin, index=0, when=None, sdf_cond=None,
                        timing_type="combinational", states=[""],
                        grids={edge: GridRecord(list(index_1), list(index_2), KIT_1, KIT_2) for edge in ("rise", "fall")},
                        tables=tables, g2_passed=True,
                        g2_worst=WorstPoint("cell_rise", 0.0, 0.0, 0.0, 0.0, 0.0, 1.0))
    return CellRecord("hand_inv", "typ_1p20V_25C", "hand", [group], {}, [])


def by_table(fs):
    return {f.table: f for f in fs}


def test_one_point_by_hand_pessimistic_and_optimistic():
    fs = by_table(findings.compare(kit_library(), {"hand_inv": our_record()}, "typ_1p20V_25C"))
    assert set(fs) == set(OURS)
    # cell_rise at (200 ps, 1 fF): shipped 0.110 ns against ours 0.100 ns
    p = fs["cell_rise"].points[2]
    assert (p.index_1, p.index_2) == (200 * PS, 1 * FF)
    assert p.shipped == pytest.approx(0.110 * NS, rel=1e-12) and p.ours == pytest.approx(0.100 * NS, rel=1e-12)
    assert 100 * p.error == pytest.approx(+10.0, abs=1e-9)
    assert p.error_s / PS == pytest.approx(+10.0, abs=1e-9)
    assert p.direction == "pessimistic"
    # cell_fall there: shipped 0.090 ns against ours 0.100 ns
    q = fs["cell_fall"].points[2]
    assert q.shipped == pytest.approx(0.090 * NS, rel=1e-12) and q.ours == pytest.approx(0.100 * NS, rel=1e-12)
    assert 100 * q.error == pytest.approx(-10.0, abs=1e-9)
    assert q.error_s / PS == pytest.approx(-10.0, abs=1e-9)
    assert q.direction == "optimistic"
    assert p.arc == "hand_inv A->Y"


def test_every_point_carries_its_own_error():
    fs = by_table(findings.compare(kit_library(), {"hand_inv": our_record()}, "typ_1p20V_25C"))
    for t, f in fs.items():
        assert [(p.index_1, p.index_2) for p in f.points] == [(s, c) for s in KIT_1 for c in KIT_2]
        assert [p.error for p in f.points] == pytest.approx(np.ravel(ERRORS[t]).tolist(), abs=1e-12)
        assert [p.ours for p in f.points] == pytest.approx((np.ravel(OURS[t]) * NS).tolist(), rel=1e-12)


def test_worst_point_largest_last_and_largest_first():
    fs = by_table(findings.compare(kit_library(), {"hand_inv": our_record()}, "typ_1p20V_25C"))
    w = fs["cell_rise"].worst
    assert w.error == pytest.approx(-0.20, abs=1e-12) and (w.index_1, w.index_2) == (200 * PS, 10 * FF)
    w = fs["rise_transition"].worst
    assert w.error == pytest.approx(+0.40, abs=1e-12) and (w.index_1, w.index_2) == (20 * PS, 1 * FF)
    # the same errors in the reverse order: the worst moves with its value
    swapped = {t: np.ravel(e)[::-1].reshape(2, 2).tolist() for t, e in ERRORS.items()}
    fs = by_table(findings.compare(kit_library(swapped), {"hand_inv": our_record()}, "typ_1p20V_25C"))
    w = fs["cell_rise"].worst
    assert w.error == pytest.approx(-0.20, abs=1e-12) and (w.index_1, w.index_2) == (20 * PS, 1 * FF)
    w = fs["rise_transition"].worst
    assert w.error == pytest.approx(+0.40, abs=1e-12) and (w.index_1, w.index_2) == (200 * PS, 10 * FF)


def test_table_medians_by_hand_in_both_orders():
    for errors in (ERRORS, {t: np.ravel(e)[::-1].reshape(2, 2).tolist() for t, e in ERRORS.items()}):
        fs = by_table(findings.compare(kit_library(errors), {"hand_inv": our_record()}, "typ_1p20V_25C"))
        # cell_rise: -0.20, 0.05, 0.10, 0.10 -> signed median 0.075; |error| 0.05, 0.10, 0.10, 0.20 -> 0.10
        assert fs["cell_rise"].median == pytest.approx(0.075, abs=1e-12)
        assert fs["cell_rise"].median_abs == pytest.approx(0.10, abs=1e-12)
        # rise_transition: -0.05, 0.10, 0.20, 0.40 -> 0.15 signed and 0.15 |error|
        assert fs["rise_transition"].median == pytest.approx(0.15, abs=1e-12)
        assert fs["rise_transition"].median_abs == pytest.approx(0.15, abs=1e-12)
        # cell_fall: -0.10, -0.04, 0.02, 0.06 -> -0.01 signed; |error| 0.02, 0.04, 0.06, 0.10 -> 0.05
        assert fs["cell_fall"].median == pytest.approx(-0.01, abs=1e-12)
        assert fs["cell_fall"].median_abs == pytest.approx(0.05, abs=1e-12)
        # all 16 |errors|: the 8th and 9th of the sorted list are 0.07 and 0.08
        assert findings.corner_median_abs(list(fs.values())) == pytest.approx(0.075, abs=1e-12)


@pytest.mark.parametrize("index_1, index_2, axis", [
    ([20 * PS, 100 * PS, 190 * PS], OUR_2, "index_1"),
    (OUR_1, [1 * FF, 4 * FF, 11 * FF], "index_2"),
    ([100 * PS, 200 * PS, 300 * PS], OUR_2, "index_1"),
])
def test_kit_point_missing_from_our_grid_raises(index_1, index_2, axis):
    record = our_record(index_1, index_2)
    with pytest.raises(FindingsError, match=rf"hand_inv A->Y \w+: kit {axis} value .* is not in our grid"):
        findings.compare(kit_library(), {"hand_inv": record}, "typ_1p20V_25C")


def test_group_of_another_pin_raises():
    with pytest.raises(FindingsError, match="no matching characterised group"):
        findings.compare(kit_library(), {"hand_inv": our_record(related_pin="B")}, "typ_1p20V_25C")


def test_corner_median_of_nothing_raises():
    with pytest.raises(FindingsError):
        findings.corner_median_abs([])
    with pytest.raises(FindingsError):
        findings.corner_median_abs([findings.TableFinding("hand_inv A->Y", "cell_rise", [])])


# THREE-STATE OUTPUT

KIT_CAP = {"rise": 4.5 * FF, "fall": 7.4 * FF}


def ebuf_kit(disable_offset=None) -> Library:
    """hand_inv's tables on a three-state output: the kit's index_2 holds Y's own capacitance per
    edge, and a disable group beside them (its offset given apart to make it wrong)."""
    lib = kit_library()
    y = lib.cells["hand_inv"].pins["Y"]
    y.three_state, y.rise_capacitance, y.fall_capacitance = "B", KIT_CAP["rise"], KIT_CAP["fall"]
    disable = Arc("A", "negative_unate", "three_state_disable",
                  tables={name: table(np.full((2, 2), 0.046 * NS), KIT_1, KIT_2) for name in OURS})
    y.arcs.append(disable)
    for arc in y.arcs:
        for name, t in arc.tables.items():
            edge = "rise" if "rise" in name else "fall"
            offset = disable_offset if disable_offset is not None and arc is disable else KIT_CAP[edge]
            t.index_2 = np.array(KIT_2) + offset
    return lib


def test_three_state_output_compares_at_equal_external_load_and_lists_disable_apart():
    record = our_record()
    record.groups.append(GroupRecord(**{**record.groups[0].__dict__, "index": 1,
                                        "timing_type": "three_state_disable"}))
    with pytest.raises(FindingsError, match="index_2"):
        # 5 fF in the index is not the output's capacitance, so no external load of ours matches
        findings.compare(ebuf_kit(disable_offset=5 * FF), {"hand_inv": record}, "typ_1p20V_25C")

    fs = findings.compare(ebuf_kit(), {"hand_inv": record}, "typ_1p20V_25C")
    combinational = by_table([f for f in fs if f.comparable])
    w = combinational["rise_transition"].worst
    assert w.error == pytest.approx(+0.40, abs=1e-12)
    assert w.index_2 == pytest.approx(1 * FF + KIT_CAP["rise"], rel=1e-9)     # reported on the kit's own index
    apart = [f for f in fs if not f.comparable]
    assert sorted(f.table for f in apart) == sorted(OURS) and all("three_state_disable" in f.arc for f in apart)
    # out of the corner median: the 16 combinational errors alone give 0.075, as on the plain output
    assert findings.corner_median_abs(fs) == pytest.approx(0.075, abs=1e-12)


@pytest.mark.parametrize("value", [0.0, float("nan"), float("inf")])
def test_a_zero_or_unfinished_value_of_ours_fails_at_its_point(value):
    record = our_record()
    record.groups[0].tables["cell_fall"][2][0] = value          # the kit point (200 ps, 1 fF)
    with pytest.raises(FindingsError, match=r"hand_inv A->Y cell_fall at index_1 2e-10 s, index_2 1e-15 F"):
        findings.compare(kit_library(), {"hand_inv": record}, "typ_1p20V_25C")


def test_the_report_rows_by_hand(tmp_path):
    """cell_rise: median +7.5%, three of four points positive, the worst -20% (-125 ps) at 200 ps and
    10 fF; on the three-state output the kit's index_2 there is 10 fF plus its own 4.5 fF."""
    from jorocheck import report
    record = our_record()
    plain = findings.compare(kit_library(), {"hand_inv": record}, "typ_1p20V_25C")
    record.groups.append(GroupRecord(**{**record.groups[0].__dict__, "index": 1,
                                        "timing_type": "three_state_disable"}))
    three_state = findings.compare(ebuf_kit(), {"hand_inv": record}, "typ_1p20V_25C")
    for compared, load in ((plain, "10 fF"), (three_state, "14.5 fF")):
        tables = [f for f in compared if f.comparable]
        found = findings.CornerFindings("typ_1p20V_25C", "RUN-1", 0.25, tables, [], [], [])
        out = tmp_path / "findings.md"
        report.write_findings_md(out, found, None, {"simulated_points": 16, "cpu_seconds": 1.0})
        rows = [line for line in out.read_text().splitlines() if line.startswith("| hand_inv A->Y | cell_rise |")]
        assert rows[-1] == f"| hand_inv A->Y | cell_rise | 4 | +7.5% | 10.0% | pessimistic | -20.0% (-125.0 ps) | " \
                           f"200 ps, {load} |"


def test_kind_medians_by_hand_in_both_orders():
    for errors in (ERRORS, {t: np.ravel(e)[::-1].reshape(2, 2).tolist() for t, e in ERRORS.items()}):
        kinds = findings.kind_medians(findings.compare(kit_library(errors), {"hand_inv": our_record()},
                                                       "typ_1p20V_25C"))
        assert kinds["cell_rise"] == pytest.approx((4, 0.10, 0.075), abs=1e-12)
        assert kinds["cell_fall"] == pytest.approx((4, 0.05, -0.01), abs=1e-12)
        # fall_transition: -0.08, -0.03, 0.01, 0.07 -> signed -0.01; |error| 0.01, 0.03, 0.07, 0.08 -> 0.05
        assert kinds["fall_transition"] == pytest.approx((4, 0.05, -0.01), abs=1e-12)


def test_kind_medians_need_every_kind():
    fs = [f for f in findings.compare(kit_library(), {"hand_inv": our_record()}, "typ_1p20V_25C")
          if f.table != "fall_transition"]
    with pytest.raises(FindingsError, match="no comparable fall_transition table"):
        findings.kind_medians(fs)
