import json

import pytest

from jorocheck import report
from jorocheck.findings import Point, TableFinding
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


def test_findings_md_names_the_run_and_prints_both_medians(tmp_path):
    out = tmp_path / "findings.md"
    summary = {"simulated_points": 10, "cpu_seconds": 5.0}
    report.write_findings_md(out, "typ", [finding([0.11, 0.09, 0.12])], "RUN-1", 3.6, summary, UNITS)
    text = out.read_text()
    assert "RUN-1" in text and "| 10.0% | RUN-1 |" in text and "| 3.6% |" in text
    # the worst point, +20% at 0.1 ns and 0.01 pF in the header's units
    assert "+20.0% (+20.0 ps) | 0.1, 0.01 | pessimistic" in text
    report.write_findings_md(out, "typ", [finding([0.11])], "RUN-2", None, summary, UNITS)
    assert "not read: this report was made before `signoff run`" in out.read_text()
