import csv
import json

import pytest

from jorocheck.char import characterise as characterise_module
from jorocheck.char import delay, leakage, pins
from jorocheck.char.characterise import CELLS, characterise
from jorocheck.char.delay import Result
from jorocheck.char.leakage import StateLeakage
from jorocheck.char.pins import PinCap
from jorocheck.char.plan import output_edge
from jorocheck.cli import BUILT_CORNERS
from jorocheck.errors import JorocheckError
from jorocheck.liberty import function

CORNER = BUILT_CORNERS[0]
PART = "sg13g2_nor3_1"


class Simulation:
    """Stands in for ngspice: delays and transitions linear in slew and load, so every table meets
    G2, and a fixed pin capacitance and leakage."""

    def __init__(self):
        self.calls = 0

    def points(self, conditions, netlists, runner, jobs, step):
        self.calls += 1
        return {job.key: Result(output_edge(job.plan, job.state, job.in_edge), 20e-12 + 0.3 * job.slew
                                + 3e3 * job.load, 15e-12 + 0.5 * job.slew + 6e3 * job.load) for job in jobs}

    def pins(self, conditions, netlist, kit_cell, plans, runner):
        self.calls += 1
        names = [pin.name for pin in kit_cell.inputs()] + [pin.name for pin in kit_cell.outputs() if pin.three_state]
        return {name: PinCap(name, [1.5e-15], [1.6e-15], [""]) for name in names}

    def leakage(self, conditions, netlist, kit_cell, runner):
        self.calls += 1
        inputs = [pin.name for pin in kit_cell.inputs()]
        return [StateLeakage(function.state_string(state), 30e-12) for state in function.assignments(inputs)]


@pytest.fixture
def simulation(monkeypatch):
    fake = Simulation()
    monkeypatch.setattr(delay, "run_points", fake.points)
    monkeypatch.setattr(pins, "measure_pins", fake.pins)
    monkeypatch.setattr(leakage, "measure_leakage", fake.leakage)

    def no_deck(*args, **kwargs):
        raise AssertionError("a deck was run")
    monkeypatch.setattr(characterise_module.Runner, "run", no_deck)
    return fake


def g2_rows(build) -> list[dict]:
    path = build / "char" / CORNER / "g2.csv"
    with path.open() as f:
        return list(csv.DictReader(line for line in f if not line.startswith("#")))


def summary_path(build):
    return build / "char" / CORNER / "summary.json"


def test_a_run_of_one_cell_merges_into_the_corner_records(tmp_path, simulation):
    build = tmp_path / "build"
    full = characterise(CORNER, CELLS, build, jobs=1, run_id="run F")
    before = g2_rows(build)
    part = characterise(CORNER, [PART], build, jobs=1, run_id="run P")

    rows = g2_rows(build)
    assert [row["cell"] for row in rows] == [row["cell"] for row in before]
    assert [row for row in rows if row["cell"] != PART] == [row for row in before if row["cell"] != PART]
    assert {row["run"] for row in rows if row["cell"] == PART} == {"run P"}

    document = json.loads(summary_path(build).read_text())
    assert document["records"] == {cell: "run P" if cell == PART else "run F" for cell in CELLS}
    assert document["runs"]["run F"]["simulated_points"] == full["simulated_points"]
    assert document["simulated_points"] == part["simulated_points"] < full["simulated_points"]
    assert document["run"] == "run P" and document["cells"] == [PART]

    # a run of every cell replaces them all
    characterise(CORNER, CELLS, build, jobs=1, run_id="run G")
    document = json.loads(summary_path(build).read_text())
    assert set(document["records"].values()) == {"run G"} and list(document["runs"]) == ["run G"]
    assert {row["run"] for row in g2_rows(build)} == {"run G"}


def other_decks(document):
    document.setdefault("setup", {})["deck templates"] = "0" * 64


def garbled(document):
    return "{"


def no_setup(document):
    document.pop("setup", None)


@pytest.mark.parametrize("damage", [other_decks, garbled, no_setup])
def test_a_run_of_one_cell_refuses_records_it_cannot_merge_with(tmp_path, simulation, damage):
    build = tmp_path / "build"
    characterise(CORNER, CELLS, build, jobs=1, run_id="run F")
    document = json.loads(summary_path(build).read_text())
    changed = damage(document)
    summary_path(build).write_text(changed if changed is not None else json.dumps(document))
    g2_before = (build / "char" / CORNER / "g2.csv").read_bytes()

    simulation.calls = 0
    with pytest.raises(JorocheckError) as e:
        characterise(CORNER, [PART], build, jobs=1, run_id="run P")
    message = str(e.value)
    assert message.startswith(f"{summary_path(build)}: ") and "characterise every cell" in message
    if damage is other_decks:
        assert "deck templates changed" in message
    assert simulation.calls == 0
    assert (build / "char" / CORNER / "g2.csv").read_bytes() == g2_before


def test_a_run_of_one_cell_refuses_a_corner_without_its_g2_points(tmp_path, simulation):
    build = tmp_path / "build"
    characterise(CORNER, CELLS, build, jobs=1, run_id="run F")
    (build / "char" / CORNER / "g2.csv").unlink()
    with pytest.raises(JorocheckError, match=r"g2\.csv: cannot read the G2 points of sg13g2_a21oi_1"):
        characterise(CORNER, [PART], build, jobs=1, run_id="run P")


def test_a_run_of_one_cell_on_an_empty_build_writes_that_cell_alone(tmp_path, simulation):
    build = tmp_path / "build"
    characterise(CORNER, [PART], build, jobs=1, run_id="run P")
    assert {row["cell"] for row in g2_rows(build)} == {PART}
    assert json.loads(summary_path(build).read_text())["records"] == {PART: "run P"}
