import copy
import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from jorocheck import cli
from jorocheck.char.characterise import CELLS
from jorocheck.corners import load_kit
from jorocheck.errors import JorocheckError
from jorocheck.liberty.read import kit_liberty_path, read_library
from jorocheck.ring import flow, predict
from jorocheck.ring.model import EDGES
from jorocheck.ring.read import read_ring

ROOT = Path(__file__).resolve().parents[1]
RINGS = ROOT / "rings"
AFFINE = ROOT / "tests" / "cases" / "ring_predict" / "affine.lib"
CORNER = "typ_1p20V_25C"
NOR3 = "sg13g2_nor3_1"


@pytest.fixture(scope="module")
def kit():
    return read_library(kit_liberty_path(load_kit(), CORNER), cells=list(CELLS))


class Runner:
    def __init__(self, *args, **kwargs):
        self.stats = SimpleNamespace(cpu_seconds=0.0)

    def run(self, decks):
        return [SimpleNamespace(records=[], cpu_seconds=0.0) for _ in decks]


def time_rings(tmp_path, monkeypatch, ours, files, moved=False):
    """The ring step with ours standing for our Liberty in a build folder of its own, and the
    closed rings left out. OpenSTA reads ours from its own path unless it is moved to the build
    folder (where sta can't read it)."""
    ours_path = tmp_path / "lib" / CORNER / f"jorocheck_{CORNER}.lib"
    ours_path.parent.mkdir(parents=True, exist_ok=True)
    ours_path.write_text("")
    if moved:
        ours.path = ours_path
    real_read = flow.read_library

    def read(path, cells=None):
        return ours if Path(path) == ours_path else real_read(path, cells=cells)

    monkeypatch.setattr(flow, "read_library", read)
    monkeypatch.setattr(flow, "Runner", Runner)
    monkeypatch.setattr(flow, "closed_ring", lambda *args: SimpleNamespace(period=1e-9))
    return flow.time_rings(CORNER, tmp_path, 1, files=files)


def ring_files(name):
    return [(RINGS / f"{name}.ring", RINGS / f"{name}.cap")]


def one_load_changed(tmp_path, net, text):
    """nor3_5 with one net's wire written as text, in pF as the ring's .cap file has it."""
    ring_path, cap_path = tmp_path / "nor3_5.ring", tmp_path / "nor3_5.cap"
    ring_path.write_text((RINGS / "nor3_5.ring").read_text())
    lines = [f"{net} {text}" if line.split()[:1] == [net] else line
             for line in (RINGS / "nor3_5.cap").read_text().splitlines()]
    cap_path.write_text("\n".join(lines) + "\n")
    return [(ring_path, cap_path)]


# CELLS MISSING FROM OUR LIBERTY

def test_a_liberty_written_for_a_subset_names_lib_and_not_g2(kit, tmp_path, monkeypatch):
    ours = read_library(kit.path, cells=[NOR3])
    with pytest.raises(JorocheckError) as caught:
        time_rings(tmp_path, monkeypatch, ours, ring_files("mixed6"))
    message = str(caught.value)
    assert "G2" not in message
    assert "sg13g2_a21oi_1" in message and "sg13g2_buf_8" in message
    assert f"{NOR3} only" in message and "`jorocheck lib`" in message


def left_out_csv(folder, rows):
    text = "cell,arc,table,error_pct,error_ps,allowed_ps\n" + "".join(f"{row}\n" for row in rows)
    (folder / "left_out.csv").write_text(text)


def without_nor3_a_group(kit):
    ours = copy.deepcopy(kit)
    pin = ours.cells[NOR3].pins["Y"]
    pin.arcs = [arc for arc in pin.arcs if arc.related_pin != "A"]
    return ours


def test_a_group_g2_left_out_is_named_as_g2s(kit, tmp_path, monkeypatch):
    (tmp_path / "lib" / CORNER).mkdir(parents=True)
    left_out_csv(tmp_path / "lib" / CORNER, [f"{NOR3},{NOR3} A->Y,cell_rise,12.30,4.10,3.00"])
    with pytest.raises(JorocheckError) as caught:
        time_rings(tmp_path, monkeypatch, without_nor3_a_group(kit), ring_files("nor3_5"), moved=True)
    message = str(caught.value)
    assert "G2" in message and f"{NOR3} A->Y" in message and "left_out.csv" in message
    assert "cell_rise" in message and "12.30%" in message


def test_a_group_missing_but_not_left_out_by_g2_is_not_blamed_on_g2(kit, tmp_path, monkeypatch):
    (tmp_path / "lib" / CORNER).mkdir(parents=True)
    left_out_csv(tmp_path / "lib" / CORNER, [f"{NOR3},{NOR3} B->Y,cell_rise,12.30,4.10,3.00"])
    with pytest.raises(predict.PredictError, match="found none") as caught:
        time_rings(tmp_path, monkeypatch, without_nor3_a_group(kit), ring_files("nor3_5"), moved=True)
    assert "G2" not in str(caught.value)


def test_a_garbled_left_out_list_fails_naming_it(kit, tmp_path, monkeypatch):
    folder = tmp_path / "lib" / CORNER
    folder.mkdir(parents=True)
    (folder / "left_out.csv").write_text("cell;arc;table\n")
    with pytest.raises(JorocheckError, match=r"left_out\.csv: columns .*expected cell, arc, table"):
        time_rings(tmp_path, monkeypatch, without_nor3_a_group(kit), ring_files("nor3_5"), moved=True)


# LOADS FAR PAST THE TABLES

def test_ff_numbers_in_a_pf_cap_file_are_refused_naming_the_net_and_file(kit, tmp_path, monkeypatch):
    files = one_load_changed(tmp_path, "n2", "5.0")
    with pytest.raises(JorocheckError) as caught:
        time_rings(tmp_path, monkeypatch, copy.deepcopy(kit), files)
    message = str(caught.value)
    assert message.startswith(f"{files[0][1]}: net n2 ")
    assert " fF" in message and "did not settle" not in message


def limit_of_n2(kit):
    """The greatest total load on n2 that u2's tables allow: nor3_1's last index_2 of 300 fF
    plus its last interval of 120 fF."""
    ring = read_ring(RINGS / "nor3_5.ring", RINGS / "nor3_5.cap", kit)
    arc = predict.stage_arc(kit, ring.stage("u2"))
    index = arc.tables["cell_fall"].index_2
    limit = float(2 * index[-1] - index[-2])
    assert limit == pytest.approx(420e-15, rel=1e-9)
    pins = max(getattr(kit.cell(NOR3).pins["A"], f"{edge}_capacitance") for edge in EDGES)
    return limit, pins


@pytest.mark.parametrize("factor, refused", [(1 - 1e-6, False), (1 + 1e-6, True)])
def test_a_load_just_inside_or_past_the_allowance(kit, tmp_path, monkeypatch, factor, refused):
    limit, pins = limit_of_n2(kit)
    files = one_load_changed(tmp_path, "n2", repr((limit * factor - pins) / 1e-12))
    monkeypatch.setattr(flow, "time_ring", lambda *args: pytest.fail("OpenSTA ran on a ring outside our Liberty"))
    with pytest.raises(JorocheckError) as caught:
        time_rings(tmp_path, monkeypatch, copy.deepcopy(kit), files)
    message = str(caught.value)
    if refused:
        assert message.startswith(f"{files[0][1]}: net n2 ") and "420 fF" in message
    else:
        # the predictor times it, and G3's guard refuses an extrapolation of our Liberty
        assert "lies outside our Liberty" in message and "u2" in message and "above the last index" in message


# RUN NAMED BY THE RING REPORT

def test_ring_report_names_the_liberty_run_when_the_build_record_has_moved_on(tmp_path, monkeypatch):
    (tmp_path / "run.json").write_text(json.dumps({"id": "RUN-B"}) + "\n")
    liberty = tmp_path / "lib" / CORNER / f"jorocheck_{CORNER}.lib"
    liberty.parent.mkdir(parents=True)
    liberty.write_text("/*\n Generated by jorocheck lib (jorocheck/liberty/write.py), run RUN-A. Do not edit.\n*/"
                       + AFFINE.read_text().split("*/", 1)[1])
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    monkeypatch.setattr(flow, "time_rings", lambda *args, **kwargs: ([], 0.0))
    cli.cmd_rings(SimpleNamespace(corner=[CORNER], jobs=1), cli.Progress(quiet=True))
    assert json.loads((tmp_path / "report" / CORNER / "rings.json").read_text())["run"] == "RUN-A"


# NETLISTS

def test_the_ring_step_writes_no_netlist_to_read_back(kit, tmp_path, monkeypatch):
    time_rings(tmp_path, monkeypatch, copy.deepcopy(kit), ring_files("nor3_5"))
    assert not (tmp_path / "netlists").exists()
