from pathlib import Path

import pytest

from jorocheck.char import g2
from jorocheck.char.g2 import G2Error, Limits

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12

# 100 ps - 95 ps and 22 ps - 20 ps come out a few ulp above 5 ps and 2 ps: an error exactly at the bar
# must still pass (g2.ROUNDING), and one just past it must fail.


@pytest.fixture(scope="module")
def limits():
    with pytest.MonkeyPatch.context() as mp:
        mp.chdir(ROOT)
        return g2.load_limits()


def test_locked_limits_are_five_percent_and_two_ps(limits):
    assert limits == Limits(5.0, 2.0)


def test_allowed_is_the_looser_bar(limits):
    assert g2.allowed(100 * PS, limits) == pytest.approx(5 * PS, rel=1e-12)     # 5% beats 2 ps
    assert g2.allowed(20 * PS, limits) == pytest.approx(2 * PS, rel=1e-12)      # 2 ps beats 5% (1 ps)
    assert g2.allowed(40 * PS, limits) == pytest.approx(2 * PS, rel=1e-12)      # where they meet
    assert g2.allowed(-100 * PS, limits) == pytest.approx(5 * PS, rel=1e-12)


# The values as a report or a table would write them: decimal picoseconds.
@pytest.mark.parametrize("ours, reference, passes", [
    (105e-12, 100e-12, True),
    (95e-12, 100e-12, True),
    (105.01e-12, 100e-12, False),
    (94.99e-12, 100e-12, False),
    (18e-12, 20e-12, True),
    (22e-12, 20e-12, True),
    (22.01e-12, 20e-12, False),
    (17.99e-12, 20e-12, False),
])
def test_within_at_the_bars(limits, ours, reference, passes):
    assert g2.within(ours, reference, limits) is passes
    assert (g2.miss_ratio(ours, reference, limits) <= 1.0 + g2.ROUNDING) is passes


def test_within_a_hair_inside_the_bars_both_signs(limits):
    for sign in (1, -1):
        assert g2.within(100 * PS + sign * 4.9999 * PS, 100 * PS, limits)
        assert g2.within(20 * PS + sign * 1.9999 * PS, 20 * PS, limits)


def test_miss_ratio_values(limits):
    assert g2.miss_ratio(105.01 * PS, 100 * PS, limits) == pytest.approx(1.002, rel=1e-6)
    assert g2.miss_ratio(94.99 * PS, 100 * PS, limits) == pytest.approx(1.002, rel=1e-6)
    assert g2.miss_ratio(22.01 * PS, 20 * PS, limits) == pytest.approx(1.005, rel=1e-6)
    assert g2.miss_ratio(17.99 * PS, 20 * PS, limits) == pytest.approx(1.005, rel=1e-6)
    assert g2.miss_ratio(110 * PS, 100 * PS, limits) == pytest.approx(2.0, rel=1e-9)
    assert g2.miss_ratio(100 * PS, 100 * PS, limits) == 0.0


def test_missing_limits_file_raises(tmp_path):
    path = tmp_path / "jorocheck.limits.toml"
    with pytest.raises(G2Error, match="no limits file") as e:
        g2.load_limits(path)
    assert str(path) in str(e.value)


@pytest.mark.parametrize("text", [
    "[limits]\narc_error_pct = 5\n",                         # no arc_error_ps
    "[limits]\narc_error_ps = 2\n",                          # no arc_error_pct
    "[limits]\narc_error_pct = \"five\"\narc_error_ps = 2\n",
    "arc_error_pct = 5\narc_error_ps = 2\n",                 # not under [limits]
    "[limits\narc_error_pct = 5\n",                          # not TOML
    "",
])
def test_garbled_limits_file_raises(tmp_path, text):
    path = tmp_path / "jorocheck.limits.toml"
    path.write_text(text)
    with pytest.raises(G2Error, match="expected \\[limits\\] arc_error_pct and arc_error_ps") as e:
        g2.load_limits(path)
    assert str(path) in str(e.value)
