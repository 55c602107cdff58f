import dataclasses
import math
from pathlib import Path

import pytest

from jorocheck.char.conditions import TRAN_OPTIONS, CellNetlist, CornerConditions
from jorocheck.char.delay import ramp_time
from jorocheck.corners import load_corner, load_kit
from jorocheck.liberty.model import Thresholds
from jorocheck.liberty.read import kit_liberty_path, read_library
from jorocheck.netlist import write_cell_netlist
from jorocheck.ring import sim
from jorocheck.ring.loads import net_loads
from jorocheck.ring.model import EDGES, Net, PinRef, Stage
from jorocheck.ring.predict import predict
from jorocheck.ring.read import read_ring
from jorocheck.spice.deck import num
from jorocheck.spice.measure import MeasureError, Record, parse_records
from jorocheck.spice.run import Deck, Runner, RunResult

ROOT = Path(__file__).resolve().parents[1]
CORNER = "typ_1p20V_25C"
CELL = "sg13g2_nor3_1"
START_SLEW = 50e-12             # s, first guess of the kit prediction's slew fixed point

# With equal input and output thresholds the stage delays of one cycle add up to its period
# crossing by crossing, so only float rounding is allowed.
IDENTITY_BOUND = 1e-9           # relative

# The ring drives each stage with the previous stage's own edge, whose tail past the upper slew
# threshold is slower than a ramp of the same 20-80% time. On nor3_5 at typ the ramp's fall delay
# of u2 is 7.5% short of the ring's. A swapped edge is 35% or more off, a factor of 2 50% or more.
SECOND_SIM_BOUND = 0.10         # relative
SECOND_SIM_STAGE = "u2"
SECOND_SIM_STEP = 0.5e-12       # s
SECOND_SIM_SETTLE = 1e-9        # s, after each input edge

THRESHOLDS = Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0)
HAND = CornerConditions(CORNER, "mos_tt", 1.2, 25.0, THRESHOLDS)


# SETUP

@pytest.fixture(scope="module")
def kit():
    corner = load_corner(CORNER)
    library = read_library(kit_liberty_path(load_kit(), CORNER), cells=[CELL])
    conditions = CornerConditions(corner.name, corner.section, corner.vdd, corner.temp, library.thresholds)
    return library, conditions


@pytest.fixture(scope="module")
def nor3_5(kit):
    library, _ = kit
    return read_ring(ROOT / "rings/nor3_5.ring", ROOT / "rings/nor3_5.cap", library)


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    path = write_cell_netlist(CELL, tmp_path_factory.mktemp("netlists"))
    return {CELL: CellNetlist(CELL, path.read_bytes().decode())}


def kit_period(ring, library) -> float:
    loads = net_loads(ring, library)
    return predict(ring, library, loads, START_SLEW).period


def runner(tmp_path: Path) -> Runner:
    return Runner(tmp_path / "build", jobs=1, cache_dir=tmp_path / "cache")


@pytest.fixture(scope="module")
def closed(kit, nor3_5, netlists, tmp_path_factory):
    library, conditions = kit
    return sim.simulate_ring(nor3_5, conditions, netlists, runner(tmp_path_factory.mktemp("nor3_5")),
                             kit_period(nor3_5, library))


def even_ring(ring):
    """nor3_5 without u4: four inversions, so it latches."""
    keep = [s for s in ring.stages if s.instance != "u4"]
    last = keep[-1].output_net
    stages = [dataclasses.replace(keep[0], input_net=last)] + keep[1:]
    nets = {name: net for name, net in ring.nets.items() if name != "n4"}
    nets[last] = Net(last, PinRef(keep[-1].instance, "Y"), [PinRef("u0", "A")], nets[last].line)
    return dataclasses.replace(
        ring, name="even4", instances={s.instance: s.cell for s in keep}, nets=nets,
        ties={pin: level for pin, level in ring.ties.items() if pin.instance != "u4"},
        wire={net: cap for net, cap in ring.wire.items() if net != "n4"}, stages=stages)


# NOR3_5 AT TYP

@pytest.mark.spice
def test_nor3_5_oscillates(closed):
    assert closed.ring == "nor3_5"
    assert (closed.skip, closed.cycles) == (sim.SKIP, sim.CYCLES)
    assert len(closed.periods) == sim.CYCLES
    assert closed.period > 0
    assert closed.deck == f"ring/nor3_5/{CORNER}"
    assert closed.cpu_seconds > 0


@pytest.mark.spice
def test_period_is_the_sum_of_the_stage_delays(kit, closed):
    _, conditions = kit
    th = conditions.thresholds
    assert th.input_threshold_pct_rise == th.output_threshold_pct_rise
    assert th.input_threshold_pct_fall == th.output_threshold_pct_fall
    total = sum(edges["rise"] + edges["fall"] for edges in closed.delays.values())
    assert abs(total - closed.period) <= IDENTITY_BOUND * closed.period, (total, closed.period)


@pytest.mark.spice
def test_every_stage_delay_and_transition_is_positive(nor3_5, closed):
    assert list(closed.delays) == list(nor3_5.instances)
    for instance in nor3_5.instances:
        for edge in EDGES:
            assert closed.delays[instance][edge] > 0, (instance, edge)
            assert closed.transitions[instance][edge] > 0, (instance, edge)


# SECOND SIMULATION

def second_sim_deck(conditions, netlists, ring, stage, rise_ramp, fall_ramp) -> Deck:
    """The stage driven by a rising then a falling ramp, loaded by the next stage's nor3_1 and the
    wire capacitors of both nets."""
    load = next(s for s in ring.stages if s.input_net == stage.output_net)
    vdd = conditions.vdd
    t0 = 50e-12
    t1 = t0 + rise_ramp + SECOND_SIM_SETTLE
    tstop = t1 + fall_ramp + SECOND_SIM_SETTLE
    mid = num(vdd / 2)
    pwl = f"0 0 {num(t0)} 0 {num(t0 + rise_ramp)} {num(vdd)} {num(t1)} {num(vdd)} {num(t1 + fall_ramp)} 0"
    text = "\n".join([
        f"* second simulation of {ring.name} {stage.instance}",
        f".lib cornerMOSlv.lib {conditions.section}",
        netlists[CELL].text.rstrip("\n"),
        f".temp {num(conditions.temp)}",
        f".option {TRAN_OPTIONS}",
        f"vsupply vdd 0 {num(vdd)}",
        f"vin {stage.input_net} 0 pwl({pwl})",
        f"x{stage.instance} {stage.output_net} {stage.input_net} 0 0 vdd 0 {CELL}",
        f"x{load.instance} {load.output_net} {stage.output_net} 0 0 vdd 0 {CELL}",
        f"cwire_{stage.output_net} {stage.output_net} 0 {num(ring.wire[stage.output_net])}",
        f"cwire_{load.output_net} {load.output_net} 0 {num(ring.wire[load.output_net])}",
        ".control",
        "set num_threads=1",
        f"tran {num(SECOND_SIM_STEP)} {num(tstop)} 0 {num(SECOND_SIM_STEP)}",
        f"meas tran dfall trig v({stage.input_net}) val={mid} rise=1 targ v({stage.output_net}) val={mid} fall=1",
        f"meas tran drise trig v({stage.input_net}) val={mid} fall=1 targ v({stage.output_net}) val={mid} rise=1",
        'echo "JC stage rise=$&drise fall=$&dfall"',
        'echo "JC_END 1"',
        ".endc",
        ".end",
    ]) + "\n"
    return Deck(f"ring_second/{ring.name}/{stage.instance}", text)


@pytest.mark.spice
def test_second_simulation_gives_the_stage_delays(kit, nor3_5, netlists, closed, tmp_path):
    _, conditions = kit
    stage = nor3_5.stage(SECOND_SIM_STAGE)
    assert conditions.thresholds.input_threshold_pct_rise == 50
    assert conditions.thresholds.output_threshold_pct_fall == 50
    driver = next(s for s in nor3_5.stages if s.output_net == stage.input_net)
    rise_ramp = ramp_time(conditions, closed.transitions[driver.instance]["rise"], "rise")
    fall_ramp = ramp_time(conditions, closed.transitions[driver.instance]["fall"], "fall")
    (run,) = runner(tmp_path).run([second_sim_deck(conditions, netlists, nor3_5, stage, rise_ramp, fall_ramp)])
    (record,) = run.records
    for edge in EDGES:
        ring_delay = closed.delays[stage.instance][edge]
        ramp_delay = record.require(edge)
        assert abs(ramp_delay / ring_delay - 1) <= SECOND_SIM_BOUND, (edge, ramp_delay, ring_delay)


# RINGS THAT DO NOT RUN

@pytest.mark.spice
def test_even_ring_does_not_oscillate(kit, nor3_5, netlists, tmp_path):
    library, conditions = kit
    ring = even_ring(nor3_5)
    assert ring.inversions == 4
    with pytest.raises(sim.RingSimError, match=r"ring even4: .*not found before tstop"):
        sim.simulate_ring(ring, conditions, netlists, runner(tmp_path), kit_period(nor3_5, library),
                          skip=1, cycles=2)


@pytest.mark.spice
def test_enable_held_at_its_running_level_is_never_released(kit, nor3_5, netlists, tmp_path):
    library, conditions = kit
    ring = dataclasses.replace(nor3_5, name="nor3_5_stuck", enable_stop=False)
    with pytest.raises(sim.RingSimError, match=r"ring nor3_5_stuck: .*not found before tstop"):
        sim.simulate_ring(ring, conditions, netlists, runner(tmp_path), kit_period(nor3_5, library),
                          skip=1, cycles=2)


# PERIOD SPREAD

MAX_STEP = 1e-12
PERIOD = 1e-9


def crossings_of(periods):
    times = [0.0]
    for p in periods:
        times.append(times[-1] + p)
    return times


@pytest.mark.parametrize("periods", [[PERIOD, PERIOD + 2.001 * MAX_STEP, PERIOD],
                                     [PERIOD + 2.001 * MAX_STEP, PERIOD, PERIOD],
                                     [PERIOD, PERIOD, PERIOD - 2.001 * MAX_STEP]])
def test_period_spread_just_past_the_bound_fails(periods):
    assert sim.SPREAD_STEPS == 2
    with pytest.raises(sim.RingSimError, match=r"ring spread: the period moves by"):
        sim.check_periods("spread", crossings_of(periods), MAX_STEP)


@pytest.mark.parametrize("periods", [[PERIOD, PERIOD + 1.999 * MAX_STEP, PERIOD],
                                     [PERIOD + 1.999 * MAX_STEP, PERIOD, PERIOD],
                                     [PERIOD, PERIOD, PERIOD - 1.999 * MAX_STEP]])
def test_period_spread_just_inside_the_bound_passes(periods):
    found = sim.check_periods("spread", crossings_of(periods), MAX_STEP)
    assert found == pytest.approx(periods, rel=1e-9)


def test_crossings_out_of_order_fail():
    with pytest.raises(sim.RingSimError, match=r"ring spread: crossings out of order"):
        sim.check_periods("spread", [0.0, PERIOD, PERIOD, 2 * PERIOD], MAX_STEP)


# MADE-UP RUNS

# Stage delays and transitions (s) of a made-up nor3_5, by instance and output edge
HAND_DELAYS = {"u0": (120e-12, 80e-12), "u1": (130e-12, 85e-12), "u2": (145e-12, 95e-12),
               "u3": (175e-12, 110e-12), "u4": (135e-12, 105e-12)}
HAND_TRANSITIONS = {"u0": (100e-12, 55e-12), "u1": (125e-12, 60e-12), "u2": (140e-12, 65e-12),
                    "u3": (185e-12, 80e-12), "u4": (120e-12, 70e-12)}
HAND_PERIOD = sum(rise + fall for rise, fall in HAND_DELAYS.values())


def made_up_records(bench, ring, period=HAND_PERIOD) -> list[Record]:
    """The records a run would give for HAND_DELAYS: every cycle starts at the reference crossing
    and walks the ring twice."""
    times = {}
    for i in range(bench.first, bench.last + 1):
        start = (i - bench.first) * period
        t, edge, n = start, "rise", 0
        times[(ring.stages[0].output_net, "rise", i)] = t
        for _ in range(2 * len(ring.stages) - 1):
            n = (n + 1) % len(ring.stages)
            stage = ring.stages[n]
            edge = stage.output_edge(edge)
            t += HAND_DELAYS[stage.instance][EDGES.index(edge)]
            times[(stage.output_net, edge, i)] = t
    driver = {stage.output_net: stage.instance for stage in ring.stages}

    def at(probe, i):
        t = times[(probe.net, probe.edge, i)] - (i - bench.first) * period
        half = HAND_TRANSITIONS[driver[probe.net]][EDGES.index(probe.edge)] / 2
        if probe.pct == 50:
            return t
        below = -half if probe.edge == "rise" else half
        return t + (below if probe.pct == 20 else -below)

    records = [Record("period", {f"p{i}": period for i in range(bench.first, bench.last)}, bench.deck.name, 1)]
    for n, probe in enumerate(bench.probes, start=2):
        records.append(Record(probe.id, {f"c{i}": at(probe, i) for i in range(bench.first, bench.last + 1)},
                              bench.deck.name, n))
    for net in bench.nets:
        records.append(Record(f"swing/{net}", {"hi": HAND.vdd, "lo": 0.0}, bench.deck.name, len(records) + 1))
    return records


@pytest.fixture
def hand_deck(nor3_5, netlists):
    return sim.ring_deck(nor3_5, HAND, netlists, HAND_PERIOD)


def test_made_up_crossings_give_back_their_stage_delays(nor3_5, hand_deck):
    result = sim.closed_ring(hand_deck, nor3_5, HAND, made_up_records(hand_deck, nor3_5), 0.0)
    assert result.period == pytest.approx(HAND_PERIOD, rel=1e-12)
    for instance, (rise, fall) in HAND_DELAYS.items():
        assert result.delays[instance]["rise"] == pytest.approx(rise, rel=1e-9), instance
        assert result.delays[instance]["fall"] == pytest.approx(fall, rel=1e-9), instance
    for instance, (rise, fall) in HAND_TRANSITIONS.items():
        assert result.transitions[instance]["rise"] == pytest.approx(rise, rel=1e-9), instance
        assert result.transitions[instance]["fall"] == pytest.approx(fall, rel=1e-9), instance


def test_failed_measure_fails_naming_the_ring(nor3_5, hand_deck):
    records = made_up_records(hand_deck, nor3_5)
    probe = hand_deck.probes[3]
    last = f"c{hand_deck.last}"
    next(r for r in records if r.id == probe.id).fields[last] = None
    with pytest.raises(sim.RingSimError, match=rf"ring nor3_5: .*{probe.edge} crossing {hand_deck.last} "
                                               rf"of v\({probe.net}\) .*not found before tstop"):
        sim.closed_ring(hand_deck, nor3_5, HAND, records, 0.0)


def test_missing_record_fails(nor3_5, hand_deck):
    records = [r for r in made_up_records(hand_deck, nor3_5) if r.id != hand_deck.probes[0].id]
    with pytest.raises(sim.RingSimError, match=rf"ring nor3_5: .*records missing \['{hand_deck.probes[0].id}'\]"):
        sim.closed_ring(hand_deck, nor3_5, HAND, records, 0.0)


def test_unexpected_record_fails(nor3_5, hand_deck):
    records = made_up_records(hand_deck, nor3_5) + [Record("stray", {"c1": 1e-12})]
    with pytest.raises(sim.RingSimError, match=r"ring nor3_5: .*unexpected \['stray'\]"):
        sim.closed_ring(hand_deck, nor3_5, HAND, records, 0.0)


def test_missing_field_fails(nor3_5, hand_deck):
    records = made_up_records(hand_deck, nor3_5)
    del records[0].fields[f"p{hand_deck.first}"]
    with pytest.raises(sim.RingSimError, match=rf"ring nor3_5: .*record period has no field p{hand_deck.first}"):
        sim.closed_ring(hand_deck, nor3_5, HAND, records, 0.0)


def test_period_far_below_the_expected_fails(nor3_5, netlists):
    expected = HAND_PERIOD * sim.TSTOP_FACTOR * 1.001
    bench = sim.ring_deck(nor3_5, HAND, netlists, expected)
    with pytest.raises(sim.RingSimError, match=r"ring nor3_5: period .* is shorter than the expected"):
        sim.closed_ring(bench, nor3_5, HAND, made_up_records(bench, nor3_5), 0.0)


def test_period_just_above_the_expected_floor_passes(nor3_5, netlists):
    bench = sim.ring_deck(nor3_5, HAND, netlists, HAND_PERIOD * sim.TSTOP_FACTOR * 0.999)
    assert sim.closed_ring(bench, nor3_5, HAND, made_up_records(bench, nor3_5), 0.0).period > 0


class TextRunner(Runner):
    """Returns the records of a given ngspice output instead of running the deck."""

    def __init__(self, tmp_path, output):
        super().__init__(tmp_path / "build", jobs=1, cache_dir=tmp_path / "cache")
        self.output = output

    def run(self, decks):
        return [RunResult(d.name, "", parse_records(self.output, d.name), False, 0.0, 0.0, None) for d in decks]


def test_garbled_measure_output_fails(nor3_5, netlists, tmp_path):
    output = "JC period p6=1.2E-09 p7=1.2E-0x9\nJC_END 1\n"
    with pytest.raises(MeasureError, match=r"ring/nor3_5/typ_1p20V_25C: line 1: field p7='1.2E-0x9' is not a number"):
        sim.simulate_ring(nor3_5, HAND, netlists, TextRunner(tmp_path, output), HAND_PERIOD)


def test_output_without_records_fails(nor3_5, netlists, tmp_path):
    with pytest.raises(sim.RingSimError, match=r"ring nor3_5: deck ring/nor3_5/typ_1p20V_25C: records missing"):
        sim.simulate_ring(nor3_5, HAND, netlists, TextRunner(tmp_path, "JC_END 0\n"), HAND_PERIOD)


# DECK

def test_deck_holds_the_stop_level_through_the_operating_point(nor3_5, hand_deck):
    lines = hand_deck.deck.text.splitlines()
    assert lines[0].startswith("* ")
    assert ".lib cornerMOSlv.lib mos_tt" in lines
    assert f".option {TRAN_OPTIONS}" in lines
    assert "set num_threads=1" in lines
    assert not any(line.lower().startswith(".ic") for line in lines)
    enable = [line for line in lines if line.startswith("venable ")]
    assert enable == [f"venable EN 0 pwl(0 1.2 {num(sim.RELEASE_START)} 1.2 "
                      f"{num(sim.RELEASE_START + sim.RELEASE_RAMP)} 0)"]


def test_deck_places_every_instance_and_wire(nor3_5, hand_deck):
    lines = hand_deck.deck.text.splitlines()
    assert [line for line in lines if line.startswith("x")] == [
        "xu0 n0 n4 EN 0 vdd 0 sg13g2_nor3_1", "xu1 n1 n0 0 0 vdd 0 sg13g2_nor3_1",
        "xu2 n2 n1 0 0 vdd 0 sg13g2_nor3_1", "xu3 n3 n2 0 0 vdd 0 sg13g2_nor3_1",
        "xu4 n4 n3 0 0 vdd 0 sg13g2_nor3_1"]
    assert [line for line in lines if line.startswith("cwire_")] == [
        f"cwire_{net} {net} 0 {num(cap)}" for net, cap in nor3_5.wire.items()]
    assert sum(line.startswith(".subckt") for line in lines) == 1


def test_deck_run_length_and_step_come_from_the_expected_period(hand_deck):
    tmax = HAND_PERIOD / sim.STEPS_PER_PERIOD
    tstop = (sim.SKIP + sim.CYCLES + sim.MARGIN_CYCLES) * HAND_PERIOD * sim.TSTOP_FACTOR
    assert f"tran {num(tmax)} {num(tstop)} 0 {num(tmax)}" in hand_deck.deck.text.splitlines()


def test_each_level_is_measured_once(hand_deck):
    # five nets, two edges, three levels (20, 50, 80%), less the reference
    assert len(hand_deck.probes) == 5 * 2 * 3 - 1
    meas = [line for line in hand_deck.deck.text.splitlines() if line.startswith("meas tran ")]
    # the periods, the crossings, the averaged window's ends and each net's highest and lowest level
    assert len(meas) == sim.CYCLES + len(hand_deck.probes) * (sim.CYCLES + 1) + 2 + 2 * 5


@pytest.mark.parametrize("low, high, refused", [
    (0.0, 1.2, False),
    (0.0119, 1.1881, False),            # just inside 1% of each rail at 1.2 V
    (0.0121, 1.2, True),                # just short of the low rail
    (0.0, 1.1879, True),                # just short of the high rail
])
def test_a_net_that_stops_short_of_a_rail_is_refused(hand_deck, nor3_5, low, high, refused):
    records = [r for r in made_up_records(hand_deck, nor3_5) if r.id != "swing/n2"]
    records.append(Record("swing/n2", {"hi": high, "lo": low}, hand_deck.deck.name, 99))
    if refused:
        with pytest.raises(sim.RingSimError, match=r"ring nor3_5: net n2 swings from .*within 1% of each rail"):
            sim.closed_ring(hand_deck, nor3_5, HAND, records, 0.0)
    else:
        assert sim.closed_ring(hand_deck, nor3_5, HAND, records, 0.0).swings["n2"] == (low, high)


def test_unequal_thresholds_add_levels(nor3_5, netlists):
    conditions = dataclasses.replace(HAND, thresholds=Thresholds(40, 60, 50, 50, 20, 20, 80, 80, 1.0))
    bench = sim.ring_deck(nor3_5, conditions, netlists, HAND_PERIOD)
    assert len(bench.probes) == 5 * 2 * 4 - 1


# ARGUMENTS

@pytest.mark.parametrize("expected", [0.0, -1e-9, math.nan, math.inf])
def test_expected_period_must_be_a_positive_time(nor3_5, netlists, expected):
    with pytest.raises(sim.RingSimError, match=r"ring nor3_5: expected period"):
        sim.ring_deck(nor3_5, HAND, netlists, expected)


def test_ring_net_without_wire_load_fails(nor3_5, netlists):
    ring = dataclasses.replace(nor3_5, wire={n: c for n, c in nor3_5.wire.items() if n != "n3"})
    with pytest.raises(sim.RingSimError, match=r"ring nor3_5: no wire load for n3"):
        sim.ring_deck(ring, HAND, netlists, HAND_PERIOD)


def test_cell_without_netlist_fails(nor3_5):
    with pytest.raises(sim.RingSimError, match=r"ring nor3_5: no netlist for sg13g2_nor3_1"):
        sim.ring_deck(nor3_5, HAND, {}, HAND_PERIOD)


@pytest.mark.parametrize("counts", [(0, 10), (5, 1)])
def test_counts_below_their_floor_fail(nor3_5, netlists, counts):
    skip, cycles = counts
    with pytest.raises(sim.RingSimError, match=rf"ring nor3_5: skip={skip}, cycles={cycles}"):
        sim.ring_deck(nor3_5, HAND, netlists, HAND_PERIOD, skip, cycles)
