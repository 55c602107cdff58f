import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from jorocheck.char.characterise import CELLS
from jorocheck.corners import load_kit
from jorocheck.liberty.read import kit_liberty_path, read_library
from jorocheck.ring import sta
from jorocheck.ring.loads import total_load
from jorocheck.ring.model import EDGES, Net, PinRef, Ring, Stage
from jorocheck.ring.read import read_ring
from jorocheck.ring.sta import StaError, lap_edges, parse_report, ring_verilog, run_round, time_ring

CORNER = "typ_1p20V_25C"
RINGS = Path(__file__).resolve().parents[1] / "rings"
OURS = Path("build") / "lib" / CORNER / f"jorocheck_{CORNER}.lib"
REL = 1e-6


@pytest.fixture(scope="module")
def kit():
    return read_library(kit_liberty_path(load_kit(), CORNER), cells=CELLS)


@pytest.fixture(scope="module")
def ours():
    return read_library(OURS, cells=CELLS)


@pytest.fixture(scope="module", params=["kit", pytest.param("ours", marks=pytest.mark.built)])
def library(request):
    return request.getfixturevalue(request.param)


def nor3_5(library):
    return read_ring(RINGS / "nor3_5.ring", RINGS / "nor3_5.cap", library)


def total_loads(ring, library):
    """Each ring net's total load by edge, as the ring step gives OpenSTA."""
    return {name: {edge: total_load(ring, name, library, edge) for edge in EDGES} for name in ring.wire}


def lap_loads(ring, library):
    """The same totals by lap, as one sta run takes them."""
    loads = total_loads(ring, library)
    return {lap: {net: loads[net][edge] for net, edge in lap_edges(ring, lap).items()} for lap in EDGES}


def a21oi_b1():
    """One sg13g2_a21oi_1 through B1, its Y on its own B1; A1 is the enable (1 stops it), A2 tied 1."""
    return Ring("a21oi_b1_1", Path("a21oi_b1_1.ring"), Path("a21oi_b1_1.cap"), {"EN": "IN"},
                {"u0": "sg13g2_a21oi_1"},
                {"EN": Net("EN", "EN", [PinRef("u0", "A1")], 1),
                 "n0": Net("n0", PinRef("u0", "Y"), [PinRef("u0", "B1")], 2)},
                {PinRef("u0", "A2"): True}, {"n0": 5e-15}, "EN", PinRef("u0", "A1"), True,
                [Stage("u0", "sg13g2_a21oi_1", "B1", "Y", "n0", "n0", "negative_unate",
                       {"A1": False, "A2": True})])


def bilinear(table, slew, load):
    """Liberty table interpolation between the four surrounding entries."""
    i = int(np.clip(np.searchsorted(table.index_1, slew) - 1, 0, len(table.index_1) - 2))
    j = int(np.clip(np.searchsorted(table.index_2, load) - 1, 0, len(table.index_2) - 2))
    x0, x1 = table.index_1[i], table.index_1[i + 1]
    y0, y1 = table.index_2[j], table.index_2[j + 1]
    assert x0 <= slew <= x1 and y0 <= load <= y1
    v00, v01 = table.values[i, j], table.values[i, j + 1]
    v10, v11 = table.values[i + 1, j], table.values[i + 1, j + 1]
    tx, ty = (slew - x0) / (x1 - x0), (load - y0) / (y1 - y0)
    return (1 - tx) * (1 - ty) * v00 + (1 - tx) * ty * v01 + tx * (1 - ty) * v10 + tx * ty * v11


@pytest.fixture(scope="module")
def timed(library):
    ring = nor3_5(library)
    return ring, time_ring(ring, library, total_loads(ring, library))


@pytest.fixture(scope="module")
def kit_report(kit, tmp_path_factory):
    ring = nor3_5(kit)
    slews = {"rise": 50e-12, "fall": 60e-12}
    text, _ = run_round(ring, kit, lap_loads(ring, kit), slews, tmp_path_factory.mktemp("sta"))
    return ring, slews, text


# NOR3_5

def test_nor3_5_settles_with_a_positive_period(library, timed):
    _, result = timed
    print(f"{library.path}: period {result.period * 1e9:.6f} ns, {result.rounds} rounds, "
          f"core-s per run {', '.join(f'{s:.3f}' for s in result.cpu_seconds)}")
    assert 1 <= result.rounds <= sta.MAX_ROUNDS
    assert result.period > 0


def test_period_is_the_sum_of_the_stage_delays(timed):
    _, result = timed
    delays = sum(arc.delay for lap in result.laps.values() for arc in lap.stages)
    assert len(result.stages) == 5 and all(len(edges) == 2 for edges in result.stages.values())
    assert result.period == pytest.approx(delays, rel=REL, abs=0)


def test_each_output_slew_is_the_next_input_slew(timed):
    _, result = timed
    for lap in result.laps.values():
        for arc, after in zip(lap.stages, lap.stages[1:]):
            assert arc.output_slew == after.input_slew
            assert arc.output_edge == after.input_edge
    # across the break only to the fixed point's tolerance
    for lap in result.laps.values():
        other = result.laps[lap.output_edge]
        assert other.input_slew == pytest.approx(lap.output_slew, rel=sta.SLEW_TOLERANCE, abs=0)


def test_one_round_short_of_the_fixed_point_fails(kit):
    ring = nor3_5(kit)
    rounds = time_ring(ring, kit, total_loads(ring, kit)).rounds
    assert rounds >= 2
    with pytest.raises(StaError, match=rf"ring nor3_5, .*{kit.path.name}: the slew at the break "
                                       rf"did not settle within 0.1% in {rounds - 1} rounds"):
        time_ring(ring, kit, total_loads(ring, kit), max_rounds=rounds - 1)


# HAND CALCULATION

def test_stage_delay_is_the_bilinear_interpolation_of_the_liberty(kit):
    ring = nor3_5(kit)
    arc = time_ring(ring, kit, total_loads(ring, kit)).stages["u2"]["rise"]
    lookup = arc.delay_lookup
    group = next(a for a in kit.cell("sg13g2_nor3_1").pins["Y"].arcs if a.related_pin == "A")
    table = group.tables["cell_rise"]
    expected = bilinear(table, lookup.input_net_transition, lookup.total_output_net_capacitance)
    assert lookup.table_value == pytest.approx(expected, rel=1e-4, abs=0)
    assert arc.delay == pytest.approx(expected, rel=1e-4, abs=0)


# LOADS

@pytest.mark.built
def test_set_load_total_reads_back_as_the_callers_total(ours):
    ring = nor3_5(ours)
    loads = total_loads(ring, ours)
    result = time_ring(ring, ours, loads)
    assert len(result.stages) == 5
    for instance, edges in result.stages.items():
        net = ring.stage(instance).output_net
        for arc in edges.values():
            assert arc.delay_lookup.total_output_net_capacitance == pytest.approx(loads[net][arc.output_edge],
                                                                                  rel=REL, abs=0)
            assert arc.load == pytest.approx(loads[net][arc.output_edge], rel=REL, abs=0)


@pytest.mark.built
def test_opensta_own_load_takes_the_capacitance_range_upper_value(ours, tmp_path):
    ring = nor3_5(ours)
    loads = lap_loads(ring, ours)
    for lap in loads.values():
        del lap["n0"]
    slews = {"rise": 50e-12, "fall": 50e-12}
    text, _ = run_round(ring, ours, loads, slews, tmp_path)
    result = parse_report(text, ring, ours, slews)
    pin = ours.cell("sg13g2_nor3_1").pins["A"]
    opensta = {lap.stages[0].output_edge: lap.stages[0].load for lap in result.laps.values()}
    wire = ring.wire["n0"]
    print(f"n0 with {OURS}: OpenSTA's own pin load rise {opensta['rise'] * 1e15:.6f} fF, fall "
          f"{opensta['fall'] * 1e15:.6f} fF (with the {wire * 1e15:.6f} fF wire "
          f"{(opensta['rise'] + wire) * 1e15:.6f} and {(opensta['fall'] + wire) * 1e15:.6f} fF); "
          f"wire + capacitance {total_load(ring, 'n0', ours) * 1e15:.6f} fF")
    assert opensta["rise"] == pytest.approx(pin.rise_capacitance_range[1], rel=REL, abs=0)
    assert opensta["fall"] == pytest.approx(pin.fall_capacitance_range[1], rel=REL, abs=0)
    assert opensta["rise"] > pin.capacitance and opensta["fall"] > pin.capacitance


# WHEN GROUPS

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a21oi_b1_is_timed_through_the_when_that_holds(library, edge):
    ring = a21oi_b1()
    result = time_ring(ring, library, total_loads(ring, library))
    arc = result.stages["u0"][edge]
    groups = {a.when: a for a in library.cell("sg13g2_a21oi_1").pins["Y"].arcs if a.related_pin == "B1"}
    at = (arc.delay_lookup.input_net_transition, arc.delay_lookup.total_output_net_capacitance)
    holding = bilinear(groups["(!A1 * A2)"].tables[f"cell_{edge}"], *at)
    default = bilinear(groups[None].tables[f"cell_{edge}"], *at)
    print(f"{library.path} B1->Y cell_{edge}: OpenSTA {arc.delay * 1e9:.9f} ns, when (!A1 * A2) "
          f"{holding * 1e9:.9f} ns, no when {default * 1e9:.9f} ns")
    assert arc.when == "(!A1 * A2)"
    assert arc.delay == pytest.approx(holding, rel=1e-4, abs=0)
    assert abs(default - holding) > 1e-4 * holding


def test_opensta_disables_the_default_group_beside_a_when_that_holds(kit, tmp_path):
    ring = a21oi_b1()
    slews = {"rise": 50e-12, "fall": 50e-12}
    text, _ = run_round(ring, kit, {lap: {"n0": 8e-15} for lap in EDGES}, slews, tmp_path)
    lines = [line for line in text.splitlines() if line.startswith("jorocheck: edge")]
    edges = sorted(set(lines))
    print("\n".join(edges))
    assert all(lines.count(line) == 2 for line in edges)      # once in each lap
    assert edges == [
        "jorocheck: edge disabled when {!A1*!A2} constraint, constant negative_unate A1=0 A2=1",
        "jorocheck: edge disabled when {A1*!A2} constraint, constant negative_unate A1=0 A2=1",
        "jorocheck: edge disabled when {} constraint, constant negative_unate A1=0 A2=1",
        "jorocheck: edge enabled when {!A1*A2}"]


SLEW_PROBE = """\
read_liberty {liberty}
read_verilog {verilog}
link_design a21oi_b1_1
create_clock -name ring_clock -period 1000
set_input_delay 0 -clock ring_clock [get_ports IN]
set_output_delay 0 -clock ring_clock [get_ports OUT]
set_input_transition 0.05 [get_ports IN]
set_load -subtract_pin_load 0.008 [get_nets n0]
puts "slew [get_property [get_pins u0/Y] slew_max_fall]"
foreach edge [get_timing_edges -from [get_pins u0/B1] -to [get_pins u0/Y]] {{
  if {{[sta::edge_disable_reason_verbose $edge] ne ""}} {{ set_disable_timing $edge }}
}}
puts "slew [get_property [get_pins u0/Y] slew_max_fall]"
"""


def test_opensta_takes_the_slew_of_groups_it_disabled_unless_they_are_constraints(kit, tmp_path):
    """The reason sta/ring.tcl disables those groups again: with A1=0, A2=1 the delay is the
    when group's, but the slew at Y is the worst of the four B1->Y groups."""
    verilog = tmp_path / "a21oi_b1_1.v"
    verilog.write_text(ring_verilog(a21oi_b1()))
    script = tmp_path / "probe.tcl"
    script.write_text(SLEW_PROBE.format(liberty=kit.path, verilog=verilog))
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                         capture_output=True, text=True, check=True)
    slews = [float(line.split()[1]) for line in run.stdout.splitlines() if line.startswith("slew ")]
    groups = {a.when: a for a in kit.cell("sg13g2_a21oi_1").pins["Y"].arcs if a.related_pin == "B1"}
    at = (0.05e-9, 0.008e-12)
    holding = bilinear(groups["(!A1 * A2)"].tables["fall_transition"], *at) / 1e-9
    worst = max(bilinear(a.tables["fall_transition"], *at) for a in groups.values()) / 1e-9
    print(f"slew at u0/Y: {slews[0]} ns as OpenSTA leaves it, {slews[1]} ns with the groups disabled; "
          f"when (!A1 * A2) {holding:.6f} ns, worst group {worst:.6f} ns")
    assert slews[0] == pytest.approx(worst, rel=1e-4, abs=0)
    assert slews[1] == pytest.approx(holding, rel=1e-4, abs=0)


# VERILOG

def test_verilog_of_nor3_5(kit):
    lines = ring_verilog(nor3_5(kit)).splitlines()
    assert lines[0] == "module nor3_5 (IN, OUT);"
    assert "  input IN;" in lines and "  output OUT;" in lines
    assert [line for line in lines if line.startswith("  wire")] == [f"  wire n{i};" for i in range(5)]
    # the enable B at its running level 0, the ring input on IN
    assert "  sg13g2_nor3_1 u0 (.A(IN), .B(1'b0), .C(1'b0), .Y(n0));" in lines
    assert "  sg13g2_nor3_1 u3 (.A(n2), .B(1'b0), .C(1'b0), .Y(n3));" in lines
    assert "  sg13g2_nor3_1 u0_load (.A(n4), .B(1'b0), .C(1'b0), .Y());" in lines
    assert "  assign OUT = n4;" in lines
    assert lines[-1] == "endmodule"


def test_verilog_enable_runs_at_the_other_level():
    lines = ring_verilog(a21oi_b1()).splitlines()
    assert "  sg13g2_a21oi_1 u0 (.A1(1'b0), .A2(1'b1), .B1(IN), .Y(n0));" in lines
    assert "  sg13g2_a21oi_1 u0_load (.A1(1'b0), .A2(1'b1), .B1(n0), .Y());" in lines


# FAILURES

def test_report_parses_whole(kit, kit_report):
    ring, slews, text = kit_report
    result = parse_report(text, ring, kit, slews)
    assert set(result.laps) == {"rise", "fall"}


def garbled(text, find, replace):
    assert find in text
    return text.replace(find, replace, 1)


@pytest.mark.parametrize("ends, expected", [
    ("u2/Y (sg13g2_nor3_1)", "numbers in the Cap, Slew, Delay and Time columns"),
    ("data required time", "numbers in the Cap, Slew, Delay and Time columns"),
    ("data arrival time", "numbers in the Cap, Slew, Delay and Time columns"),
])
def test_garbled_path_number_fails(kit, kit_report, ends, expected):
    ring, slews, text = kit_report
    row = next(line for line in text.splitlines() if line.endswith(ends))
    with pytest.raises(StaError, match=rf"ring nor3_5, .*sg13g2_stdcell.*: sta output line \d+: "
                                       rf".*{re.escape(ends)}.*expected {expected}"):
        parse_report(garbled(text, row, row.replace(".", ",", 1)), ring, kit, slews)


@pytest.mark.parametrize("starts, expected", [
    ("Delay = ", "Delay = X"),
    ("Slew = ", "Slew = X"),
    ("Table value = ", "Table value = X"),
    ("------- input_net_transition = ", "------- input_net_transition = X"),
    ("|       total_output_net_capacitance = ", "| total_output_net_capacitance = X"),
])
def test_garbled_dcalc_number_fails(kit, kit_report, starts, expected):
    ring, slews, text = kit_report
    line = next(line for line in text.splitlines() if line.startswith(starts))
    with pytest.raises(StaError, match=rf"ring nor3_5, .*sg13g2_stdcell.*: sta output line \d+: "
                                       rf".*0\.0x.*expected {re.escape(expected)}"):
        parse_report(garbled(text, line, line.replace("= 0.0", "= 0.0x")), ring, kit, slews)


def test_a_group_whose_when_is_false_fails(kit, tmp_path):
    ring = a21oi_b1()
    slews = {"rise": 50e-12, "fall": 50e-12}
    text, _ = run_round(ring, kit, {lap: {"n0": 8e-15} for lap in EDGES}, slews, tmp_path)
    swapped = text.replace("edge disabled when {A1*!A2}", "edge disabled when {HOLDS}")
    swapped = swapped.replace("edge enabled when {!A1*A2}", "edge enabled when {A1*!A2}")
    swapped = swapped.replace("edge disabled when {HOLDS}", "edge disabled when {!A1*A2}")
    with pytest.raises(StaError, match=r"ring a21oi_b1_1, .*stage u0: OpenSTA timed the group when "
                                       r"A1\*!A2; expected when \(!A1 \* A2\)"):
        parse_report(swapped, ring, kit, slews)


def test_missing_lap_fails(kit, kit_report):
    ring, slews, text = kit_report
    start, end = text.index("jorocheck: lap fall"), text.index("jorocheck: stage u0")
    with pytest.raises(StaError, match=r"ring nor3_5, .*expected jorocheck: lap fall"):
        parse_report(text[:start] + text[end:], ring, kit, slews)


def test_missing_stage_report_fails(kit, kit_report):
    ring, slews, text = kit_report
    start, end = text.index("jorocheck: stage u3"), text.index("jorocheck: stage u4")
    with pytest.raises(StaError, match=r"ring nor3_5, .*expected jorocheck: stage u3 A Y"):
        parse_report(text[:start] + text[end:], ring, kit, slews)


def test_cut_report_fails(kit, kit_report):
    ring, slews, text = kit_report
    with pytest.raises(StaError, match=r"ring nor3_5, .*the end of the report"):
        parse_report(text[:text.index("jorocheck: end")], ring, kit, slews)


def test_sta_not_on_path_fails(kit, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    ring = nor3_5(kit)
    with pytest.raises(StaError, match=r"sta is not on PATH; expected OpenSTA to time ring nor3_5 with .*"):
        time_ring(ring, kit, total_loads(ring, kit))


@pytest.mark.parametrize("script, message", [
    ('puts "Warning: made up"', r"sta stdout line 1: Warning: made up"),
    ("exit 3", r"sta exited with status 3; expected 0"),
])
def test_sta_complaint_or_status_fails(kit, monkeypatch, tmp_path, script, message):
    fake = tmp_path / "fake.tcl"
    fake.write_text(script + "\n")
    monkeypatch.setattr(sta, "SCRIPT", fake)
    ring = nor3_5(kit)
    with pytest.raises(StaError, match=rf"ring nor3_5, .*sg13g2_stdcell.*: {message}"):
        run_round(ring, kit, lap_loads(ring, kit), {"rise": 5e-11, "fall": 5e-11}, tmp_path)


def test_sta_stderr_fails(kit, monkeypatch, tmp_path):
    # sta's Tcl sends puts stderr to stdout, so a stand-in sta writes to stderr
    fake = tmp_path / "bin" / "sta"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'jorocheck: units'\necho 'lost the graph' >&2\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(fake.parent))
    ring = nor3_5(kit)
    with pytest.raises(StaError, match=r"ring nor3_5, .*sg13g2_stdcell.*: sta stderr: lost the graph"):
        run_round(ring, kit, lap_loads(ring, kit), {"rise": 5e-11, "fall": 5e-11}, tmp_path)


def test_a_load_opensta_did_not_take_fails(kit, monkeypatch):
    ring = nor3_5(kit)
    loads = total_loads(ring, kit)
    real = sta.run_round

    def off_by_a_part_in_1e5(ring, library, loads, *args):
        return real(ring, library, {lap: {net: load * (1 + 1e-5) for net, load in nets.items()}
                                    for lap, nets in loads.items()}, *args)

    monkeypatch.setattr(sta, "run_round", off_by_a_part_in_1e5)
    with pytest.raises(StaError, match=r"ring nor3_5, .*OpenSTA's load on the output of u0 is "
                                       r".*expected the set total"):
        time_ring(ring, kit, loads)


def test_loads_not_keyed_by_lap_fail(kit, tmp_path):
    ring = nor3_5(kit)
    with pytest.raises(StaError, match=r"ring nor3_5, .*loads keyed \['n0'\]; expected each lap's loads"):
        run_round(ring, kit, {"n0": 8e-15}, {"rise": 5e-11, "fall": 5e-11}, tmp_path)


def test_load_missing_for_a_ring_net_fails(kit):
    ring = nor3_5(kit)
    loads = total_loads(ring, kit)
    del loads["n3"]
    with pytest.raises(StaError, match=r"ring nor3_5, .*expected exactly the ring nets n0, n1, n2, n3, n4"):
        time_ring(ring, kit, loads)
