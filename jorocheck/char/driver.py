from __future__ import annotations

import hashlib
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jorocheck.char.characterise import CELLS
from jorocheck.char.conditions import TRAN_OPTIONS, CellNetlist, CornerConditions
from jorocheck.char.delay import EDGES, MIN_EXPECTED, RAMP_START, STEPS_PER_WINDOW, WINDOW_K, ramp_time
from jorocheck.corners import check_corner_header, load_corner, load_kit
from jorocheck.errors import JorocheckError
from jorocheck.files import replace_file
from jorocheck.liberty.model import Arc, Cell
from jorocheck.liberty.read import kit_liberty_path, read_library
from jorocheck.netlist import cell_subckt, prepare_cell_netlist
from jorocheck.ring import sim
from jorocheck.ring.flow import RING_DIR
from jorocheck.ring.laps import START_SLEW
from jorocheck.ring.loads import net_loads
from jorocheck.ring.model import Ring
from jorocheck.ring.predict import predict
from jorocheck.ring.read import read_ring
from jorocheck.ring.sim import ClosedRing, RingDeck
from jorocheck.spice.deck import num, render
from jorocheck.spice.run import Deck, Runner
from jorocheck.table import lookup
from jorocheck.waveform import WAVEFORM_FILE, DriverShape

CELL, PIN, OUTPUT = "sg13g2_buf_1", "A", "X"
CORNER = "typ_1p20V_25C"
RING, RING_STAGE = "a21oi_5", "u1"      # the closed-ring stage whose input edge the study shows
TEMPLATE = "driver.sp.j2"
GENERATOR = "jorocheck waveform (jorocheck/char/driver.py)"

# The output's 1% and 99% crossings stand for the shape's first and last points, so the edge has an
# end; the check shares lie between the shape's points and measure how well its segments follow.
SHAPE_SHARES = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 1.0)
MEASURED_SHARES = (0.01,) + SHAPE_SHARES[1:-1] + (0.99,)
CHECK_SHARES = (0.05, 0.15, 0.25, 0.35, 0.45, 0.55, 0.65, 0.75, 0.85, 0.925, 0.97)
SWEEP_LOADS = 25
SETTLE_FRACTION = 0.01


class DriverError(JorocheckError):
    pass


class DriverReach(DriverError):
    pass


@dataclass
class Edge:
    """The output crossings of one transient, by share of the swing, in s."""
    slew_in: float          # s, the ramp's time between the slew thresholds
    load: float             # F
    edge: str
    crossings: dict[float, float]

    @property
    def slew(self) -> float:
        return self.crossings[0.8] - self.crossings[0.2]

    def shape(self, name: str = "", run: str = "") -> DriverShape:
        start, unit = self.crossings[MEASURED_SHARES[0]], self.slew
        times = [(self.crossings[m] - start) / unit for m in MEASURED_SHARES]
        return DriverShape(name, tuple(times), SHAPE_SHARES, run=run)

    def unit_times(self) -> dict[float, float]:
        """Every crossing in units, from the 20% crossing."""
        return {share: (t - self.crossings[0.2]) / self.slew for share, t in self.crossings.items()}


def largest_difference(shape: DriverShape, edge: Edge) -> float:
    """The largest time difference between the edge and the shape over the shape's inner shares,
    in units, each from its own 20% crossing."""
    own = edge.shape()
    return max(abs(own.time_at(x) - own.time_at(0.2) - shape.time_at(x) + shape.time_at(0.2))
               for x in SHAPE_SHARES[1:-1])


def fit_error(shape: DriverShape, edge: Edge) -> float:
    """The largest share-of-swing error of the shape's segments at the check crossings."""
    start, unit = edge.crossings[MEASURED_SHARES[0]], edge.slew
    times = np.array(shape.times)
    shares = np.array(shape.shares)
    return max(abs(float(np.interp((edge.crossings[s] - start) / unit, times, shares)) - s) for s in CHECK_SHARES)


# DECKS

def _levels(vdd: float) -> list[dict]:
    shares = sorted(set(MEASURED_SHARES + CHECK_SHARES))
    return [dict(share=s, volts={"rise": num(s * vdd), "fall": num((1 - s) * vdd)}) for s in shares]


def _window(conditions: CornerConditions, arc: Arc, slew: float, load: float, edge: str) -> float:
    delay = lookup(arc.tables[f"cell_{edge}"], slew, load)
    transition = lookup(arc.tables[f"{edge}_transition"], slew, load)
    return WINDOW_K * (max(delay, MIN_EXPECTED) + max(transition, MIN_EXPECTED))


def edge_deck(conditions: CornerConditions, netlist: CellNetlist, arc: Arc, slew: float, loads: list[float],
              edge: str, label: str) -> Deck:
    """A straight ramp into A, one transient per load on X."""
    vdd = conditions.vdd
    ramp = ramp_time(conditions, slew, edge)
    points = []
    for n, load in enumerate(loads):
        tstop = RAMP_START + ramp + _window(conditions, arc, slew, load, edge)
        points.append(dict(id=f"p{n}", edge=edge, load=num(load),
                           v0=num(0.0 if edge == "rise" else vdd), v1=num(vdd if edge == "rise" else 0.0),
                           t0=num(RAMP_START), t1=num(RAMP_START + ramp), tstep=num(tstop / STEPS_PER_WINDOW),
                           tstop=num(tstop), tend=num(tstop * (1 - 1e-6))))
    text = render(TEMPLATE, cell=CELL, pin=PIN, output=OUTPUT, section=conditions.section,
                  subckt=netlist.text.rstrip("\n"), temp=num(conditions.temp), options=TRAN_OPTIONS,
                  vdd=num(vdd), ports=netlist.instance_ports(), points=points, levels=_levels(vdd))
    return Deck(label, text)


def read_edges(conditions: CornerConditions, deck: Deck, records: list, slew: float, loads: list[float],
               edge: str) -> list[Edge]:
    shares = sorted(set(MEASURED_SHARES + CHECK_SHARES))
    if len(records) != len(loads):
        raise DriverError(f"{deck.name}: {len(records)} records for {len(loads)} loads")
    rail = conditions.vdd if edge == "rise" else 0.0
    edges = []
    for record, load in zip(records, loads):
        end = record.require("vend")
        if abs(end - rail) > SETTLE_FRACTION * conditions.vdd:
            raise DriverError(f"{deck.name} {record.id}: X ends at {end:.4g} V, not within 1% of the swing "
                              f"of {rail:g} V")
        crossings = {share: record.require(f"c{n}") for n, share in enumerate(shares)}
        edges.append(Edge(slew, load, edge, crossings))
    return edges


# SHAPES

def load_for(edges: list[Edge], slew: float) -> float:
    """The load at which the output's time between the slew thresholds is `slew`, interpolated on
    log load through a sweep whose output slews rise with load."""
    slews = [e.slew for e in edges]
    if any(b <= a for a, b in zip(slews, slews[1:])):
        raise DriverError("the output slew of the load sweep does not rise with the load")
    if not slews[0] <= slew <= slews[-1]:
        raise DriverReach(f"an output slew of {slew * 1e12:.1f} ps lies outside the sweep's "
                          f"{slews[0] * 1e12:.1f} to {slews[-1] * 1e12:.1f} ps")
    logs = [math.log(e.load) for e in edges]
    return math.exp(float(np.interp(slew, slews, logs)))


def sweep_loads(arc: Arc) -> list[float]:
    index_2 = arc.tables["cell_rise"].index_2
    return list(np.geomspace(index_2[0], index_2[-1], SWEEP_LOADS))


def driver_edges(s: Setting, cases: list[tuple[float, str]]) -> list[Edge | str]:
    """buf_1 driven by a ramp of each slew, into the load that makes its own output slew that slew;
    where no load of the kit's index_2 range does, the reason in place of the edge."""
    loads = sweep_loads(s.arc)
    sweeps = [edge_deck(s.conditions, s.netlist, s.arc, slew, loads, edge,
                        f"driver/sweep/{s.conditions.corner}/{edge}/{slew * 1e12:.4g}ps") for slew, edge in cases]
    chosen: list[float | str] = []
    for (slew, edge), deck, result in zip(cases, sweeps, s.runner.run(sweeps)):
        try:
            chosen.append(load_for(read_edges(s.conditions, deck, result.records, slew, loads, edge), slew))
        except DriverReach as reason:
            chosen.append(str(reason))
    shapes = {n: edge_deck(s.conditions, s.netlist, s.arc, slew, [chosen[n]], edge,
                           f"driver/shape/{s.conditions.corner}/{edge}/{slew * 1e12:.4g}ps")
              for n, (slew, edge) in enumerate(cases) if not isinstance(chosen[n], str)}
    results = dict(zip(shapes, s.runner.run(list(shapes.values()))))
    edges: list[Edge | str] = []
    for n, (slew, edge) in enumerate(cases):
        if n in shapes:
            edges.append(read_edges(s.conditions, shapes[n], results[n].records, slew, [chosen[n]], edge)[0])
        else:
            edges.append(chosen[n])
    return edges


def middle_slew(arc: Arc) -> float:
    """The middle of the kit's index_1 on a log axis."""
    index_1 = arc.tables["cell_rise"].index_1
    return math.sqrt(index_1[0] * index_1[-1])


@dataclass
class Setting:
    conditions: CornerConditions
    netlist: CellNetlist
    arc: Arc
    runner: Runner


def setting(build: Path, jobs: int | None, corner_name: str = CORNER) -> Setting:
    corner = load_corner(corner_name)
    kit = read_library(kit_liberty_path(load_kit(), corner_name), cells=[CELL])
    check_corner_header(corner, kit)
    conditions = CornerConditions(corner.name, corner.section, corner.vdd, corner.temp, kit.thresholds)
    cell: Cell = kit.cell(CELL)
    arcs = [arc for arc in cell.pins[OUTPUT].arcs if arc.related_pin == PIN]
    if len(arcs) != 1:
        raise DriverError(f"{CELL}: {len(arcs)} {PIN}->{OUTPUT} arcs in the kit's Liberty; expected one")
    runner = Runner(build, jobs)
    runner.prepare()
    netlist = CellNetlist(CELL, prepare_cell_netlist(CELL, build / "netlists"))
    return Setting(conditions, netlist, arcs[0], runner)


# THE FILE

def write_shape(path: Path, shape: DriverShape, edge: Edge, deck_text: str, corner: str, section: str,
                fit: float) -> None:
    points = ",\n".join(f"  [{t:.6f}, {s:g}]" for t, s in shape.points)
    text = (f"# Generated by `jorocheck waveform` (jorocheck/char/driver.py) from run {shape.run}. "
            f"Do not edit: run it again.\n"
            f'name = "{shape.name}"\n'
            f'cell = "{CELL}"\n'
            f'corner = "{corner}"\n'
            f'section = "{section}"\n'
            f'run = "{shape.run}"\n'
            f'generator = "{GENERATOR}"\n'
            f'deck_sha256 = "{hashlib.sha256(deck_text.encode()).hexdigest()}"\n'
            f"input_slew_ps = {edge.slew_in * 1e12:.4f}      # the straight ramp into A\n"
            f"load_ff = {edge.load * 1e15:.4f}\n"
            f"output_slew_ps = {edge.slew * 1e12:.4f}    # X, between the 20% and 80% crossings\n"
            f"fit_error = {fit:.4f}           # largest share of the swing between the points\n"
            f"# [time in units of the 20-80% time, share of the swing]; the falling edge is this one mirrored\n"
            f"points = [\n{points},\n]\n")
    replace_file(path, text)


def generate(build: Path, jobs: int | None, run_id: str, path: Path = WAVEFORM_FILE) -> tuple[DriverShape, float]:
    s = setting(build, jobs)
    slew = middle_slew(s.arc)
    edge = driver_edges(s, [(slew, "rise")])[0]
    if isinstance(edge, str):
        raise DriverError(edge)
    shape = edge.shape("jorocheck_buf_1", run_id)
    shape.check_thresholds(s.conditions.thresholds)
    fit = fit_error(shape, edge)
    deck = edge_deck(s.conditions, s.netlist, s.arc, slew, [edge.load], "rise", "driver/shape")
    write_shape(path, shape, edge, deck.text, s.conditions.corner, s.conditions.section, fit)
    return shape, fit


def study(build: Path, jobs: int | None, shape: DriverShape) -> list[dict]:
    """buf_1's own shape at every slew of the kit's index_1, on both edges, against the committed one:
    the largest time difference over the shape's shares, in units, each from the 20% crossing."""
    s = setting(build, jobs)
    cases = [(float(slew), edge) for slew in s.arc.tables["cell_rise"].index_1 for edge in ("rise", "fall")]
    rows = []
    for (slew, edge_name), edge in zip(cases, driver_edges(s, cases)):
        row = dict(slew_ps=slew * 1e12, edge=edge_name)
        if isinstance(edge, str):
            rows.append(dict(row, reason=edge))
            continue
        rows.append(dict(row, load_ff=edge.load * 1e15, output_slew_ps=edge.slew * 1e12, units=edge.unit_times(),
                         worst_units=largest_difference(shape, edge), fit_error=fit_error(shape, edge)))
    return rows


# THE CLOSED RING

def level_pct(share: float, edge: str) -> float:
    """The level, in % of vdd, at which an edge crosses a share of its swing; a falling edge is
    the rising one mirrored."""
    return round(100 * (share if edge == "rise" else 1 - share), 9)


def ring_probes(net: str) -> tuple[tuple[str, str, float], ...]:
    shares = sorted(set(MEASURED_SHARES + CHECK_SHARES))
    return tuple((net, edge, level_pct(share, edge)) for edge in EDGES for share in shares)


def ring_edges(bench: RingDeck, ring: Ring, closed: ClosedRing, loads: dict[str, dict[str, float]],
               net: str, records: list) -> dict[str, Edge]:
    """A ring net's own edges, by edge of the net, each the mean over the averaged cycles of its
    crossings from the 20% one. An edge's slew_in is the 20-80% time of its driver's own input
    and its load the net's load from the kit's pin capacitances."""
    by_output = {stage.output_net: stage for stage in ring.stages}
    if net not in by_output:
        raise DriverError(f"ring {ring.name}: no stage drives {net}; expected a ring net "
                          f"({', '.join(by_output)})")
    driver = by_output[net]
    feeder = by_output[driver.input_net]
    shares = sorted(set(MEASURED_SHARES + CHECK_SHARES))
    edges = {}
    for edge in EDGES:
        levels = [level_pct(share, edge) for share in shares]
        cycles = sim.edge_crossings(bench, records, net, edge, levels, level_pct(0.2, edge))
        crossings = {share: sum(cycle[level] for cycle in cycles) / len(cycles)
                     for share, level in zip(shares, levels)}
        slew_in = closed.transitions[feeder.instance][driver.output_edge(edge)]
        edges[edge] = Edge(slew_in, loads[net][edge], edge, crossings)
    return edges


@dataclass
class RingSetting:
    ring: Ring
    conditions: CornerConditions
    net: str                                    # the stage's input net
    loads: dict[str, dict[str, float]]          # net -> edge -> F, from the kit's pin capacitances
    netlists: dict[str, CellNetlist]
    period: float                               # s, expected from the kit's Liberty


def ring_setting(ring_name: str = RING, instance: str = RING_STAGE) -> RingSetting:
    """A ring as the ring flow takes it: the kit's Liberty and netlists, and the kit's period as the
    expected one."""
    corner = load_corner(CORNER)
    kit = read_library(kit_liberty_path(load_kit(), CORNER), cells=list(CELLS))
    check_corner_header(corner, kit)
    conditions = CornerConditions(corner.name, corner.section, corner.vdd, corner.temp, kit.thresholds)
    ring = read_ring(RING_DIR / f"{ring_name}.ring", RING_DIR / f"{ring_name}.cap", kit)
    loads = net_loads(ring, kit)
    netlists = {cell: CellNetlist(cell, cell_subckt(cell)) for cell in sorted(set(ring.instances.values()))}
    return RingSetting(ring, conditions, ring.stage(instance).input_net, loads, netlists,
                       predict(ring, kit, loads, start_slew=START_SLEW).period)


def ring_bench(s: RingSetting) -> RingDeck:
    """The ring flow's deck of the ring, with probes on the net at every share of both edges."""
    bench = sim.ring_deck(s.ring, s.conditions, s.netlists, s.period, extra_probes=ring_probes(s.net))
    bench.deck = Deck(f"driver/ring/{s.ring.name}/{s.conditions.corner}/{s.net}", bench.deck.text)
    return bench


def ring_study(build: Path, jobs: int | None, shape: DriverShape, ring_name: str = RING,
               instance: str = RING_STAGE) -> dict:
    """The input edge of one stage of a closed ring, both edges (the falling one mirrored), against
    the committed shape."""
    s = ring_setting(ring_name, instance)
    bench = ring_bench(s)
    (run,) = Runner(build, jobs).run([bench.deck])
    closed = sim.closed_ring(bench, s.ring, s.conditions, run.records, run.cpu_seconds)
    edges = ring_edges(bench, s.ring, closed, s.loads, s.net, run.records)
    return dict(ring=s.ring.name, instance=instance, net=s.net, period_ps=closed.period * 1e12, deck=bench.deck.name,
                edges={edge: dict(edge=e, slew_ps=e.slew * 1e12, driver_input_slew_ps=e.slew_in * 1e12,
                                  load_ff=e.load * 1e15, units=e.unit_times(),
                                  worst_units=largest_difference(shape, e), fit_error=fit_error(shape, e))
                       for edge, e in edges.items()})
