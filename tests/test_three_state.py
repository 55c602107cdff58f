import numpy as np
import pytest

from jorocheck.char import delay
from jorocheck.char.conditions import CellNetlist, CornerConditions
from jorocheck.char.library import index_axes, our_library, timing_sense
from jorocheck.char.plan import DISABLE, ENABLE, output_edge, plan_cell
from jorocheck.char.record import (CellRecord, GridRecord, GroupRecord, LeakageRecord, PinCapRecord,
                                   WorstPoint)
from jorocheck.corners import load_kit
from jorocheck.liberty.model import TABLE_NAMES, Arc, Cell, Pin, Table, Thresholds
from jorocheck.liberty.read import kit_liberty_path, read_library
from jorocheck.waveform import read_shape

PS, FF = 1e-12, 1e-15
SLEWS = [20 * PS, 200 * PS]
LOADS = [1 * FF, 40 * FF, 120 * FF]              # external
KIT_RISE_CAP, KIT_FALL_CAP = 4.4993 * FF, 7.40361 * FF
OUR_RISE_CAP, OUR_FALL_CAP = 5.1 * FF, 4.9 * FF   # unequal to the kit's, so a swap or a mix-up shows
THRESHOLDS = Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0)


def kit_table(edge: str, base: float) -> Table:
    cap = KIT_RISE_CAP if edge == "rise" else KIT_FALL_CAP
    index_2 = np.array(LOADS) + cap
    values = np.array([[base + 1e-12 * (10 * i + j) for j in range(3)] for i in range(2)])
    return Table("input_net_transition", np.array(SLEWS), values, "total_output_net_capacitance", index_2)


def kit_arc(pin: str, sense: str, timing_type: str) -> Arc:
    return Arc(pin, sense, timing_type, tables={name: kit_table("rise" if "rise" in name else "fall", 50 * PS)
                                                for name in TABLE_NAMES})


def ebuf_cell(three_state: str = "TE_B") -> Cell:
    z = Pin("Z", "output", function="A", three_state=three_state, capacitance=5.95 * FF,
            rise_capacitance=KIT_RISE_CAP, fall_capacitance=KIT_FALL_CAP,
            arcs=[kit_arc("A", "positive_unate", "combinational"),
                  kit_arc("TE_B", "positive_unate", DISABLE),
                  kit_arc("TE_B", "negative_unate", ENABLE)])
    return Cell("hand_ebuf", pins={"A": Pin("A", "input"), "TE_B": Pin("TE_B", "input"), "Z": z})


def plans_by_key():
    return {plan.key: plan for plan in plan_cell(ebuf_cell())}


# PLAN

def test_plans_keep_enable_and_disable_apart_and_drive_only_with_the_driver_on():
    plans = plans_by_key()
    assert sorted(plans) == ["hand_ebuf/A-Z", "hand_ebuf/TE_B-Z/three_state_disable",
                             "hand_ebuf/TE_B-Z/three_state_enable"]
    assert plans["hand_ebuf/A-Z"].states == ["!TE_B"]
    assert plans["hand_ebuf/TE_B-Z/three_state_enable"].states == ["!A", "A"]
    assert plans["hand_ebuf/TE_B-Z/three_state_disable"].states == ["!A", "A"]


def test_simulated_load_is_the_kit_index_less_the_kit_capacitance_for_that_edge():
    for plan in plans_by_key().values():
        # both edges give the same external axis; the whole index (5.5 fF first) would not be 1 fF
        assert plan.kit_index_2 == pytest.approx(LOADS, rel=1e-9)
        assert plan.kit_pin_capacitance == {"rise": KIT_RISE_CAP, "fall": KIT_FALL_CAP}


def test_kit_lookup_for_windows_adds_the_kit_capacitance_back():
    plan = plans_by_key()["hand_ebuf/A-Z"]
    # the kit table is linear in j along its own index_2, so the first external load hits column 0 exactly
    assert delay.expected(plan, "rise", SLEWS[0], LOADS[0])[0] == pytest.approx(50 * PS, rel=1e-12)
    assert delay.expected(plan, "fall", SLEWS[1], LOADS[2])[0] == pytest.approx(50 * PS + 12 * PS, rel=1e-12)


@pytest.mark.parametrize("key, state, in_edge, out_edge", [
    ("hand_ebuf/TE_B-Z/three_state_enable", "A", "fall", "rise"),
    ("hand_ebuf/TE_B-Z/three_state_enable", "!A", "fall", "fall"),
    ("hand_ebuf/TE_B-Z/three_state_enable", "A", "rise", None),
    ("hand_ebuf/TE_B-Z/three_state_disable", "A", "rise", "fall"),     # 1 to Z: cell_fall
    ("hand_ebuf/TE_B-Z/three_state_disable", "!A", "rise", "rise"),    # 0 to Z: cell_rise
    ("hand_ebuf/TE_B-Z/three_state_disable", "!A", "fall", None),
    ("hand_ebuf/A-Z", "!TE_B", "rise", "rise"),
    ("hand_ebuf/A-Z", "!TE_B", "fall", "fall"),
])
def test_output_edge_of_enable_and_disable(key, state, in_edge, out_edge):
    assert output_edge(plans_by_key()[key], state, in_edge) == out_edge


def test_jobs_only_for_input_edges_that_move_the_output():
    plan = plans_by_key()["hand_ebuf/TE_B-Z/three_state_disable"]
    jobs = delay.jobs_for(plan, [(SLEWS[0], LOADS[0])])
    assert sorted((j.state, j.in_edge) for j in jobs) == [("!A", "rise"), ("A", "rise")]
    assert [j.state for j in delay.jobs_for(plan, [(SLEWS[0], LOADS[0])], out_edge="fall")] == ["A"]


def test_enable_and_disable_senses_follow_the_three_state_expression():
    inputs = ["A", "TE_B"]
    assert timing_sense("A", "TE_B", inputs, None, ENABLE, "TE_B") == "negative_unate"
    assert timing_sense("A", "TE_B", inputs, None, DISABLE, "TE_B") == "positive_unate"
    # an active-high enable turns both round
    assert timing_sense("A", "EN", ["A", "EN"], None, ENABLE, "!EN") == "positive_unate"
    assert timing_sense("A", "EN", ["A", "EN"], None, DISABLE, "!EN") == "negative_unate"
    assert timing_sense("A", "A", inputs, None, "combinational", "TE_B") == "positive_unate"


# DECKS

def deck_text(key: str, state: str, in_edge: str) -> str:
    plan = plans_by_key()[key]
    conditions = CornerConditions("typ_1p20V_25C", "mos_tt", 1.2, 25.0, THRESHOLDS, read_shape())
    netlist = CellNetlist("hand_ebuf", ".subckt hand_ebuf Z A TE_B VDD VSS\nrz Z VSS 1e12\n.ends\n")
    job = delay.Job(plan, state, SLEWS[0], LOADS[0], in_edge)
    decks, _ = delay._decks(conditions, {"hand_ebuf": netlist}, [job], "test", 1)
    return decks[0].text


def test_enable_deck_starts_the_output_at_the_other_rail():
    assert ".ic v(Z)=0\n" in deck_text("hand_ebuf/TE_B-Z/three_state_enable", "A", "fall")
    assert ".ic v(Z)=1.2\n" in deck_text("hand_ebuf/TE_B-Z/three_state_enable", "!A", "fall")


def test_disable_deck_pulls_to_the_other_rail():
    fall = deck_text("hand_ebuf/TE_B-Z/three_state_disable", "A", "rise")
    rise = deck_text("hand_ebuf/TE_B-Z/three_state_disable", "!A", "rise")
    assert "rpull Z 0 10000\n" in fall and "fall=1" in fall and ".ic" not in fall
    assert "rpull Z vdd 10000\n" in rise and "rise=1" in rise


# OUR LIBERTY

def test_our_index_2_is_the_simulated_load_plus_our_capacitance_for_that_edge():
    grid = GridRecord(SLEWS, LOADS, SLEWS, LOADS)
    assert index_axes(grid, OUR_RISE_CAP)[1] == pytest.approx([x + OUR_RISE_CAP for x in LOADS], rel=1e-12)
    assert index_axes(grid, 0.0)[1] == pytest.approx(LOADS, rel=1e-12)


def ebufn_record(kit) -> CellRecord:
    """A record of the kit's sg13g2_ebufn_2 with the kit's external loads and made-up values."""
    cell = kit.cell("sg13g2_ebufn_2")
    groups = []
    for plan in plan_cell(cell):
        for group in plan.groups:
            grid = GridRecord(list(plan.kit_index_1), list(plan.kit_index_2), list(plan.kit_index_1),
                              list(plan.kit_index_2))
            n1, n2 = len(grid.index_1), len(grid.loads)
            tables = {name: [[1e-11 * (1 + i + j) for j in range(n2)] for i in range(n1)] for name in TABLE_NAMES}
            groups.append(GroupRecord(plan.output, plan.related_pin, group.index, group.arc.when, None,
                                      group.arc.timing_type, group.states, {"rise": grid, "fall": grid}, tables,
                                      True, WorstPoint("cell_rise", 0.0, 0.0, 0.0, 0.0, 0.0, 1.0)))
    caps = {"A": PinCapRecord(["!TE_B", "TE_B"], [3e-15, 3e-15], [3e-15, 3e-15]),
            "TE_B": PinCapRecord(["!A", "A"], [6e-15, 6e-15], [6e-15, 6e-15]),
            "Z": PinCapRecord(["!A&TE_B", "A&TE_B"], [4.5 * FF, 5.7 * FF], [4.5 * FF, 5.3 * FF])}
    leakage = [LeakageRecord(w, 2e-10) for w in ("!A&!TE_B", "!A&TE_B", "A&!TE_B", "A&TE_B")]
    return CellRecord("sg13g2_ebufn_2", "typ_1p20V_25C", "hand", groups, caps, leakage)


def test_our_ebufn_z_tables_add_our_capacitance_and_never_subtract_it():
    kit = read_library(kit_liberty_path(load_kit(), "typ_1p20V_25C"), cells=["sg13g2_ebufn_2"])
    lib, left_out = our_library(kit, "typ_1p20V_25C", {"sg13g2_ebufn_2": ebufn_record(kit)})
    assert not left_out
    z = lib.cell("sg13g2_ebufn_2").pins["Z"]
    rise, fall = (4.5 + 5.7) / 2 * FF, (4.5 + 5.3) / 2 * FF
    assert (z.rise_capacitance, z.fall_capacitance) == pytest.approx((rise, fall), rel=1e-12)
    assert z.rise_capacitance_range == pytest.approx((4.5 * FF, 5.7 * FF), rel=1e-12)
    assert z.fall_capacitance_range == pytest.approx((4.5 * FF, 5.3 * FF), rel=1e-12)
    for arc in z.arcs:
        # the kit's external loads start at 1 fF: ours at 1 fF + our capacitance, not the kit's 5.4993 fF
        assert arc.tables["cell_rise"].index_2[0] == pytest.approx(1 * FF + rise, rel=1e-9)
        assert arc.tables["cell_fall"].index_2[0] == pytest.approx(1 * FF + fall, rel=1e-9)
        assert arc.tables["fall_transition"].index_2[-1] == pytest.approx(0.6e-12 + fall, rel=1e-9)
    senses = {(a.related_pin, a.timing_type): a.timing_sense for a in z.arcs}
    assert senses == {("A", "combinational"): "positive_unate", ("TE_B", DISABLE): "positive_unate",
                      ("TE_B", ENABLE): "negative_unate"}


def test_our_liberty_is_written_in_ff_and_reads_back_to_the_same_farads(tmp_path):
    """The kit is in pF; ours in fF, so a reader that takes one for the other changes what the
    findings read back (fault F2)."""
    from jorocheck.liberty.write import write_library
    kit = read_library(kit_liberty_path(load_kit(), "typ_1p20V_25C"), cells=["sg13g2_ebufn_2"])
    assert kit.units.capacitive_load_unit.replace(" ", "") == "1,pf"
    lib, _ = our_library(kit, "typ_1p20V_25C", {"sg13g2_ebufn_2": ebufn_record(kit)})
    assert (lib.units.capacitive_load_unit, lib.units.capacitance) == ("1,ff", 1e-15)
    path = write_library(lib, tmp_path / "ours.lib", "test")
    text = path.read_text()
    assert "capacitive_load_unit (1,ff);" in text and "rise_capacitance : 5.1;" in text
    back = read_library(path).cell("sg13g2_ebufn_2").pins["Z"]
    assert (back.rise_capacitance, back.fall_capacitance) == pytest.approx(((4.5 + 5.7) / 2 * FF, (4.5 + 5.3) / 2 * FF),
                                                                           rel=1e-9)
