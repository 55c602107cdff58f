import json
import re

import numpy as np
import pytest

from jorocheck.char import leakage
from jorocheck.char import library as our_lib
from jorocheck.char.record import read_cell_record
from jorocheck.char.leakage import LeakageError, StateLeakage, cell_leakage_power, leakage_deck, measure_leakage
from jorocheck.char.conditions import CellNetlist, CornerConditions
from jorocheck.liberty.model import Cell, Pin, Thresholds
from jorocheck.liberty.read import kit_liberty_path, read_library
from jorocheck.liberty.write import write_library
from jorocheck.spice.run import Runner

CORNER = "typ_1p20V_25C"
VDD = 1.2
CONDITIONS = CornerConditions(CORNER, "mos_tt", VDD, 25.0, Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0))
R1, R2, R3 = 1e9, 2e9, 4e9


def resistor_netlist(extra: str = "") -> CellNetlist:
    lines = [".subckt leakcell Y A B VDD VSS",
             f"r1 VDD VSS {R1:g}",       # always: the supply delivers V^2/R1
             f"r2 A VSS {R2:g}",         # A=1: A's source delivers V^2/R2
             f"r3 B VDD {R3:g}",         # B=0: the supply delivers V^2/R3 (a source at 0 V delivers nothing)
             "ry Y VSS 1e9"]
    if extra:
        lines.append(extra)
    return CellNetlist("leakcell", "\n".join(lines + [".ends"]) + "\n")


def leak_cell() -> Cell:
    return Cell("leakcell", area=1.0, pins={
        "A": Pin("A", "input"), "B": Pin("B", "input"), "Y": Pin("Y", "output", function="A&B")})


def hand_power(a: bool, b: bool) -> float:
    return VDD ** 2 / R1 + (VDD ** 2 / R2 if a else 0.0) + (0.0 if b else VDD ** 2 / R3)


HAND = {"!A&!B": hand_power(False, False), "!A&B": hand_power(False, True),
        "A&!B": hand_power(True, False), "A&B": hand_power(True, True)}


def runner(tmp_path) -> Runner:
    return Runner(tmp_path / "build", jobs=1, cache_dir=tmp_path / "cache")


def test_states_are_every_input_assignment():
    _, whens = leakage_deck(CONDITIONS, resistor_netlist(), leak_cell())
    assert whens == ["!A&!B", "!A&B", "A&!B", "A&B"]
    # the four hand values all differ, so a state swapped with another shows
    assert len({round(p * 1e21) for p in HAND.values()}) == 4


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return measure_leakage(CONDITIONS, resistor_netlist(), leak_cell(), runner(tmp_path_factory.mktemp("leak")))


@pytest.mark.spice
def test_each_state_draws_the_hand_power(measured):
    assert [s.when for s in measured] == list(HAND)
    for s in measured:
        assert s.power == pytest.approx(HAND[s.when], rel=0.005), s.when


@pytest.mark.spice
def test_cell_leakage_power_is_the_mean_over_states(measured):
    hand_mean = sum(HAND.values()) / 4
    assert cell_leakage_power(measured) == pytest.approx(hand_mean, rel=0.005)


def test_cell_leakage_power_of_no_state_raises():
    with pytest.raises(LeakageError):
        cell_leakage_power([])


def test_cell_leakage_power_unequal_states_both_orders():
    states = [StateLeakage("!A", 10e-12), StateLeakage("A", 30e-12)]
    assert cell_leakage_power(states) == pytest.approx(20e-12, rel=1e-12)
    assert cell_leakage_power(states[::-1]) == pytest.approx(20e-12, rel=1e-12)


@pytest.mark.spice
def test_written_liberty_states_the_hand_mean_in_pw(measured, tmp_path, monkeypatch):
    kit = read_library(kit_liberty_path("ihp-sg13g2", CORNER), cells=["sg13g2_nor3_1"])
    assert kit.units.leakage_power_unit.strip() == "1pW"
    kit.cells = {"leakcell": leak_cell()}
    monkeypatch.setattr(our_lib, "cell_area", lambda name: 1.0)
    doc = {"cell": "leakcell", "corner": CORNER, "run": "handcalc", "groups": [],
           "capacitance": {p: {"states": ["-"], "rise": [1e-15], "fall": [1e-15]} for p in ("A", "B")},
           "leakage": [{"when": s.when, "power": s.power} for s in measured]}
    (tmp_path / "char" / CORNER).mkdir(parents=True)
    (tmp_path / "char" / CORNER / "leakcell.json").write_text(json.dumps(doc))
    record = read_cell_record(tmp_path, CORNER, "leakcell")
    lib, left_out = our_lib.our_library(kit, CORNER, {"leakcell": record})
    assert left_out == []
    out = write_library(lib, tmp_path / "lib" / "leak.lib", "jorocheck tests")
    text = out.read_text()

    hand_mean_pw = sum(HAND.values()) / 4 / 1e-12
    (written,) = re.findall(r"cell_leakage_power : ([-+0-9.eE]+);", text)
    assert float(written) == pytest.approx(hand_mean_pw, rel=0.005)
    states = re.findall(r'leakage_power \(\) \{\s*value : ([-+0-9.eE]+);\s*when : "([^"]+)";', text)
    assert {w: float(v) for v, w in states} == pytest.approx({w: p / 1e-12 for w, p in HAND.items()}, rel=0.005)


@pytest.mark.spice
def test_a_state_that_delivers_power_raises(tmp_path):
    # With A=1 the cell pushes 12 nA into VDD: the supply takes in more than r1 draws.
    netlist = resistor_netlist("g1 VSS VDD A VSS 1e-8")
    with pytest.raises(LeakageError, match=r"A&!B"):
        measure_leakage(CONDITIONS, netlist, leak_cell(), runner(tmp_path))


def test_measure_leakage_refuses_negative_power_from_records(monkeypatch):
    """Without ngspice: the records of a run with a negative state."""
    from jorocheck.spice.measure import Record
    from jorocheck.spice.run import RunResult

    powers = [1e-9, -1e-12, 2e-9, 3e-9]

    class FakeRunner:
        def run(self, decks):
            return [RunResult(decks[0].name, "k", [Record(f"s{i}", {"p": p}) for i, p in enumerate(powers)],
                              True, 0.0, 0.0, None)]

    with pytest.raises(LeakageError, match=r"!A&B"):
        leakage.measure_leakage(CONDITIONS, resistor_netlist(), leak_cell(), FakeRunner())
    powers[1] = 0.0
    with pytest.raises(LeakageError, match=r"!A&B"):
        leakage.measure_leakage(CONDITIONS, resistor_netlist(), leak_cell(), FakeRunner())
    powers[1] = 1e-12
    assert np.isclose(cell_leakage_power(leakage.measure_leakage(CONDITIONS, resistor_netlist(), leak_cell(),
                                                                 FakeRunner())), sum(powers) / 4)
