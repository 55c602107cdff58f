import math
import string
from dataclasses import dataclass
from pathlib import Path

import pytest

from jorocheck.char import g2
from jorocheck.char.record import read_cell_record
from jorocheck.netlist import write_cell_netlist
from jorocheck.spice.measure import MeasureError
from jorocheck.spice.run import Deck, Runner, SpiceRunError
from shape_edge import shape_pwl

CASES = Path(__file__).parent / "cases" / "ebufn2_disable"
DECKS = {"rise": CASES / "disable_rise.sp", "fall": CASES / "disable_fall.sp"}
PLACEHOLDERS = {"subckt", "cell", "pwl", "load", "step", "stop"}

CELL = "sg13g2_ebufn_2"
CORNER = "typ_1p20V_25C"
VDD = 1.2
PULL = 10e3                 # ohm, in both decks
CELL_CAP = 6e-15            # F, Z's own capacitance for the run length
START = 10e-12              # s, TE_B edge start
DERATE = 1.0                # slew_derate_from_library at typ
SETTLED = 0.01 * VDD
STEPS = 100                 # time steps over the shorter of the edge and tau

PULL_LEVEL = {"rise": VDD, "fall": 0.0}
TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


@dataclass
class Disable:
    delay: float            # s, TE_B at 50 % to Z 50 % of the way to the pull
    transition: float       # s, 20 % to 80 % of the way, over the derate
    start: float            # V, Z at the operating point
    end: float              # V, Z at the end of the run


# DECKS

def deck_text(edge: str, cell: str, subckt: str, slew: float, load: float) -> str:
    path = DECKS[edge]
    template = path.read_text()
    found = {name for _, name, _, _ in string.Formatter().parse(template) if name is not None}
    if found != PLACEHOLDERS:
        raise ValueError(f"{path}: placeholders {sorted(found)}; expected {sorted(PLACEHOLDERS)}")

    pwl, end = shape_pwl(0.0, VDD, START, slew, DERATE)
    tau = PULL * (load + CELL_CAP)
    stop = end + 8 * tau
    step = min(end - START, tau) / STEPS
    return template.format(subckt=subckt.rstrip("\n"), cell=cell, pwl=pwl, load=f"{load:.6e}", step=f"{step:.6e}",
                           stop=f"{stop:.6e}")


def settled(end: float, edge: str) -> bool:
    return abs(end - PULL_LEVEL[edge]) <= SETTLED


def measure(runner: Runner, edge: str, cell: str, subckt: str, slew: float, load: float) -> Disable:
    name = f"{DECKS[edge]} slew={slew:.4g} load={load:.4g}"
    result, = runner.run([Deck(name, deck_text(edge, cell, subckt, slew, load))])
    assert [r.id for r in result.records] == ["disable"], f"{name}: records {[r.id for r in result.records]}"
    record = result.records[0]
    values = {field: record.require(field) for field in ("tte", "t50", "t20", "t80", "vstart", "vend")}
    if not settled(values["vend"], edge):
        raise AssertionError(f"{name}: Z ends at {values['vend']:.4f} V, more than {SETTLED:.3f} V "
                             f"from the pull at {PULL_LEVEL[edge]} V")
    return Disable(values["t50"] - values["tte"], (values["t80"] - values["t20"]) / DERATE,
                   values["vstart"], values["vend"])


def kit_subckt(tmp_path: Path) -> str:
    return write_cell_netlist(CELL, tmp_path).read_text()


# FIXTURE CELL

# The driver is a resistor from A to Z through a switch that is closed while TE_B is below
# VDD/2. Its control is VSS - TE_B, so the switch opens on the rising edge.
SWITCHED = "\n".join([
    ".subckt swbuf Z A TE_B VDD VSS",
    ".model swopen sw vt=-0.6 vh=0 ron=1 roff=1e12",
    "s1 A m VSS TE_B swopen",
    "rdrive m Z 1k",
    ".ends",
])
STUCK = SWITCHED.replace("s1 A m VSS TE_B swopen", "s1 A m VDD VSS swopen")
SLOW = SWITCHED.replace(".ends", "cown Z VSS 30f\n.ends")

FIXTURE_SLEW = 30e-12
FIXTURE_LOAD = 20e-15


@pytest.fixture
def runner(tmp_path):
    return Runner(tmp_path / "build", jobs=1, cache_dir=tmp_path / "cache")


@pytest.mark.spice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_switched_resistor_releases_with_the_rc_of_the_pull(runner, edge):
    got = measure(runner, edge, "swbuf", SWITCHED, FIXTURE_SLEW, FIXTURE_LOAD)
    tau = PULL * FIXTURE_LOAD
    assert got.delay == pytest.approx(tau * math.log(2), rel=0.02)
    assert got.transition == pytest.approx(tau * math.log(4), rel=0.02)

    # divider of 1k + 1 ohm against the pull
    held = VDD - PULL_LEVEL[edge]
    expected = PULL_LEVEL[edge] + (held - PULL_LEVEL[edge]) * PULL / (PULL + 1e3 + 1)
    assert got.start == pytest.approx(expected, abs=1e-3)


def test_settled_limit_is_one_percent_of_vdd():
    assert settled(0.0119, "fall") and settled(-0.0119, "fall")
    assert not settled(0.0121, "fall") and not settled(-0.0121, "fall")
    assert settled(VDD - 0.0119, "rise") and not settled(VDD - 0.0121, "rise")


@pytest.mark.spice
def test_run_that_does_not_reach_the_pull_fails(runner):
    # 30 fF inside the cell is five times the allowance, so 8 tau of the allowance is too short
    with pytest.raises(AssertionError, match=r"disable_fall\.sp.*Z ends at"):
        measure(runner, "fall", "swbuf", SLOW, FIXTURE_SLEW, 1e-15)


@pytest.mark.spice
def test_output_that_never_leaves_fails(runner):
    with pytest.raises(MeasureError, match=r"disable_rise\.sp.*measure 't50' failed"):
        measure(runner, "rise", "swbuf", STUCK, FIXTURE_SLEW, FIXTURE_LOAD)


@pytest.mark.spice
def test_deck_ngspice_cannot_run_fails(runner):
    broken = SWITCHED.replace("rdrive m Z 1k", "rdrive m Z")
    with pytest.raises(SpiceRunError, match=r"disable_fall\.sp"):
        measure(runner, "fall", "swbuf", broken, FIXTURE_SLEW, FIXTURE_LOAD)


def test_template_with_a_stray_placeholder_fails(tmp_path, monkeypatch):
    garbled = tmp_path / "disable_fall.sp"
    garbled.write_text(DECKS["fall"].read_text().replace("{load}", "{cap}"))
    monkeypatch.setitem(DECKS, "fall", garbled)
    with pytest.raises(ValueError, match=rf"{garbled}: placeholders"):
        deck_text("fall", "swbuf", SWITCHED, FIXTURE_SLEW, FIXTURE_LOAD)


def test_missing_template_fails(tmp_path, monkeypatch):
    missing = tmp_path / "disable_rise.sp"
    monkeypatch.setitem(DECKS, "rise", missing)
    with pytest.raises(FileNotFoundError, match="disable_rise.sp"):
        deck_text("rise", "swbuf", SWITCHED, FIXTURE_SLEW, FIXTURE_LOAD)


# OUR TABLES AGAINST THE SECOND SIMULATION

POINTS = [0, 2]             # (index_1[k], loads[k]) of each table's grid


@pytest.fixture(scope="module")
def disable_group():
    record = read_cell_record(Path("build"), CORNER, CELL)
    groups = [g for g in record.groups if g.timing_type == "three_state_disable"]
    assert len(groups) == 1, f"{CELL} at {CORNER}: {len(groups)} three_state_disable groups; expected one"
    group = groups[0]
    assert (group.output, group.related_pin) == ("Z", "TE_B")
    for edge, grid in group.grids.items():
        assert len(grid.index_1) > max(POINTS) and len(grid.loads) > max(POINTS), \
            f"{CELL} three_state_disable {edge} grid: {len(grid.index_1)} x {len(grid.loads)}; expected 3 x 3 or more"
    return group


@pytest.fixture(scope="module")
def second_sim(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("disable")
    runner = Runner(tmp / "build", jobs=1, cache_dir=tmp / "cache")
    subckt = kit_subckt(tmp)

    # Equal decks are run once, through the runner's cache.
    def run(edge: str, slew: float, load: float) -> Disable:
        return measure(runner, edge, CELL, subckt, slew, load)
    return run


def table_point(group, table: str, k: int) -> tuple[float, float, float]:
    edge = "rise" if table in TABLES["rise"] else "fall"
    grid = group.grids[edge]
    return grid.index_1[k], grid.loads[k], group.tables[table][k][k]


@pytest.mark.built
@pytest.mark.spice
@pytest.mark.parametrize("k", POINTS)
@pytest.mark.parametrize("table", [*TABLES["rise"], *TABLES["fall"]])
def test_disable_table_agrees_with_the_second_simulation(disable_group, second_sim, table, k):
    edge = "rise" if table in TABLES["rise"] else "fall"
    slew, load, ours = table_point(disable_group, table, k)
    got = second_sim(edge, slew, load)
    reference = got.delay if table.startswith("cell_") else got.transition
    limits = g2.load_limits()
    assert g2.within(ours, reference, limits), (
        f"{CELL} TE_B->Z three_state_disable {table} at {slew:.4g} s, {load:.4g} F: ours {ours:.4g} s, "
        f"second simulation {reference:.4g} s, allowed {g2.allowed(reference, limits):.3g} s")


@pytest.mark.built
@pytest.mark.spice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_swapped_edges_would_miss_the_bar(disable_group, second_sim, edge, record_property):
    other = "fall" if edge == "rise" else "rise"
    limits = g2.load_limits()
    delay_table, transition_table = TABLES[edge]

    slew, load, ours = table_point(disable_group, delay_table, 0)
    swapped = second_sim(other, slew, load).delay
    record_property(f"{delay_table}_vs_{other}_deck", (ours, swapped))
    assert not g2.within(ours, swapped, limits), (
        f"{CELL} {delay_table} {ours:.4g} s lies within the bar of the {other} deck's delay {swapped:.4g} s "
        f"at {slew:.4g} s, {load:.4g} F, so a swap of the edges cannot be told apart")

    # Reported only, because the transitions of both edges follow the same pull and can agree.
    slew, load, ours = table_point(disable_group, transition_table, 0)
    swapped = second_sim(other, slew, load).transition
    record_property(f"{transition_table}_vs_{other}_deck", (ours, swapped, g2.within(ours, swapped, limits)))
