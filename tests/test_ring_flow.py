import copy
from pathlib import Path

import pytest

from jorocheck.char.characterise import CELLS
from jorocheck.corners import load_kit
from jorocheck.liberty.read import kit_liberty_path, read_library
from jorocheck.ring import flow
from jorocheck.ring.loads import net_loads
from jorocheck.ring.predict import predict
from jorocheck.ring.read import read_ring
from jorocheck.ring.sta import START_SLEW, time_ring

RINGS = Path("rings")
AFFINE = Path(__file__).parent / "cases" / "ring_predict" / "affine.lib"


@pytest.fixture(scope="module")
def kit():
    return read_library(kit_liberty_path(load_kit(), "typ_1p20V_25C"), cells=list(CELLS))


@pytest.fixture(scope="module")
def nor3_5(kit):
    return read_ring(RINGS / "nor3_5.ring", RINGS / "nor3_5.cap", kit)


def loads_of(ring, library):
    return net_loads(ring, library)


@pytest.fixture(scope="module")
def timed(kit, nor3_5):
    return time_ring(nor3_5, kit, loads_of(nor3_5, kit))


# CROSS-CHECK AGAINST OPENSTA

def test_our_lookups_reproduce_opensta_on_nor3_5(kit, nor3_5, timed):
    assert flow.compare_lookups(nor3_5, kit, timed) <= flow.LOOKUP_AGREEMENT


@pytest.mark.parametrize("factor, refused", [(1 + 0.9 * flow.LOOKUP_AGREEMENT, False),
                                             (1 + 1.1 * flow.LOOKUP_AGREEMENT, True),
                                             (1 - 1.1 * flow.LOOKUP_AGREEMENT, True)])
def test_a_table_value_just_past_the_lookup_agreement_is_refused(kit, nor3_5, timed, factor, refused):
    changed = copy.deepcopy(timed)
    lookup = changed.stages["u2"]["fall"].slew_lookup
    lookup.table_value *= factor
    if refused:
        with pytest.raises(flow.RingFlowError, match=r"u2 fall_transition .*our lookup"):
            flow.compare_lookups(nor3_5, kit, changed)
    else:
        assert flow.compare_lookups(nor3_5, kit, changed) <= flow.LOOKUP_AGREEMENT


def test_a_stage_timed_through_another_group_is_refused(kit, nor3_5, timed):
    changed = copy.deepcopy(timed)
    changed.stages["u1"]["rise"].when = "!B"
    with pytest.raises(flow.RingFlowError, match=r"OpenSTA timed u1 through when '!B'"):
        flow.compare_lookups(nor3_5, kit, changed)


# RANGE OF OUR LIBERTY

def test_a_ring_inside_the_liberty_passes(kit, nor3_5, timed):
    prediction = predict(nor3_5, kit, loads_of(nor3_5, kit), START_SLEW)
    flow._check_ours_in_range(nor3_5, kit, prediction, timed)


def test_a_ring_past_the_last_load_index_is_refused(kit, tmp_path):
    # nor3_1's last index_2 is 0.3 pF; a 0.31 pF wire puts n2 past it
    (tmp_path / "nor3_5.ring").write_text((RINGS / "nor3_5.ring").read_text())
    (tmp_path / "nor3_5.cap").write_text((RINGS / "nor3_5.cap").read_text().replace("n2 0.0050", "n2 0.3100"))
    ring = read_ring(tmp_path / "nor3_5.ring", tmp_path / "nor3_5.cap", kit)
    loads = loads_of(ring, kit)
    with pytest.raises(flow.RingFlowError, match=r"ring nor3_5 lies outside our Liberty .*u2 .*above the last index"):
        flow._check_ours_in_range(ring, kit, predict(ring, kit, loads, START_SLEW), time_ring(ring, kit, loads))


def test_the_run_comes_from_the_revision_of_the_liberty_timed(tmp_path):
    text = AFFINE.read_text()
    opening = text.index("{", text.index("library (")) + 1
    liberty = tmp_path / "ours.lib"
    liberty.write_text(text[:opening] + '\n  revision : "2026-01-01T00:00:00Z-1-0 abc";' + text[opening:])
    assert flow.liberty_run_id(flow.read_ours(liberty)) == "2026-01-01T00:00:00Z-1-0 abc"
    liberty.write_text(text)
    with pytest.raises(flow.RingFlowError, match="revision is None"):
        flow.liberty_run_id(flow.read_ours(liberty))
    with pytest.raises(flow.RingFlowError, match="no Liberty of ours"):
        flow.read_ours(tmp_path / "missing.lib")


def test_no_ring_descriptions_is_an_error(tmp_path):
    with pytest.raises(flow.RingFlowError, match="no ring descriptions"):
        flow.ring_files(tmp_path)


# STAGE OFF MOST

class _Timed:
    def __init__(self, delay):
        self.delay = delay


class _Sta:
    def __init__(self, delays):
        self.stages = {i: {e: _Timed(d) for e, d in edges.items()} for i, edges in delays.items()}


def _result(kit_delays, closed_delays, nor3_5):
    result = flow.RingResult.__new__(flow.RingResult)
    result.ring = copy.deepcopy(nor3_5)
    result.ring.stages = result.ring.stages[:2]
    result.sta = {"kit": _Sta(kit_delays)}
    result.closed = type("Closed", (), {"delays": closed_delays})()
    return result


@pytest.mark.parametrize("first, second, worst", [(5e-12, -7e-12, "u1"), (-7e-12, 5e-12, "u0")])
def test_the_stage_off_most_is_the_greater_magnitude_in_either_order(nor3_5, first, second, worst):
    closed = {"u0": {"rise": 100e-12, "fall": 50e-12}, "u1": {"rise": 80e-12, "fall": 40e-12}}
    kit = {"u0": {"rise": 100e-12 + first, "fall": 50e-12},
           "u1": {"rise": 80e-12, "fall": 40e-12 + second}}
    result = _result(kit, closed, nor3_5)
    assert result.worst_stage("kit") == worst
    assert result.stage_errors("kit")["u0"] == pytest.approx(first)

