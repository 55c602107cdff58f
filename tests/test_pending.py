import csv
import re
import tomllib
from pathlib import Path

import pytest

from jorocheck.char.characterise import CELLS
from jorocheck.cli import BUILT_CORNERS

PENDING = Path("signoff/pending")
LIMITS = Path("signoff/jorocheck.limits.toml")
CONFIG = Path("signoff/jorocheck.toml")
KEY = re.compile(r"^(jorocheck:[a-z]+:\S+|flow:[a-z_]+:\S+)$")
GATE = re.compile(r"(:reference\b|:g[1-4]\b|kit_median|unseen|:timed)", re.I)


class PendingError(ValueError):
    pass


def read_pending(path: Path = PENDING) -> dict[str, str]:
    rows = {}
    for n, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or not KEY.match(parts[0]):
            raise PendingError(f"{path}:{n}: expected 'jorocheck:CHECK:ITEM reason' or 'flow:STEP:ITEM reason', "
                               f"got {line!r}")
        if parts[0] in rows:
            raise PendingError(f"{path}:{n}: {parts[0]} is listed twice")
        rows[parts[0]] = parts[1].strip()
    return rows


def _fault_listed(tag: str) -> bool:
    faults = tomllib.loads(CONFIG.read_text()).get("fault", [])
    return any(f.get("name", "").startswith(tag) for f in faults)


def _grid_reaches_below_the_kit() -> bool:
    tables = tomllib.loads(Path("grids/typ_1p20V_25C.toml").read_text())["table"]
    return any(table["index_1"][0] < 0.0186 for table in tables)


# What makes each of our rows' items built: while it holds, the row must go.
BUILT = {
    "flow:rings:nor3_5": lambda: Path("rings/nor3_5.ring").exists(),
    "flow:rings:a21oi_5": lambda: Path("rings/a21oi_5.ring").exists(),
    "flow:rings:mixed6": lambda: Path("rings/mixed6.ring").exists(),
    "flow:rings:when_arcs": lambda: Path("rings/a21oi_b1.ring").exists() and Path("rings/mux2_s.ring").exists(),
    "flow:rings:heavy_load": lambda: Path("rings/heavy_load.ring").exists(),
    "flow:ring:reader": lambda: Path("jorocheck/ring/read.py").exists(),
    "flow:ring:closed": lambda: Path("jorocheck/ring/sim.py").exists(),
    "flow:ring:predict": lambda: Path("jorocheck/ring/predict.py").exists(),
    "flow:sta:driver": lambda: Path("sta/ring.tcl").exists(),
    "flow:grid:low_slews": lambda: _grid_reaches_below_the_kit(),
    "flow:pathsim:open_chain": lambda: Path("jorocheck/pathsim.py").exists(),
    "flow:synth:counter": lambda: Path("synth/counter.v").exists(),
    "flow:char:driver_waveform": lambda: Path("waveforms/driver.toml").exists(),
    "flow:report:histograms": lambda: "histogram" in Path("jorocheck/report.py").read_text(),
    "flow:report:nonmonotonic": lambda: "monoton" in Path("jorocheck/findings.py").read_text(),
    "flow:report:senses": lambda: "sense_disagreements" in Path("jorocheck/findings.py").read_text(),
    "flow:leakage:classes": lambda: Path("jorocheck/g4.py").exists(),
    "flow:findings:regression_record": lambda: Path("tests/expected").exists(),
    "flow:faults:F1": lambda: _fault_listed("F1"),
    "flow:faults:F2": lambda: _fault_listed("F2"),
    "flow:measurements:frequencies": lambda: Path("measurements").exists(),
    "flow:runs:machines": lambda: "--scheduler" in Path("jorocheck/cli.py").read_text(),
    "flow:runs:step_control": lambda: Path("tests/test_step_control.py").exists(),
}


def left_out_rows(path: Path) -> list[dict]:
    with path.open() as f:
        return list(csv.DictReader(f))


def arc_row_key(corner: str, row: dict) -> str:
    return f"flow:liberty:{row['cell']}/{row['arc'].split(' ', 1)[1].replace(' ', '_')}/{corner}/present"


def test_every_row_parses():
    assert read_pending()


@pytest.mark.parametrize("bad", ["uart:mutants  the bench", "flow:rings  no item", "flow:rings:x", "jorocheck:liberty:x"])
def test_a_garbled_row_fails(tmp_path, bad):
    p = tmp_path / "pending"
    p.write_text(bad + "\n")
    with pytest.raises(PendingError):
        read_pending(p)


def test_a_row_listed_twice_fails(tmp_path):
    p = tmp_path / "pending"
    p.write_text("flow:rings:a  one\nflow:rings:a  two\n")
    with pytest.raises(PendingError):
        read_pending(p)


def test_every_flow_row_is_known_and_its_item_not_built():
    rows = read_pending()
    for key in rows:
        if key.startswith("flow:liberty:"):
            continue        # arcs left out by G2 are judged by test_left_out_arcs_stand_on_the_list
        if key.startswith("flow:"):
            assert key in BUILT, f"{key}: a flow row this test cannot judge; add what makes it built"
            assert not BUILT[key](), f"{key}: its item is built; remove the row"


def test_no_accuracy_gate_on_the_list_without_a_tool_reason():
    for key, reason in read_pending().items():
        if GATE.search(key):
            assert reason.startswith("tool:"), f"{key}: an accuracy gate never stands on the list ({reason})"


def test_gate_rule_catches_a_gate_row(tmp_path):
    assert GATE.search("jorocheck:reference:typ_1p20V_25C/plain")
    assert GATE.search("flow:g2:sg13g2_nor3_1/A")
    assert not GATE.search("flow:rings:nor3_5")


def test_unbuilt_cells_and_corners_are_listed_and_built_ones_are_not():
    spec = tomllib.loads(LIMITS.read_text())
    rows = read_pending()
    for corner in (c["name"] for c in spec["corner"]):
        key = f"jorocheck:liberty:{corner}/present"
        assert (key in rows) == (corner not in BUILT_CORNERS), key
        for cell in spec["library"]["cells"]:
            ckey = f"jorocheck:liberty:{cell}/{corner}/present"
            if corner in BUILT_CORNERS:
                assert (ckey in rows) == (cell not in CELLS), ckey
            else:
                assert ckey not in rows, f"{ckey}: the corner's own row covers it"


def test_every_fault_of_the_specification_is_listed_or_built():
    for tag in ("F1", "F2", "F3", "F4"):
        assert _fault_listed(tag) != (f"flow:faults:{tag}" in read_pending()), tag


@pytest.mark.built
@pytest.mark.parametrize("corner", BUILT_CORNERS)
def test_left_out_arcs_stand_on_the_list(corner):
    rows = read_pending()
    left = left_out_rows(Path("build/lib") / corner / "left_out.csv")
    listed = {k for k in rows if k.startswith("flow:liberty:") and k.endswith(f"/{corner}/present")}
    wanted = {arc_row_key(corner, r) for r in left}
    assert wanted <= listed, f"arcs left out of our Liberty by G2 but not listed: {sorted(wanted - listed)}"
    assert listed <= wanted, f"listed as left out but now in our Liberty: {sorted(listed - wanted)}"
    for r in left:
        assert f"{float(r['error_pct']):+.1f}%" in rows[arc_row_key(corner, r)], \
            f"{arc_row_key(corner, r)}: the row must give the measured error {r['error_pct']}%"
