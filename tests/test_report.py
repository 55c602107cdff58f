import json
from itertools import takewhile

import pytest

from jorocheck import findings, report
from jorocheck.findings import CornerFindings, PinFinding, Point, SenseFinding, TableFinding

PS, FF = 1e-12, 1e-15
SUMMARY = {"simulated_points": 10, "cpu_seconds": 5.0}


def finding(shipped_ns, table="cell_rise", pin="A"):
    pts = [Point("typ", "c", "Y", pin, "", table, 0.1e-9, 0.01e-12, s * 1e-9, 0.1e-9) for s in shipped_ns]
    return TableFinding(pts[0].arc, table, pts)


def errors_finding(errors, table="cell_rise", pin="A"):
    return finding([0.1 * (1 + e) for e in errors], table, pin)


def corner(tables, run="RUN-1", pins=(), senses=()):
    return CornerFindings("typ", run, 0.25, tables, list(pins), list(senses), [])


def write(tmp_path, tables, **options) -> str:
    out = tmp_path / "findings.md"
    report.write_findings_md(out, corner(tables, **options), None, SUMMARY)
    return out.read_text()


def section_rows(text: str, heading: str) -> list[list[str]]:
    """The data rows of the first table under a heading, as cells."""
    body = text.split(heading + "\n", 1)[1].split("\n## ", 1)[0].splitlines()
    first = next(n for n, line in enumerate(body) if line.startswith("|"))
    table = list(takewhile(lambda line: line.startswith("|"), body[first:]))
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in table[2:]]


def ranked_rows(text: str) -> list[list[str]]:
    return section_rows(text, "## Tables by median |error|")


def opening(text: str) -> str:
    return text.split("\n## ", 1)[0]


# SIGNOFF'S FIGURE AND THE RUN SUMMARY

def test_signoff_median_read_and_missing_or_garbled_fails(tmp_path):
    good = tmp_path / "report.json"
    good.write_text(json.dumps({"figures": {"kit_median_error_typ_plain_pct": 3.56}}))
    assert report.signoff_median(good, "typ") == 3.56
    with pytest.raises(report.ReportError, match="no signoff report"):
        report.signoff_median(tmp_path / "none.json", "typ")
    with pytest.raises(report.ReportError, match="no figure kit_median_error_slow_plain_pct"):
        report.signoff_median(good, "slow")
    bad = tmp_path / "bad.json"
    bad.write_text("{")
    with pytest.raises(report.ReportError, match="bad.json"):
        report.signoff_median(bad, "typ")


@pytest.mark.parametrize("text, match", [
    (None, "no run summary"),
    ("{", "not a run summary"),
    ("[]", "simulated_points"),
    ('{"cpu_seconds": 5.0}', "simulated_points"),
    ('{"simulated_points": 10}', "cpu_seconds"),
    ('{"simulated_points": "10", "cpu_seconds": 5.0}', "simulated_points"),
    ('{"simulated_points": true, "cpu_seconds": 5.0}', "simulated_points"),
    ('{"simulated_points": 10, "cpu_seconds": NaN}', "cpu_seconds"),
])
def test_a_missing_or_garbled_run_summary_fails(tmp_path, text, match):
    path = tmp_path / "summary.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(report.ReportError, match=match):
        report.run_summary(path)


def test_run_summary_read(tmp_path):
    path = tmp_path / "summary.json"
    path.write_text(json.dumps({**SUMMARY, "fresh_runs": 3}))
    assert report.run_summary(path)["simulated_points"] == 10


def test_run_summary_gives_the_figures_of_the_findings_run(tmp_path):
    path = tmp_path / "summary.json"
    older = {"run": "R1", "simulated_points": 3314, "cpu_seconds": 800.0}
    newer = {"run": "R2", "simulated_points": 136, "cpu_seconds": 90.0}
    path.write_text(json.dumps({**newer, "runs": {"R1": older, "R2": newer}}))
    assert report.run_summary(path, "R1")["simulated_points"] == 3314
    assert report.run_summary(path, "R2")["simulated_points"] == 136
    with pytest.raises(report.ReportError, match="no figures of run R3"):
        report.run_summary(path, "R3")
    path.write_text(json.dumps(newer))
    with pytest.raises(report.ReportError, match="no figures of run R1"):
        report.run_summary(path, "R1")


def test_findings_md_refuses_a_summary_without_its_figures_or_no_table(tmp_path):
    with pytest.raises(report.ReportError, match="cpu_seconds"):
        report.write_findings_md(tmp_path / "findings.md", corner([finding([0.11])]), None, {"simulated_points": 1})
    apart = errors_finding([0.1] * 3)
    apart.timing_type = "three_state_disable"
    with pytest.raises(findings.FindingsError):
        report.write_findings_md(tmp_path / "findings.md", corner([apart]), None, SUMMARY)
    assert not (tmp_path / "findings.md").exists()


# FIGURES AND UNITS

def test_findings_md_names_the_run_and_prints_both_medians(tmp_path):
    out = tmp_path / "findings.md"
    report.write_findings_md(out, corner([finding([0.11, 0.09, 0.12])]), 3.6, SUMMARY)
    text = out.read_text()
    assert "RUN-1" in text and "| 10.0% | RUN-1 |" in text and "| 3.6% |" in text
    # the worst point, +20% at 0.1 ns and 0.01 pF
    assert ranked_rows(text) == [["c A->Y", "cell_rise", "3", "+10.0%", "10.0%", "pessimistic",
                                  "+20.0% (+20.0 ps)", "100 ps, 10 fF"]]
    assert "1ns" not in text and "1,pf" not in text
    report.write_findings_md(out, corner([finding([0.11])], "RUN-2"), None, SUMMARY)
    assert "not read: this report was made before `signoff run`" in out.read_text()


def test_findings_md_opens_with_what_is_out_of_tolerance(tmp_path):
    pins = [PinFinding("c", "Z", "fall_capacitance", 7.404e-15, 5.043e-15),
            PinFinding("c", "A", "rise_capacitance", 2.0e-15, 1.9e-15)]
    senses = [SenseFinding("ours", "c", "Y", "A", "combinational", None, "positive_unate", "negative_unate")]
    text = write(tmp_path, [finding([0.13, 0.126, 0.14]), finding([0.11, 0.10, 0.12], pin="B")], pins=pins,
                 senses=senses)
    head = text[:text.index("## Figures")]
    assert section_rows(text, "## Out of tolerance") == [["c A->Y", "cell_rise", "+30.0%", "30.0%", "pessimistic",
                                                          "3"]]
    assert "| c.Z | fall_capacitance | 7.404 | 5.043 | +46.8% |" in head and "| c.A |" not in head
    assert "| ours | c A->Y | positive_unate | negative_unate |" in text
    for section in ("## Error histograms", "## Non-monotonic rows and columns", "## Senses"):
        assert section in text
    # the opening lines name the table and the pin out of tolerance first, then the largest median within
    lines = opening(text)
    assert lines.index("c A->Y cell_rise at 30.0% (median +30.0%, pessimistic)") < lines.index("c.Z fall_capacitance")
    assert lines.index("c.Z fall_capacitance at +46.8%") < lines.index("c B->Y cell_rise at 10.0% (median +10.0%")
    assert "c.A" not in lines

    text = write(tmp_path, [finding([0.11, 0.10, 0.12])])
    assert "No shipped table is out of tolerance." in text and "No shipped pin capacitance is out of tolerance." in text
    assert "No disagreement in either Liberty." in text


def test_the_opening_lines_name_the_largest_medians_in_their_order(tmp_path):
    tables = [errors_finding([e] * 3, pin=pin) for e, pin in ((0.02, "A"), (-0.06, "B"), (0.04, "C"), (0.03, "D"),
                                                               (0.05, "E"))]
    for order in (tables, tables[::-1]):
        lines = opening(write(tmp_path, order))
        named = ["c B->Y cell_rise at 6.0% (median -6.0%, optimistic)", "c E->Y cell_rise at 5.0%",
                 "c C->Y cell_rise at 4.0%", "c D->Y cell_rise at 3.0%"]
        assert [lines.index(n) for n in named] == sorted(lines.index(n) for n in named)
        assert "c A->Y" not in lines                   # past the four largest


@pytest.mark.parametrize("count, named", [(6, 6), (7, 6)])
def test_the_opening_lines_name_six_tables_out_of_tolerance_and_count_the_rest(tmp_path, count, named):
    tables = [errors_finding([0.30 + 0.01 * k] * 3, pin=f"P{k}") for k in range(count)]
    lines = opening(write(tmp_path, tables))
    assert [k for k in range(count) if f"c P{k}->Y" in lines] == list(range(count - named, count))
    assert (f"{count - named} more" in lines) == (count > named)
    assert len(section_rows(write(tmp_path, tables), "## Out of tolerance")) == count


def test_the_worst_point_keeps_its_sign_beside_the_median_direction(tmp_path):
    """Median +5% and the worst point -30%, then the mirror of it."""
    for sign, direction in ((1, "pessimistic"), (-1, "optimistic")):
        text = write(tmp_path, [errors_finding([sign * e for e in (0.05, 0.04, 0.06, 0.05, -0.30)])])
        worst = f"{-sign * 30:+.1f}% ({-sign * 30:+.1f} ps)"
        assert ranked_rows(text) == [["c A->Y", "cell_rise", "5", f"{sign * 5:+.1f}%", "5.0%", direction, worst,
                                      "100 ps, 10 fF"]]
        assert f"(median {sign * 5:+.1f}%, {direction})" in opening(text)


# RANKING

def test_tables_rank_by_median_not_by_worst_point_in_both_orders(tmp_path):
    """The first has the larger median and the smaller worst point."""
    wide = errors_finding([0.10, 0.10, 0.12])                          # median +10%, worst +12%
    narrow = errors_finding([0.05, 0.05, 2.0], table="cell_fall")      # median +5%, worst +200%
    for tables in ([wide, narrow], [narrow, wide]):
        assert [row[:2] for row in ranked_rows(write(tmp_path, tables))] == [["c A->Y", "cell_rise"],
                                                                             ["c A->Y", "cell_fall"]]
    big = errors_finding([0.40, 0.40, 0.40])                           # out of tolerance, worst +40%
    spike = errors_finding([0.30, 0.30, 3.00], table="cell_fall")      # out of tolerance, worst +300%
    for tables in ([big, spike], [spike, big]):
        text = write(tmp_path, tables)
        order = [["c A->Y", "cell_rise"], ["c A->Y", "cell_fall"]]
        assert [row[:2] for row in section_rows(text, "## Out of tolerance")] == order
        assert [row[:2] for row in ranked_rows(text)] == order


def test_equal_medians_rank_by_the_worst_point_then_by_name(tmp_path):
    small = errors_finding([0.05, 0.05, -0.10], pin="B")
    large = errors_finding([0.05, 0.05, 0.20], pin="C")
    for tables in ([small, large], [large, small]):
        assert [row[0] for row in ranked_rows(write(tmp_path, tables))] == ["c C->Y", "c B->Y"]
    twins = [errors_finding([0.05, 0.05, 0.20], pin=pin) for pin in ("B", "A")]
    for tables in (twins, twins[::-1]):
        assert [row[0] for row in ranked_rows(write(tmp_path, tables))] == ["c A->Y", "c B->Y"]


# DIRECTION

@pytest.mark.parametrize("errors, direction", [
    ([0.0101] * 3, "pessimistic"),                       # just past the 1% floor
    ([0.0099] * 3, "mixed"),                             # just short of it
    ([-0.0101] * 3, "optimistic"),
    ([-0.0099] * 3, "mixed"),
    ([0.02] * 67 + [-0.01] * 33, "pessimistic"),         # 67 of 100 share the sign, just past two thirds
    ([0.02] * 66 + [-0.01] * 34, "mixed"),               # 66 of 100, just short
    ([-0.02] * 67 + [0.01] * 33, "optimistic"),
    ([-0.02] * 66 + [0.01] * 34, "mixed"),
    ([0.00011, 0.00011, 0.05, -0.42, 0.03], "mixed"),    # DR20's shape, the worst point far negative
])
def test_the_report_gives_the_median_direction_at_each_limit(tmp_path, errors, direction):
    found = errors_finding(errors)
    assert found.direction == direction
    assert ranked_rows(write(tmp_path, [found]))[0][5] == direction
    findings.write_tables_csv(tmp_path / "tables.csv", corner([found]))
    assert (tmp_path / "tables.csv").read_text().splitlines()[2].split(",")[6] == direction


def test_histogram_pngs_are_written(tmp_path):
    written = report.write_histograms(tmp_path, corner([finding([0.11, 0.09, 0.12])]))
    assert [p.name for p in written] == ["histogram_delay.png", "histogram_transition.png"]
    assert all(p.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" for p in written)


def test_figures_give_each_table_kind_or_say_it_has_no_comparable_table(tmp_path):
    text = write(tmp_path, [errors_finding([0.10, -0.20, 0.30]), errors_finding([-0.04, 0.02], "cell_fall")])
    lines = text.splitlines()
    assert "| our median \\|error\\| of the cell_rise tables over 3 points (signed median +10.0%) | 20.0% | RUN-1 |" in lines
    assert "| our median \\|error\\| of the cell_fall tables over 2 points (signed median -1.0%) | 3.0% | RUN-1 |" in lines
    assert "| our median \\|error\\| of the rise_transition tables | no comparable rise_transition table | RUN-1 |" in lines
