import json
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from jorocheck.char.summary import digest
from jorocheck.cli import CommandError, records_shape
from jorocheck.liberty.driver import (WAVEFORM_TEMPLATE, DriverWaveformError, add_driver_waveform,
                                      driver_waveform, table_slews)
from jorocheck.liberty.model import Arc, Table
from jorocheck.liberty.read import LibertyError, read_library
from jorocheck.liberty.readback import opensta_read, yosys_read
from jorocheck.liberty.write import HEADER_ATTRIBUTES, LibertyWriteError, liberty_text, write_library
from jorocheck.netlist import cell_subckt, kit_spice_path, subckt_ports
from jorocheck.waveform import WAVEFORM_FILE, WaveformError, read_shape

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "lib" / "jorocheck_typ_1p20V_25C.lib"
CORNER = "typ_1p20V_25C"
SHAPE = read_shape()


def our_lib():
    """The committed Liberty's cells and tables, carrying the committed shape afresh."""
    lib = read_library(COMMITTED)
    lib.attributes = {name: value for name, value in lib.attributes.items() if name in HEADER_ATTRIBUTES}
    lib.templates.pop(WAVEFORM_TEMPLATE, None)
    lib.driver_waveforms.clear()
    for cell in lib.cells.values():
        for pin in cell.pins.values():
            pin.driver_waveform_rise = pin.driver_waveform_fall = None
    add_driver_waveform(lib, SHAPE)
    return lib


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    lib = our_lib()
    return lib, write_library(lib, tmp_path_factory.mktemp("lib") / "ours.lib", "test")


# WRITTEN AND READ BACK

def test_table_is_the_shape_stretched_to_each_slew(written):
    lib, path = written
    back = read_library(path)
    waveform = back.driver_waveforms[SHAPE.name]
    derate = back.thresholds.slew_derate_from_library
    assert waveform.template == WAVEFORM_TEMPLATE
    assert waveform.index_2.tolist() == list(SHAPE.shares)
    assert np.allclose(waveform.index_1, table_slews(lib), rtol=1e-12, atol=0)
    for slew, row in zip(waveform.index_1, waveform.values):
        assert np.allclose(row, np.asarray(SHAPE.times) * slew * derate, rtol=1e-9, atol=0)


def test_index_1_holds_every_slew_of_our_tables(written):
    back = read_library(written[1])
    slews = set(back.driver_waveforms[SHAPE.name].index_1.tolist())
    for cell in back.cells.values():
        for pin in cell.outputs():
            for arc in pin.arcs:
                for table in arc.tables.values():
                    assert set(table.index_1.tolist()) <= slews, (cell.name, pin.name, arc.related_pin)


def test_every_input_pin_names_the_waveform_and_no_output_does(written):
    back = read_library(written[1])
    inputs = [(cell.name, pin) for cell in back.cells.values() for pin in cell.inputs()]
    assert len(inputs) >= len(back.cells)
    for name, pin in inputs:
        assert (pin.driver_waveform_rise, pin.driver_waveform_fall) == (SHAPE.name, SHAPE.name), (name, pin.name)
    for cell in back.cells.values():
        for pin in cell.outputs():
            assert (pin.driver_waveform_rise, pin.driver_waveform_fall) == (None, None)


def test_opensta_and_yosys_read_it_without_complaint(written):
    assert opensta_read(written[1]) == []
    assert yosys_read(written[1]) == []


def test_kit_liberty_still_reads_and_has_no_waveform():
    from jorocheck.corners import load_kit
    from jorocheck.liberty.read import kit_liberty_path
    kit = read_library(kit_liberty_path(load_kit(), CORNER), cells=["sg13g2_a21oi_1"])
    assert kit.driver_waveforms == {}
    assert all(pin.driver_waveform_rise is None for pin in kit.cell("sg13g2_a21oi_1").pins.values())


# SLEWS AND THE TABLE

def tables_at(*axes):
    return {f"t{k}": Table("input_net_transition", np.array(axis), np.zeros(len(axis))) for k, axis in enumerate(axes)}


@pytest.mark.parametrize("order", [1, -1], ids=["short axis first", "long axis first"])
def test_slews_are_the_union_whichever_table_comes_first(order):
    lib = our_lib()
    cell = next(iter(lib.cells.values()))
    output = cell.outputs()[0]
    axes = [[20e-12, 100e-12], [10e-12, 20e-12, 50e-12, 3e-9]][::order]
    output.arcs = [Arc("x", tables={"cell_rise": table}) for table in tables_at(*axes).values()]
    for other in list(lib.cells)[1:]:
        del lib.cells[other]
    assert table_slews(lib) == [10e-12, 20e-12, 50e-12, 100e-12, 3e-9]


def test_slews_a_rounding_apart_are_one():
    lib = our_lib()
    cell = next(iter(lib.cells.values()))
    for other in list(lib.cells)[1:]:
        del lib.cells[other]
    cell.outputs()[0].arcs = [Arc("x", tables=tables_at([0.1e-9], [0.1e-9 * (1 + 1e-12)], [0.1e-9 * (1 + 1e-6)]))]
    assert len(table_slews(lib)) == 2


def test_table_scales_with_the_derate():
    waveform = driver_waveform(SHAPE, [0.1e-9, 1e-9], 0.5)
    assert np.allclose(waveform.values[1], np.asarray(SHAPE.times) * 0.5e-9, rtol=1e-15)


@pytest.mark.parametrize("slews", [[], [0.0, 1e-9], [-1e-10]])
def test_table_needs_positive_slews(slews):
    with pytest.raises(DriverWaveformError):
        driver_waveform(SHAPE, slews, 1.0)


def test_shape_off_the_library_thresholds_is_refused():
    lib = our_lib()
    lib.templates.pop(WAVEFORM_TEMPLATE)
    lib.driver_waveforms.clear()
    lib.thresholds = replace(lib.thresholds, slew_lower_threshold_pct_rise=10, slew_upper_threshold_pct_rise=90)
    with pytest.raises(WaveformError, match="rise slew thresholds"):
        add_driver_waveform(lib, SHAPE)


def test_a_second_waveform_is_refused():
    with pytest.raises(DriverWaveformError, match="already holds"):
        add_driver_waveform(our_lib(), SHAPE)


# WRITER REFUSALS

def test_writer_refuses_a_pin_naming_no_waveform():
    lib = our_lib()
    next(iter(lib.cells.values())).inputs()[0].driver_waveform_fall = "nosuch"
    with pytest.raises(LibertyWriteError, match="names no normalized_driver_waveform"):
        liberty_text(lib, "test")


def test_writer_refuses_a_waveform_on_an_output():
    lib = our_lib()
    next(iter(lib.cells.values())).outputs()[0].driver_waveform_rise = SHAPE.name
    with pytest.raises(LibertyWriteError, match="on inputs only"):
        liberty_text(lib, "test")


@pytest.mark.parametrize("damage", ["short row", "falling row", "share above 1", "timing template"])
def test_writer_refuses_a_garbled_waveform(damage):
    lib = our_lib()
    waveform = lib.driver_waveforms[SHAPE.name]
    if damage == "short row":
        waveform.values = waveform.values[:, :-1]
    elif damage == "falling row":
        waveform.values[2, 5] = waveform.values[2, 4] * 0.99
    elif damage == "share above 1":
        waveform.index_2 = np.append(waveform.index_2[:-1], 1.05)
    else:
        waveform.template = next(name for name in lib.templates if name != WAVEFORM_TEMPLATE)
    with pytest.raises(LibertyWriteError):
        liberty_text(lib, "test")


def test_writer_refuses_a_timing_table_on_the_waveform_template():
    lib = our_lib()
    table = next(iter(next(iter(lib.cells.values())).outputs()[0].arcs[0].tables.values()))
    table.template = WAVEFORM_TEMPLATE
    table.variable_2 = "normalized_voltage"
    with pytest.raises(LibertyWriteError):
        liberty_text(lib, "test")


# READER FAILURES

SMALL = """\
library (small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1");
    index_2 ("1, 10");
  }
  lu_table_template (wave_2x3) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0.1, 1");
    index_2 ("0, 0.5, 1");
  }
  normalized_driver_waveform (wave_2x3) {
    driver_waveform_name : "edge";
    index_1 ("0.1, 1");
    index_2 ("0, 0.5, 1");
    values ("0, 0.07, 0.26", \\
            "0, 0.7, 2.6");
  }
  cell (inv) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 1.5;
      driver_waveform_rise : "edge";
      driver_waveform_fall : "edge";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) { values ("0.01, 0.02", "0.03, 0.04"); }
      }
    }
  }
}
"""


def small(tmp_path, old=None, new=None):
    text = SMALL
    if old is not None:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "small.lib"
    path.write_text(text)
    return path


def test_small_library_reads(tmp_path):
    lib = read_library(small(tmp_path))
    waveform = lib.driver_waveforms["edge"]
    assert waveform.index_1.tolist() == [0.1e-9, 1e-9]
    assert waveform.index_2.tolist() == [0, 0.5, 1]
    assert np.allclose(waveform.values, [[0, 0.07e-9, 0.26e-9], [0, 0.7e-9, 2.6e-9]], rtol=1e-15, atol=0)
    pin = lib.cell("inv").pins["A"]
    assert (pin.driver_waveform_rise, pin.driver_waveform_fall) == ("edge", "edge")


FAILURES = {
    "no waveform group": (
        SMALL[SMALL.index("  normalized_driver_waveform"):SMALL.index("  cell (inv)")], "",
        "names no normalized_driver_waveform"),
    "no driver_waveform_name": ('    driver_waveform_name : "edge";\n', "", "no driver_waveform_name"),
    "unknown name on a pin": ('driver_waveform_fall : "edge"', 'driver_waveform_fall : "edje"',
                              "driver_waveform_fall 'edje' names no normalized_driver_waveform"),
    "index_2 not monotonic": ('    index_2 ("0, 0.5, 1");\n    values', '    index_2 ("0, 1, 0.5");\n    values',
                              "not strictly increasing"),
    "values count": ('"0, 0.7, 2.6"', '"0, 0.7"', "expected 2 rows of 3"),
    "values row falling": ('"0, 0.7, 2.6"', '"0, 2.7, 2.6"', "values at index_1 1 are not strictly increasing"),
    "share past 1": ('    index_2 ("0, 0.5, 1");\n    values', '    index_2 ("0, 0.5, 1.01");\n    values',
                     "within 0..1"),
    "share below 0": ('    index_2 ("0, 0.5, 1");\n    values', '    index_2 ("-0.01, 0.5, 1");\n    values',
                      "within 0..1"),
    "garbled value": ('"0, 0.07, 0.26"', '"0, 0.07, x"', "holds 'x'"),
    "unknown template": ("normalized_driver_waveform (wave_2x3)", "normalized_driver_waveform (wave_9x9)",
                         "unknown template 'wave_9x9'"),
    "timing template": ("normalized_driver_waveform (wave_2x3)", "normalized_driver_waveform (delay_2x2)",
                        "expected (input_net_transition, normalized_voltage)"),
    "waveform template on a timing table": ("cell_rise (delay_2x2) { values",
                                            'cell_rise (wave_2x3) { index_2 ("0, 1"); values',
                                            "expected a timing template"),
    "name given twice": ("  cell (inv) {", SMALL[SMALL.index("  normalized_driver_waveform"):
                                                  SMALL.index("  cell (inv)")] + "  cell (inv) {",
                         "given twice"),
}


@pytest.mark.parametrize("case", FAILURES)
def test_reader_fails_in_one_line(tmp_path, case):
    old, new, expected = FAILURES[case]
    path = small(tmp_path, old, new)
    with pytest.raises(LibertyError) as caught:
        read_library(path)
    message = str(caught.value)
    assert expected in message and "\n" not in message and str(path) in message


# THE SHAPE OF THE RECORDS

def summary_with(tmp_path, setup) -> Path:
    out = tmp_path / "build" / "char" / CORNER
    out.mkdir(parents=True)
    (out / "summary.json").write_text(json.dumps({"setup": setup}))
    return tmp_path / "build"


def test_lib_takes_the_shape_the_records_rest_on(tmp_path):
    build = summary_with(tmp_path, {"driver shape": digest([WAVEFORM_FILE], WAVEFORM_FILE.parent)})
    assert records_shape(CORNER, build).points == SHAPE.points


@pytest.mark.parametrize("setup, expected", [
    ({"driver shape": "0" * 64}, "another driver shape"),
    ({"deck templates": "abc"}, "name no driver shape"),
    ([], "no setup"),
], ids=["other shape", "ramp records", "garbled setup"])
def test_lib_refuses_records_of_another_edge(tmp_path, setup, expected):
    build = summary_with(tmp_path, setup)
    with pytest.raises(CommandError, match=expected) as caught:
        records_shape(CORNER, build)
    assert "summary.json" in str(caught.value) and "\n" not in str(caught.value)


def test_lib_refuses_without_a_summary(tmp_path):
    with pytest.raises(CommandError, match="summary.json: no setup"):
        records_shape(CORNER, tmp_path / "build")


# OPENSTA'S WRITE_PATH_SPICE

PATH_VERILOG = """\
module path (in, b, c, out);
  input in, b, c;
  output out;
  wire n1;
  sg13g2_buf_8 u1 (.A(in), .X(n1));
  sg13g2_nor3_1 u2 (.A(n1), .B(b), .C(c), .Y(out));
endmodule
"""

PATH_SCRIPT = """\
read_liberty ours.lib
read_verilog path.v
link_design path
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition {slew} [get_ports in]
write_path_spice -path_args {{-{edge}_from [get_ports in] -to [get_ports out]}} -spice_file deck \
  -lib_subckt_file shells.sp -model_file models.sp -power VDD -ground VSS
"""

PWL_POINT = re.compile(r"^\+(\S+) (\S+)$")


def port_shells(cells) -> str:
    # OpenSTA's subckt scan takes the last word of the line after each X line as a subcircuit to
    # find, and the kit's device lines end in parameters (error 1605 names ".ends" and "m=1"). So it
    # gets the port order only, which is all it takes from the file for the input source.
    shells = []
    for cell in cells:
        ports = subckt_ports(cell_subckt(cell, kit_spice_path()))
        shells.append(f".subckt {cell} {' '.join(ports)}\n.ends\n")
    return "\n".join(shells)


def path_deck(folder: Path, liberty: Path, slew_ns: float, edge: str) -> str:
    sta = shutil.which("sta")
    assert sta is not None, "sta is not on PATH; expected OpenSTA to write the path deck"
    folder.mkdir()
    shutil.copyfile(liberty, folder / "ours.lib")
    (folder / "path.v").write_text(PATH_VERILOG)
    (folder / "shells.sp").write_text(port_shells(["sg13g2_buf_8", "sg13g2_nor3_1"]))
    (folder / "models.sp").write_text("* the deck is read here, not simulated\n")
    (folder / "run.tcl").write_text(PATH_SCRIPT.format(slew=slew_ns, edge=edge))
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"error|warning", output, re.I), output
    decks = sorted(folder.glob("deck*.sp"))
    assert len(decks) == 1, f"write_path_spice wrote {[d.name for d in decks]}; expected one deck"
    return decks[0].read_text()


def input_source(deck: str, node: str) -> list[tuple[str, str]]:
    """The PWL points of the source on node, as printed."""
    lines = deck.splitlines()
    starts = [i for i, line in enumerate(lines) if re.fullmatch(rf"v\d+ {re.escape(node)} 0 pwl\(", line)]
    assert len(starts) == 1, f"{len(starts)} PWL sources on {node}; expected one"
    points = []
    for line in lines[starts[0] + 1:]:
        if line == "+)":
            return points
        match = PWL_POINT.match(line)
        assert match, f"unparsed PWL line {line!r}"
        points.append(match.groups())
    raise AssertionError(f"the PWL source on {node} has no closing '+)'")


def printed_close(text: str, expected: float) -> bool:
    """Within half a unit of the last printed digit (%.3e), and a float's rounding in OpenSTA."""
    value = float(text)
    mantissa, exponent = text.lower().split("e")
    last_digit = 0.5 * 10.0 ** (int(exponent) - 3) if float(mantissa) != 0 else 0.0
    return abs(value - expected) <= last_digit + 1e-6 * abs(expected) + 1e-18


def shape_misses(points, slew: float, v_from: float, v_to: float) -> list[str]:
    """Where OpenSTA's source differs from the shape at this slew: a point at t = 0 on the first rail,
    the shape's points, and the end of the run on the other rail."""
    expected = [(0.0, v_from)] + [(t * slew, v_from + (v_to - v_from) * s) for t, s in SHAPE.points]
    if len(points) != len(expected) + 1:
        return [f"{len(points)} points; expected {len(expected) + 1}"]
    misses = [f"point {k}: ({t}, {v}) against ({et:.4e}, {ev:.4e})"
              for k, ((t, v), (et, ev)) in enumerate(zip(points, expected))
              if not (printed_close(t, et) and printed_close(v, ev))]
    if not printed_close(points[-1][1], v_to):
        misses.append(f"last point at {points[-1][1]} V; expected {v_to} V")
    return misses


# set_input_transition at 0.25 ns lies between index_1 entries (0.174 and 0.3294), 0.174 ns is one,
# and 0.01 ns lies below the first, where OpenSTA extrapolates.
@pytest.mark.parametrize("slew_ns", [0.25, 0.174, 0.01],
                         ids=["between index_1 slews", "at an index_1 slew", "below index_1"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_write_path_spice_drives_the_path_with_our_shape(written, tmp_path, slew_ns, edge):
    # write_path_spice takes the driver waveform of the first stage's input pin (u1/A here) for
    # the input port's source, and writes the ramp where that pin names none.
    lib, liberty = written
    index_1 = lib.driver_waveforms[SHAPE.name].index_1 * 1e9
    assert (np.isclose(index_1, slew_ns, rtol=1e-9, atol=0).any()) == (slew_ns == 0.174)
    assert (slew_ns < index_1[0]) == (slew_ns == 0.01)
    vdd = lib.operating_conditions[lib.default_operating_conditions].voltage
    deck = path_deck(tmp_path / "sta", liberty, slew_ns, edge)
    points = input_source(deck, "in")
    v_from, v_to = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    slew = slew_ns * 1e-9 * lib.thresholds.slew_derate_from_library
    assert shape_misses(points, slew, v_from, v_to) == []


def test_write_path_spice_drives_a_ramp_where_the_first_pin_names_no_waveform(tmp_path):
    lib = our_lib()
    pin = lib.cell("sg13g2_buf_8").pins["A"]
    pin.driver_waveform_rise = pin.driver_waveform_fall = None
    liberty = write_library(lib, tmp_path / "ramp.lib", "test")
    points = input_source(path_deck(tmp_path / "sta", liberty, 0.25, "rise"), "in")
    assert len(points) == 3
    assert shape_misses(points, 0.25e-9, 0.0, 1.2) != []


def test_shape_check_fails_a_point_one_printed_digit_off():
    slew = 0.25e-9
    points = [("0.000e+00", "0.000e+00")] + [(f"{t * slew:.3e}", f"{1.2 * s:.3e}") for t, s in SHAPE.points]
    points.append(("8.333e-10", "1.200e+00"))
    assert shape_misses(points, slew, 0.0, 1.2) == []
    time, volt = points[6]
    mantissa, exponent = time.split("e")
    points[6] = (f"{float(mantissa) + 0.002:.3f}e{exponent}", volt)
    assert len(shape_misses(points, slew, 0.0, 1.2)) == 1


# OUR BUILT LIBERTY

@pytest.mark.built
def test_built_liberty_carries_the_committed_shape():
    path = ROOT / "build" / "lib" / CORNER / f"jorocheck_{CORNER}.lib"
    lib = read_library(path)
    waveform = lib.driver_waveforms[SHAPE.name]
    derate = lib.thresholds.slew_derate_from_library
    assert np.allclose(waveform.index_1, table_slews(lib), rtol=1e-12, atol=0)
    for slew, row in zip(waveform.index_1, waveform.values):
        assert np.allclose(row, np.asarray(SHAPE.times) * slew * derate, rtol=1e-9, atol=0)
    for cell in lib.cells.values():
        for pin in cell.inputs():
            assert (pin.driver_waveform_rise, pin.driver_waveform_fall) == (SHAPE.name, SHAPE.name), pin.name
