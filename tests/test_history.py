import dataclasses
import json
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from jorocheck import cli
from jorocheck.char import delay, history
from jorocheck.char.characterise import CELLS
from jorocheck.char.conditions import CellNetlist, CornerConditions
from jorocheck.char.grid import grid_path, read_grid
from jorocheck.char.history import (ARCS, RESIDUAL_BOUND, History, HistoryError, Measured, Row, nearest,
                                    read_history, write_history)
from jorocheck.corners import load_kit
from jorocheck.liberty.function import state_string
from jorocheck.liberty.read import kit_liberty_path, read_library
from jorocheck.netlist import write_cell_netlist
from jorocheck.report import ReportError, write_history_md, write_rings_md
from jorocheck.ring.flow import ring_files
from jorocheck.ring.read import read_ring
from jorocheck.spice.measure import MeasureError, Record
from jorocheck.spice.run import Deck, Runner
from jorocheck.waveform import WAVEFORM_FILE, read_shape

from test_rings_report import record as rings_record, ring, stage

CORNER = "typ_1p20V_25C"
A21OI = ARCS[1]
PS, FF = 1e-12, 1e-15


@pytest.fixture(scope="module")
def kit():
    return read_library(kit_liberty_path(load_kit(), CORNER), cells=list(CELLS))


@pytest.fixture(scope="module")
def conditions(kit):
    return CornerConditions(CORNER, "mos_tt", 1.2, 25.0, kit.thresholds, read_shape())


@pytest.fixture(scope="module")
def a21oi_cases(kit):
    assert A21OI.cell == "sg13g2_a21oi_1"
    plan, group = history.arc_plan(kit.cell(A21OI.cell), A21OI)
    return history.cases_for(A21OI, plan, group, read_grid(grid_path(CORNER), CORNER), grid_path(CORNER))


# ARCS AND POINTS

def test_every_cell_has_one_arc_and_a_ring_stage_runs_through_it(kit):
    assert sorted(arc.cell for arc in ARCS) == sorted(CELLS)
    stages = [(s.cell, s.input_pin, s.output_pin, state_string(s.side))
              for path, cap in ring_files() for s in read_ring(path, cap, kit).stages]
    for arc in ARCS:
        assert any(arc.matches(*found) for found in stages), arc


def test_the_points_are_the_second_and_middle_entries_of_the_grid():
    assert history.grid_points([1, 2, 3, 4, 5, 6, 7], [10, 20, 30, 40, 50, 60, 70, 80]) == \
        [("low", 2.0, 20.0), ("middle", 4.0, 50.0)]
    with pytest.raises(HistoryError, match="at least 4"):
        history.grid_points([1, 2, 3], [10, 20, 30, 40])


def test_a21oi_cases_cover_both_output_edges_at_two_grid_points(a21oi_cases):
    assert [(c.point, c.in_edge, c.out_edge) for c in a21oi_cases] == [
        ("low", "rise", "fall"), ("middle", "rise", "fall"), ("low", "fall", "rise"), ("middle", "fall", "rise")]
    grid = read_grid(grid_path(CORNER), CORNER)
    entry = next(g for key, g in grid.items() if (key.cell, key.related_pin, key.edge) == (A21OI.cell, "A1", "rise"))
    assert (a21oi_cases[2].slew, a21oi_cases[2].load) == (entry.index_1[1], entry.loads[1])


# THE DECK

def pwl_after(text: str, point_id: str) -> list[tuple[float, float]]:
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f"* {point_id}: after the opposite edge")))
    alter = lines[start + 1]
    assert alter.startswith("alter @vin[pwl] = [")
    words = alter.split("= [", 1)[1].rstrip(" ]").split()
    return [(float(t), float(v)) for t, v in zip(words[::2], words[1::2])]


def crossings(points, level):
    """(time, direction) of every crossing of a level by the PWL."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 < level <= v1 or v0 > level >= v1:
            found.append((t0 + (level - v0) / (v1 - v0) * (t1 - t0), "rise" if v1 > v0 else "fall"))
    return found


@pytest.mark.parametrize("n", [0, 3])
def test_the_deck_runs_the_opposite_edge_then_the_measured_one_at_the_spacing(conditions, a21oi_cases, n):
    case = a21oi_cases[n]
    netlist = CellNetlist(A21OI.cell, ".subckt sg13g2_a21oi_1 Y A1 A2 B1 VDD VSS\n.ends\n")
    text = history.history_deck(conditions, netlist, A21OI, a21oi_cases).text
    points = pwl_after(text, f"p{n}")
    opposite = "fall" if case.in_edge == "rise" else "rise"
    middle = crossings(points, 0.6)
    assert [direction for _, direction in middle] == [opposite, case.in_edge]

    # each edge one slew between 20% and 80%
    lower, upper = crossings(points, 0.24), crossings(points, 0.96)
    for k in (0, 1):
        assert abs(upper[k][0] - lower[k][0]) == pytest.approx(case.slew, rel=1e-6)

    # from the end of the opposite edge to the start of the measured one
    first_end, second = next((t0, t1) for (t0, v0), (t1, v1) in zip(points, points[1:])
                             if v0 == v1 and t0 > middle[0][0])
    opposite_out = "rise" if case.out_edge == "fall" else "fall"
    spacing = history.SPACING_WINDOWS * delay.WINDOW_K * sum(delay.expected(case.plan, opposite_out, case.slew,
                                                                             case.load))
    assert history.SPACING_WINDOWS == 1
    assert second - first_end == pytest.approx(spacing, rel=1e-6)
    assert history.spacing(case) == pytest.approx(spacing, rel=1e-12)
    assert f"td={second:.9g}" in text

    # the run from DC starts at the measured edge's first rail, as delay.sp.j2 does
    dc_pwl, _ = conditions.input_edge(case.slew, case.in_edge, delay.RAMP_START)
    assert f"alter @vin[pwl] = [ {dc_pwl} ]" in text


# PARSING

def records_for(cases, changes=None, vdd=1.2):
    records = []
    for n, case in enumerate(cases):
        end = vdd if case.out_edge == "rise" else 0.0
        dc_delay, after_delay = 100 * PS + n * PS, 96 * PS + n * PS
        records.append(Record(f"p{n}.dc", {"d": dc_delay, "s": 50 * PS, "vend": end}))
        records.append(Record(f"p{n}.after", {"vbefore": vdd - end, "d": after_delay, "s": 52 * PS, "vend": end}))
    for (record_id, field), value in (changes or {}).items():
        next(r for r in records if r.id == record_id).fields[field] = value
    return records


def test_records_give_a_row_a_case_in_any_order(conditions, a21oi_cases):
    deck = Deck("history/test", "")
    records = records_for(a21oi_cases)
    rows = history.read_rows(conditions, deck, records, a21oi_cases)
    assert rows == history.read_rows(conditions, deck, records[::-1], a21oi_cases)
    assert [row.from_dc.delay for row in rows] == pytest.approx([100 * PS, 101 * PS, 102 * PS, 103 * PS])
    assert [row.after.delay for row in rows] == pytest.approx([96 * PS, 97 * PS, 98 * PS, 99 * PS])
    assert rows[2].output_edge == "rise" and rows[2].input_edge == "fall" and rows[2].point == "low"
    assert rows[2].difference() == pytest.approx(-4 * PS)
    assert rows[2].relative("transition") == pytest.approx(0.04)


def test_the_transition_is_divided_by_the_derate(conditions, a21oi_cases):
    derated = dataclasses.replace(conditions, thresholds=dataclasses.replace(conditions.thresholds,
                                                                            slew_derate_from_library=0.5))
    row = history.read_rows(derated, Deck("history/test", ""), records_for(a21oi_cases), a21oi_cases)[0]
    assert (row.from_dc.transition, row.after.transition) == pytest.approx((100 * PS, 104 * PS))


@pytest.mark.parametrize("changes, error, match", [
    ({("p1.after", "d"): None}, MeasureError, "measure 'd' failed"),
    ({("p0.dc", "s"): None}, MeasureError, "measure 's' failed"),
    ({("p2.after", "vbefore"): 0.02}, HistoryError, "opposite edge settled"),
    ({("p0.after", "vend"): 0.02}, HistoryError, "ends at"),
    ({("p3.dc", "vend"): 1.18}, HistoryError, "ends at"),
])
def test_a_failed_or_unsettled_measure_fails(conditions, a21oi_cases, changes, error, match):
    with pytest.raises(error, match=match):
        history.read_rows(conditions, Deck("history/test", ""), records_for(a21oi_cases, changes), a21oi_cases)


def test_settling_is_held_to_one_percent_just_past_both_ways(conditions, a21oi_cases):
    deck = Deck("history/test", "")
    history.read_rows(conditions, deck, records_for(a21oi_cases, {("p2.after", "vbefore"): 0.0119}), a21oi_cases)
    with pytest.raises(HistoryError):
        history.read_rows(conditions, deck, records_for(a21oi_cases, {("p2.after", "vbefore"): 0.0121}),
                          a21oi_cases)


def test_a_missing_record_fails_naming_it(conditions, a21oi_cases):
    records = [r for r in records_for(a21oi_cases) if r.id != "p1.after"]
    with pytest.raises(HistoryError, match=r"history/test: no record p1.after"):
        history.read_rows(conditions, Deck("history/test", ""), records, a21oi_cases)


# THE BOUND AND THE NEAREST POINT

def row(after_share=0.965, slew=57.6 * PS, load=6.6 * FF, edge="rise", point="low", arc=A21OI, dc=100 * PS):
    return Row(arc.cell, arc.related_pin, arc.output, arc.side, point, slew, load, load,
               "fall" if edge == "rise" else "rise", edge, 550 * PS, Measured(dc, 80 * PS),
               Measured(dc * after_share, 81 * PS))


@pytest.mark.parametrize("share, shown", [(1 - 0.0101, True), (1 - 0.0099, False), (1.0101, True),
                                          (1.0099, False), (1.0, False)])
def test_the_bound_is_one_percent_of_the_delay_just_past_both_ways(share, shown):
    assert RESIDUAL_BOUND == 0.01
    assert row(share).shows_history is shown


def test_the_nearest_point_in_either_order():
    low, middle = row(slew=50 * PS, load=5 * FF), row(slew=300 * PS, load=40 * FF, point="middle")
    for rows in ([low, middle], [middle, low]):
        assert nearest(rows, 60 * PS, 6 * FF) is low
        assert nearest(rows, 250 * PS, 35 * FF) is middle
        # the log middle is at 122.5 ps and 14.14 fF
        assert nearest(rows, 123 * PS, 14.14 * FF) is middle
        assert nearest(rows, 122 * PS, 14.14 * FF) is low
    with pytest.raises(HistoryError):
        nearest([], 60 * PS, 6 * FF)


# THE RECORD

def a_history(rows=None):
    rows = rows or [row(0.965), row(1.0, edge="fall"), row(0.99, slew=329.4 * PS, load=39 * FF, point="middle"),
                    row(1.0, slew=329.4 * PS, load=39 * FF, point="middle", edge="fall")]
    return History(CORNER, "RUN-H", 12.5, rows)


def test_the_record_reads_back_as_written(tmp_path):
    path = tmp_path / "history.json"
    write_history(path, a_history())
    assert read_history(path) == a_history()


def garble(path: Path, change) -> None:
    document = json.loads(path.read_text())
    change(document)
    path.write_text(json.dumps(document))


@pytest.mark.parametrize("change, match", [
    (lambda d: d.pop("run"), "run"),
    (lambda d: d.update(rows=[]), "rows"),
    (lambda d: d["rows"][1].pop("output_edge"), "row 1 output_edge"),
    (lambda d: d["rows"][0].update(input_edge="up"), "row 0 input_edge"),
    (lambda d: d["rows"][2]["after"].update(delay=None), r"row 2 after.delay"),
    (lambda d: d["rows"][3]["from_dc"].update(transition=-1e-12), r"row 3 from_dc.transition"),
    (lambda d: d["rows"][0].update(slew="57.6"), "row 0 slew"),
])
def test_a_garbled_record_fails_in_one_line(tmp_path, change, match):
    path = tmp_path / "history.json"
    write_history(path, a_history())
    garble(path, change)
    with pytest.raises(HistoryError, match=match) as caught:
        read_history(path)
    assert str(caught.value).startswith(str(path)) and "\n" not in str(caught.value)


def test_a_missing_or_unreadable_record_fails(tmp_path):
    with pytest.raises(HistoryError, match="run `jorocheck history` first"):
        read_history(tmp_path / "history.json")
    (tmp_path / "history.json").write_text("{")
    with pytest.raises(HistoryError, match="not an edge history"):
        read_history(tmp_path / "history.json")


def test_the_table_gives_both_quantities_and_the_differences(tmp_path):
    path = tmp_path / "history.md"
    write_history_md(path, a_history())
    rows = [[c.strip() for c in line.strip("|").split("|")] for line in path.read_text().splitlines()
            if line.startswith("| sg13g2")]
    assert len(rows) == 8
    assert rows[0] == ["sg13g2_a21oi_1", "A1->Y (A2&!B1)", "low", "57.6", "6.60", "rise", "550", "delay", "100.00",
                       "96.50", "-3.50", "-3.50%"]
    assert rows[1][7:] == ["transition", "80.00", "81.00", "+1.00", "+1.25%"]


# THE RING REPORT

def a21oi_stage(instance="u1", slew=60 * PS, load=7 * FF, side="A2&!B1"):
    found = stage(instance, pin="A1", side=side)
    found.update(cell="sg13g2_a21oi_1", output_pin="Y")
    for edge in ("rise", "fall"):
        found["ours"][edge].update(input_slew=slew, load=load)
    return found


def residual_lines(text: str) -> list[str]:
    return [line for line in text.splitlines() if line.startswith("- u")]


def write_with(tmp_path, stages, history_rows=None, history_file=True) -> str:
    path = tmp_path / "history.json"
    if history_file:
        write_history(path, a_history(history_rows))
    given = rings_record(ring(stages=stages, worst=stages[0]["instance"]))
    write_rings_md(tmp_path / "rings.md", given, "build/rings.json", path)
    return (tmp_path / "rings.md").read_text()


def test_a_stage_past_the_bound_is_named_with_its_arc_edge_and_difference(tmp_path):
    lines = residual_lines(write_with(tmp_path, [a21oi_stage()]))
    assert len(lines) == 1
    assert lines[0].startswith("- u1 sg13g2_a21oi_1 A1->Y rise:")
    assert "-3.5 ps" in lines[0] and "-3.5%" in lines[0] and "57.6 ps" in lines[0] and "6.60 fF" in lines[0]


def test_the_note_takes_the_nearest_point(tmp_path):
    lines = residual_lines(write_with(tmp_path, [a21oi_stage(slew=300 * PS, load=35 * FF)]))
    assert lines == []       # the middle point differs by 1.0% less a hair: within the bound
    rows = [row(0.965), row(1.0, edge="fall"), row(0.98, slew=329.4 * PS, load=39 * FF, point="middle"),
            row(1.0, slew=329.4 * PS, load=39 * FF, point="middle", edge="fall")]
    lines = residual_lines(write_with(tmp_path, [a21oi_stage(slew=300 * PS, load=35 * FF)], rows))
    assert len(lines) == 1 and "329.4 ps" in lines[0] and "-2.0%" in lines[0]


def test_a_stage_of_another_side_state_needs_no_history(tmp_path):
    text = write_with(tmp_path, [a21oi_stage(side="A2&B1")], history_file=False)
    assert residual_lines(text) == []


def test_a_missing_history_where_a_stage_needs_it_fails_in_one_line(tmp_path):
    with pytest.raises(ReportError, match="run `jorocheck history` first") as caught:
        write_with(tmp_path, [a21oi_stage()], history_file=False)
    assert "\n" not in str(caught.value)
    assert not (tmp_path / "rings.md").exists()
    given = rings_record(ring(stages=[a21oi_stage()], worst="u1"))
    with pytest.raises(ReportError, match="no edge history was given"):
        write_rings_md(tmp_path / "rings.md", given, "build/rings.json")


def test_a_history_without_an_edge_the_rings_need_fails(tmp_path):
    with pytest.raises(ReportError, match="no fall output edge of sg13g2_a21oi_1 A1->Y"):
        write_with(tmp_path, [a21oi_stage()], [row(0.965)])


def test_a_garbled_or_foreign_history_fails(tmp_path):
    path = tmp_path / "history.json"
    write_history(path, dataclasses.replace(a_history(), corner="nokit_corner"))
    given = rings_record(ring(stages=[a21oi_stage()], worst="u1"))
    with pytest.raises(ReportError, match="nokit_corner"):
        write_rings_md(tmp_path / "rings.md", given, "build/rings.json", path)
    write_history(path, a_history())
    garble(path, lambda d: d["rows"][0].pop("side"))
    with pytest.raises(ReportError, match="row 0 side"):
        write_rings_md(tmp_path / "rings.md", given, "build/rings.json", path)


# THE FLOW

def test_run_measures_the_history_after_the_characterisation(monkeypatch):
    steps = []
    for name in ("characterise", "lib", "findings"):
        monkeypatch.setattr(cli, f"cmd_{name}", lambda args, progress, name=name: steps.append(name))
    monkeypatch.setattr(cli, "cmd_history", lambda args, progress, run_id: steps.append(f"history {run_id}"))
    monkeypatch.setattr(cli, "cmd_rings", lambda args, progress, kits: steps.append("rings"))
    monkeypatch.setattr(cli, "_built_run", lambda: "RUN-C")
    cli.cmd_run(SimpleNamespace(corner=[CORNER], cells=list(CELLS), jobs=1), cli.Progress(quiet=True))
    assert steps == ["characterise", "history RUN-C", "lib", "findings", "rings"]


def test_the_history_command_writes_the_record_and_the_table(tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    monkeypatch.setattr(history, "measure", lambda *args: (a_history().rows, 7.0))
    cli.cmd_history(SimpleNamespace(corner=[CORNER], cells=list(CELLS), jobs=1), cli.Progress(quiet=True), "RUN-D")
    written = read_history(tmp_path / "char" / CORNER / "history.json")
    assert (written.run, written.core_seconds, written.rows) == ("RUN-D", 7.0, a_history().rows)
    assert "-3.50%" in (tmp_path / "report" / CORNER / "history.md").read_text()


# A BENCH WRITTEN APART

BENCH = Path(__file__).parent / "cases" / "history" / "a21oi_y_rise.sp"
VDD = 1.2
START = 20e-12              # s, the first edge
TAIL = 2e-9                 # s, after the last edge


def driver_edge(start: float, slew: float, rising: bool) -> list[tuple[float, float]]:
    """The committed driver shape, read here from its file: time in units of the 20-80% time."""
    points = tomllib.loads(WAVEFORM_FILE.read_text())["points"]
    return [(start + t * slew, VDD * share if rising else VDD * (1 - share)) for t, share in points]


def bench(runner: Runner, subckt: str, slew: float, load: float, edges: list[tuple[float, float]]) -> dict:
    pairs = [(0.0, edges[0][1])] + edges
    stop = edges[-1][0] + TAIL
    text = BENCH.read_text().format(subckt=subckt.rstrip("\n"), cell="sg13g2_a21oi_1",
                                    pwl=" ".join(f"{t:.6e} {v:.6g}" for t, v in pairs), load=f"{load:.6e}",
                                    step="0.5p", stop=f"{stop:.6e}")
    result, = runner.run([Deck(f"{BENCH.name} {len(edges)} points", text)])
    fields = {name: result.records[0].require(name) for name in ("tin", "tout", "t20", "t80", "ylow", "vend")}
    assert abs(fields["vend"] - VDD) < 0.012 and fields["ylow"] < 0.012, fields
    return dict(delay=fields["tout"] - fields["tin"], transition=fields["t80"] - fields["t20"])


@pytest.mark.spice
def test_the_a21oi_rise_history_agrees_with_a_bench_written_apart(tmp_path):
    rows, core_seconds = history.measure(CORNER, ["sg13g2_a21oi_1"], tmp_path / "build", 2)
    assert core_seconds > 0
    measured = next(r for r in rows if r.point == "low" and r.output_edge == "rise")
    assert measured.input_edge == "fall"

    runner = Runner(tmp_path / "bench", jobs=2, cache_dir=tmp_path / "cache")
    subckt = write_cell_netlist("sg13g2_a21oi_1", tmp_path).read_text()
    from_dc = bench(runner, subckt, measured.slew, measured.load, driver_edge(START, measured.slew, False))
    rising = driver_edge(START, measured.slew, True)
    # the difference shrinks as the spacing grows (about -3.7 ps at 0.5 ns, -3.3 ps at 1 ns), so the bench
    # takes the measurement's own spacing
    after = bench(runner, subckt, measured.slew, measured.load,
                  rising + driver_edge(rising[-1][0] + measured.spacing, measured.slew, False))

    assert from_dc["delay"] == pytest.approx(measured.from_dc.delay, rel=1e-3)
    assert after["delay"] == pytest.approx(measured.after.delay, rel=1e-3)
    assert after["transition"] == pytest.approx(measured.after.transition, rel=2e-3)
    # a fall row, or a run without the opposite edge, would miss by the whole 3.6 ps
    assert after["delay"] - from_dc["delay"] == pytest.approx(measured.difference(), abs=0.1 * PS)
    assert measured.difference() < -2 * PS
