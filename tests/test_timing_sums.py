import copy
from pathlib import Path

import pytest

from jorocheck.char.characterise import CELLS
from jorocheck.corners import load_kit
from jorocheck.liberty.read import kit_liberty_path, read_library
from jorocheck.ring.loads import LoadError, load_sum, ring_leakage, total_load
from jorocheck.ring.read import read_ring

ROOT = Path(__file__).resolve().parent.parent
RINGS = ROOT / "rings"
CONTEST = Path(__file__).parent / "cases" / "contest" / "net_load.txt"
OURS = ROOT / "build" / "lib" / "typ_1p20V_25C" / "jorocheck_typ_1p20V_25C.lib"
MIXED6_CELLS = ["sg13g2_nor3_1", "sg13g2_a21oi_1", "sg13g2_xnor2_1", "sg13g2_mux2_1",
                "sg13g2_ebufn_2", "sg13g2_buf_8"]


@pytest.fixture(scope="module")
def kit():
    return read_library(kit_liberty_path(load_kit(), "typ_1p20V_25C"), cells=list(CELLS))


def ring(name, library):
    return read_ring(RINGS / f"{name}.ring", RINGS / f"{name}.cap", library)


# CONTEST EXAMPLE

def read_contest_net(path):
    wire, pins, total = None, [], None
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        words = text.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2 or words[0] not in ("wire", "pin", "total"):
            pytest.fail(f"{path}:{number}: {text!r}; expected wire, pin or total and a number")
        value = float(words[1])
        if words[0] == "pin":
            pins.append(value)
        elif words[0] == "wire":
            wire = value
        else:
            total = value
    if wire is None or total is None or not pins:
        pytest.fail(f"{path}: expected a wire line, pin lines and a total line")
    return wire, pins, total


def test_load_sum_gives_the_contest_example():
    wire, pins, total = read_contest_net(CONTEST)
    assert (wire, pins) == (10.0, [0.003477] * 3)
    assert load_sum(wire, pins) == pytest.approx(total, rel=1e-12)
    assert total == 10.010431


def test_load_sum_adds_the_driver_pin():
    assert load_sum(2.0, [1.0, 0.5], driver_cap=0.25) == 3.75
    assert load_sum(2.0, []) == 2.0


# NET LOADS FROM THE LIBRARY

def test_total_load_of_a_nor3_net_is_wire_plus_the_next_a_pin(kit):
    assert total_load(ring("nor3_5", kit), "n0", kit) == pytest.approx(2e-15 + 3.01098e-15,
                                                                       rel=1e-12)


def test_total_load_adds_the_three_state_driver_z(kit):
    mixed6 = ring("mixed6", kit)
    # n4: ebufn_2 Z drives buf_8 A
    assert total_load(mixed6, "n4", kit) == pytest.approx(6e-15 + 8.56578e-15 + 5.95145e-15,
                                                          rel=1e-12)
    # n3: mux2_1 X, which has no capacitance, drives ebufn_2 A
    assert total_load(mixed6, "n3", kit) == pytest.approx(2e-15 + 2.61694e-15, rel=1e-12)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_an_edge_total_takes_each_pin_and_the_driver_at_that_edge(kit, edge):
    mixed6 = ring("mixed6", kit)
    buf_a, z = kit.cell("sg13g2_buf_8").pins["A"], kit.cell("sg13g2_ebufn_2").pins["Z"]
    expected = 6e-15 + getattr(buf_a, f"{edge}_capacitance") + getattr(z, f"{edge}_capacitance")
    assert total_load(mixed6, "n4", kit, edge) == pytest.approx(expected, rel=1e-12)
    # the kit's Z differs by 2.9 fF between its edges, so the two totals differ by more than 2 fF
    assert abs(total_load(mixed6, "n4", kit, "rise") - total_load(mixed6, "n4", kit, "fall")) > 2e-15


def test_an_unknown_edge_is_an_error(kit):
    with pytest.raises(LoadError, match="edge 'up'; expected rise or fall"):
        total_load(ring("nor3_5", kit), "n0", kit, "up")


def test_a_load_pin_without_capacitance_is_an_error(kit):
    library = copy.deepcopy(kit)
    library.cells["sg13g2_buf_8"].pins["A"].capacitance = None
    with pytest.raises(LoadError, match="sg13g2_buf_8 pin A has no capacitance"):
        total_load(ring("mixed6", kit), "n4", library)


def test_a_net_without_wire_load_is_an_error(kit):
    with pytest.raises(LoadError, match="net EN of ring nor3_5 has no wire capacitance"):
        total_load(ring("nor3_5", kit), "EN", kit)


def test_an_unknown_net_is_an_error(kit):
    with pytest.raises(LoadError, match="ring nor3_5 has no net n9"):
        total_load(ring("nor3_5", kit), "n9", kit)


def test_a_cell_missing_from_the_library_is_an_error(kit):
    nor3_only = read_library(kit.path, cells=["sg13g2_nor3_1"])
    with pytest.raises(LoadError, match="no cell sg13g2_buf_8"):
        total_load(ring("mixed6", kit), "n4", nor3_only)


# LEAKAGE

def test_ring_leakage_of_five_a21oi_with_the_kit(kit):
    assert ring_leakage(ring("a21oi_5", kit), kit) == pytest.approx(5 * 114.477e-12, rel=1e-12)


def test_ring_leakage_of_the_six_cells_with_the_kit(kit):
    hand = (95.0841 + 114.477 + 194.767 + 246.339 + 236.415 + 692.69) * 1e-12
    assert ring_leakage(ring("mixed6", kit), kit) == pytest.approx(hand, rel=1e-12)


@pytest.mark.built
def test_ring_leakage_with_our_liberty():
    ours = read_library(OURS, cells=list(CELLS))
    power = {cell: ours.cell(cell).cell_leakage_power for cell in MIXED6_CELLS}
    assert ring_leakage(ring("a21oi_5", ours), ours) == pytest.approx(
        5 * power["sg13g2_a21oi_1"], rel=1e-12)
    assert ring_leakage(ring("mixed6", ours), ours) == pytest.approx(
        power["sg13g2_nor3_1"] + power["sg13g2_a21oi_1"] + power["sg13g2_xnor2_1"]
        + power["sg13g2_mux2_1"] + power["sg13g2_ebufn_2"] + power["sg13g2_buf_8"], rel=1e-12)


def test_a_cell_without_cell_leakage_power_is_an_error(kit):
    library = copy.deepcopy(kit)
    library.cells["sg13g2_xnor2_1"].cell_leakage_power = None
    with pytest.raises(LoadError, match="sg13g2_xnor2_1 has no cell_leakage_power"):
        ring_leakage(ring("mixed6", kit), library)
