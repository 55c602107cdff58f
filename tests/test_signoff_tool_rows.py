from dataclasses import dataclass
from pathlib import Path

import pytest

from jorocheck.char import delay, g2, tables
from jorocheck.char.characterise import Characterisation
from jorocheck.liberty.read import read_library
from jorocheck.table import lookup
from test_pending import read_pending

pytestmark = pytest.mark.built
CORNER = "typ_1p20V_25C"
CELL = "sg13g2_ebufn_2"
OURS = Path("build/lib") / CORNER / f"jorocheck_{CORNER}.lib"
PS, FF = 1e-12, 1e-15


@dataclass(frozen=True)
class ArcsItem:
    """An item of signoff's arcs check as its report gives it: the index_2 it looked our table up
    at, which its deck also places on Z as the external load, and its own ngspice figure."""
    item: str
    related_pin: str
    timing_type: str
    edge: str
    table: str
    slew: float           # s
    index_2: float        # F, total output net capacitance
    signoff_table: float  # s, our table as signoff read it
    signoff_ngspice: float


# signoff run on the Liberty of run AJ, build/signoff/jorocheck/report.json
ITEMS = [
    ArcsItem("sg13g2_ebufn_2/typ_1p20V_25C/slew/TE_B-Z~neg/fall", "TE_B", "three_state_enable", "fall",
             "fall_transition", 951.9 * PS, 51.84 * FF, 141.5 * PS, 155.2 * PS),
    ArcsItem("sg13g2_ebufn_2/typ_1p20V_25C/delay/TE_B-Z~neg/rise/between", "TE_B", "three_state_enable", "rise",
             "cell_rise", 2352 * PS, 28.51 * FF, 281.9 * PS, 334.2 * PS),
    ArcsItem("sg13g2_ebufn_2/typ_1p20V_25C/slew/TE_B-Z~neg/rise/between", "TE_B", "three_state_enable", "rise",
             "rise_transition", 2352 * PS, 28.51 * FF, 415.7 * PS, 453.9 * PS),
    ArcsItem("sg13g2_ebufn_2/typ_1p20V_25C/slew/A-Z/fall", "A", "combinational", "fall",
             "fall_transition", 174 * PS, 51.84 * FF, 139.3 * PS, 153.2 * PS),
    ArcsItem("sg13g2_ebufn_2/typ_1p20V_25C/slew/A-Z/rise/between", "A", "combinational", "rise",
             "rise_transition", 1885 * PS, 67.49 * FF, 274.9 * PS, 293.9 * PS),
]


def tool_rows() -> dict[str, str]:
    return {key.split(":", 2)[2]: reason for key, reason in read_pending().items()
            if key.startswith("jorocheck:arcs:") and reason.startswith("tool:")}


def test_every_arcs_tool_row_names_one_item_with_a_case_here():
    rows = tool_rows()
    assert all("*" not in item for item in rows), "a 'tool:' row names a single item, no wildcard"
    assert set(rows) == {case.item for case in ITEMS}


@pytest.mark.parametrize("case", ITEMS, ids=[case.item.split("/", 2)[2] for case in ITEMS])
def test_each_row_states_signoffs_figures(case):
    reason = tool_rows()[case.item]
    for value in (case.signoff_ngspice, case.signoff_table):
        assert f"{value / PS:.1f} ps" in reason, f"{case.item}: the row must give {value / PS:.1f} ps"


@pytest.fixture(scope="module")
def flow(tmp_path_factory):
    return Characterisation(CORNER, [CELL], tmp_path_factory.mktemp("build"), 2, "tool rows", None, False,
                            Path("grids"))


@pytest.mark.spice
@pytest.mark.parametrize("case", ITEMS, ids=[case.item.split("/", 2)[2] for case in ITEMS])
def test_the_miss_is_the_load_convention_alone(flow, case):
    """Our deck at signoff's index_2 as the external load reproduces signoff's ngspice figure, and at
    the index less Z's own capacitance it reproduces our table; both within G2's bar. Our table
    against the first misses the bar, so the convention is what signoff's item measures."""
    limits = g2.load_limits()
    z = read_library(OURS, cells=[CELL]).cell(CELL).pins["Z"]
    own = z.rise_capacitance if case.edge == "rise" else z.fall_capacitance
    arc = next(a for a in z.arcs if a.related_pin == case.related_pin and a.timing_type == case.timing_type
               and not a.when)
    ours = lookup(arc.tables[case.table], case.slew, case.index_2)
    assert ours == pytest.approx(case.signoff_table, abs=0.05 * PS), "signoff read another table value"

    plan = next(p for p in flow.all_plans if p.related_pin == case.related_pin and p.timing_type == case.timing_type)
    points = [(case.slew, case.index_2), (case.slew, case.index_2 - own)]
    results = delay.run_points(flow.conditions, flow.netlists, flow.runner,
                               delay.jobs_for(plan, points, None, case.edge), "tool rows")
    whole, external = (tables.group_value(results, plan, plan.states, case.table, *point) for point in points)

    assert g2.within(whole, case.signoff_ngspice, limits), (whole, case.signoff_ngspice)
    assert g2.within(ours, external, limits), (ours, external)
    assert not g2.within(ours, whole, limits), (ours, whole)

