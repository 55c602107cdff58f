import copy
import dataclasses
import math

import numpy as np
import pytest
from liberty.parser import parse_liberty

from jorocheck.errors import JorocheckError
from jorocheck.liberty.model import (Arc, Cell, Leakage, Library, OperatingConditions, Pin,
                                     Table, Template, Thresholds, Units)
from jorocheck.liberty.read import read_library
from jorocheck.liberty.readback import ReaderToolError, opensta_read, yosys_read
from jorocheck.liberty.write import LibertyWriteError, liberty_text, write_library

NS, PF, PW = 1e-9, 1e-12, 1e-12
SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"


# HAND-BUILT LIBRARY WITH MADE-UP NUMBERS

def table(template, index_1, index_2, base, slope_slew, slope_load):
    """A made-up table in SI whose entries all differ: base + a*slew + b*load + cross term,
    with a seeded jitter so that every entry carries all its digits."""
    i1, i2 = np.asarray(index_1) * NS, np.asarray(index_2) * PF
    values = (base * NS + slope_slew * i1[:, None] + slope_load * i2[None, :] * (NS / PF)
              + 0.01 * np.outer(i1 / NS, i2 / PF) * NS)
    values *= 1 + 1e-3 * np.random.default_rng(round(base * 1e6)).random(values.shape)
    return Table(variable_1=SLEW, index_1=i1, values=values, variable_2=LOAD, index_2=i2,
                 template=template)


def arc_tables(template, index_1, index_2, k):
    return {
        "cell_rise": table(template, index_1, index_2, 0.031 + k / 1000, 0.41, 5.3),
        "rise_transition": table(template, index_1, index_2, 0.022 + k / 1000, 0.27, 7.9),
        "cell_fall": table(template, index_1, index_2, 0.027 + k / 1000, 0.33, 3.1),
        "fall_transition": table(template, index_1, index_2, 0.018 + k / 1000, 0.19, 4.4),
    }


def input_pin(name, cap_ff):
    return Pin(name=name, direction="input", capacitance=cap_ff * 1e-15,
               rise_capacitance=(cap_ff - 0.03) * 1e-15, fall_capacitance=(cap_ff + 0.03) * 1e-15,
               rise_capacitance_range=((cap_ff - 0.2) * 1e-15, (cap_ff + 0.2) * 1e-15),
               fall_capacitance_range=((cap_ff - 0.3) * 1e-15, (cap_ff + 0.3) * 1e-15),
               max_transition=2.5 * NS)


def leakages(pins, base_pw):
    out = []
    for state in range(2 ** len(pins)):
        when = "&".join(p if state >> (len(pins) - 1 - i) & 1 else "!" + p
                        for i, p in enumerate(pins))
        out.append(Leakage(value=(base_pw + 7.3 * state) * PW, when=when))
    return out


def nor3():
    grid = ([0.02, 0.2, 1.0], [0.001, 0.05, 0.3])
    y = Pin(name="Y", direction="output", function="!(A+B+C)", max_capacitance=0.3 * PF,
            min_capacitance=0.001 * PF,
            arcs=[Arc(related_pin=p, timing_sense="negative_unate",
                      tables=arc_tables("delay_3x3", *grid, k)) for k, p in enumerate("ABC")])
    pins = {"A": input_pin("A", 3.1), "B": input_pin("B", 3.3), "C": input_pin("C", 3.2), "Y": y}
    leak = leakages(["A", "B", "C"], 41.0)
    return Cell(name="tst_nor3_1", area=7.2576, cell_footprint="nor3",
                cell_leakage_power=sum(x.value for x in leak) / len(leak), leakage_power=leak,
                pins=pins)


def a21oi():
    grid = ([0.02, 0.2, 1.0], [0.001, 0.05, 0.3])
    own = ([0.05, 0.8], [0.002, 0.04, 0.25])  # differs from its template's index
    arcs = [Arc(related_pin="A1", timing_sense="negative_unate",
                tables=arc_tables("delay_3x3", *grid, 0)),
            Arc(related_pin="A2", timing_sense="negative_unate",
                tables=arc_tables("delay_3x3", *grid, 1)),
            Arc(related_pin="B1", timing_sense="negative_unate", when="(A1 * !A2)",
                sdf_cond="(A1 == 1'b1 && A2 == 1'b0)", tables=arc_tables("delay_2x3", *own, 2)),
            Arc(related_pin="B1", timing_sense="negative_unate",
                tables=arc_tables("delay_3x3", *grid, 3))]
    y = Pin(name="Y", direction="output", function="!((A1*A2)+B1)", max_capacitance=0.3 * PF,
            min_capacitance=0.001 * PF, arcs=arcs)
    # Output first in the dict: the writer puts inputs first.
    pins = {"Y": y, "A1": input_pin("A1", 2.9), "A2": input_pin("A2", 3.0),
            "B1": input_pin("B1", 2.7)}
    leak = leakages(["A1", "A2", "B1"], 63.0)
    return Cell(name="tst_a21oi_1", area=9.072, cell_footprint="a21oi",
                cell_leakage_power=sum(x.value for x in leak) / len(leak), leakage_power=leak,
                pins=pins)


def ebufn():
    """A three-state buffer: the output carries its own pin capacitance."""
    grid = ([0.02, 0.2, 1.0], [0.006, 0.05, 0.3])
    z = input_pin("Z", 5.9)
    z.direction, z.function, z.three_state, z.max_transition = "output", "A", "TE_B", None
    z.max_capacitance, z.min_capacitance = 0.6 * PF, 0.001 * PF
    z.arcs = [Arc(related_pin="A", timing_sense="positive_unate",
                  tables=arc_tables("delay_3x3", *grid, 4)),
              Arc(related_pin="TE_B", timing_sense="positive_unate",
                  timing_type="three_state_disable",
                  tables={k: v for k, v in arc_tables("delay_3x3", *grid, 5).items()
                          if "rise" in k}),
              Arc(related_pin="TE_B", timing_sense="negative_unate",
                  timing_type="three_state_enable", tables=arc_tables("delay_3x3", *grid, 6))]
    leak = leakages(["A", "TE_B"], 138.0)
    return Cell(name="tst_ebufn_2", area=18.144, cell_footprint="ebufn",
                cell_leakage_power=sum(x.value for x in leak) / len(leak), leakage_power=leak,
                pins={"Z": z, "A": input_pin("A", 2.6), "TE_B": input_pin("TE_B", 6.4)})


def library():
    units = Units(time_unit="1ns", capacitive_load_unit="(1,pf)", voltage_unit="1V",
                  leakage_power_unit="1pW", current_unit="1uA", pulling_resistance_unit="1kohm",
                  time=1e-9, capacitance=1e-12, voltage=1.0, leakage_power=1e-12, current=1e-6,
                  pulling_resistance=1e3)
    thresholds = Thresholds(input_threshold_pct_rise=50, input_threshold_pct_fall=49,
                            output_threshold_pct_rise=51, output_threshold_pct_fall=48,
                            slew_lower_threshold_pct_rise=20, slew_lower_threshold_pct_fall=21,
                            slew_upper_threshold_pct_rise=80, slew_upper_threshold_pct_fall=79,
                            slew_derate_from_library=0.75)
    templates = {
        "delay_3x3": Template("delay_3x3", SLEW, np.array([0.02, 0.2, 1.0]) * NS, LOAD,
                              np.array([0.001, 0.05, 0.3]) * PF),
        "delay_2x3": Template("delay_2x3", SLEW, np.array([0.02, 1.0]) * NS, LOAD,
                              np.array([0.001, 0.05, 0.3]) * PF),
    }
    return Library(
        name="tst_typ_1p20V_25C", path=None, units=units, thresholds=thresholds,
        nom_process=1.0, nom_voltage=1.2, nom_temperature=25.0,
        operating_conditions={"tst_typ": OperatingConditions("tst_typ", 1.0, 1.2, 25.0)},
        default_operating_conditions="tst_typ", templates=templates,
        cells={"tst_nor3_1": nor3(), "tst_a21oi_1": a21oi(), "tst_ebufn_2": ebufn()},
        # As the reader keeps them: plain values in the header's units.
        attributes={"default_max_transition": 2.5, "default_max_capacitance": 0.3,
                    "default_fanout_load": 1, "in_place_swap_mode": "match_footprint"})


GENERATOR = "jorocheck lib, run test-0"


@pytest.fixture
def written(tmp_path):
    lib = library()
    return lib, write_library(lib, tmp_path / "out" / "tst.lib", GENERATOR)


# TOOLS READ IT

def test_opensta_reads_without_complaint(written):
    assert opensta_read(written[1]) == []


def test_yosys_reads_without_complaint(written):
    assert yosys_read(written[1]) == []


BAD_TEMPLATE = """\
library (bad) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (c1) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.001; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A"; timing_sense : negative_unate;
        cell_rise (nosuch) { index_1 ("0.1, 0.2"); values ("1, 2"); }
      }
    }
  }
}
"""


def test_opensta_check_fails_on_a_bad_file(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text(BAD_TEMPLATE)
    complaints = opensta_read(bad)
    assert any("template nosuch not found" in line for line in complaints), complaints


def test_opensta_check_fails_on_a_truncated_file(written, tmp_path):
    bad = tmp_path / "cut.lib"
    bad.write_text(written[1].read_text()[:2000])
    complaints = opensta_read(bad)
    assert any("syntax error" in line for line in complaints), complaints
    assert any("exited with status" in line for line in complaints), complaints


def test_yosys_check_fails_on_a_truncated_file(written, tmp_path):
    bad = tmp_path / "cut.lib"
    bad.write_text(written[1].read_text()[:2000])
    complaints = yosys_read(bad)
    assert any("ERROR" in line for line in complaints), complaints
    assert any("exited with status" in line for line in complaints), complaints


def test_missing_file_is_a_complaint(tmp_path):
    assert opensta_read(tmp_path / "absent.lib")
    assert yosys_read(tmp_path / "absent.lib")


def test_a_file_name_holding_error_is_no_complaint(written, tmp_path):
    named = tmp_path / "error_warning.lib"
    named.write_text(written[1].read_text())
    assert opensta_read(named) == []
    assert yosys_read(named) == []


@pytest.mark.parametrize("reader", [opensta_read, yosys_read])
def test_missing_tool_raises(written, reader, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ReaderToolError, match="not on PATH"):
        reader(written[1])


# CONTENTS

def parsed(path):
    return parse_liberty(path.read_text())


def number(group, name):
    return float(group[name])


def test_header_carries_the_library_values(written):
    lib, path = written
    text = path.read_text()
    assert text.startswith("/*\n Generated by jorocheck lib, run test-0.")
    assert "jorocheck's\n own ngspice runs" in text
    top = parsed(path)
    assert top.args == ["tst_typ_1p20V_25C"]
    assert top["delay_model"] == "table_lookup"
    assert top["time_unit"] == '"1ns"' or top["time_unit"] == "1ns"
    assert "capacitive_load_unit (1,pf);" in text
    assert 'leakage_power_unit : "1pW";' in text
    assert 'voltage_unit : "1V";' in text
    assert 'current_unit : "1uA";' in text
    assert 'pulling_resistance_unit : "1kohm";' in text
    for name, value in vars(lib.thresholds).items():
        assert number(top, name) == value, name
    assert number(top, "nom_process") == 1.0
    assert number(top, "nom_voltage") == 1.2
    assert number(top, "nom_temperature") == 25.0
    (oc,) = top.get_groups("operating_conditions")
    assert oc.args == ["tst_typ"]
    assert (number(oc, "process"), number(oc, "voltage"), number(oc, "temperature")) == \
        (1.0, 1.2, 25.0)
    assert top["default_operating_conditions"] == "tst_typ"
    assert number(top, "default_max_transition") == 2.5
    assert number(top, "default_max_capacitance") == 0.3
    assert number(top, "default_fanout_load") == 1
    assert top["in_place_swap_mode"] == "match_footprint"
    # Nothing else in the header: attribute names are exactly those given.
    expected = {"delay_model", "time_unit", "voltage_unit", "current_unit",
                "pulling_resistance_unit", "leakage_power_unit", "capacitive_load_unit",
                "nom_process", "nom_voltage", "nom_temperature", "default_operating_conditions",
                *vars(lib.thresholds), *lib.attributes}
    assert {a.name for a in top.attributes} == expected


def test_every_number_round_trips(written):
    """Each written number, back in SI, within 1e-6 relative of the Library's."""
    lib, path = written
    top = parsed(path)
    close = dict(rel=1e-6, abs=0)
    for template in top.get_groups("lu_table_template"):
        ours = lib.templates[template.args[0]]
        assert template["variable_1"] == ours.variable_1
        assert template["variable_2"] == ours.variable_2
        assert template.get_array("index_1")[0] * NS == pytest.approx(ours.index_1, **close)
        assert template.get_array("index_2")[0] * PF == pytest.approx(ours.index_2, **close)
    assert sorted(t.args[0] for t in top.get_groups("lu_table_template")) == sorted(lib.templates)
    assert [c.args[0] for c in top.get_groups("cell")] == list(lib.cells)
    tables = 0
    for group in top.get_groups("cell"):
        cell = lib.cells[group.args[0]]
        assert number(group, "area") == cell.area
        assert group["cell_footprint"] in (cell.cell_footprint, f'"{cell.cell_footprint}"')
        assert number(group, "cell_leakage_power") * PW == pytest.approx(
            cell.cell_leakage_power, **close)
        leaks = group.get_groups("leakage_power")
        assert len(leaks) == len(cell.leakage_power)
        for leakage_group, ours in zip(leaks, cell.leakage_power):
            assert number(leakage_group, "value") * PW == pytest.approx(ours.value, **close)
            assert str(leakage_group["when"]).strip('"') == ours.when
        pins = group.get_groups("pin")
        names = [p.args[0] for p in pins]
        assert names == [p.name for p in cell.inputs()] + [p.name for p in cell.outputs()]
        for pin_group in pins:
            pin = cell.pins[pin_group.args[0]]
            assert pin_group["direction"] == pin.direction
            for name in ("capacitance", "rise_capacitance", "fall_capacitance",
                         "max_capacitance", "min_capacitance"):
                if getattr(pin, name) is None:
                    assert pin_group.get(name) is None
                else:
                    assert number(pin_group, name) * PF == pytest.approx(getattr(pin, name),
                                                                         **close)
            if pin.max_transition is not None:
                assert number(pin_group, "max_transition") * NS == pytest.approx(
                    pin.max_transition, **close)
            for name in ("rise_capacitance_range", "fall_capacitance_range"):
                if getattr(pin, name) is not None:
                    low, high = pin_group[name]
                    assert (low * PF, high * PF) == pytest.approx(getattr(pin, name), **close)
            if pin.function is not None:
                assert str(pin_group["function"]).strip('"') == pin.function
            timings = pin_group.get_groups("timing")
            assert len(timings) == len(pin.arcs)
            for timing, arc in zip(timings, pin.arcs):
                assert str(timing["related_pin"]).strip('"') == arc.related_pin
                assert timing["timing_sense"] == arc.timing_sense
                assert timing["timing_type"] == arc.timing_type
                assert (str(timing["when"]).strip('"') if timing.get("when") else None) == arc.when
                assert (str(timing["sdf_cond"]).strip('"') if timing.get("sdf_cond") else None) == \
                    arc.sdf_cond
                for name, ours in arc.tables.items():
                    (table_group,) = timing.get_groups(name)
                    assert table_group.args == [ours.template]
                    index_1 = table_group.get_array("index_1")[0] * NS
                    index_2 = table_group.get_array("index_2")[0] * PF
                    assert index_1 == pytest.approx(ours.index_1, **close)
                    assert index_2 == pytest.approx(ours.index_2, **close)
                    assert table_group.get_array("values") * NS == pytest.approx(ours.values,
                                                                                 **close)
                    tables += 1
    assert tables == 4 * 7 + 4 + 2 + 4


def same(ours, back, where, counted):
    """Every field of ours equals back's: numbers within 1e-6 relative, strings exactly."""
    if dataclasses.is_dataclass(ours):
        for field in dataclasses.fields(ours):
            mine, read = getattr(ours, field.name), getattr(back, field.name)
            if field.name in ("path", "comment"):
                continue
            if field.name == "attributes":
                for key in mine:
                    same(mine[key], read[key], f"{where}.attributes[{key}]", counted)
            elif field.name == "capacitive_load_unit":
                assert mine.strip("()").replace(" ", "") == read.strip("()").replace(" ", ""), \
                    where
            else:
                same(mine, read, f"{where}.{field.name}", counted)
    elif isinstance(ours, dict):
        assert set(ours) == set(back), where
        for key in ours:
            same(ours[key], back[key], f"{where}[{key}]", counted)
    elif isinstance(ours, (list, tuple)):
        assert len(ours) == len(back), where
        for k, (mine, read) in enumerate(zip(ours, back)):
            same(mine, read, f"{where}[{k}]", counted)
    elif isinstance(ours, np.ndarray):
        assert np.shape(back) == ours.shape, where
        assert np.asarray(back) == pytest.approx(ours, rel=1e-6, abs=0), where
        counted.append(ours.size)
    elif isinstance(ours, (int, float)) and not isinstance(ours, bool):
        assert back == pytest.approx(ours, rel=1e-6, abs=0), where
        counted.append(1)
    else:
        assert back == ours, where


def test_read_back_by_our_reader(written):
    lib, path = written
    back = read_library(path)
    counted = []
    same(lib, back, "library", counted)
    assert sum(counted) > 300
    assert back.comment.startswith(f"Generated by {GENERATOR}. Do not edit.")
    assert list(back.cells["tst_a21oi_1"].pins) == ["A1", "A2", "B1", "Y"]


def test_table_index_is_its_own(written):
    lib, path = written
    text = path.read_text()
    # The conditional B1 arc's index_1 differs from its template's.
    assert 'cell_rise (delay_2x3) {\n          index_1 ("0.05, 0.8");' in text
    assert 'lu_table_template (delay_2x3) {' in text
    assert 'index_1 ("0.02, 1");' in text


def test_strings_quoted_as_liberty_writes_them(written):
    text = written[1].read_text()
    assert 'function : "!((A1*A2)+B1)";' in text
    assert 'when : "(A1 * !A2)";' in text
    assert "sdf_cond : \"(A1 == 1'b1 && A2 == 1'b0)\";" in text
    assert 'related_pin : "B1";' in text
    assert "timing_sense : negative_unate;" in text
    assert "timing_type : combinational;" in text
    assert "direction : input;" in text


def test_write_replaces_atomically(written):
    lib, path = written
    assert [p.name for p in path.parent.iterdir()] == ["tst.lib"]
    assert path.read_text() == liberty_text(lib, GENERATOR)


# REFUSALS

def nor3_arc(lib, k=0):
    return lib.cells["tst_nor3_1"].pins["Y"].arcs[k]


def refuse(change, match):
    lib = copy.deepcopy(library())
    change(lib)
    with pytest.raises(LibertyWriteError, match=match):
        liberty_text(lib, GENERATOR)


def test_missing_area_fails():
    refuse(lambda lib: setattr(lib.cells["tst_nor3_1"], "area", None),
           r"cell tst_nor3_1: area is missing; expected a number")


def test_missing_input_capacitance_fails():
    refuse(lambda lib: setattr(lib.cells["tst_a21oi_1"].pins["B1"], "capacitance", None),
           r"cell tst_a21oi_1, pin B1: capacitance is missing")


def test_missing_three_state_capacitance_fails():
    refuse(lambda lib: setattr(lib.cells["tst_ebufn_2"].pins["Z"], "capacitance", None),
           r"cell tst_ebufn_2, pin Z: capacitance is missing; expected one on every input and "
           r"three-state output")


def test_missing_leakage_value_fails():
    refuse(lambda lib: setattr(lib.cells["tst_nor3_1"].leakage_power[2], "value", None),
           r"cell tst_nor3_1, leakage_power 2 when '!A&B&!C': value is missing")


def test_missing_nom_voltage_fails():
    refuse(lambda lib: setattr(lib, "nom_voltage", None), r"nom_voltage is missing")


def test_nan_in_table_fails():
    def change(lib):
        nor3_arc(lib, 1).tables["fall_transition"].values[2, 1] = math.nan
    refuse(change, r"cell tst_nor3_1, pin Y, timing 1 \(related_pin 'B'\), fall_transition: "
                   r"values\[2\]\[1\] is nan; expected a finite number")


def test_nan_capacitance_fails():
    refuse(lambda lib: setattr(lib.cells["tst_nor3_1"].pins["C"], "rise_capacitance", math.nan),
           r"cell tst_nor3_1, pin C: rise_capacitance is nan")


def test_zero_delay_index_fails():
    def change(lib):
        nor3_arc(lib).tables["cell_rise"].index_1[0] = 0.0
    refuse(change, r"cell tst_nor3_1, pin Y, timing 0 \(related_pin 'A'\), cell_rise: index_1 "
                   r"holds 0; expected every entry above 0")


def test_negative_load_index_fails():
    def change(lib):
        lib.cells["tst_a21oi_1"].pins["Y"].arcs[2].tables["cell_fall"].index_2[0] = -1e-15
    refuse(change, r"cell tst_a21oi_1, pin Y, timing 2 \(related_pin 'B1', when '\(A1 \* !A2\)'\), "
                   r"cell_fall: index_2 holds -1e-15; expected every entry above 0")


def test_smallest_positive_index_passes():
    lib = library()
    nor3_arc(lib).tables["cell_rise"].index_1[0] = 1e-18
    assert 'index_1 ("1e-09, 0.2, 1");' in liberty_text(lib, GENERATOR)


def test_repeated_index_entry_fails():
    def change(lib):
        index_2 = nor3_arc(lib).tables["cell_rise"].index_2
        index_2[1] = index_2[2]
    refuse(change, r"cell_rise: index_2 is .*; expected strictly increasing entries")


def test_shape_mismatch_fails():
    def change(lib):
        t = nor3_arc(lib, 2).tables["rise_transition"]
        t.values = t.values[:, :2]
    refuse(change, r"cell tst_nor3_1, pin Y, timing 2 \(related_pin 'C'\), rise_transition: "
                   r"values have shape \(3, 2\); expected \(3, 3\) from index_1 and index_2")


def test_unknown_table_name_fails():
    def change(lib):
        arc = nor3_arc(lib)
        arc.tables["cell_rize"] = arc.tables.pop("cell_rise")
    refuse(change, r"cell tst_nor3_1, pin Y, timing 0 \(related_pin 'A'\): tables 'cell_rize'; "
                   r"expected only cell_rise, cell_fall, rise_transition, fall_transition")


def test_delay_without_its_transition_fails():
    def change(lib):
        del lib.cells["tst_a21oi_1"].pins["Y"].arcs[3].tables["fall_transition"]
    refuse(change, r"cell tst_a21oi_1, pin Y, timing 3 \(related_pin 'B1'\): cell_fall and "
                   r"fall_transition not both present; expected both or neither")


def test_unknown_timing_sense_fails():
    refuse(lambda lib: setattr(nor3_arc(lib, 2), "timing_sense", "negative"),
           r"timing 2 \(related_pin 'C'\): timing_sense 'negative'; expected one of "
           r"positive_unate, negative_unate, non_unate")


def test_arc_without_tables_fails():
    refuse(lambda lib: nor3_arc(lib).tables.clear(), r"timing 0 .*: no tables")


def test_unknown_related_pin_fails():
    refuse(lambda lib: setattr(nor3_arc(lib), "related_pin", "D"),
           r"related_pin 'D'; expected another pin of the cell")


def test_unknown_template_fails():
    refuse(lambda lib: setattr(nor3_arc(lib).tables["cell_fall"], "template", "nosuch"),
           r"cell_fall: template 'nosuch' is not in the library")


def test_unit_string_and_factor_must_agree():
    # A capacitance in fF taken for pF: the unit string and its factor disagree.
    refuse(lambda lib: setattr(lib.units, "capacitance", 1e-15),
           r"capacitive_load_unit '\(1,pf\)' means 1e-12 in SI, but the Library's factor is 1e-15")


def test_unknown_unit_fails():
    refuse(lambda lib: setattr(lib.units, "time_unit", "1 fortnight"),
           r"time_unit: time unit '1 fortnight'")


def test_unknown_header_attribute_fails():
    refuse(lambda lib: lib.attributes.update(default_wire_load="1k"),
           r"attribute 'default_wire_load' is not one the writer knows")


def test_default_operating_conditions_must_exist():
    refuse(lambda lib: setattr(lib, "default_operating_conditions", "nokit"),
           r"default_operating_conditions 'nokit' names no operating_conditions")


def test_failed_write_leaves_no_file(tmp_path):
    lib = library()
    nor3_arc(lib).tables["cell_rise"].values[0, 0] = math.nan
    with pytest.raises(LibertyWriteError):
        write_library(lib, tmp_path / "tst.lib", GENERATOR)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("error_class", [LibertyWriteError, ReaderToolError])
def test_errors_are_jorocheck_errors(error_class):
    assert issubclass(error_class, JorocheckError)
