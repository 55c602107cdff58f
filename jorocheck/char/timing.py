"""Delay and transition runs of one related pin, and the Liberty tables built from them.

Measurement definitions (Method, "Delay and transition"): a straight input ramp, rail to
rail, whose time between the input edge's slew thresholds is index_1 x slew_derate_from_library;
delay from the input crossing input_threshold_pct to the output crossing output_threshold_pct;
transition = output time between slew_lower and slew_upper threshold_pct, divided by the derate.
Each point and input edge is its own transient from its own DC operating point; the window is the
whole ramp plus WINDOW_K x (expected delay + expected transition) from the kit's table, and the output
must end within SETTLE_FRACTION of its rail. A miss doubles the window, at most MAX_DOUBLINGS times,
then is an error.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from jorocheck.char.plan import PinPlan, output_edge, parse_state
from jorocheck.char.setup import TRAN_OPTIONS, CellNetlist, CharSetup
from jorocheck.liberty.model import Table
from jorocheck.spice.deck import num, render
from jorocheck.spice.run import Deck, Runner
from jorocheck.table import lookup

WINDOW_K = 4
MAX_DOUBLINGS = 2
SETTLE_FRACTION = 0.01
STEPS_PER_WINDOW = 1000
RAMP_START = 10e-12          # s: the ramp starts after the DC point at t = 0
MIN_EXPECTED = 10e-12        # s: floor on the kit's expected delay and transition for the window
POINTS_PER_DECK = 40
EDGES = ("rise", "fall")


class TimingError(RuntimeError):
    pass


def point_key(slew: float, load: float) -> tuple[float, float]:
    return (float(f"{slew:.9e}"), float(f"{load:.9e}"))


@dataclass(frozen=True)
class Result:
    out_edge: str
    delay: float            # s
    transition: float       # s, after the derate (a table value)


def ramp_time(setup: CharSetup, slew: float, in_edge: str) -> float:
    th = setup.thresholds
    lo = getattr(th, f"slew_lower_threshold_pct_{in_edge}")
    hi = getattr(th, f"slew_upper_threshold_pct_{in_edge}")
    return slew * th.slew_derate_from_library / ((hi - lo) / 100.0)


def expected(pp: PinPlan, out_edge: str, slew: float, load: float) -> tuple[float, float]:
    """The kit's own delay and transition at a point (the largest over the pin's groups): window only."""
    d = max(lookup(g.arc.tables[f"cell_{out_edge}"], slew, load) for g in pp.groups)
    t = max(lookup(g.arc.tables[f"{out_edge}_transition"], slew, load) for g in pp.groups)
    return max(d, MIN_EXPECTED), max(t, MIN_EXPECTED)


def _deck_point(setup: CharSetup, pp: PinPlan, state: str, pid: str, slew: float, load: float,
                in_edge: str, factor: int) -> dict:
    vdd, th = setup.vdd, setup.thresholds
    out_edge = output_edge(pp, state, in_edge)
    if out_edge is None:
        raise TimingError(f"{pp.key} in state {state}: a {in_edge} input edge does not move the output")
    ramp = ramp_time(setup, slew, in_edge)
    d_exp, t_exp = expected(pp, out_edge, slew, load)
    t1 = RAMP_START + ramp
    tstop = t1 + factor * WINDOW_K * (d_exp + t_exp)
    lo = getattr(th, f"slew_lower_threshold_pct_{out_edge}") / 100 * vdd
    hi = getattr(th, f"slew_upper_threshold_pct_{out_edge}") / 100 * vdd
    return dict(
        id=pid, v0=num(0.0 if in_edge == "rise" else vdd), v1=num(vdd if in_edge == "rise" else 0.0),
        t0=num(RAMP_START), t1=num(t1), load=num(load),
        tstep=num(tstop / STEPS_PER_WINDOW), tstop=num(tstop), tend=num(tstop * (1 - 1e-6)),
        in_edge=in_edge, out_edge=out_edge,
        vin_mid=num(getattr(th, f"input_threshold_pct_{in_edge}") / 100 * vdd),
        vout_mid=num(getattr(th, f"output_threshold_pct_{out_edge}") / 100 * vdd),
        vs_from=num(lo if out_edge == "rise" else hi), vs_to=num(hi if out_edge == "rise" else lo),
    )


def delay_deck(setup: CharSetup, netlist: CellNetlist, pp: PinPlan, state: str, points: list[dict],
               label: str) -> Deck:
    side = parse_state(state)
    sides = [(name, num(setup.vdd if side[name] else 0.0)) for name in pp.inputs if name != pp.related_pin]
    text = render("delay.sp.j2", cell=pp.cell, pin=pp.related_pin, output=pp.output, state=state or "-",
                  section=setup.section, subckt=netlist.text.rstrip("\n"), temp=num(setup.temp),
                  options=TRAN_OPTIONS, vdd=num(setup.vdd), sides=sides, ports=netlist.instance_ports(),
                  points=points)
    return Deck(label, text)


@dataclass
class Job:
    pp: PinPlan
    state: str
    slew: float
    load: float
    in_edge: str


def run_points(setup: CharSetup, netlists: dict[str, CellNetlist], runner: Runner, jobs: list[Job],
               stage: str) -> dict[tuple, Result]:
    """Simulate every job, doubling missed windows; returns {(pin key, state, slew, load, edge): Result}."""
    results: dict[tuple, Result] = {}
    pending = list(jobs)
    for doubling in range(MAX_DOUBLINGS + 1):
        factor = 2 ** doubling
        decks, index = _decks(setup, netlists, pending, stage, factor)
        missed = []
        for deck, rr in zip(decks, runner.run(decks)):
            for rec in rr.records:
                job, out_edge = index[(deck.name, rec.id)]
                d, s, vend = (rec.fields.get(k) for k in ("d", "s", "vend"))
                rail = setup.vdd if out_edge == "rise" else 0.0
                if d is None or s is None or vend is None or abs(vend - rail) > SETTLE_FRACTION * setup.vdd:
                    missed.append((job, deck.name, rec.id, d, s, vend))
                    continue
                key = (job.pp.key, job.state, *point_key(job.slew, job.load), job.in_edge)
                results[key] = Result(out_edge, d, s / setup.thresholds.slew_derate_from_library)
        if not missed:
            return results
        pending = [m[0] for m in missed]
    lines = [f"  {deck} {rid}: delay={d} transition={s} end={vend}" for _, deck, rid, d, s, vend in missed[:10]]
    raise TimingError(f"{len(missed)} points did not settle or measure after {MAX_DOUBLINGS} doublings of "
                      f"the window:\n" + "\n".join(lines))


def _decks(setup, netlists, jobs, stage, factor):
    groups: dict[tuple, list[Job]] = {}
    for job in jobs:
        groups.setdefault((job.pp.key, job.state), []).append(job)
    decks, index = [], {}
    for (key, state), js in groups.items():
        for c in range(0, len(js), POINTS_PER_DECK):
            chunk = js[c:c + POINTS_PER_DECK]
            pp = chunk[0].pp
            label = f"delay/{key}/{state or '-'}/{stage}/x{factor}/{c // POINTS_PER_DECK}"
            pts = []
            for n, job in enumerate(chunk):
                pid = f"p{n}"
                p = _deck_point(setup, pp, state, pid, job.slew, job.load, job.in_edge, factor)
                pts.append(p)
                index[(label, pid)] = (job, p["out_edge"])
            decks.append(delay_deck(setup, netlists[pp.cell], pp, state, pts, label))
    return decks, index


def jobs_for(pp: PinPlan, points: list[tuple[float, float]]) -> list[Job]:
    return [Job(pp, state, s, c, e) for state in pp.states for (s, c) in points for e in EDGES]


def group_value(results: dict, pp: PinPlan, states: list[str], table: str, slew: float, load: float) -> float:
    """A table entry of a timing() group: the slowest of its side states and input edges that make the
    table's output edge (a non_unate arc takes the slower input edge; an arc without `when` beside
    conditional ones, the slowest side state)."""
    out_edge = "rise" if table in ("cell_rise", "rise_transition") else "fall"
    vals = []
    for state in states:
        for e in EDGES:
            r = results.get((pp.key, state, *point_key(slew, load), e))
            if r is None:
                if output_edge(pp, state, e) == out_edge:
                    raise TimingError(f"{pp.key} {state} {e} at ({slew:.4g} s, {load:.4g} F): no run")
                continue
            if r.out_edge == out_edge:
                vals.append(r.delay if table.startswith("cell_") else r.transition)
    if not vals:
        raise TimingError(f"{pp.key} {table}: no side state of {states} makes an output {out_edge}")
    return max(vals)


def build_table(results: dict, pp: PinPlan, states: list[str], table: str,
                index_1: np.ndarray, index_2: np.ndarray, template: str) -> Table:
    values = np.array([[group_value(results, pp, states, table, s, c) for c in index_2] for s in index_1])
    return Table("input_net_transition", np.array(index_1), values, "total_output_net_capacitance",
                 np.array(index_2), template)
