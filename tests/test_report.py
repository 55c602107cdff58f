import json

import pytest

from jorocheck import report
from jorocheck.findings import CornerFindings, PinFinding, Point, SenseFinding, TableFinding
from jorocheck.liberty.model import Units

UNITS = Units("1ns", "1,pf", "1V", "1pW", "1uA", "1kohm", 1e-9, 1e-12, 1.0, 1e-12, 1e-6, 1e3)


def finding(shipped_ns):
    pts = [Point("typ", "c", "Y", "A", "", "cell_rise", 0.1e-9, 0.01e-12, s * 1e-9, 0.1e-9) for s in shipped_ns]
    return TableFinding(pts[0].arc, "cell_rise", pts)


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


def corner(tables, run="RUN-1", pins=(), senses=()):
    return CornerFindings("typ", run, 0.25, tables, list(pins), list(senses), [])


def test_findings_md_names_the_run_and_prints_both_medians(tmp_path):
    out = tmp_path / "findings.md"
    summary = {"simulated_points": 10, "cpu_seconds": 5.0}
    report.write_findings_md(out, corner([finding([0.11, 0.09, 0.12])]), 3.6, summary)
    text = out.read_text()
    assert "RUN-1" in text and "| 10.0% | RUN-1 |" in text and "| 3.6% |" in text
    # the worst point, +20% at 0.1 ns and 0.01 pF
    assert "+20.0% (+20.0 ps) | 0.1, 0.01 | pessimistic" in text
    report.write_findings_md(out, corner([finding([0.11])], "RUN-2"), None, summary)
    assert "not read: this report was made before `signoff run`" in out.read_text()


def test_findings_md_opens_with_what_is_out_of_tolerance(tmp_path):
    out = tmp_path / "findings.md"
    summary = {"simulated_points": 10, "cpu_seconds": 5.0}
    pins = [PinFinding("c", "Z", "fall_capacitance", 7.404e-15, 5.043e-15),
            PinFinding("c", "A", "rise_capacitance", 2.0e-15, 1.9e-15)]
    senses = [SenseFinding("ours", "c", "Y", "A", "combinational", None, "positive_unate", "negative_unate")]
    report.write_findings_md(out, corner([finding([0.13, 0.126, 0.14]), finding([0.11, 0.10, 0.12])], pins=pins,
                                         senses=senses), None, summary)
    text = out.read_text()
    head = text[:text.index("## Figures")]
    assert "## Out of tolerance" in head and "| c A->Y | cell_rise | +30.0% | 30.0% | pessimistic | 3 |" in head
    assert "+10.0%" not in head                                    # the other table is inside 25%
    assert "| c.Z | fall_capacitance | 7.404 | 5.043 | +46.8% |" in head and "c.A" not in head
    assert "| ours | c A->Y | positive_unate | negative_unate |" in text
    for section in ("## Error histograms", "## Non-monotonic rows and columns", "## Senses"):
        assert section in text
    report.write_findings_md(out, corner([finding([0.11, 0.10, 0.12])]), None, summary)
    text = out.read_text()
    assert "No shipped table is out of tolerance." in text and "No shipped pin capacitance is out of tolerance." in text
    assert "No disagreement in either Liberty." in text


def test_histogram_pngs_are_written(tmp_path):
    written = report.write_histograms(tmp_path, corner([finding([0.11, 0.09, 0.12])]))
    assert [p.name for p in written] == ["histogram_delay.png", "histogram_transition.png"]
    assert all(p.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" for p in written)


def test_out_of_tolerance_tables_rank_by_median_in_both_orders(tmp_path):
    """The first has the larger median and the smaller worst point; the list follows the median."""
    out = tmp_path / "findings.md"
    summary = {"simulated_points": 10, "cpu_seconds": 5.0}
    wide = finding([0.14, 0.14, 0.14])                       # median +40%, worst +40%
    narrow = finding([0.13, 0.13, 0.30])                     # median +30%, worst +200%
    narrow.table = "cell_fall"
    for tables in ([wide, narrow], [narrow, wide]):
        report.write_findings_md(out, corner(tables), None, summary)
        head = out.read_text().split("## Figures")[0]
        assert head.index("| cell_rise | +40.0%") < head.index("| cell_fall | +30.0%")
