import csv
import json
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from jorocheck import findings
from jorocheck.cli import BUILT_CORNERS
from jorocheck.corners import load_kit
from jorocheck.liberty.read import kit_liberty_path, read_library

pytestmark = pytest.mark.built

FAULTS = tomllib.loads(Path("signoff/jorocheck.toml").read_text())["fault"]
WATCHES = [f for f in FAULTS if "command" in f]


def report(corner: str) -> Path:
    return Path("build/report") / corner


@pytest.mark.parametrize("corner", BUILT_CORNERS)
def test_findings_are_of_this_build(corner):
    doc = findings.read_json(report(corner) / "findings.json")
    assert (doc["corner"], doc["run"]) == (corner, json.loads(Path("build/run.json").read_text())["id"])


@pytest.mark.parametrize("corner", BUILT_CORNERS)
def test_findings_match_the_regression_record(corner):
    doc = findings.read_json(report(corner) / "findings.json")
    run, record = findings.read_record(findings.record_path(corner))
    changes = findings.record_changes({row["item"]: row for row in doc["record"]}, record)
    assert not changes, f"against the record of run {run}: " + "; ".join(changes[:10])


@pytest.mark.parametrize("fault", WATCHES, ids=lambda f: f["name"])
def test_a_fault_watch_passes_on_the_clean_run(fault):
    """A watch that caught something on a clean run could not tell its fault from the kit."""
    words = shlex.split(fault["command"])
    assert words[:3] == [".venv/bin/python", "-m", "jorocheck.cli"], fault["command"]
    result = subprocess.run([sys.executable, *words[1:]], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert fault["says"] not in result.stdout + result.stderr


@pytest.mark.parametrize("corner", BUILT_CORNERS)
def test_report_holds_every_section_and_the_histograms(corner):
    text = (report(corner) / "findings.md").read_text()
    sections = ["## Out of tolerance", "## Figures", "## Tables by median |error|", "## Not comparable",
                "## Pin capacitance, worst first", "## Error histograms", "## Non-monotonic rows and columns",
                "## Senses", "## Leakage"]
    positions = [text.index(s) for s in sections]
    assert positions == sorted(positions)
    for kind in ("delay", "transition"):
        png = report(corner) / f"histogram_{kind}.png"
        assert png.read_bytes()[:4] == b"\x89PNG"


@pytest.mark.parametrize("corner", BUILT_CORNERS)
def test_tables_csv_holds_every_table_of_the_findings_once_ranked(corner):
    doc = findings.read_json(report(corner) / "findings.json")
    lines = (report(corner) / "tables.csv").read_text().splitlines()
    assert doc["run"] in lines[0]
    rows = list(csv.DictReader(lines[1:]))
    assert sorted((r["arc"], r["table"]) for r in rows) == sorted((t["arc"], t["table"]) for t in doc["tables"])
    ranked = [float(r["median_abs_pct"]) for r in rows if r["direction"] != "not comparable"]
    assert ranked == sorted(ranked, reverse=True)
    by_item = {(t["arc"], t["table"]): t for t in doc["tables"]}
    for row in rows:
        if row["direction"] != "not comparable":
            assert row["direction"] == by_item[row["arc"], row["table"]]["direction"]


@pytest.mark.parametrize("corner", BUILT_CORNERS)
def test_histogram_counts_every_comparable_point_once(corner):
    doc = findings.read_json(report(corner) / "findings.json")
    points = {"delay": 0, "transition": 0}
    for table in doc["tables"]:
        if table["comparable"]:
            kind = "delay" if table["table"].startswith("cell_") else "transition"
            points[kind] += table["points"]
    assert {kind: sum(doc["histograms"][kind]) for kind in points} == points


@pytest.mark.parametrize("corner", BUILT_CORNERS)
def test_ring_leakage_sums_against_the_instances(corner):
    """nor3_5 is five sg13g2_nor3_1, and mixed6 holds each of the six cells once."""
    doc = findings.read_json(report(corner) / "findings.json")
    rings = {r["ring"]: r for r in doc["rings"]}
    ours = read_library(Path("build/lib") / corner / f"jorocheck_{corner}.lib")
    kit = read_library(kit_liberty_path(load_kit(), corner), cells=list(ours.cells))
    for library, which in ((ours, "ours"), (kit, "kit")):
        power = {name: cell.cell_leakage_power for name, cell in library.cells.items()}
        assert rings["nor3_5"][which] == pytest.approx(5 * power["sg13g2_nor3_1"], rel=1e-12)
        assert rings["mixed6"][which] == pytest.approx(sum(power.values()), rel=1e-12)
    if corner == "typ_1p20V_25C":
        assert rings["nor3_5"]["kit"] == pytest.approx(5 * 95.0841e-12, rel=1e-9)     # the kit's printed figure
