import json
from pathlib import Path

import pytest

from jorocheck.cli import BUILT_CORNERS
from jorocheck.ring.flow import LOOKUP_AGREEMENT, ring_files
from jorocheck.ring.predict import G3_PCT

pytestmark = pytest.mark.built
BUILD = Path("build")


def rings_record(corner):
    return json.loads((BUILD / "report" / corner / "rings.json").read_text())


@pytest.mark.parametrize("corner", BUILT_CORNERS)
def test_every_ring_description_was_timed(corner):
    timed = {ring["name"] for ring in rings_record(corner)["rings"]}
    assert timed == {path.stem for path, _ in ring_files()}


@pytest.mark.parametrize("corner", BUILT_CORNERS)
def test_g3_every_ring_period_from_our_liberty_lies_within_10_pct_of_the_closed_ring(corner):
    """G3: fails CI when missed; a ring never stands on the pending list for it."""
    misses = []
    for ring in rings_record(corner)["rings"]:
        error = (ring["ours"]["period"] - ring["closed"]["period"]) / ring["closed"]["period"]
        assert ring["g3_passed"] == (abs(error) * 100 <= G3_PCT)
        if abs(error) * 100 > G3_PCT:
            misses.append(f"{ring['name']}: ours {ring['ours']['period'] * 1e12:.1f} ps against the closed "
                          f"ring's {ring['closed']['period'] * 1e12:.1f} ps ({100 * error:+.1f}%)")
    assert not misses, "; ".join(misses)


@pytest.mark.parametrize("corner", BUILT_CORNERS)
def test_our_lookups_reproduce_opensta_table_values(corner):
    for ring in rings_record(corner)["rings"]:
        assert 0 <= ring["cross_check"] <= LOOKUP_AGREEMENT, ring["name"]


@pytest.mark.parametrize("corner", BUILT_CORNERS)
def test_our_predictor_and_opensta_give_one_period(corner):
    # both stop the slew iteration at 0.1%, so the periods may differ by that much at most
    for ring in rings_record(corner)["rings"]:
        for which in ("ours", "kit"):
            assert ring[which]["predicted_period"] == pytest.approx(ring[which]["period"], rel=1e-3), \
                (ring["name"], which)


@pytest.mark.parametrize("corner", BUILT_CORNERS)
def test_closed_ring_period_is_the_sum_of_its_stage_delays(corner):
    for ring in rings_record(corner)["rings"]:
        total = sum(stage["closed"][edge] for stage in ring["stages"] for edge in ("rise", "fall"))
        assert total == pytest.approx(ring["closed"]["period"], rel=1e-3), ring["name"]


@pytest.mark.parametrize("corner", BUILT_CORNERS)
def test_the_kit_ring_error_carries_its_direction_and_tolerance(corner):
    for ring in rings_record(corner)["rings"]:
        error = ring["kit"]["error"]
        assert ring["kit"]["direction"] == ("optimistic" if error < 0 else "pessimistic")
        assert ring["kit_out_of_tolerance"] == (abs(error) * 100 > G3_PCT)
