import copy
import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from jorocheck import cli
from jorocheck.char.characterise import CELLS
from jorocheck.char.conditions import CellNetlist, CornerConditions
from jorocheck.corners import load_kit
from jorocheck.liberty.model import Thresholds
from jorocheck.liberty.read import kit_liberty_path, read_library
from jorocheck.netlist import cell_subckt
from jorocheck.ring import flow, sim, sta
from jorocheck.ring.loads import LoadError, net_loads, total_load
from jorocheck.ring.model import EDGES
from jorocheck.ring.predict import predict, stage_arc
from jorocheck.ring.read import read_ring
from jorocheck.spice.measure import Record
from jorocheck.table import lookup

ROOT = Path(__file__).resolve().parents[1]
RINGS = ROOT / "rings"
AFFINE = ROOT / "tests" / "cases" / "ring_predict" / "affine.lib"
CORNER = "typ_1p20V_25C"
BUILD = ROOT / "build"
OURS = BUILD / "lib" / CORNER / f"jorocheck_{CORNER}.lib"
EBUFN, BUF8 = "sg13g2_ebufn_2", "sg13g2_buf_8"


@pytest.fixture(scope="module")
def kit():
    return read_library(kit_liberty_path(load_kit(), CORNER), cells=list(CELLS))


def ring(name, library):
    return read_ring(RINGS / f"{name}.ring", RINGS / f"{name}.cap", library)


def loads_of(ring_, library):
    """The totals the ring step hands to OpenSTA and the predictor, by net and edge."""
    return net_loads(ring_, library)


# THREE-STATE DRIVER LOAD

@pytest.mark.parametrize("edge", EDGES)
def test_kit_ebufn_index_holds_the_edge_capacitance_of_z(kit, edge):
    """The kit's A->Z tables start at 1 fF outside Z, counted with Z's own capacitance for the
    table's edge."""
    z = kit.cell(EBUFN).pins["Z"]
    arc = next(a for a in z.arcs if a.related_pin == "A")
    own = getattr(z, f"{edge}_capacitance")
    for name in (f"cell_{edge}", f"{edge}_transition"):
        assert arc.tables[name].index_2[0] - own == pytest.approx(1e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("edge", EDGES)
def test_mixed6_ebufn_stage_is_looked_up_at_its_edge_load(kit, edge):
    mixed6 = ring("mixed6", kit)
    net = mixed6.stage("u4").output_net
    z = kit.cell(EBUFN).pins["Z"]
    expected = (mixed6.wire[net] + getattr(kit.cell(BUF8).pins["A"], f"{edge}_capacitance")
                + getattr(z, f"{edge}_capacitance"))
    prediction = predict(mixed6, kit, loads_of(mixed6, kit), sta.START_SLEW)
    assert prediction.lookup_of("u4", edge).load == pytest.approx(expected, rel=1e-9, abs=0)


def test_a_three_state_driver_without_capacitance_is_counted_or_refused(kit):
    library = copy.deepcopy(kit)
    library.cells[EBUFN].pins["Z"].capacitance = None
    mixed6 = ring("mixed6", kit)
    net = mixed6.stage("u4").output_net
    without_z = mixed6.wire[net] + library.cell(BUF8).pins["A"].capacitance
    try:
        value = total_load(mixed6, net, library)
    except LoadError:
        return
    assert value > without_z * (1 + 1e-9)


# RUN NAMED BY THE RING REPORT

def test_ring_report_names_the_run_of_the_liberty_it_timed(tmp_path, monkeypatch):
    run = "2026-01-01T00:00Z 0000000000"
    (tmp_path / "run.json").write_text(json.dumps({"id": run}) + "\n")
    liberty = tmp_path / "lib" / CORNER / f"jorocheck_{CORNER}.lib"
    liberty.parent.mkdir(parents=True)
    liberty.write_text(AFFINE.read_text().replace(" {", f' {{\n  revision : "{run}";', 1))
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    monkeypatch.setattr(flow, "time_rings", lambda *args, **kwargs: ([], 0.0))
    cli.cmd_rings(SimpleNamespace(corner=[CORNER], jobs=1), cli.Progress(quiet=True))
    record = json.loads((tmp_path / "report" / CORNER / "rings.json").read_text())
    assert record["run"] == run


# LOAD READ-BACK BOUND

def test_mux2_s_loads_read_back_within_a_part_in_a_million(kit):
    mux2_s = ring("mux2_s", kit)
    loads = loads_of(mux2_s, kit)
    timed = sta.time_ring(mux2_s, kit, loads)
    worst = max(abs(arc.load - loads[mux2_s.stage(instance).output_net][arc.output_edge])
                / loads[mux2_s.stage(instance).output_net][arc.output_edge]
                for instance, edges in timed.stages.items() for arc in edges.values())
    assert sta.FLOAT_AGREEMENT == 1e-6
    assert worst <= sta.FLOAT_AGREEMENT


# CORE-SECONDS OF THE RING STEP

def test_ring_step_core_seconds_count_the_own_load_runs(kit, tmp_path, monkeypatch):
    ours_path = tmp_path / "lib" / CORNER / f"jorocheck_{CORNER}.lib"
    ours_path.parent.mkdir(parents=True)
    ours_path.write_text("")
    real_read, real_round = flow.read_library, flow.run_round
    marked = 100.0

    def read(path, cells=None):
        return kit if Path(path) == ours_path else real_read(path, cells=cells)

    def counted(*args, **kwargs):
        text, seconds = real_round(*args, **kwargs)
        return text, seconds + marked

    class Runner:
        def __init__(self, *args, **kwargs):
            self.stats = SimpleNamespace(cpu_seconds=0.0)

        def run(self, decks):
            return [SimpleNamespace(records=[], cpu_seconds=0.0) for _ in decks]

    monkeypatch.setattr(flow, "read_library", read)
    monkeypatch.setattr(flow, "run_round", counted)
    monkeypatch.setattr(flow, "Runner", Runner)
    monkeypatch.setattr(flow, "closed_ring", lambda *args: SimpleNamespace(period=1e-9))
    _, core_seconds = flow.time_rings(CORNER, tmp_path, 1, files=[(RINGS / "nor3_5.ring", RINGS / "nor3_5.cap")])
    assert core_seconds >= len(flow.LIBRARIES) * marked


# CROSSING PAIRED WITH THE NEXT CYCLE

THRESHOLDS = Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0)
HAND = CornerConditions(CORNER, "mos_tt", 1.2, 25.0, THRESHOLDS)
DELAYS = {"u0": (120e-12, 80e-12), "u1": (130e-12, 85e-12), "u2": (-10e-12, 95e-12),
          "u3": (175e-12, 110e-12), "u4": (135e-12, 105e-12)}     # rise, fall; u2 rises early
TRANSITION = 60e-12


def crossing_records(bench, ring_, period):
    times = {}
    for i in range(bench.first, bench.last + 1):
        t, edge = (i - bench.first) * period, "rise"
        times[(ring_.stages[0].output_net, "rise", i)] = t
        for n in range(1, 2 * len(ring_.stages)):
            stage = ring_.stages[n % len(ring_.stages)]
            edge = stage.output_edge(edge)
            t += DELAYS[stage.instance][EDGES.index(edge)]
            times[(stage.output_net, edge, i)] = t

    def at(probe, i):
        t = times[(probe.net, probe.edge, i)] - (i - bench.first) * period
        early = (probe.pct < 50) == (probe.edge == "rise")
        return t if probe.pct == 50 else t + (-TRANSITION / 2 if early else TRANSITION / 2)

    name, first, last = bench.deck.name, bench.first, bench.last
    records = [Record("period", {f"p{i}": period for i in range(first, last)}, name, 1)]
    records += [Record(probe.id, {f"c{i}": at(probe, i) for i in range(first, last + 1)}, name, n)
                for n, probe in enumerate(bench.probes, start=2)]
    records += [Record(f"swing/{net}", {"hi": HAND.vdd, "lo": 0.0}, name, len(records) + n)
                for n, net in enumerate(bench.nets, start=1)]
    return records


def test_a_stage_whose_output_crosses_first_is_not_timed_a_period_late(kit):
    nor3_5 = ring("nor3_5", kit)
    cell = "sg13g2_nor3_1"
    netlists = {cell: CellNetlist(cell, cell_subckt(cell))}
    period = sum(rise + fall for rise, fall in DELAYS.values())
    bench = sim.ring_deck(nor3_5, HAND, netlists, period)
    try:
        closed = sim.closed_ring(bench, nor3_5, HAND, crossing_records(bench, nor3_5, period), 0.0)
    except sim.RingSimError:
        return
    assert closed.delays["u2"]["rise"] == pytest.approx(DELAYS["u2"][0], rel=1e-6, abs=0)


# TRANSITION FIGURES OF THE METHOD

# The fall transitions of the rings' nor3_1 and a21oi_1 stages against our tables at the ring's
# own slew and load, in the built run: 13 to 31% longer, but mixed6's nor3_1 only 5.2%.
FALL_EXCESS_PCT = (13, 31)
MIXED6_NOR3_FALL_EXCESS_PCT = 5.2


@pytest.mark.built
def test_fall_transition_figures_hold_at_the_rings_own_slew(kit):
    ours = read_library(OURS, cells=list(CELLS))
    record = json.loads((BUILD / "report" / CORNER / "rings.json").read_text())
    excesses, mixed6_nor3 = [], None
    for entry in record["rings"]:
        ring_ = read_ring(ROOT / entry["ring_file"], ROOT / entry["cap_file"], kit)
        rows = {row["instance"]: row for row in entry["stages"]}
        for k, stage in enumerate(ring_.stages):
            if stage.cell not in ("sg13g2_nor3_1", "sg13g2_a21oi_1"):
                continue
            driver = ring_.stages[k - 1].instance
            slew = rows[driver]["closed_transition"][stage.output_edge("fall")]
            table = lookup(stage_arc(ours, stage).tables["fall_transition"], slew,
                           rows[stage.instance]["ours"]["fall"]["load"])
            excess = 100 * (rows[stage.instance]["closed_transition"]["fall"] / table - 1)
            if entry["name"] == "mixed6" and stage.cell == "sg13g2_nor3_1":
                mixed6_nor3 = excess
            else:
                excesses.append(excess)
    assert (round(min(excesses)), round(max(excesses))) == FALL_EXCESS_PCT
    assert mixed6_nor3 == pytest.approx(MIXED6_NOR3_FALL_EXCESS_PCT, abs=0.05)
