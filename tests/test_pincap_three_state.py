import numpy as np
import pytest

from jorocheck.char.conditions import CellNetlist, CornerConditions
from jorocheck.char.delay import WINDOW_K
from jorocheck.char.pins import (PinCapError, charge_to_capacitance, measure_pins, output_cap_conditions,
                                 pincap_deck, three_state_sides)
from jorocheck.char.plan import ArcPlan, GroupPlan
from jorocheck.liberty.model import Arc, Cell, Pin, Table, Thresholds
from jorocheck.spice.measure import MeasureError, Record
from jorocheck.spice.run import RunResult, Runner
from jorocheck.waveform import read_shape

VDD = 1.2
CONDITIONS = CornerConditions("typ_1p20V_25C", "mos_tt", VDD, 25.0, Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0),
                              read_shape())
INDEX_1 = np.array([20e-12, 100e-12])
INDEX_2 = np.array([1e-15, 10e-15])

# Z (rz only gives a DC path): 3f alone with A low, 3f + 2f with A high; sdrive adds 1p only while TE_B is low (driver on)
NETLIST = CellNetlist("tscell", "\n".join([
    ".subckt tscell Z A TE_B VDD VSS",
    "ca A VSS 1f",
    "cte TE_B VSS 1f",
    "c1 Z VSS 3f",
    "rz Z VSS 1e12",
    "sa Z za A VSS swm",
    "cza za VSS 2f",
    "sdrive Z zd VDD TE_B swm",
    "czd zd VSS 1p",
    ".model swm sw vt=0.6 vh=0 ron=1 roff=1e12",
    ".ends",
]) + "\n")


def ts_cell(three_state: str | None = "TE_B") -> Cell:
    return Cell("tscell", area=1.0, pins={
        "A": Pin("A", "input"), "TE_B": Pin("TE_B", "input"),
        "Z": Pin("Z", "output", function="A", three_state=three_state)})


def plan(related: str, delay: float, transition: float = 20e-12) -> ArcPlan:
    def table(value):
        return Table("input_net_transition", INDEX_1.copy(), np.full((2, 2), value), "total_output_net_capacitance",
                     INDEX_2.copy())
    arc = Arc(related, tables={"cell_rise": table(delay), "cell_fall": table(delay),
                               "rise_transition": table(transition), "fall_transition": table(transition)})
    return ArcPlan("tscell", "Z", related, "A", ["A", "TE_B"], [GroupPlan(0, arc, ["!TE_B"])],
                   INDEX_1.copy(), INDEX_2.copy(), ["!TE_B"])


class FakeRunner:
    """Answers every point of a deck with the fields given for its name (default: the "" entry), without
    ngspice. A fall edge gets the charge back with its sign turned."""

    def __init__(self, fields: dict[str, dict]):
        self.fields = fields
        self.names: list[str] = []

    def run(self, decks):
        self.names += [d.name for d in decks]
        results = []
        for deck in decks:
            fields = self.fields.get(deck.name, self.fields[""])
            records = []
            for n in range(deck.text.count('echo "JC p') // 2):
                records.append(Record(f"p{n}r", dict(fields), deck=deck.name))
                records.append(Record(f"p{n}f", {k: -v if k == "q" else v for k, v in fields.items()},
                                      deck=deck.name))
            results.append(RunResult(deck.name, "", records, False, 0.0, 0.0, None))
        return results


# SIDE STATES

def test_states_are_the_driver_off_assignments_in_order():
    sides = three_state_sides(ts_cell(), "Z")
    assert sides == [{"A": False, "TE_B": True}, {"A": True, "TE_B": True}]


def test_an_expression_true_once_gives_one_state():
    assert three_state_sides(ts_cell("A&TE_B"), "Z") == [{"A": True, "TE_B": True}]


@pytest.mark.parametrize("expression, message", [
    ("TE_B&!TE_B", "never true"),
    ("0", "never true"),
    ("EN", "no value for 'EN'"),
    ("TE_B&", "cannot read"),
])
def test_a_driver_that_is_never_off_or_a_bad_expression_raises(expression, message):
    with pytest.raises(PinCapError, match=f"tscell.Z: three_state .*{message}"):
        three_state_sides(ts_cell(expression), "Z")


def test_side_states_naming_other_pins_are_refused():
    with pytest.raises(PinCapError, match="tscell.Z: a side state holds A, expected A, TE_B"):
        pincap_deck(CONDITIONS, NETLIST, ts_cell(), "Z", 20e-12, 1e-15, 100e-12, [{"A": True}])


# WINDOW

def test_window_follows_the_slowest_plan_in_either_order():
    slow, fast = plan("TE_B", 50e-12, 30e-12), plan("A", 20e-12)
    for plans in ([slow, fast], [fast, slow]):
        assert output_cap_conditions(ts_cell(), plans, "Z") == pytest.approx(
            (20e-12, 1e-15, WINDOW_K * 80e-12), rel=1e-12)


def test_a_cell_without_plans_has_no_window():
    with pytest.raises(PinCapError, match="tscell.Z: the cell has no timing arc"):
        output_cap_conditions(ts_cell(), [], "Z")


# MEASURE_PINS WITHOUT NGSPICE

def test_an_output_without_three_state_is_not_measured():
    runner = FakeRunner({"": {"q": -1e-15 * VDD}})
    caps = measure_pins(CONDITIONS, NETLIST, ts_cell(None), [plan("A", 20e-12), plan("TE_B", 20e-12)], runner)
    assert list(caps) == ["A", "TE_B"]
    assert runner.names == ["pincap/tscell/A", "pincap/tscell/TE_B"]


def test_a_driver_never_off_fails_before_any_run():
    runner = FakeRunner({"": {"q": -1e-15 * VDD}})
    with pytest.raises(PinCapError, match="tscell.Z"):
        measure_pins(CONDITIONS, NETLIST, ts_cell("TE_B&!TE_B"), [plan("A", 20e-12), plan("TE_B", 20e-12)], runner)
    assert runner.names == []


def test_no_charge_on_the_output_names_the_deck_and_state():
    runner = FakeRunner({"": {"q": -1e-15 * VDD}, "pincap/tscell/Z": {"q": 0.0}})
    with pytest.raises(PinCapError, match="pincap/tscell/Z in state !A&TE_B: a rise edge moved 0 C"):
        measure_pins(CONDITIONS, NETLIST, ts_cell(), [plan("A", 20e-12), plan("TE_B", 20e-12)], runner)


def test_a_missing_charge_on_the_output_fails():
    runner = FakeRunner({"": {"q": -1e-15 * VDD}, "pincap/tscell/Z": {"vin_end": 0.0}})
    with pytest.raises(MeasureError, match="pincap/tscell/Z: record p0r has no field 'q'"):
        measure_pins(CONDITIONS, NETLIST, ts_cell(), [plan("A", 20e-12), plan("TE_B", 20e-12)], runner)


def test_a_short_run_fails():
    class ShortRunner(FakeRunner):
        def run(self, decks):
            results = super().run(decks)
            results[-1].records.pop()
            return results

    with pytest.raises(PinCapError, match="pincap/tscell/Z: 3 records, expected 4"):
        measure_pins(CONDITIONS, NETLIST, ts_cell(), [plan("A", 20e-12), plan("TE_B", 20e-12)],
                     ShortRunner({"": {"q": -1e-15 * VDD}}))


# HAND CALCULATION IN NGSPICE

@pytest.mark.spice
def test_three_state_output_capacitance_with_the_driver_off(tmp_path):
    runner = Runner(tmp_path / "build", jobs=1, cache_dir=tmp_path / "cache")
    caps = measure_pins(CONDITIONS, NETLIST, ts_cell(), [plan("A", 20e-12), plan("TE_B", 20e-12)], runner)
    assert list(caps) == ["A", "TE_B", "Z"]
    for pin in ("A", "TE_B"):
        assert caps[pin].rise + caps[pin].fall == pytest.approx([1e-15] * 4, rel=0.01)

    z = caps["Z"]
    assert z.states == ["!A&TE_B", "A&TE_B"]
    assert z.rise == pytest.approx([3e-15, 5e-15], rel=0.01)
    assert z.fall == pytest.approx([3e-15, 5e-15], rel=0.01)


@pytest.mark.spice
def test_the_fixture_shows_a_driver_on_measurement(tmp_path):
    # with TE_B low, sdrive ties czd to Z: 3f + 1p
    deck, index = pincap_deck(CONDITIONS, NETLIST, ts_cell(), "Z", 20e-12, 1e-15, 160e-12,
                              [{"A": False, "TE_B": False}])
    (run,) = Runner(tmp_path / "build", jobs=1, cache_dir=tmp_path / "cache").run([deck])
    caps = [charge_to_capacitance(record.require("q"), edge, VDD) for record, (_, edge) in zip(run.records, index)]
    assert caps == pytest.approx([1003e-15, 1003e-15], rel=0.01)
