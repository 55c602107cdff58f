from pathlib import Path

import numpy as np
import pytest

from jorocheck.char import g2
from jorocheck.char.g2 import G2Error, Limits
from jorocheck.errors import JorocheckError
from jorocheck.liberty.model import Table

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


# FIXED POINTS OF REVIEWS

CORNER = "typ_1p20V_25C"
# The corner is line 1 and each point twelve more, so the second point's [[point]] is line 15, cell
# line 16, edge 21, table 22, input_net_transition 23, load 24 and ratio 25.
HEAD = f'corner = "{CORNER}"\n'


def point(**fields):
    values = {"cell": '"sg13g2_nor3_1"', "output": '"Y"', "related_pin": '"C"',
              "timing_type": '"combinational"', "when": '""', "edge": '"fall"', "table": '"cell_fall"',
              "input_net_transition": "1.761", "load": "0.00296", "ratio": "1.08"}
    values.update(fields)
    return "\n[[point]]\n" + "".join(f"{k} = {v}\n" for k, v in values.items() if v is not None)


def review(tmp_path, *points, head=HEAD):
    path = tmp_path / f"{CORNER}.toml"
    path.write_text(head + "".join(points))
    return path, g2.read_review_points(path, CORNER)


def refused(tmp_path, *points, head=HEAD) -> str:
    with pytest.raises(JorocheckError) as error:
        review(tmp_path, *points, head=head)
    return str(error.value)


def test_committed_review_points():
    points = g2.read_review_points(g2.review_path(CORNER, ROOT / g2.REVIEW_DIR), CORNER)
    assert len(points) == 12 and {p.source for p in points} == {"review"}
    first = points[0]
    assert str(first.key) == "sg13g2_ebufn_2 TE_B->Z three_state_enable rise" and first.table == "cell_rise"
    assert first.input_net_transition == pytest.approx(2.383e-9, rel=1e-12)
    assert first.load == pytest.approx(5.01e-15, rel=1e-12) and first.ratio == pytest.approx(13.05)


def test_review_points_read_in_file_units(tmp_path):
    _, points = review(tmp_path, point(), point(cell='"sg13g2_buf_8"', output='"X"', related_pin='"A"',
                                                edge='"rise"', table='"rise_transition"', ratio="0.0"))
    assert [(p.key.cell, p.table, p.source) for p in points] == [
        ("sg13g2_nor3_1", "cell_fall", "review"), ("sg13g2_buf_8", "rise_transition", "review")]
    assert points[0].input_net_transition == pytest.approx(1.761e-9, rel=1e-12)
    assert points[0].load == pytest.approx(2.96e-15, rel=1e-12) and points[1].ratio == 0.0


def test_a_review_file_with_no_point_holds_none(tmp_path):
    assert review(tmp_path)[1] == []


def test_missing_review_file_names_it(tmp_path):
    path = tmp_path / f"{CORNER}.toml"
    with pytest.raises(G2Error) as error:
        g2.read_review_points(path, CORNER)
    assert str(error.value).startswith(f"{path}: no file of G2's fixed points for corner {CORNER}")


def test_review_file_level_failures(tmp_path):
    path = f"{tmp_path}/{CORNER}.toml"
    assert refused(tmp_path, point(), head='corner = "nokit"\n').startswith(
        f"{path}:1: corner 'nokit'; expected '{CORNER}'")
    assert refused(tmp_path, point(), head="") == f"{path}: corner None; expected '{CORNER}'"
    assert refused(tmp_path, point(), head=HEAD + "run = 3\n").startswith(f"{path}:2: unknown key 'run'")
    assert refused(tmp_path, point(), point(edge="fall")).startswith(f"{path}:21: not TOML (")
    assert refused(tmp_path, head=HEAD + "point = 3\n").startswith(
        f"{path}:2: point must be [[point]] sections")


def test_a_misspelt_point_header_names_its_line(tmp_path):
    message = refused(tmp_path, point(), point().replace("[[point]]", "[[pont]]"))
    assert message.startswith(f"{tmp_path}/{CORNER}.toml:15: unknown key 'pont'")


@pytest.mark.parametrize("field, value, line, words", [
    ("slope", "0.02", 26, "unknown key 'slope' in [[point]]"),
    ("load", None, 15, "[[point]] has no load"),
    ("corner", '"nokit"', 26, "unknown key 'corner' in [[point]]"),
    ("load", '"0.00296"', 24, "load '0.00296' is not a finite positive"),
    ("load", "0.0", 24, "load 0.0 is not a finite positive"),
    ("input_net_transition", "nan", 23, "input_net_transition nan is not a finite positive"),
    ("ratio", "-1.08", 25, "ratio -1.08 is not"),
    ("ratio", "true", 25, "ratio True is not"),
    ("table", '"cell_rise"', 22, "table 'cell_rise' is not a fall table (cell_fall, fall_transition)"),
    ("edge", '"both"', 21, "not rise or fall"),
    ("timing_type", '"setup_rising"', 19, "not one of"),
    ("related_pin", '""', 18, "related_pin is empty"),
])
def test_garbled_review_point_names_its_line(tmp_path, field, value, line, words):
    message = refused(tmp_path, point(), point(**{field: value}))
    assert message.startswith(f"{tmp_path}/{CORNER}.toml:{line}: ") and words in message


# SOURCES OF THE JUDGED POINTS

TABLE = Table("input_net_transition", np.array([10 * PS, 100 * PS]),
              np.array([[20 * PS, 30 * PS], [40 * PS, 50 * PS]]), "total_output_net_capacitance",
              np.array([1e-15, 10e-15]))
POINTS = [(30 * PS, 2e-15), (70 * PS, 8e-15)]


def judged(limits, sources=None):
    tables = {"cell_rise": TABLE, "rise_transition": TABLE}
    return g2.judge_group(tables, POINTS, lambda name, slew, load: 35 * PS, limits, sources).points


def test_each_judged_point_carries_its_source(limits):
    points = judged(limits, ["review", "refine"])
    assert [(p.table, p.input_net_transition, p.source) for p in points] == [
        ("cell_rise", 30 * PS, "review"), ("rise_transition", 30 * PS, "review"),
        ("cell_rise", 70 * PS, "refine"), ("rise_transition", 70 * PS, "refine")]
    assert [p.source for p in judged(limits, ["refine", "review"])] == ["refine", "refine", "review", "review"]
    assert {p.source for p in judged(limits)} == {"seeded"}


@pytest.mark.parametrize("sources", [["review"], ["review", "refine", "seeded"]])
def test_sources_of_another_length_fail(limits, sources):
    with pytest.raises(G2Error, match=rf"2 unseen points with {len(sources)} sources"):
        judged(limits, sources)


def test_an_empty_sources_list_fails(limits):
    with pytest.raises(G2Error, match="2 unseen points with 0 sources"):
        judged(limits, [])
