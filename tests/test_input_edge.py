import dataclasses
import re

import pytest

from jorocheck.char import delay
from jorocheck.char.conditions import CellNetlist, CornerConditions
from jorocheck.char.pins import cap_conditions, pincap_deck
from jorocheck.char.plan import COMBINATIONAL, DISABLE, ENABLE, plan_cell
from jorocheck.corners import load_corner, load_kit
from jorocheck.liberty.read import kit_liberty_path, read_library
from jorocheck.netlist import cell_subckt
from jorocheck.waveform import DriverShape, read_shape

CORNER = "typ_1p20V_25C"
CELLS = ("sg13g2_a21oi_1", "sg13g2_ebufn_2")
PINS = (("sg13g2_a21oi_1", "A1"), ("sg13g2_ebufn_2", "A"), ("sg13g2_ebufn_2", "TE_B"))

# The deck writes 9 significant digits, a few 1e-9 of a unit at the kit's shortest slew.
TOLERANCE = 1e-6            # units of the edge, and shares of the swing

SHAPE = read_shape()
RAMP = DriverShape("ramp", tuple(s / 0.6 for s in SHAPE.shares), SHAPE.shares)
ALTER = re.compile(r"^alter @vin\[pwl\] = \[ (.*) \]$", re.M)


# SETUP

@pytest.fixture(scope="module")
def kit():
    return read_library(kit_liberty_path(load_kit(), CORNER), cells=list(CELLS))


@pytest.fixture(scope="module")
def netlists():
    return {cell: CellNetlist(cell, cell_subckt(cell)) for cell in CELLS}


def conditions_of(kit, shape: DriverShape, derate: float | None = None) -> CornerConditions:
    corner = load_corner(CORNER)
    thresholds = kit.thresholds
    if derate is not None:
        thresholds = dataclasses.replace(thresholds, slew_derate_from_library=derate)
    shape.check_thresholds(thresholds)
    return CornerConditions(corner.name, corner.section, corner.vdd, corner.temp, thresholds, shape)


# THE SOURCE

def source_edges(text: str) -> list[list[tuple[float, float]]]:
    """The PWL pairs of every `alter @vin[pwl]` of a deck, in deck order."""
    edges = []
    for line in ALTER.findall(text):
        values = [float(word) for word in line.split()]
        if not values or len(values) % 2:
            raise ValueError(f"alter @vin[pwl] with {len(values)} values; expected time and voltage pairs")
        edges.append(list(zip(values[::2], values[1::2])))
    return edges


def crossing(pairs: list[tuple[float, float]], level: float) -> float:
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if min(v0, v1) <= level <= max(v0, v1) and v0 != v1:
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    raise ValueError(f"the source never crosses {level} V")


def edge_problems(pairs: list[tuple[float, float]], conditions: CornerConditions, in_edge: str, slew: float,
                  shape: DriverShape) -> list[str]:
    """Why a source is not the shape from rail to rail with slew x derate between the slew
    thresholds; the shape is compared point by point, in units and shares."""
    vdd, thresholds = conditions.vdd, conditions.thresholds
    unit = slew * thresholds.slew_derate_from_library
    v_from, v_to = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
    problems = []
    if any(b[0] <= a[0] for a, b in zip(pairs, pairs[1:])):
        problems.append("times do not increase")
    if pairs[0][1] != v_from or pairs[-1][1] != v_to:
        problems.append(f"runs from {pairs[0][1]} V to {pairs[-1][1]} V; expected {v_from} V to {v_to} V")

    # crossings of the slew thresholds
    lower = crossing(pairs, getattr(thresholds, f"slew_lower_threshold_pct_{in_edge}") / 100 * vdd)
    upper = crossing(pairs, getattr(thresholds, f"slew_upper_threshold_pct_{in_edge}") / 100 * vdd)
    span = upper - lower if in_edge == "rise" else lower - upper
    if abs(span - unit) > TOLERANCE * unit:
        problems.append(f"slew thresholds {span:.9g} s apart; expected {unit:.9g} s")

    # the shape, without the level held from t = 0
    edge = pairs[1:] if pairs[0][0] == 0 and len(pairs) > 1 and pairs[1][1] == pairs[0][1] else pairs
    start = edge[0][0]
    points = [((t - start) / unit, (v - v_from) / (v_to - v_from)) for t, v in edge]
    if len(points) != len(shape.points) or any(abs(t - u) > TOLERANCE or abs(s - r) > TOLERANCE
                                               for (t, s), (u, r) in zip(points, shape.points)):
        problems.append(f"not the shape {shape.name} scaled: {points}")
    return problems


# DECKS

def delay_decks(kit, netlists, conditions, timing_type: str) -> list[tuple[str, float, list]]:
    """(input edge, slew, source pairs) of every point of the decks of one timing type, at the kit's
    first, middle and last slew."""
    plans = [plan for cell in CELLS for plan in plan_cell(kit.cell(cell)) if plan.timing_type == timing_type]
    jobs = []
    for plan in plans:
        index_1 = plan.kit_index_1
        slews = [float(index_1[0]), float(index_1[len(index_1) // 2]), float(index_1[-1])]
        jobs += delay.jobs_for(plan, [(slew, float(plan.kit_index_2[0])) for slew in slews])
    decks, index = delay._decks(conditions, netlists, jobs, "edge", 1)
    found = []
    for deck in decks:
        edges = source_edges(deck.text)
        ids = [key[1] for key in index if key[0] == deck.name]
        assert len(edges) == len(ids) == deck.text.count("\ntran "), deck.name
        for point_id, pairs in zip(ids, edges):
            job, _ = index[(deck.name, point_id)]
            found.append((job.in_edge, job.slew, pairs))
    return found


def pincap_decks(kit, netlists, conditions) -> list[tuple[str, float, list]]:
    found = []
    for cell_name, pin in PINS:
        cell = kit.cell(cell_name)
        slew, load, window = cap_conditions(cell, plan_cell(cell), pin)
        deck, index = pincap_deck(conditions, netlists[cell_name], cell, pin, slew, load, window)
        edges = source_edges(deck.text)
        assert len(edges) == len(index) == deck.text.count("\ntran "), deck.name
        found += [(edge, slew, pairs) for (_, edge), pairs in zip(index, edges)]
    return found


def all_decks(kit, netlists, conditions) -> dict[str, list]:
    decks = {kind: delay_decks(kit, netlists, conditions, kind) for kind in (COMBINATIONAL, ENABLE, DISABLE)}
    decks["pincap"] = pincap_decks(kit, netlists, conditions)
    return decks


EDGES_OF = {COMBINATIONAL: {"rise", "fall"}, ENABLE: {"fall"}, DISABLE: {"rise"}, "pincap": {"rise", "fall"}}


# THE SHAPED EDGE

@pytest.mark.parametrize("kind", list(EDGES_OF))
def test_every_source_is_the_shape_with_one_slew_between_the_thresholds(kit, netlists, kind):
    points = all_decks(kit, netlists, conditions_of(kit, SHAPE))[kind]
    assert {edge for edge, _, _ in points} == EDGES_OF[kind]
    for edge, slew, pairs in points:
        assert edge_problems(pairs, conditions_of(kit, SHAPE), edge, slew, SHAPE) == [], (kind, edge, slew)


def test_the_derate_scales_the_edge(kit, netlists):
    conditions = conditions_of(kit, SHAPE, derate=0.5)
    points = delay_decks(kit, netlists, conditions, COMBINATIONAL)
    assert {edge for edge, _, _ in points} == {"rise", "fall"}
    for edge, slew, pairs in points:
        assert edge_problems(pairs, conditions, edge, slew, SHAPE) == []
        # the same source read against a derate of 1 is two slews wide and twice as long
        undone = edge_problems(pairs, dataclasses.replace(conditions, thresholds=kit.thresholds), edge, slew, SHAPE)
        assert len(undone) == 2 and undone[0].startswith("slew thresholds"), undone


@pytest.mark.parametrize("kind", list(EDGES_OF))
def test_a_straight_ramp_of_the_same_slew_is_refused(kit, netlists, kind):
    # the ramp passes the threshold check and so reaches the deck; only the shape check refuses it
    conditions = conditions_of(kit, RAMP)
    points = all_decks(kit, netlists, conditions)[kind]
    assert {edge for edge, _, _ in points} == EDGES_OF[kind]
    for edge, slew, pairs in points:
        problems = edge_problems(pairs, conditions, edge, slew, SHAPE)
        assert len(problems) == 1 and problems[0].startswith("not the shape"), problems
        assert edge_problems(pairs, conditions, edge, slew, RAMP) == []


@pytest.mark.parametrize("by, passes", [(0.5 * TOLERANCE, True), (2 * TOLERANCE, False)])
def test_a_point_moved_past_the_tolerance_is_refused(kit, netlists, by, passes):
    times = list(SHAPE.times)
    times[5] += by
    moved = DriverShape("moved", tuple(times), SHAPE.shares)
    conditions = conditions_of(kit, moved)
    for edge, slew, pairs in delay_decks(kit, netlists, conditions, COMBINATIONAL)[:4]:
        assert (edge_problems(pairs, conditions, edge, slew, SHAPE) == []) == passes


def test_a_garbled_source_fails():
    with pytest.raises(ValueError, match="3 values"):
        source_edges("alter @vin[pwl] = [ 0 0 1e-12 ]\n")
    with pytest.raises(ValueError, match="never crosses"):
        crossing([(0.0, 0.0), (1e-12, 0.1)], 0.6)
    assert source_edges("vin A 0 pwl(0 0 1e-12 0)\n") == []
