import math

import pytest

from jorocheck import g4
from jorocheck.errors import JorocheckError
from jorocheck.liberty.model import Cell, Leakage, Library, Pin, Thresholds, Units

PW = 1e-12


def pw(value: float) -> float:
    return value * PW


def library(*cells: Cell) -> Library:
    units = Units("1ns", "1,pf", "1V", "1pW", "1uA", "1kohm", 1e-9, 1e-12, 1.0, 1e-12, 1e-6, 1e3)
    return Library("kit", None, units, Thresholds(50, 50, 50, 50, 20, 20, 80, 80), 1.0, 1.2, 25.0,
                   cells={cell.name: cell for cell in cells})


def kit_nor3(leakage: list[Leakage], mean: float | None = pw(95.0)) -> Cell:
    return Cell("sg13g2_nor3_1", cell_leakage_power=mean, leakage_power=leakage, pins={
        "A": Pin("A", "input"), "B": Pin("B", "input"), "C": Pin("C", "input"),
        "Y": Pin("Y", "output", function="!(A|B|C)")})


def kit_ebufn(leakage: list[Leakage]) -> Cell:
    return Cell("sg13g2_ebufn_2", cell_leakage_power=pw(236.4), leakage_power=leakage, pins={
        "A": Pin("A", "input"), "TE_B": Pin("TE_B", "input"),
        "Z": Pin("Z", "output", function="A", three_state="TE_B")})


NOR3_STATES = ["!A&!B&!C", "!A&!B&C", "!A&B&!C", "!A&B&C", "A&!B&!C", "A&!B&C", "A&B&!C", "A&B&C"]

# The kit's groups for nor3_1: they name Y, and B&C covers two of our states.
KIT_NOR3 = [Leakage(pw(77.8), "A&!B&!C&!Y"), Leakage(pw(133.7), "!A&!B&!C&Y"),
            Leakage(pw(97.7), "!A&B&!C&!Y"), Leakage(pw(126.0), "!A&!B&C&!Y"),
            Leakage(pw(69.7), "A&B&!C&!Y"), Leakage(pw(87.8), "B&C"),
            Leakage(pw(72.8), "A&!B&C&!Y")]


def nor3_ours(values=(125.0, 123.2, 92.8, 87.5, 70.6, 70.6, 65.3, 86.0)):
    return {"sg13g2_nor3_1": [(when, pw(v)) for when, v in zip(NOR3_STATES, values)]}


def ebufn_written(values: dict[str, float], mean: float | None = None) -> Cell:
    leakage = [Leakage(value, when) for when, value in values.items()]
    if mean is None:
        mean = sum(values.values()) / len(values)
    return Cell("sg13g2_ebufn_2", cell_leakage_power=mean, leakage_power=leakage,
                pins={"A": Pin("A", "input"), "TE_B": Pin("TE_B", "input"),
                      "Z": Pin("Z", "output", function="A", three_state="TE_B")})


EBUFN = {"!A&!TE_B": pw(320.5), "!A&TE_B": pw(129.2), "A&!TE_B": pw(277.2), "A&TE_B": pw(178.8)}


# CLASS BOUNDS

def test_class_bound_is_the_greatest_spread_of_the_class_in_both_orders():
    a21oi = [("!A1&!A2&!B1", pw(87.8)), ("A1&A2&!B1", pw(138.8)), ("A1&!A2&!B1", pw(79.0))]
    xnor2 = [("!A&!B", pw(111.0)), ("A&B", pw(217.2))]
    for ours in ({"sg13g2_a21oi_1": a21oi, "sg13g2_xnor2_1": xnor2},
                 {"sg13g2_xnor2_1": xnor2, "sg13g2_a21oi_1": a21oi}):
        bound = g4.class_bounds(ours)["complex and XOR gates"]
        assert bound.bound == pytest.approx(pw(106.2), rel=1e-12)
        assert (bound.cell, bound.low, bound.high) == ("sg13g2_xnor2_1", "!A&!B", "A&B")


def test_class_bound_of_one_cell_names_its_least_and_greatest_state():
    bound = g4.class_bounds(nor3_ours())["simple inverting gates"]
    assert bound.bound == pytest.approx(pw(125.0 - 65.3), rel=1e-12)
    assert (bound.low, bound.high) == ("A&B&!C", "!A&!B&!C")


@pytest.mark.parametrize("ours, match", [
    ({"sg13g2_inv_1": [("!A", pw(50.0)), ("A", pw(60.0))]}, "sg13g2_inv_1"),
    ({"sg13g2_buf_8": [("!A", pw(761.7))]}, "sg13g2_buf_8"),
    ({"sg13g2_buf_8": [("!A", math.nan), ("A", pw(561.2))]}, "sg13g2_buf_8 !A"),
    ({"sg13g2_buf_8": [("!A", pw(761.7)), ("A", math.inf)]}, "sg13g2_buf_8 A"),
    ({"sg13g2_buf_8": [("!A", 0.0), ("A", pw(561.2))]}, "sg13g2_buf_8 !A"),
    ({"sg13g2_buf_8": [("!A", pw(761.7)), ("!A", pw(561.2))]}, "twice"),
])
def test_garbled_states_are_refused(ours, match):
    with pytest.raises(JorocheckError, match=match):
        g4.class_bounds(ours)


def test_every_cell_has_a_class():
    assert set(g4.CLASSES.values()) == {"simple inverting gates", "complex and XOR gates",
                                        "multiplexers", "three-state buffers", "buffers"}
    assert g4.CLASSES["sg13g2_xnor2_1"] == g4.CLASSES["sg13g2_a21oi_1"]


# AGAINST THE KIT

def test_kit_when_naming_the_output_and_a_group_over_two_states():
    (cell,) = g4.against_kit(nor3_ours(), library(kit_nor3(KIT_NOR3)))
    kit = {state.when: state.kit for state in cell.states}
    assert kit["!A&!B&!C"] == pw(133.7)
    assert kit["A&!B&!C"] == pw(77.8)
    assert kit["!A&B&C"] == kit["A&B&C"] == pw(87.8)
    assert all(value is not None for value in kit.values())
    assert cell.klass == "simple inverting gates"
    assert cell.kit == pw(95.0)
    assert cell.ours == pytest.approx(pw(90.125), rel=1e-12)


def test_kit_when_with_the_wrong_output_level_holds_in_no_state():
    groups = [Leakage(pw(133.7), "!A&!B&!C&!Y"), Leakage(pw(77.8), "A&!B&!C&!Y")]
    (cell,) = g4.against_kit(nor3_ours(), library(kit_nor3(groups)))
    kit = {state.when: state.kit for state in cell.states}
    assert kit["!A&!B&!C"] is None
    assert kit["A&!B&!C"] == pw(77.8)


def test_kit_when_naming_an_output_at_high_impedance_holds_in_no_state():
    ours = {"sg13g2_ebufn_2": list(EBUFN.items())}
    groups = [Leakage(pw(186.8), "A&TE_B&Z"), Leakage(pw(138.4), "!A&TE_B"),
              Leakage(pw(289.2), "A&!TE_B&Z"), Leakage(pw(331.2), "!A&!TE_B&!Z")]
    (cell,) = g4.against_kit(ours, library(kit_ebufn(groups)))
    kit = {state.when: state.kit for state in cell.states}
    assert kit == {"!A&!TE_B": pw(331.2), "!A&TE_B": pw(138.4), "A&!TE_B": pw(289.2),
                   "A&TE_B": None}


def test_two_kit_groups_holding_in_one_state_are_refused():
    groups = KIT_NOR3 + [Leakage(pw(88.0), "A&B&C&!Y")]
    with pytest.raises(JorocheckError, match="A&B&C"):
        g4.against_kit(nor3_ours(), library(kit_nor3(groups)))


def test_kit_cell_without_cell_leakage_power_is_refused():
    with pytest.raises(JorocheckError, match="sg13g2_nor3_1"):
        g4.against_kit(nor3_ours(), library(kit_nor3(KIT_NOR3, mean=None)))


def test_a_cell_at_its_bound_passes_and_just_past_it_fails():
    ours = nor3_ours()
    mean = sum(power for _, power in ours["sg13g2_nor3_1"]) / 8
    bound = pw(125.0 - 65.3)
    for sign in (1, -1):
        (at,) = g4.against_kit(ours, library(kit_nor3(KIT_NOR3, mean=mean + sign * bound)))
        (past,) = g4.against_kit(ours, library(kit_nor3(KIT_NOR3,
                                                        mean=mean + sign * bound * 1.0001)))
        assert at.bound == pytest.approx(bound, rel=1e-12)
        assert at.error == pytest.approx(sign * bound, rel=1e-9)
        assert at.passed
        assert not past.passed


# NOT TOLD APART

def test_states_closer_than_five_percent_are_not_told_apart():
    states = [("!A", pw(100.0)), ("A", pw(104.99))]
    ((first, second, difference),) = g4.not_told_apart(states)
    assert (first, second) == ("!A", "A")
    assert difference == pytest.approx(4.99, rel=1e-9)
    assert g4.not_told_apart([("!A", pw(100.0)), ("A", pw(105.01))]) == []
    assert g4.not_told_apart([("!A", pw(105.01)), ("A", pw(100.0))]) == []
    assert len(g4.not_told_apart([("!A", pw(104.99)), ("A", pw(100.0))])) == 1


def test_the_two_te_b_low_states_of_ebufn_2_are_told_apart():
    pairs = g4.not_told_apart(list(EBUFN.items()))
    assert all({"!A&!TE_B", "A&!TE_B"} != {first, second} for first, second, _ in pairs)


def test_not_told_apart_refuses_a_nan():
    with pytest.raises(JorocheckError):
        g4.not_told_apart([("!A", math.nan), ("A", pw(100.0))])


# AGAINST THE SECOND SIMULATION

def test_the_right_liberty_agrees():
    assert g4.against_second_simulation(ebufn_written(EBUFN), EBUFN) == []


def test_swapped_when_labels_miss():
    swapped = dict(EBUFN, **{"!A&!TE_B": EBUFN["A&!TE_B"], "A&!TE_B": EBUFN["!A&!TE_B"]})
    misses = g4.against_second_simulation(ebufn_written(swapped), EBUFN)
    assert len(misses) == 2
    assert any("sg13g2_ebufn_2 !A&!TE_B" in m and "277.2 pW" in m and "320.5 pW" in m
               for m in misses)
    assert any("sg13g2_ebufn_2 A&!TE_B" in m for m in misses)


def test_groups_are_matched_by_their_when_not_their_spelling():
    reordered = {"TE_B&!A" if when == "!A&TE_B" else when: value for when, value in EBUFN.items()}
    assert g4.against_second_simulation(ebufn_written(reordered), EBUFN) == []


@pytest.mark.parametrize("pct, misses", [(4.99, 0), (5.01, 1)])
@pytest.mark.parametrize("sign", [1, -1])
def test_a_state_just_past_five_percent_misses(pct, misses, sign):
    second = dict(EBUFN)
    written = dict(EBUFN, **{"A&TE_B": EBUFN["A&TE_B"] * (1 + sign * pct / 100)})
    found = g4.against_second_simulation(ebufn_written(written, mean=sum(second.values()) / 4),
                                         second)
    assert len(found) == misses
    if misses:
        assert "sg13g2_ebufn_2 A&TE_B" in found[0]


@pytest.mark.parametrize("pct, misses", [(4.99, 0), (5.01, 1)])
@pytest.mark.parametrize("sign", [1, -1])
def test_a_mean_just_past_five_percent_misses(pct, misses, sign):
    mean = sum(EBUFN.values()) / 4
    found = g4.against_second_simulation(ebufn_written(EBUFN, mean=mean * (1 + sign * pct / 100)),
                                         EBUFN)
    assert len(found) == misses
    if misses:
        assert "cell_leakage_power" in found[0]


def test_a_state_at_exactly_five_percent_agrees():
    written = dict(EBUFN, **{"A&TE_B": pw(210.0)})
    second = dict(EBUFN, **{"A&TE_B": pw(200.0)})
    assert g4.against_second_simulation(ebufn_written(written, mean=sum(second.values()) / 4),
                                        second) == []


def test_a_state_the_liberty_lacks_misses():
    written = {when: value for when, value in EBUFN.items() if when != "A&TE_B"}
    misses = g4.against_second_simulation(ebufn_written(written, mean=sum(EBUFN.values()) / 4),
                                          EBUFN)
    assert misses == [m for m in misses if "sg13g2_ebufn_2 A&TE_B" in m and "no leakage_power" in m]
    assert len(misses) == 1


def test_a_state_the_liberty_holds_twice_misses():
    cell = ebufn_written(EBUFN)
    cell.leakage_power.append(Leakage(EBUFN["A&TE_B"], "TE_B&A"))
    misses = g4.against_second_simulation(cell, EBUFN)
    assert len(misses) == 1
    assert "sg13g2_ebufn_2 A&TE_B" in misses[0] and "2 leakage_power" in misses[0]


def test_a_group_over_two_states_is_judged_against_each():
    written = {"!A&!TE_B": pw(320.5), "A&!TE_B": pw(277.2), "TE_B": pw(129.2)}
    misses = g4.against_second_simulation(ebufn_written(written, mean=sum(EBUFN.values()) / 4),
                                          EBUFN)
    assert len(misses) == 1
    assert "sg13g2_ebufn_2 A&TE_B (written as TE_B)" in misses[0]


def test_a_liberty_without_cell_leakage_power_misses():
    cell = ebufn_written(EBUFN)
    cell.cell_leakage_power = None
    (miss,) = g4.against_second_simulation(cell, EBUFN)
    assert "no cell_leakage_power" in miss


def test_garbled_second_simulation_is_refused():
    cell = ebufn_written(EBUFN)
    with pytest.raises(JorocheckError, match="sg13g2_ebufn_2"):
        g4.against_second_simulation(cell, dict(EBUFN, **{"A&TE_B": math.nan}))
    with pytest.raises(JorocheckError, match="sg13g2_ebufn_2"):
        g4.against_second_simulation(cell, {})
    with pytest.raises(JorocheckError, match="sg13g2_ebufn_2"):
        g4.against_second_simulation(cell, {"A|TE_B": pw(100.0)})


def test_worst_state_is_the_greatest_relative_error_in_both_orders():
    second = dict(EBUFN)
    written = dict(EBUFN, **{"!A&TE_B": EBUFN["!A&TE_B"] * 1.02,
                             "A&TE_B": EBUFN["A&TE_B"] * 0.97})
    agreements = g4.state_agreement(ebufn_written(written), second)
    for ordered in (agreements, agreements[::-1]):
        worst = g4.worst_state(ordered)
        assert worst.when == "A&TE_B"
        assert worst.relative == pytest.approx(-0.03, rel=1e-9)
