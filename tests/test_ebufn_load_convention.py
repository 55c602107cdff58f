import re
import subprocess
from pathlib import Path

import pytest

from jorocheck.char import g2
from jorocheck.char.record import read_cell_record
from jorocheck.liberty.read import read_library
from jorocheck.netlist import write_cell_netlist
from jorocheck.spice.run import Deck, Runner
from shape_edge import shape_pwl

pytestmark = pytest.mark.built
CORNER = "typ_1p20V_25C"
CELL = "sg13g2_ebufn_2"
OURS = Path("build/lib") / CORNER / f"jorocheck_{CORNER}.lib"
DECK = Path(__file__).parent / "cases" / "ebufn2_a_to_z" / "a_to_z.sp"
VDD = 1.2
START = 10e-12
STEP = 0.5e-12
SLEW, COLUMN = 174e-12, 3          # signoff's arcs point of A->Z fall: index_1 0.174 ns, our fourth load (46.8 fF)


# OPENSTA

STA_SCRIPT = """read_liberty {lib}
read_verilog {netlist}
link_design top
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [get_ports {{a te_b}}]
set_input_transition 0.174 [get_ports {{a te_b}}]
set_load {load} [get_ports z]
report_dcalc -from [get_pins u1/A] -to [get_pins u1/Z] -digits 6
exit
"""
NETLIST = """module top (a, te_b, z);
  input a, te_b;
  output z;
  sg13g2_ebufn_2 u1 (.A(a), .TE_B(te_b), .Z(z));
endmodule
"""


def test_opensta_adds_zs_own_capacitance_to_the_load(tmp_path):
    """The kit's index_2 and ours hold Z's own capacitance because OpenSTA looks the tables up at
    the net's load plus the driving pin's capacitance (in a max analysis the range's greatest)."""
    (tmp_path / "top.v").write_text(NETLIST)
    ours = read_library(OURS, cells=[CELL])
    unit = ours.units.capacitance              # OpenSTA takes set_load in the first Liberty's unit (fF for ours)
    load = 23.9e-15
    (tmp_path / "dcalc.tcl").write_text(STA_SCRIPT.format(lib=OURS.resolve(), netlist=tmp_path / "top.v",
                                                          load=f"{load / unit:.6g}"))
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "dcalc.tcl")],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    totals = [float(x) * unit for x in re.findall(r"total_output_net_capacitance = ([0-9.eE+-]+)", run.stdout)]
    assert len(totals) == 4, run.stdout              # rise and fall, delay and slew each
    z = ours.cell(CELL).pins["Z"]
    rise, fall = z.rise_capacitance_range[1], z.fall_capacitance_range[1]
    step = 2e-6 * 1e-12
    assert totals[0] == pytest.approx(load + rise, abs=step) and totals[1] == pytest.approx(load + rise, abs=step)
    assert totals[2] == pytest.approx(load + fall, abs=step) and totals[3] == pytest.approx(load + fall, abs=step)
    assert rise > 4e-15 and fall > 4e-15             # not a zero that would pass either way


# SECOND SIMULATION

def simulate(tmp_path, edge: str, load: float) -> tuple[float, float]:
    subckt = write_cell_netlist(CELL, tmp_path / "netlists").read_text().rstrip("\n")
    v0, v1 = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
    pwl, end = shape_pwl(v0, v1, START, SLEW)
    text = DECK.read_text().format(subckt=subckt, pwl=pwl, load=f"{load:.6e}", edge=edge, step=f"{STEP:.3e}",
                                   stop=f"{end + 2e-9:.6e}")
    runner = Runner(tmp_path / "build", jobs=1, cache_dir=tmp_path / "cache")
    (result,) = runner.run([Deck(f"{DECK} {edge} {load:.4g}", text)])
    record = result.records[0]
    values = {k: record.require(k) for k in ("tin", "tmid", "t20", "t80", "vend")}
    assert abs(values["vend"] - v1) <= 0.01 * VDD, values
    return values["tmid"] - values["tin"], abs(values["t80"] - values["t20"])


@pytest.mark.spice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_our_a_to_z_tables_hold_at_the_external_load_and_miss_at_the_whole_index(tmp_path, edge):
    record = read_cell_record(Path("build"), CORNER, CELL)
    group = next(g for g in record.groups if g.related_pin == "A")
    grid = group.grids[edge]
    row = grid.index_1.index(next(x for x in grid.index_1 if abs(x - SLEW) <= 1e-9 * SLEW))
    ours_delay = group.tables[f"cell_{edge}"][row][COLUMN]
    ours_slew = group.tables[f"{edge}_transition"][row][COLUMN]
    capacitance = sum(getattr(record.capacitance["Z"], edge)) / len(getattr(record.capacitance["Z"], edge))
    limits = g2.load_limits()

    delay, slew = simulate(tmp_path, edge, grid.loads[COLUMN])
    assert g2.within(ours_delay, delay, limits), (ours_delay, delay)
    assert g2.within(ours_slew, slew, limits), (ours_slew, slew)

    # signoff's arcs deck: the whole index_2 (load plus Z's capacitance) as an external load
    heavy_delay, heavy_slew = simulate(tmp_path, edge, grid.loads[COLUMN] + capacitance)
    assert heavy_delay > delay and heavy_slew > slew
    assert not g2.within(ours_slew, heavy_slew, limits), (ours_slew, heavy_slew)
