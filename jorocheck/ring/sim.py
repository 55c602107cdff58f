from __future__ import annotations

import math
from dataclasses import dataclass

from jorocheck.char.conditions import TRAN_OPTIONS, CellNetlist, CornerConditions
from jorocheck.errors import JorocheckError
from jorocheck.ring.model import EDGES, PinRef, Ring, Stage
from jorocheck.spice.deck import num, render
from jorocheck.spice.measure import Record
from jorocheck.spice.run import Deck, Runner

SKIP = 5                    # cycles after the release that are not measured
CYCLES = 10                 # cycles averaged
MARGIN_CYCLES = 2           # run past the last averaged cycle: its closing crossings and the start-up
TSTOP_FACTOR = 1.5          # the ring may run this much slower than expected and still fill the run
STEPS_PER_PERIOD = 500      # maximum time step = expected period / this
SPREAD_STEPS = 2            # largest spread of the averaged periods, in maximum time steps
SETTLE_FRACTION = 0.01      # of vdd: every ring net comes this close to each rail in the averaged cycles
RELEASE_START = 10e-12      # s, after the DC operating point at t = 0
RELEASE_RAMP = 10e-12       # s


class RingSimError(JorocheckError):
    pass


@dataclass
class ClosedRing:
    ring: str
    period: float                               # s, mean of periods
    periods: list[float]                        # s, one per averaged cycle
    delays: dict[str, dict[str, float]]         # instance -> output edge -> s
    transitions: dict[str, dict[str, float]]    # instance -> output edge -> s, after the derate
    deck: str
    cpu_seconds: float                          # 0 on a cache hit
    skip: int
    cycles: int
    max_step: float                             # s
    tstop: float                                # s
    swings: dict[str, tuple[float, float]]      # ring net -> least and greatest voltage over the averaged cycles


@dataclass(frozen=True)
class Probe:
    """The crossings of one ring net, edge and level, from crossing first to last."""
    id: str
    net: str
    edge: str
    pct: float                  # of vdd


@dataclass
class RingDeck:
    deck: Deck
    ring: str
    reference: Probe            # the enable stage's output, rising through its output threshold
    probes: list[Probe]         # in record order; the reference is not among them
    first: int                  # first crossing measured, 1-based
    last: int
    expected_period: float
    max_step: float
    tstop: float
    nets: list[str]             # ring nets whose swing is measured

    @property
    def cycles(self) -> int:
        return self.last - self.first


# DECK

def _pct(conditions: CornerConditions, kind: str, edge: str) -> float:
    return float(getattr(conditions.thresholds, f"{kind}_pct_{edge}"))


def _input_edge(stage: Stage, out_edge: str) -> str:
    # output_edge is its own inverse
    return stage.output_edge(out_edge)


def _nodes(ring: Ring) -> tuple[dict[tuple[str, str], str], str]:
    """Node of every connected pin, keyed by (instance, pin in capitals), and the enable's node."""
    nodes: dict[tuple[str, str], str] = {}
    enable_node = None
    for net in ring.nets.values():
        if net.name.lower() in ("0", "vdd", "gnd"):
            raise RingSimError(f"ring {ring.name}: net {net.name} ({ring.path} line {net.line}) "
                               "shares its name with a supply node; expected another net name")
        if isinstance(net.driver, str):
            if net.driver == ring.enable:
                enable_node = net.name
        else:
            nodes[(net.driver.instance, net.driver.pin.upper())] = net.name
        for load in net.loads:
            nodes[(load.instance, load.pin.upper())] = net.name
    if enable_node is None:
        raise RingSimError(f"ring {ring.name}: no net is driven by the enable {ring.enable}; "
                           "expected the enable's net")
    for pin, level in ring.ties.items():
        nodes[(pin.instance, pin.pin.upper())] = "vdd" if level else "0"
    return nodes, enable_node


def _instances(ring: Ring, netlists: dict[str, CellNetlist], nodes: dict[tuple[str, str], str]) -> list[dict]:
    instances = []
    for name, cell in ring.instances.items():
        if cell not in netlists:
            raise RingSimError(f"ring {ring.name}: no netlist for {cell} ({name}); "
                               f"expected one of {', '.join(sorted(netlists)) or '(none)'}")
        ports = []
        for port in netlists[cell].ports:
            if port.upper() == "VSS":
                ports.append("0")
            elif port.upper() == "VDD":
                ports.append("vdd")
            elif (name, port.upper()) in nodes:
                ports.append(nodes[(name, port.upper())])
            else:
                raise RingSimError(f"ring {ring.name}: {PinRef(name, port)} is on no net and not tied; "
                                   f"expected every port of {cell} connected")
        instances.append(dict(name=name, cell=cell, ports=" ".join(ports)))
    return instances


def _probes(ring: Ring, conditions: CornerConditions,
            extra: tuple[tuple[str, str, float], ...] = ()) -> tuple[Probe, list[Probe]]:
    """Every ring net at each level its stages need, and the extra (net, edge, % of vdd) levels,
    once a level."""
    enable_stage = ring.stages[0]
    reference = Probe("", enable_stage.output_net, "rise", _pct(conditions, "output_threshold", "rise"))
    ring_nets = {stage.output_net for stage in ring.stages}
    for net, edge, pct in extra:
        if net not in ring_nets or edge not in EDGES or not 0 < pct < 100:
            raise RingSimError(f"ring {ring.name}: extra probe {edge} {pct!r}% of vdd on {net}; expected a ring "
                               f"net ({', '.join(sorted(ring_nets))}), rise or fall, and a level inside 0..100%")
    wanted: dict[tuple[str, str, float], None] = {}
    for stage in ring.stages:
        for out_edge in EDGES:
            in_edge = _input_edge(stage, out_edge)
            wanted[(stage.input_net, in_edge, _pct(conditions, "input_threshold", in_edge))] = None
            for kind in ("output_threshold", "slew_lower_threshold", "slew_upper_threshold"):
                wanted[(stage.output_net, out_edge, _pct(conditions, kind, out_edge))] = None
    # Rounded so that a share's level such as 100 * (1 - 0.8) meets the stages' own 20% probe
    # rather than adding a second probe of the same id.
    for net, edge, pct in extra:
        wanted[(net, edge, round(float(pct), 9))] = None
    key = (reference.net, reference.edge, reference.pct)
    probes = [Probe(f"{edge}/{pct:g}/{net}", net, edge, pct) for (net, edge, pct) in wanted if
              (net, edge, pct) != key]
    return reference, probes


def ring_deck(ring: Ring, conditions: CornerConditions, netlists: dict[str, CellNetlist],
              expected_period: float, skip: int = SKIP, cycles: int = CYCLES,
              extra_probes: tuple[tuple[str, str, float], ...] = ()) -> RingDeck:
    if not ring.stages:
        raise RingSimError(f"ring {ring.name}: no stages; expected the ring order from its reader")
    if not (isinstance(expected_period, (int, float)) and math.isfinite(expected_period)
            and expected_period > 0):
        raise RingSimError(f"ring {ring.name}: expected period {expected_period!r}; "
                           "expected a positive time in seconds")
    if skip < 1 or cycles < 2:
        raise RingSimError(f"ring {ring.name}: skip={skip}, cycles={cycles}; expected skip >= 1 "
                           "and cycles >= 2")
    missing = [s.output_net for s in ring.stages if s.output_net not in ring.wire]
    if missing:
        raise RingSimError(f"ring {ring.name}: no wire load for {', '.join(missing)} "
                           f"({ring.cap_path}); expected every ring net")

    vdd = conditions.vdd
    max_step = expected_period / STEPS_PER_PERIOD
    tstop = (skip + cycles + MARGIN_CYCLES) * expected_period * TSTOP_FACTOR
    first, last = skip + 1, skip + cycles + 1
    reference, probes = _probes(ring, conditions, tuple(extra_probes))
    nodes, enable_node = _nodes(ring)
    instances = _instances(ring, netlists, nodes)

    def volts(pct: float) -> str:
        return num(pct / 100 * vdd)

    # ngspice echoes six significant digits, which late in the run is 0.1 ps of an absolute time.
    # Each crossing i is therefore measured from reference crossing i, and _crossings adds the
    # periods back up.
    def crossings(n: int) -> list[dict]:
        return [dict(name=f"x{n}_{i}", index=i) for i in range(first, last + 1)]

    cells = list(dict.fromkeys(ring.instances.values()))
    text = render(
        "ring.sp.j2", ring=ring.name, stages=len(ring.stages), enable=ring.enable,
        section=conditions.section, temp=num(conditions.temp), options=TRAN_OPTIONS, vdd=num(vdd),
        subckts=[netlists[c].text.rstrip("\n") for c in cells],
        enable_node=enable_node, v_stop=num(vdd if ring.enable_stop else 0.0),
        v_run=num(0.0 if ring.enable_stop else vdd), t_release=num(RELEASE_START),
        t_run=num(RELEASE_START + RELEASE_RAMP),
        instances=instances,
        wires=[(s.output_net, num(ring.wire[s.output_net])) for s in ring.stages],
        tstep=num(max_step), tstop=num(tstop), tmax=num(max_step),
        reference=reference.net, v_reference=volts(reference.pct),
        periods=[dict(name=f"period_{i}", index=i) for i in range(first, last)],
        swings=[s.output_net for s in ring.stages],
        probes=[dict(id=p.id, net=p.net, edge=p.edge, level=volts(p.pct), crossings=crossings(n))
                for n, p in enumerate(probes)],
    )
    deck = Deck(f"ring/{ring.name}/{conditions.corner}", text)
    return RingDeck(deck, ring.name, reference, probes, first, last, expected_period, max_step, tstop,
                    [s.output_net for s in ring.stages])


# RESULTS

def check_periods(ring: str, crossings: list[float], max_step: float) -> list[float]:
    """The periods between successive crossings; a spread past SPREAD_STEPS maximum steps is an error."""
    if len(crossings) < 3:
        raise RingSimError(f"ring {ring}: {len(crossings)} crossings; expected at least 3 for a spread")
    periods = [b - a for a, b in zip(crossings, crossings[1:])]
    if min(periods) <= 0:
        raise RingSimError(f"ring {ring}: crossings out of order ({crossings}); expected them rising")
    spread = max(periods) - min(periods)
    if spread > SPREAD_STEPS * max_step:
        raise RingSimError(f"ring {ring}: the period moves by {spread:.4g} s over {len(periods)} cycles "
                           f"({min(periods):.6g} to {max(periods):.6g} s); expected at most "
                           f"{SPREAD_STEPS} maximum steps ({SPREAD_STEPS * max_step:.4g} s)")
    return periods


def check_swings(bench: RingDeck, ring: str, records: list[Record], vdd: float) -> dict[str, tuple[float, float]]:
    """Each ring net's least and greatest voltage over the averaged cycles. A net that stops short
    of a rail starts its next edge where no table starts one, so the ring is refused."""
    by_id = {r.id: r for r in records}
    swings = {}
    for net in bench.nets:
        record = by_id[f"swing/{net}"]
        low, high = record.require("lo"), record.require("hi")
        if low > SETTLE_FRACTION * vdd or high < (1 - SETTLE_FRACTION) * vdd:
            raise RingSimError(f"ring {ring}: net {net} swings from {low:.4g} to {high:.4g} V over the averaged "
                               f"cycles; expected it within {SETTLE_FRACTION:.0%} of each rail ({vdd:g} V) before "
                               f"its next edge, as every table's input and output edge starts and ends there")
        swings[net] = (low, high)
    return swings


def _crossings(bench: RingDeck, records: list[Record]) -> tuple[list[float], dict[Probe, dict[int, float]]]:
    """The reference crossings and every probe's, in seconds from the first reference crossing."""
    where = f"ring {bench.ring}: deck {bench.deck.name}"
    by_id = {r.id: r for r in records}
    expected = ["period"] + [p.id for p in bench.probes] + [f"swing/{net}" for net in bench.nets]
    missing = [i for i in expected if i not in by_id]
    extra = [i for i in by_id if i not in expected]
    if missing or extra:
        raise RingSimError(f"{where}: records missing {missing or 'none'}, unexpected {extra or 'none'}; "
                           f"expected exactly {', '.join(expected)}")

    def value(record: Record, field: str, what: str) -> float:
        if field not in record.fields:
            raise RingSimError(f"{where}: line {record.line}: record {record.id} has no field {field}; "
                               f"expected {field}=<number>")
        found = record.fields[field]
        if found is None:
            raise RingSimError(f"{where}: line {record.line}: {what} not found before tstop "
                               f"{bench.tstop:.4g} s; expected an oscillating ring whose period is at "
                               f"most about {TSTOP_FACTOR} times the expected {bench.expected_period:.4g} s")
        return found

    reference = bench.reference
    starts = [0.0]
    for i in range(bench.first, bench.last):
        what = f"rise crossing {i + 1} of v({reference.net}) at {reference.pct:g}% of vdd"
        starts.append(starts[-1] + value(by_id["period"], f"p{i}", what))

    times = {}
    for probe in bench.probes:
        record = by_id[probe.id]
        times[probe] = {i: starts[i - bench.first] + value(
            record, f"c{i}", f"{probe.edge} crossing {i} of v({probe.net}) at {probe.pct:g}% of vdd")
            for i in range(bench.first, bench.last + 1)}
    times[reference] = {i: starts[i - bench.first] for i in range(bench.first, bench.last + 1)}
    return starts, times


def closed_ring(bench: RingDeck, ring: Ring, conditions: CornerConditions, records: list[Record],
                cpu_seconds: float) -> ClosedRing:
    starts, times = _crossings(bench, records)
    periods = check_periods(ring.name, starts, bench.max_step)
    period = sum(periods) / len(periods)
    if period < bench.expected_period / TSTOP_FACTOR:
        raise RingSimError(f"ring {ring.name}: period {period:.6g} s is shorter than the expected "
                           f"{bench.expected_period:.6g} s / {TSTOP_FACTOR}, so the maximum step "
                           f"{bench.max_step:.4g} s is too coarse for it; expected a closer expected period")
    by_level = {(p.net, p.edge, p.pct): p for p in times}

    def crossing(net: str, edge: str, kind: str) -> dict[int, float]:
        return times[by_level[(net, edge, _pct(conditions, kind, edge))]]

    delays: dict[str, dict[str, float]] = {}
    transitions: dict[str, dict[str, float]] = {}
    derate = conditions.thresholds.slew_derate_from_library
    for stage in ring.stages:
        delays[stage.instance], transitions[stage.instance] = {}, {}
        for out_edge in EDGES:
            in_edge = _input_edge(stage, out_edge)
            inputs = crossing(stage.input_net, in_edge, "input_threshold")
            outputs = crossing(stage.output_net, out_edge, "output_threshold")
            lower = crossing(stage.output_net, out_edge, "slew_lower_threshold")
            upper = crossing(stage.output_net, out_edge, "slew_upper_threshold")
            arc = f"{stage.instance} {stage.input_pin} {in_edge} -> {stage.output_pin} {out_edge}"
            stage_delays, stage_transitions = [], []
            for i in range(bench.first, bench.last):
                # the output crossing nearest the input's, so that a stage whose output crosses
                # first gets a negative delay rather than one a period late
                t_in = inputs[i]
                j = min(outputs, key=lambda k: abs(outputs[k] - t_in))
                if abs(outputs[j] - t_in) >= period / 2:
                    raise RingSimError(f"ring {ring.name}: {arc}: no {out_edge} crossing of "
                                       f"v({stage.output_net}) measured within half a period of input "
                                       f"crossing {i} ({t_in:.6g} s from cycle {bench.first}); expected one per cycle")
                start, end = (lower[j], upper[j]) if out_edge == "rise" else (upper[j], lower[j])
                if not start < outputs[j] < end:
                    raise RingSimError(f"ring {ring.name}: {arc}: crossing {j} of v({stage.output_net}) "
                                       f"at the slew thresholds ({start:.6g}, {end:.6g} s) does not "
                                       f"enclose its output threshold crossing ({outputs[j]:.6g} s); "
                                       "expected one clean edge a cycle")
                stage_delays.append(outputs[j] - t_in)
                stage_transitions.append((end - start) / derate)
            delays[stage.instance][out_edge] = sum(stage_delays) / len(stage_delays)
            transitions[stage.instance][out_edge] = sum(stage_transitions) / len(stage_transitions)

    swings = check_swings(bench, ring.name, records, conditions.vdd)
    return ClosedRing(ring.name, period, periods, delays, transitions,
                      bench.deck.name, cpu_seconds, bench.first - 1, bench.cycles, bench.max_step, bench.tstop, swings)


def edge_crossings(bench: RingDeck, records: list[Record], net: str, edge: str, levels: list[float],
                   anchor: float) -> list[dict[float, float]]:
    """One ring net's crossings on one edge at each level (% of vdd), one dict per averaged cycle,
    in s from that cycle's crossing at the anchor level. Each crossing is the one nearest the
    anchor's, and the levels must be crossed in order, so a glitch or a missed level is an error."""
    starts, times = _crossings(bench, records)
    periods = check_periods(bench.ring, starts, bench.max_step)
    half = sum(periods) / len(periods) / 2
    by_level = {(p.net, p.edge, round(p.pct, 9)): p for p in times}
    missing = [level for level in [anchor, *levels] if (net, edge, round(level, 9)) not in by_level]
    if missing:
        raise RingSimError(f"ring {bench.ring}: deck {bench.deck.name} has no {edge} probe of {net} at "
                           f"{', '.join(f'{m:g}%' for m in missing)} of vdd; expected them as extra probes")
    found = {level: times[by_level[(net, edge, round(level, 9))]] for level in levels}
    anchors = times[by_level[(net, edge, round(anchor, 9))]]
    order = sorted(levels, reverse=edge == "fall")

    cycles = []
    for i in range(bench.first, bench.last):
        row = {}
        for level in levels:
            j = min(found[level], key=lambda k: abs(found[level][k] - anchors[i]))
            if abs(found[level][j] - anchors[i]) >= half:
                raise RingSimError(f"ring {bench.ring}: no {edge} crossing of v({net}) at {level:g}% of vdd "
                                   f"within half a period of cycle {i}'s crossing at {anchor:g}%; expected "
                                   f"one per cycle")
            row[level] = found[level][j] - anchors[i]
        crossed = [row[level] for level in order]
        if any(b <= a for a, b in zip(crossed, crossed[1:])):
            raise RingSimError(f"ring {bench.ring}: the {edge} edge of v({net}) in cycle {i} crosses "
                               f"{', '.join(f'{level:g}%' for level in order)} of vdd out of order; "
                               f"expected a monotonic edge")
        cycles.append(row)
    return cycles


# RUN

def simulate_ring(ring: Ring, conditions: CornerConditions, netlists: dict[str, CellNetlist],
                  runner: Runner, expected_period: float, skip: int = SKIP,
                  cycles: int = CYCLES) -> ClosedRing:
    bench = ring_deck(ring, conditions, netlists, expected_period, skip, cycles)
    (run,) = runner.run([bench.deck])
    return closed_ring(bench, ring, conditions, run.records, run.cpu_seconds)
