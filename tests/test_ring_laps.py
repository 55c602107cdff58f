import copy
from pathlib import Path
from types import SimpleNamespace

import pytest

from jorocheck.char.characterise import CELLS
from jorocheck.corners import load_kit
from jorocheck.liberty.function import FunctionError, equivalent
from jorocheck.liberty.read import kit_liberty_path, read_library
from jorocheck.ring import laps, sta
from jorocheck.ring import predict as predictor
from jorocheck.ring.loads import LoadError, check_load_range, net_loads
from jorocheck.ring.model import EDGES, inversion_problem
from jorocheck.ring.predict import PredictError, predict, stage_arc
from jorocheck.ring.read import RingError, read_ring

ROOT = Path(__file__).resolve().parents[1]
RINGS = ROOT / "rings"
READ_CASES = ROOT / "tests" / "cases" / "rings"
CORNER = "typ_1p20V_25C"


@pytest.fixture(scope="module")
def kit():
    return read_library(kit_liberty_path(load_kit(), CORNER), cells=list(CELLS))


def ring(name, library):
    return read_ring(RINGS / f"{name}.ring", RINGS / f"{name}.cap", library)


# FIXED POINT

class Stepped:
    """Laps whose slew at the break is each round's input slew times ratio."""

    def __init__(self, ratio):
        self.ratio = ratio
        self.rounds = 0

    def __call__(self, slews):
        self.rounds += 1
        return SimpleNamespace(laps={
            edge: SimpleNamespace(input_slew=slews[edge], output_edge=other,
                                  output_slew=slews[edge] * self.ratio)
            for edge, other in (("rise", "fall"), ("fall", "rise"))})


def settling_ratio(step):
    """The output slew at which the input differs from it by step times the tolerance of it."""
    return 1 / (1 - step * laps.SLEW_TOLERANCE)


@pytest.mark.parametrize("step, settles", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_a_slew_step_just_inside_or_past_the_tolerance(kit, step, settles):
    nor3_5 = ring("nor3_5", kit)
    arcs = {stage.instance: stage_arc(kit, stage) for stage in nor3_5.stages}
    rounds = Stepped(settling_ratio(step))
    if settles:
        _, count = laps.settle_laps(nor3_5, kit, arcs, net_loads(nor3_5, kit), rounds, PredictError)
        assert count == 1
    else:
        with pytest.raises(PredictError, match=rf"did not settle within 0.1% in {laps.MAX_ROUNDS} rounds"):
            laps.settle_laps(nor3_5, kit, arcs, net_loads(nor3_5, kit), rounds, PredictError)
        assert rounds.rounds == laps.MAX_ROUNDS


def test_the_predictor_and_opensta_share_one_fixed_point():
    assert predictor.SLEW_TOLERANCE is sta.SLEW_TOLERANCE is laps.SLEW_TOLERANCE
    assert predictor.MAX_ROUNDS is sta.MAX_ROUNDS is laps.MAX_ROUNDS
    assert predictor.settle_laps is sta.settle_laps is laps.settle_laps


# TIMING GROUP

@pytest.mark.parametrize("name", ["a21oi_b1", "mux2_s"])
def test_opensta_and_the_predictor_take_one_group_for_a_when_arc(kit, name):
    ring_ = ring(name, kit)
    loads = net_loads(ring_, kit)
    predicted = predict(ring_, kit, loads)
    timed = sta.time_ring(ring_, kit, loads)
    whens = {}
    for stage in ring_.stages:
        for edge in EDGES:
            assert timed.stages[stage.instance][edge].when == predicted.lookup_of(stage.instance, edge).when
            whens[stage.instance] = timed.stages[stage.instance][edge].when
    assert any(whens.values()), whens


@pytest.mark.parametrize("first, second, same", [
    ("!A1*A2", "(!A1 * A2)", True),
    ("(!A1 * A2)", "!A1*A2", True),
    ("A1*!A2", "(!A1 * A2)", False),
    ("(!A1 * A2)", "A1*!A2", False),
    ("A", "A*B", False),
    ("A*B", "A", False),
    ("!(A+B)", "!A*!B", True),
])
def test_equivalent_conditions_in_either_order(first, second, same):
    assert equivalent(first, second) is same


def test_a_garbled_condition_fails():
    with pytest.raises(FunctionError):
        equivalent("A1*", "A1")


# ODD INVERSIONS

def even_ring(kit):
    nor3_5 = copy.deepcopy(ring("nor3_5", kit))
    nor3_5.stages[2].sense = "positive_unate"
    return nor3_5


def test_the_predictor_and_opensta_refuse_an_even_ring_alike(kit, monkeypatch):
    even = even_ring(kit)
    problem = inversion_problem(even.stages)
    assert problem.startswith("the ring has 4 inverting stages under its ties (u0, u1, u3, u4)")
    monkeypatch.setattr(sta, "run_round", lambda *args: pytest.fail("OpenSTA ran an even ring"))
    loads = net_loads(even, kit)
    with pytest.raises(PredictError) as predicted:
        predict(even, kit, loads)
    with pytest.raises(sta.StaError) as timed:
        sta.time_ring(even, kit, loads)
    assert str(predicted.value).endswith(problem) and str(timed.value).endswith(problem)


def test_the_reader_refuses_an_even_ring_with_the_same_words(kit):
    with pytest.raises(RingError) as caught:
        read_ring(READ_CASES / "even_inversions.ring", READ_CASES / "base.cap", kit)
    assert "4 inverting stages under its ties" in str(caught.value)


def test_an_odd_ring_has_no_inversion_problem(kit):
    assert inversion_problem(ring("nor3_5", kit).stages) is None


# LOAD RANGE

def heavy_n2(kit, factor):
    """nor3_5 with n2's greater edge load at factor times 420 fF, nor3_1's last index_2 of
    300 fF plus its last interval."""
    nor3_5 = copy.deepcopy(ring("nor3_5", kit))
    pins = max(net_loads(nor3_5, kit)["n2"].values()) - nor3_5.wire["n2"]
    nor3_5.wire["n2"] = 420e-15 * factor - pins
    return nor3_5


@pytest.mark.parametrize("factor, refused", [(1 - 1e-6, False), (1 + 1e-6, True)])
def test_a_load_just_inside_or_past_the_last_interval(kit, factor, refused):
    nor3_5 = heavy_n2(kit, factor)
    arcs = {stage.instance: stage_arc(kit, stage) for stage in nor3_5.stages}
    loads = net_loads(nor3_5, kit)
    if not refused:
        check_load_range(nor3_5, kit, arcs, loads)
        return
    with pytest.raises(LoadError) as caught:
        check_load_range(nor3_5, kit, arcs, loads)
    message = str(caught.value)
    assert message.startswith(f"{nor3_5.cap_path}: net n2 of ring nor3_5 carries 420 fF")
    assert "expected at most 420 fF" in message and "(300 fF)" in message


def test_the_predictor_and_opensta_refuse_a_load_past_it_before_any_lap(kit, monkeypatch):
    nor3_5 = heavy_n2(kit, 1 + 1e-6)
    monkeypatch.setattr(sta, "run_round", lambda *args: pytest.fail("OpenSTA ran past the load range"))
    with pytest.raises(LoadError, match="net n2"):
        predict(nor3_5, kit, net_loads(nor3_5, kit))
    with pytest.raises(LoadError, match="net n2"):
        sta.time_ring(nor3_5, kit, net_loads(nor3_5, kit))


# OPENING COMMENT

def test_the_reader_keeps_the_opening_comment(tmp_path):
    affine = (ROOT / "tests" / "cases" / "ring_predict" / "affine.lib").read_text()
    body = affine.split("*/", 1)[1]
    path = tmp_path / "one.lib"
    path.write_text("\n/* first\n second */\n/* later */" + body)
    assert read_library(path).comment == "first\n second"
    path.write_text(body.lstrip())
    assert read_library(path).comment == ""
