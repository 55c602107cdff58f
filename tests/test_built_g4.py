import copy
from pathlib import Path

import pytest

from jorocheck import g4
from jorocheck.char.record import read_cell_record
from jorocheck.corners import load_corner, load_kit
from jorocheck.liberty.read import kit_liberty_path, read_library
from leakage_second_sim import simulate

pytestmark = [pytest.mark.built, pytest.mark.spice]
BUILD = Path("build")
CORNER = "typ_1p20V_25C"
CELLS = list(g4.CLASSES)

# Resistor fixture, ports in an order of its own
R_SUPPLY = 1e9           # ohm, VDD to VSS in every state
R_INPUT = 2e9            # ohm, A to VSS, so A's source delivers V^2/R_INPUT with A high
FIXTURE = "\n".join([
    ".subckt jorocheck_resistors Y A VDD VSS",
    f"r_supply VDD VSS {R_SUPPLY:g}",
    f"r_input A VSS {R_INPUT:g}",
    "r_output Y VSS 1e9",
    ".ends",
    ""])


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    folder = tmp_path_factory.mktemp("leakage_second_sim")
    return {cell: simulate(cell, CORNER, folder / cell) for cell in CELLS}


@pytest.fixture(scope="module")
def ours():
    return read_library(BUILD / "lib" / CORNER / f"jorocheck_{CORNER}.lib", cells=CELLS)


@pytest.fixture(scope="module")
def against_kit():
    records = {cell: [(state.when, state.power) for state in read_cell_record(BUILD, CORNER, cell).leakage]
               for cell in CELLS}
    kit = read_library(kit_liberty_path(load_kit(), CORNER), cells=CELLS)
    return g4.against_kit(records, kit)


def test_g4_written_leakage_lies_within_five_percent_of_a_second_simulation(ours, second):
    """G4: fails CI when missed. Every state and the mean of every cell."""
    misses = []
    for cell in CELLS:
        assert len(second[cell].power) == len(ours.cell(cell).leakage_power), cell
        misses += g4.against_second_simulation(ours.cell(cell), second[cell].power)
    assert not misses, "G4 missed against the second simulation:\n" + "\n".join(misses)


def test_g4_swapped_te_b_low_labels_of_ebufn_2_miss(ours, second):
    cell = copy.deepcopy(ours.cell("sg13g2_ebufn_2"))
    swap = {"!A&!TE_B": "A&!TE_B", "A&!TE_B": "!A&!TE_B"}
    for group in cell.leakage_power:
        group.when = swap.get(group.when, group.when)
    misses = g4.against_second_simulation(cell, second["sg13g2_ebufn_2"].power)
    for when in swap:
        assert any(miss.startswith(f"sg13g2_ebufn_2 {when}:") for miss in misses), \
            f"sg13g2_ebufn_2 {when}: swapped labels not seen; misses were {misses}"


def test_g4_cell_leakage_power_lies_within_the_class_bound_of_the_kit(against_kit):
    """G4: fails CI when missed."""
    misses = [f"{cell.cell} ({cell.klass}): ours {cell.ours / 1e-12:.4g} pW, kit "
              f"{cell.kit / 1e-12:.4g} pW, kit - ours {cell.error / 1e-12:+.4g} pW against "
              f"{cell.bound / 1e-12:.4g} pW"
              for cell in against_kit if not cell.passed]
    assert not misses, "G4 missed against the kit:\n" + "\n".join(misses)


def test_every_state_finds_one_kit_group(against_kit):
    lacking = [f"{cell.cell} {state.when}: ours {state.ours / 1e-12:.4g} pW, no kit group holds"
               for cell in against_kit for state in cell.states if state.kit is None]
    assert not lacking, "\n".join(lacking)


def test_second_simulation_gives_v_squared_over_r(tmp_path):
    vdd = load_corner(CORNER).vdd
    result = simulate("jorocheck_resistors", CORNER, tmp_path, subckt=FIXTURE)
    hand = {"!A": vdd ** 2 / R_SUPPLY, "A": vdd ** 2 / R_SUPPLY + vdd ** 2 / R_INPUT}
    assert sorted(result.power) == sorted(hand)
    for when, power in hand.items():
        assert result.power[when] == pytest.approx(power, rel=1e-3), \
            f"jorocheck_resistors {when}: second simulation {result.power[when]:.6g} W, V^2/R {power:.6g} W"
