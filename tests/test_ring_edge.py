from pathlib import Path

import pytest

from jorocheck.char import driver
from jorocheck.char.conditions import CellNetlist, CornerConditions
from jorocheck.corners import load_kit
from jorocheck.liberty.model import Thresholds
from jorocheck.liberty.read import kit_liberty_path, read_library
from jorocheck.netlist import cell_subckt
from jorocheck.ring import sim
from jorocheck.ring.model import EDGES
from jorocheck.ring.read import read_ring
from jorocheck.spice.measure import Record
from jorocheck.spice.run import Runner
from jorocheck.waveform import DriverShape, read_shape

ROOT = Path(__file__).resolve().parents[1]
CORNER = "typ_1p20V_25C"
CELL = "sg13g2_a21oi_1"
NET = "n0"
PS, FF = 1e-12, 1e-15
PERIOD = 1000 * PS
SLEW = {"rise": 80 * PS, "fall": 90 * PS}
JITTER = 0.1 * PS           # per cycle, on the 90% crossing of the rising edge

THRESHOLDS = Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0)
HAND = CornerConditions(CORNER, "mos_tt", 1.2, 25.0, THRESHOLDS)
SHAPE = read_shape()
RAMP = DriverShape("ramp", tuple(s / 0.6 for s in SHAPE.shares), SHAPE.shares)
OWN = {"rise": SHAPE, "fall": RAMP}     # the made-up ring's edges of n0
SHARES = sorted(set(driver.MEASURED_SHARES + driver.CHECK_SHARES))


# SETUP

@pytest.fixture(scope="module")
def ring():
    kit = read_library(kit_liberty_path(load_kit(), CORNER), cells=[CELL])
    return read_ring(ROOT / "rings/a21oi_5.ring", ROOT / "rings/a21oi_5.cap", kit)


@pytest.fixture(scope="module")
def bench(ring):
    netlists = {CELL: CellNetlist(CELL, cell_subckt(CELL))}
    return sim.ring_deck(ring, HAND, netlists, PERIOD, extra_probes=driver.ring_probes(NET))


def offset(edge: str, share: float) -> float:
    """A made-up crossing of n0 from the reference, n0 rising through 50%; n0 falls half a period later."""
    shape = OWN[edge]
    if edge == "rise":
        return (shape.time_at(share) - shape.time_at(0.5)) * SLEW[edge]
    return PERIOD / 2 + (shape.time_at(share) - shape.time_at(0.2)) * SLEW[edge]


def made_up_records(bench, change=None) -> list[Record]:
    """Records of a steady ring whose n0 follows OWN; change(probe, i, value) may alter a crossing."""
    name = bench.deck.name
    records = [Record("period", {f"p{i}": PERIOD for i in range(bench.first, bench.last)}, name, 1)]
    for probe in bench.probes:
        fields = {}
        for i in range(bench.first, bench.last + 1):
            value = 0.3 * PERIOD
            if probe.net == NET:
                share = probe.pct / 100 if probe.edge == "rise" else 1 - probe.pct / 100
                value = offset(probe.edge, share)
                if probe.edge == "rise" and probe.pct == 90:
                    value += (i - bench.first) * JITTER
            fields[f"c{i}"] = change(probe, i, value) if change else value
        records.append(Record(probe.id, fields, name, len(records) + 1))
    for net in bench.nets:
        records.append(Record(f"swing/{net}", {"hi": HAND.vdd, "lo": 0.0}, name, len(records) + 1))
    return records


def closed_of(bench, ring, records) -> sim.ClosedRing:
    closed = sim.ClosedRing(ring.name, PERIOD, [PERIOD] * bench.cycles, {}, {}, bench.deck.name, 0.0,
                            bench.first - 1, bench.cycles, bench.max_step, bench.tstop, {})
    # n4, u0's input, is u4's output; unequal edges so that a swap shows
    closed.transitions = {stage.instance: {"rise": 111 * PS, "fall": 222 * PS} for stage in ring.stages}
    return closed


LOADS = {NET: {"rise": 6 * FF, "fall": 7 * FF}}


# PROBES

def test_probes_cover_every_share_on_both_edges_once(bench):
    levels = {(p.edge, p.pct) for p in bench.probes if p.net == NET} | {(bench.reference.edge, bench.reference.pct)}
    assert levels == {(edge, driver.level_pct(s, edge)) for edge in EDGES for s in SHARES}
    assert driver.level_pct(0.2, "fall") == 80.0 and driver.level_pct(0.925, "fall") == 7.5
    ids = [p.id for p in bench.probes]
    assert len(ids) == len(set(ids))
    assert f'echo "JC fall/7.5/{NET} c' in bench.deck.text


@pytest.mark.parametrize("extra", [("EN", "rise", 50.0), (NET, "up", 50.0), (NET, "rise", 0.0),
                                   (NET, "fall", 100.0)])
def test_an_extra_probe_off_the_ring_or_the_swing_fails(ring, extra):
    netlists = {CELL: CellNetlist(CELL, cell_subckt(CELL))}
    with pytest.raises(sim.RingSimError, match="extra probe"):
        sim.ring_deck(ring, HAND, netlists, PERIOD, extra_probes=(extra,))


# PARSING

def test_edge_crossings_per_cycle_from_the_anchor(bench):
    records = made_up_records(bench)
    levels = [driver.level_pct(s, "rise") for s in SHARES]
    cycles = sim.edge_crossings(bench, records, NET, "rise", levels, 20.0)
    assert len(cycles) == bench.cycles
    for n, cycle in enumerate(cycles):
        assert cycle[20.0] == 0.0
        expected = (SHAPE.time_at(0.9) - SHAPE.time_at(0.2)) * SLEW["rise"] + n * JITTER
        assert cycle[90.0] == pytest.approx(expected, abs=1e-18)


def test_ring_edges_are_the_ring_own_edges_in_units(bench, ring):
    records = made_up_records(bench)
    edges = driver.ring_edges(bench, ring, closed_of(bench, ring, records), LOADS, NET, records)
    mean_jitter = JITTER * (bench.cycles - 1) / 2
    for edge in EDGES:
        own, found = OWN[edge], edges[edge]
        assert found.slew == pytest.approx(SLEW[edge], rel=1e-9)
        assert found.load == LOADS[NET][edge]
        units = found.unit_times()
        for share in SHARES:
            expected = own.time_at(share) - own.time_at(0.2)
            if edge == "rise" and share == 0.9:
                expected += mean_jitter / SLEW[edge]
            assert units[share] == pytest.approx(expected, abs=1e-9), (edge, share)

    # n0 rises when n4 falls, through u0
    assert edges["rise"].slew_in == 222 * PS and edges["fall"].slew_in == 111 * PS
    assert driver.largest_difference(SHAPE, edges["rise"]) == pytest.approx(mean_jitter / SLEW["rise"], rel=1e-6)
    assert driver.largest_difference(RAMP, edges["fall"]) == pytest.approx(0.0, abs=1e-9)
    assert driver.largest_difference(SHAPE, edges["fall"]) > 0.1


def test_a_net_no_stage_drives_fails(bench, ring):
    records = made_up_records(bench)
    with pytest.raises(driver.DriverError, match="no stage drives EN"):
        driver.ring_edges(bench, ring, closed_of(bench, ring, records), LOADS, "EN", records)


# FAILURES

def test_a_failed_measure_fails(bench, ring):
    def lose(probe, i, value):
        return None if (probe.net, probe.edge, probe.pct, i) == (NET, "fall", 10.0, bench.first + 3) else value
    records = made_up_records(bench, lose)
    with pytest.raises(sim.RingSimError, match=r"fall crossing 9 of v\(n0\) at 10% of vdd not found before tstop"):
        driver.ring_edges(bench, ring, closed_of(bench, ring, records), LOADS, NET, records)


def test_a_missing_record_fails(bench, ring):
    records = [r for r in made_up_records(bench) if r.id != f"rise/95/{NET}"]
    with pytest.raises(sim.RingSimError, match=f"records missing \\['rise/95/{NET}'\\]"):
        driver.ring_edges(bench, ring, closed_of(bench, ring, records), LOADS, NET, records)


def test_a_bench_without_the_extra_probes_fails(ring):
    netlists = {CELL: CellNetlist(CELL, cell_subckt(CELL))}
    plain = sim.ring_deck(ring, HAND, netlists, PERIOD)
    records = made_up_records(plain)
    with pytest.raises(sim.RingSimError, match="has no rise probe of n0 at 1%"):
        driver.ring_edges(plain, ring, closed_of(plain, ring, records), LOADS, NET, records)


def test_levels_crossed_out_of_order_fail(bench, ring):
    def swap(probe, i, value):
        if probe.net == NET and probe.edge == "rise" and probe.pct in (30.0, 40.0) and i == bench.first + 2:
            return offset("rise", 0.7 - probe.pct / 100)
        return value
    records = made_up_records(bench, swap)
    with pytest.raises(sim.RingSimError, match="rise edge of v\\(n0\\) in cycle 8 crosses .* out of order"):
        driver.ring_edges(bench, ring, closed_of(bench, ring, records), LOADS, NET, records)


@pytest.mark.parametrize("by, passes", [(0.49, True), (0.51, False)])
def test_a_crossing_half_a_period_away_fails(bench, ring, by, passes):
    # the 1% crossing lies 0.2 units before the 20% one; moved by `by` periods it leaves the edge
    def move(probe, i, value):
        hit = (probe.net, probe.edge, probe.pct, i) == (NET, "rise", 1.0, bench.first + 4)
        return value - by * PERIOD + (SHAPE.time_at(0.2) - SHAPE.time_at(0.01)) * SLEW["rise"] if hit else value
    records = made_up_records(bench, move)
    if passes:
        cycles = sim.edge_crossings(bench, records, NET, "rise", [1.0], 20.0)
        assert cycles[4][1.0] == pytest.approx(-by * PERIOD, rel=1e-9)
    else:
        with pytest.raises(sim.RingSimError, match="no rise crossing of v\\(n0\\) at 1% of vdd within half a period"):
            sim.edge_crossings(bench, records, NET, "rise", [1.0], 20.0)


@pytest.mark.parametrize("shift, passes", [(-1, True), (1, False)])
def test_each_cycle_takes_the_nearest_crossing_whatever_its_count(bench, shift, passes):
    # with the 1% crossings counted one off, cycle i's own crossing is number i - shift; the
    # first cycle's crossing is then not measured when it would be number first - 1
    def recount(probe, i, value):
        hit = (probe.net, probe.edge, probe.pct) == (NET, "rise", 1.0)
        return value + shift * PERIOD if hit else value
    records = made_up_records(bench, recount)
    if passes:
        cycles = sim.edge_crossings(bench, records, NET, "rise", [1.0, 20.0], 20.0)
        expected = (SHAPE.time_at(0.01) - SHAPE.time_at(0.2)) * SLEW["rise"]
        assert [cycle[1.0] for cycle in cycles] == pytest.approx([expected] * bench.cycles, rel=1e-9)
    else:
        with pytest.raises(sim.RingSimError, match=f"at 1% of vdd within half a period of cycle {bench.first}'s"):
            sim.edge_crossings(bench, records, NET, "rise", [1.0, 20.0], 20.0)


# THE CLOSED RING IN NGSPICE

@pytest.mark.spice
def test_the_extra_probes_leave_the_ring_as_the_flow_runs_it(tmp_path):
    setting = driver.ring_setting()
    assert (setting.ring.name, setting.net) == ("a21oi_5", "n0")
    study = driver.ring_bench(setting)
    plain = sim.ring_deck(setting.ring, setting.conditions, setting.netlists, setting.period)
    runs = Runner(tmp_path / "build", jobs=2, cache_dir=tmp_path / "cache").run([plain.deck, study.deck])
    closed = [sim.closed_ring(b, setting.ring, setting.conditions, r.records, r.cpu_seconds)
              for b, r in zip((plain, study), runs)]
    assert closed[1].period == closed[0].period
    assert closed[1].delays == closed[0].delays and closed[1].transitions == closed[0].transitions

    edges = driver.ring_edges(study, setting.ring, closed[1], setting.loads, setting.net, runs[1].records)
    for edge in EDGES:
        units = edges[edge].unit_times()
        assert units[0.2] == 0.0 and units[0.8] == pytest.approx(1.0, rel=1e-12)
        assert all(units[a] < units[b] for a, b in zip(SHARES, SHARES[1:])), edge
        assert edges[edge].slew == pytest.approx(closed[1].transitions["u0"][edge], rel=1e-6)
