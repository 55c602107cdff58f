from __future__ import annotations

from dataclasses import dataclass

from jorocheck.char.conditions import TRAN_OPTIONS, CellNetlist, CornerConditions
from jorocheck.char.plan import COMBINATIONAL, DISABLE, ENABLE, ArcPlan, output_edge, parse_state
from jorocheck.errors import JorocheckError
from jorocheck.spice.deck import num, render
from jorocheck.spice.run import Deck, Runner
from jorocheck.table import lookup

WINDOW_K = 4
MAX_DOUBLINGS = 2
SETTLE_FRACTION = 0.01
STEPS_PER_WINDOW = 1000
RAMP_START = 10e-12          # s, after the DC point at t = 0
MIN_EXPECTED = 10e-12        # s, floor on the kit's expected delay and transition in a window
POINTS_PER_DECK = 40
EDGES = ("rise", "fall")
DELAY_TEMPLATE = "delay.sp.j2"
THREE_STATE_TEMPLATE = "three_state.sp.j2"
TEMPLATES = (DELAY_TEMPLATE, THREE_STATE_TEMPLATE)

# three_state_disable, our own definition: the released output leaves its driven level through a
# 10 kOhm pull to the other rail. Delay and transition use the library's thresholds as fractions of
# the way from the output's DC level (the driver fights the pull) to the pull's rail.
PULL_RESISTANCE = 10e3       # Ohm


class DelayRunError(JorocheckError, RuntimeError):
    pass


def point_key(slew: float, load: float) -> tuple[float, float]:
    return (float(f"{slew:.9e}"), float(f"{load:.9e}"))


@dataclass(frozen=True)
class Result:
    out_edge: str
    delay: float            # s
    transition: float       # s, after the derate (a table value)


@dataclass
class Job:
    plan: ArcPlan
    state: str
    slew: float
    load: float
    in_edge: str

    @property
    def key(self) -> tuple:
        return (self.plan.key, self.state, *point_key(self.slew, self.load), self.in_edge)


def ramp_time(conditions: CornerConditions, slew: float, in_edge: str) -> float:
    """The whole rail-to-rail straight ramp whose time between the slew thresholds is slew x derate
    (the driver shape's own deck and the ring checks; characterisation decks use the shape)."""
    thresholds = conditions.thresholds
    lower = getattr(thresholds, f"slew_lower_threshold_pct_{in_edge}")
    upper = getattr(thresholds, f"slew_upper_threshold_pct_{in_edge}")
    return slew * thresholds.slew_derate_from_library / ((upper - lower) / 100.0)


def expected(plan: ArcPlan, out_edge: str, slew: float, load: float) -> tuple[float, float]:
    """The kit's delay and transition at a point, the largest over the plan's groups; sizes windows
    only. The kit's index_2 holds its own pin capacitance, so the lookup adds it to the load. A
    disable window adds the pull's time constant, which the kit's tables do not show."""
    total = load + plan.kit_pin_capacitance[out_edge]
    delay = max(lookup(g.arc.tables[f"cell_{out_edge}"], slew, total) for g in plan.groups)
    transition = max(lookup(g.arc.tables[f"{out_edge}_transition"], slew, total) for g in plan.groups)
    if plan.timing_type == DISABLE:
        tau = PULL_RESISTANCE * total
        delay, transition = delay + tau, transition + 2 * tau
    return max(delay, MIN_EXPECTED), max(transition, MIN_EXPECTED)


def jobs_for(plan: ArcPlan, points: list[tuple[float, float]], states: list[str] | None = None,
             out_edge: str | None = None) -> list[Job]:
    """A job per state, point and input edge that moves the output (to out_edge, where given)."""
    jobs = []
    for state in plan.states if states is None else states:
        edges = [edge for edge in EDGES if output_edge(plan, state, edge) is not None
                 and (out_edge is None or output_edge(plan, state, edge) == out_edge)]
        jobs += [Job(plan, state, slew, load, edge) for (slew, load) in points for edge in edges]
    return jobs


# DECKS

def _deck_point(conditions: CornerConditions, job: Job, point_id: str, factor: int) -> dict:
    vdd, thresholds = conditions.vdd, conditions.thresholds
    in_edge = job.in_edge
    out_edge = output_edge(job.plan, job.state, in_edge)
    if out_edge is None:
        raise DelayRunError(f"{job.plan.key} in state {job.state}: a {in_edge} input edge does not "
                            f"move the output")
    pwl, t1 = conditions.input_edge(job.slew, in_edge, RAMP_START)
    delay, transition = expected(job.plan, out_edge, job.slew, job.load)
    tstop = t1 + factor * WINDOW_K * (delay + transition)
    lower = getattr(thresholds, f"slew_lower_threshold_pct_{out_edge}") / 100 * vdd
    upper = getattr(thresholds, f"slew_upper_threshold_pct_{out_edge}") / 100 * vdd
    return dict(
        id=point_id, pwl=pwl, load=num(job.load), tdc=num(0.5 * RAMP_START),
        tstep=num(tstop / STEPS_PER_WINDOW), tstop=num(tstop), tend=num(tstop * (1 - 1e-6)),
        in_edge=in_edge, out_edge=out_edge,
        vin_mid=num(getattr(thresholds, f"input_threshold_pct_{in_edge}") / 100 * vdd),
        vout_mid=num(getattr(thresholds, f"output_threshold_pct_{out_edge}") / 100 * vdd),
        vs_from=num(lower if out_edge == "rise" else upper), vs_to=num(upper if out_edge == "rise" else lower),
    )


def delay_deck(conditions: CornerConditions, netlist: CellNetlist, plan: ArcPlan, state: str,
               points: list[dict], label: str) -> Deck:
    side = parse_state(state)
    sides = [(name, num(conditions.vdd if side[name] else 0.0)) for name in plan.inputs
             if name != plan.related_pin]
    common = dict(cell=plan.cell, pin=plan.related_pin, output=plan.output, state=state or "-",
                  section=conditions.section, subckt=netlist.text.rstrip("\n"), temp=num(conditions.temp),
                  options=TRAN_OPTIONS, vdd=num(conditions.vdd), sides=sides, ports=netlist.instance_ports(),
                  points=points)
    if plan.timing_type == COMBINATIONAL:
        return Deck(label, render(DELAY_TEMPLATE, **common))

    # one output edge per state: an enable drives the output from the other rail, a disable releases it
    out_edges = {p["out_edge"] for p in points}
    if len(out_edges) != 1:
        raise DelayRunError(f"{plan.key} in state {state}: {sorted(out_edges)} output edges in one deck")
    out_edge = out_edges.pop()
    thresholds = conditions.thresholds
    start = pull_to = v_pull = None
    if plan.timing_type == ENABLE:
        start = num(0.0 if out_edge == "rise" else conditions.vdd)
    elif plan.timing_type == DISABLE:
        pull_to = "vdd" if out_edge == "rise" else "0"
        v_pull = num(conditions.vdd if out_edge == "rise" else 0.0)
    else:
        raise DelayRunError(f"{plan.key}: timing_type {plan.timing_type} has no deck")
    return Deck(label, render(
        THREE_STATE_TEMPLATE, timing_type=plan.timing_type, start=start, pull_to=pull_to,
        pull=num(PULL_RESISTANCE), v_pull=v_pull,
        output_fraction=num(getattr(thresholds, f"output_threshold_pct_{out_edge}") / 100),
        slew_lower=num(getattr(thresholds, f"slew_lower_threshold_pct_{out_edge}") / 100),
        slew_upper=num(getattr(thresholds, f"slew_upper_threshold_pct_{out_edge}") / 100), **common))


def _decks(conditions, netlists, jobs, step, factor):
    by_state: dict[tuple, list[Job]] = {}
    for job in jobs:
        by_state.setdefault((job.plan.key, job.state), []).append(job)
    decks, index = [], {}
    for (key, state), state_jobs in by_state.items():
        for first in range(0, len(state_jobs), POINTS_PER_DECK):
            chunk = state_jobs[first:first + POINTS_PER_DECK]
            plan = chunk[0].plan
            label = f"delay/{key}/{state or '-'}/{step}/x{factor}/{first // POINTS_PER_DECK}"
            points = []
            for n, job in enumerate(chunk):
                point = _deck_point(conditions, job, f"p{n}", factor)
                points.append(point)
                index[(label, point["id"])] = (job, point["out_edge"])
            decks.append(delay_deck(conditions, netlists[plan.cell], plan, state, points, label))
    return decks, index


# RUNS

def run_points(conditions: CornerConditions, netlists: dict[str, CellNetlist], runner: Runner,
               jobs: list[Job], step: str) -> dict[tuple, Result]:
    """Every job, its window doubled where the output did not settle; keyed by Job.key."""
    results: dict[tuple, Result] = {}
    pending = list(jobs)
    for doubling in range(MAX_DOUBLINGS + 1):
        decks, index = _decks(conditions, netlists, pending, step, 2 ** doubling)
        missed = []
        for deck, run in zip(decks, runner.run(decks)):
            for record in run.records:
                job, out_edge = index[(deck.name, record.id)]
                delay, transition, end = (record.fields.get(k) for k in ("d", "s", "vend"))
                rail = conditions.vdd if out_edge == "rise" else 0.0
                if delay is None or transition is None or end is None \
                        or abs(end - rail) > SETTLE_FRACTION * conditions.vdd:
                    missed.append((job, deck.name, record.id, delay, transition, end))
                    continue
                results[job.key] = Result(out_edge, delay,
                                          transition / conditions.thresholds.slew_derate_from_library)
        if not missed:
            return results
        pending = [m[0] for m in missed]
    _, deck, point_id, delay, transition, end = missed[0]
    raise DelayRunError(f"{len(missed)} points did not settle or measure after {MAX_DOUBLINGS} doublings "
                        f"of the window; first: {deck} {point_id} delay={delay} transition={transition} "
                        f"end={end}")
