import os
import re
from pathlib import Path

import numpy as np
import pytest

from jorocheck.corners import (CORNERS_TOML, Corner, CornerError, KitError, check_corner_header,
                               load_corner, load_corners, load_kit)
from jorocheck.errors import JorocheckError
from jorocheck.liberty.model import TABLE_NAMES
from jorocheck.liberty.read import LibertyError, kit_liberty_path, read_library

CASES = Path(__file__).parent / "cases" / "liberty"
GOOD = CASES / "reader_two_cells.lib"
TEXT = GOOD.read_text()
KIT = "ihp-sg13g2"


def variant(tmp_path, old, new):
    assert TEXT.count(old) == 1, old
    path = tmp_path / "variant.lib"
    path.write_text(TEXT.replace(old, new))
    return path


def line_of(snippet, text=TEXT):
    assert text.count(snippet) == 1, snippet
    return text[:text.index(snippet)].count("\n") + 1


@pytest.fixture(scope="module")
def lib():
    return read_library(GOOD)


# GOOD LIBRARY

def test_units(lib):
    units = lib.units
    assert (units.time_unit, units.capacitive_load_unit, units.voltage_unit,
            units.leakage_power_unit, units.current_unit,
            units.pulling_resistance_unit) == ("1ps", "1,ff", "1mV", "1nW", "1mA", "1ohm")
    assert (units.time, units.capacitance, units.voltage, units.leakage_power, units.current,
            units.pulling_resistance) == (1e-12, 1e-15, 1e-3, 1e-9, 1e-3, 1.0)


def threshold_values(lib) -> tuple:
    th = lib.thresholds
    return (th.input_threshold_pct_rise, th.input_threshold_pct_fall, th.output_threshold_pct_rise,
            th.output_threshold_pct_fall, th.slew_lower_threshold_pct_rise, th.slew_lower_threshold_pct_fall,
            th.slew_upper_threshold_pct_rise, th.slew_upper_threshold_pct_fall, th.slew_derate_from_library)


def test_thresholds_and_nominal(lib):
    assert threshold_values(lib) == (45, 55, 40, 60, 10, 20, 90, 80, 0.5)
    assert (lib.name, lib.path) == ("reader_two_cells", GOOD)
    assert (lib.nom_process, lib.nom_voltage, lib.nom_temperature) == (1.0, 1.1, 25.0)


def test_operating_conditions(lib):
    assert lib.default_operating_conditions == "tt_1100mV_25C"
    tt, ss = lib.operating_conditions["tt_1100mV_25C"], lib.operating_conditions["ss_990mV_125C"]
    assert (tt.process, tt.voltage, tt.temperature) == (1.0, 1.1, 25.0)
    assert (ss.process, ss.voltage, ss.temperature) == (3.0, 0.99, 125.0)


def test_templates_in_si(lib):
    delay = lib.templates["delay_2x3"]
    assert (delay.variable_1, delay.variable_2, delay.kind) == ("input_net_transition",
                                                                "total_output_net_capacitance",
                                                                "lu_table_template")
    assert delay.index_1.tolist() == [10e-12, 100e-12]
    assert delay.index_2.tolist() == [1e-15, 5e-15, 20e-15]
    assert lib.templates["noindex_2x2"].index_1 is None
    assert lib.templates["slew_3"].variable_2 is None
    assert lib.templates["setup_2x2"].index_2.tolist() == [20e-12, 200e-12]
    power = lib.templates["energy_2x2"]
    assert (power.kind, power.index_1.tolist(), power.index_2.tolist()) == ("power_lut_template",
                                                                            [10e-12, 100e-12],
                                                                            [1e-15, 20e-15])


def test_cells_and_leakage(lib):
    assert list(lib.cells) == ["t_nand2", "t_ebuf"]
    nand2 = lib.cells["t_nand2"]
    assert (nand2.area, nand2.cell_footprint, nand2.cell_leakage_power) == (7.5, "nand2", 12.5e-9)
    assert [(leakage.value, leakage.when) for leakage in nand2.leakage_power] == [
        (10e-9, "!A&!B"), (15e-9, "A&B"), (11e-9, None)]
    assert lib.cells["t_ebuf"].leakage_power == []


def test_pins(lib):
    nand2 = lib.cells["t_nand2"]
    assert list(nand2.pins) == ["Y", "A", "B"]
    assert [pin.name for pin in nand2.inputs()] == ["A", "B"]
    y, a = nand2.pins["Y"], nand2.pins["A"]
    assert (y.direction, y.function, y.three_state, y.capacitance) == ("output", "!(A&B)",
                                                                       None, None)
    assert (y.max_capacitance, y.min_capacitance) == (80e-15, 0.5e-15)
    assert (a.capacitance, a.rise_capacitance, a.fall_capacitance) == (2.5e-15, 2.4e-15,
                                                                       2.6e-15)
    assert a.rise_capacitance_range == (2.2e-15, 2.45e-15)
    assert a.fall_capacitance_range == (2.5e-15, 2.7e-15)
    assert a.max_transition == 400e-12
    assert nand2.pins["B"].rise_capacitance_range is None
    z = lib.cells["t_ebuf"].pins["Z"]
    assert (z.function, z.three_state, z.capacitance) == ("A", "EN_B", 1.5e-15)


def test_arcs(lib):
    arcs = lib.cells["t_nand2"].pins["Y"].arcs
    assert [(a.related_pin, a.when, a.sdf_cond, a.timing_type, a.timing_sense) for a in arcs] == [
        ("A", None, None, "combinational", "negative_unate"),
        ("B", "A", "(A == 1'b1)", "combinational", "negative_unate"),
        ("B", None, None, "combinational", "negative_unate"),
    ]
    assert list(arcs[0].tables) == ["cell_rise", "cell_fall", "rise_transition",
                                     "fall_transition"]
    assert list(arcs[1].tables) == ["cell_rise", "cell_fall"]


def test_table_from_template(lib):
    table = lib.cells["t_nand2"].pins["Y"].arcs[0].tables["cell_fall"]
    assert (table.template, table.variable_1, table.variable_2) == (
        "delay_2x3", "input_net_transition", "total_output_net_capacitance")
    assert table.index_1.tolist() == [10e-12, 100e-12]
    assert table.index_2.tolist() == [1e-15, 5e-15, 20e-15]
    assert table.values.tolist() == [[31e-12, 32e-12, 33e-12], [34e-12, 35e-12, 36e-12]]


def test_table_own_index_overrides_template(lib):
    arc = lib.cells["t_nand2"].pins["Y"].arcs[1]
    rise = arc.tables["cell_rise"]
    assert rise.index_1.tolist() == [20e-12, 200e-12]
    assert rise.index_2.tolist() == [2e-15, 40e-15]
    assert rise.values.tolist() == [[51e-12, 52e-12], [53e-12, 54e-12]]
    fall = arc.tables["cell_fall"]   # own index_1, index_2 from the template
    assert fall.index_1.tolist() == [30e-12, 300e-12]
    assert fall.index_2.tolist() == [1e-15, 5e-15, 20e-15]


def test_one_axis_tables_and_default_timing_type(lib):
    arcs = lib.cells["t_ebuf"].pins["Z"].arcs
    assert [(a.related_pin, a.timing_type) for a in arcs] == [
        ("A", "combinational"), ("EN_B", "three_state_disable")]
    rise, fall = arcs[1].tables["cell_rise"], arcs[1].tables["cell_fall"]
    assert (rise.index_2, rise.variable_2) == (None, None)
    assert rise.index_1.tolist() == [10e-12, 50e-12, 200e-12]
    assert rise.values.tolist() == [91e-12, 92e-12, 93e-12]
    assert fall.index_1.tolist() == [5e-12, 15e-12, 45e-12]


def test_input_pin_timing_and_power_tables_not_read(lib):
    assert lib.cells["t_ebuf"].pins["A"].arcs == []
    assert all(set(arc.tables) <= set(TABLE_NAMES)
               for cell in lib.cells.values() for pin in cell.pins.values() for arc in pin.arcs)


def test_raw_header_attributes(lib):
    assert lib.attributes["default_max_transition"] == 500
    assert lib.attributes["capacitive_load_unit"] == (1, "ff")
    assert lib.attributes["time_unit"] == "1ps"
    assert lib.attributes["library_features"] == ("report_delay_calculation",)
    assert lib.attributes["delay_model"] == "table_lookup"


def test_named_cells_only():
    lib = read_library(GOOD, cells=["t_ebuf"])
    assert list(lib.cells) == ["t_ebuf"]


def test_reads_are_independent_copies():
    first, second = read_library(GOOD), read_library(GOOD)
    first.cells["t_nand2"].pins["Y"].arcs[0].tables["cell_rise"].values[0, 0] = -1.0
    assert second.cells["t_nand2"].pins["Y"].arcs[0].tables["cell_rise"].values[0, 0] == 11e-12


def test_changed_file_is_read_again(tmp_path):
    path = tmp_path / "lib.lib"
    path.write_text(TEXT)
    assert read_library(path).cells["t_nand2"].area == 7.5
    path.write_text(TEXT.replace("area : 7.5;", "area : 17.25;"))
    assert read_library(path).cells["t_nand2"].area == 17.25


def test_slew_derate_defaults_to_one_where_absent(tmp_path):
    lib = read_library(variant(tmp_path, "  slew_derate_from_library : 0.5;\n", ""))
    assert lib.thresholds.slew_derate_from_library == 1.0


def test_unquoted_units(tmp_path):
    path = variant(tmp_path, 'time_unit : "1ps";', "time_unit : 1ps;")
    path.write_text(path.read_text().replace("capacitive_load_unit (1, ff);",
                                             'capacitive_load_unit (1000, "ff");'))
    lib = read_library(path)
    assert (lib.units.time_unit, lib.units.time) == ("1ps", 1e-12)
    assert (lib.units.capacitive_load_unit, lib.units.capacitance) == ("1000,ff", 1e-12)
    assert lib.cells["t_nand2"].pins["B"].capacitance == 3.5e-12


def test_optional_units_absent(tmp_path):
    lib = read_library(variant(tmp_path, '  current_unit : "1mA";\n', ""))
    assert (lib.units.current_unit, lib.units.current) == (None, None)


# ERRORS

def test_missing_cell_names_file_and_cells():
    with pytest.raises(LibertyError) as error:
        read_library(GOOD, cells=["t_nand2", "t_nor9"])
    assert str(GOOD) in str(error.value)
    assert "t_nor9" in str(error.value) and "t_nand2, t_ebuf" in str(error.value)


def test_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="cannot read") as error:
        read_library(tmp_path / "absent.lib")
    assert str(tmp_path / "absent.lib") in str(error.value)


def test_garbled_file_names_file_and_line(tmp_path):
    path = variant(tmp_path, "    area : 7.5;", "    area  7.5;")
    with pytest.raises(LibertyError, match="syntax error") as error:
        read_library(path)
    assert error.value.line == line_of("    area : 7.5;")
    assert f"{path}:{error.value.line}:" in str(error.value)
    assert "expected" in str(error.value)


def test_garbled_file_unclosed_group(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(TEXT[:TEXT.index("  cell (t_ebuf)")])
    with pytest.raises(LibertyError, match="syntax error") as error:
        read_library(path)
    assert str(path) in str(error.value) and error.value.line is not None


def test_not_a_library(tmp_path):
    path = tmp_path / "cell.lib"
    path.write_text("cell (x) {\n  area : 1;\n}\n")
    with pytest.raises(LibertyError, match="expected library"):
        read_library(path)


def test_garbled_number_in_table(tmp_path):
    path = variant(tmp_path, '"14, 15, 16"', '"14, 1x5, 16"')
    with pytest.raises(LibertyError, match="'1x5'") as error:
        read_library(path)
    assert error.value.line == line_of('values ("11, 12, 13", "14, 15, 16");')


def test_garbled_attribute_number(tmp_path):
    path = variant(tmp_path, "capacitance : 3.5;", "capacitance : 3..5;")
    with pytest.raises(LibertyError, match="expected a number") as error:
        read_library(path)
    assert error.value.line == line_of("capacitance : 3.5;")
    assert "pin (B)" in str(error.value)


@pytest.mark.parametrize("line", [
    '  time_unit : "1ps";\n', '  voltage_unit : "1mV";\n', '  leakage_power_unit : "1nW";\n',
    "  capacitive_load_unit (1, ff);\n",
])
def test_missing_required_unit(tmp_path, line):
    name = line.split()[0]
    with pytest.raises(LibertyError, match=f"no {name}; expected") as error:
        read_library(variant(tmp_path, line, ""))
    assert str(tmp_path / "variant.lib") in str(error.value)


@pytest.mark.parametrize("old, new, expected", [
    ('time_unit : "1ps";', 'time_unit : "1hr";', "time unit '1hr'"),
    ('time_unit : "1ps";', 'time_unit : "ps";', "time unit 'ps'"),
    ('voltage_unit : "1mV";', 'voltage_unit : "1mA";', "voltage unit '1mA'"),
    ('leakage_power_unit : "1nW";', 'leakage_power_unit : "1nJ";', "power unit '1nJ'"),
    ('current_unit : "1mA";', 'current_unit : "1mV";', "current unit '1mV'"),
    ('pulling_resistance_unit : "1ohm";', 'pulling_resistance_unit : "1mohm";',
     "resistance unit '1mohm'"),
    ("capacitive_load_unit (1, ff);", "capacitive_load_unit (1, pv);", "capacitance unit"),
    ("capacitive_load_unit (1, ff);", "capacitive_load_unit (1);", "expected (NUMBER, ff|pf)"),
])
def test_unknown_unit(tmp_path, old, new, expected):
    with pytest.raises(LibertyError) as error:
        read_library(variant(tmp_path, old, new))
    assert expected in str(error.value) and "expected" in str(error.value)
    assert error.value.line == line_of(old)


def test_missing_threshold(tmp_path):
    with pytest.raises(LibertyError, match="no slew_upper_threshold_pct_fall; expected"):
        read_library(variant(tmp_path, "  slew_upper_threshold_pct_fall : 80;\n", ""))


def test_missing_nom_voltage(tmp_path):
    with pytest.raises(LibertyError, match="no nom_voltage; expected"):
        read_library(variant(tmp_path, "  nom_voltage : 1100;\n", ""))


def test_value_count_does_not_match_indices(tmp_path):
    path = variant(tmp_path, 'values ("11, 12, 13", "14, 15, 16");',
                   'values ("11, 12, 13", "14, 15");')
    with pytest.raises(LibertyError) as error:
        read_library(path)
    message = str(error.value)
    assert "5 values in 2 rows of [3, 2]" in message
    assert "expected 2 rows of 3 = 6 values (index_1 has 2 points, index_2 has 3)" in message
    assert "cell (t_nand2), pin (Y), timing, cell_rise" in message
    assert error.value.line == line_of('values ("11, 12, 13", "14, 15");', path.read_text())


def test_value_count_one_axis(tmp_path):
    path = variant(tmp_path, 'values ("91, 92, 93");', 'values ("91, 92");')
    with pytest.raises(LibertyError, match=r"2 values .* expected 3 values \(index_1 has 3"):
        read_library(path)


def test_value_count_in_a_when_arc_names_it(tmp_path):
    path = variant(tmp_path, '"53, 54"', '"53, 54, 55"')
    with pytest.raises(LibertyError, match="timing #2, cell_rise") as error:
        read_library(path)
    assert error.value.line == line_of('values ("51, 52", \\')


def test_table_without_index_anywhere(tmp_path):
    path = variant(tmp_path, '          index_1 ("20, 200");\n', "")
    with pytest.raises(LibertyError,
                       match="no index_1 here and none in template noindex_2x2") as error:
        read_library(path)
    assert error.value.line == line_of("cell_rise (noindex_2x2)")


def test_table_with_unknown_template(tmp_path):
    path = variant(tmp_path, "cell_rise (slew_3)", "cell_rise (slew_4)")
    with pytest.raises(LibertyError, match="unknown template 'slew_4'; expected one of"):
        read_library(path)


def test_index_not_increasing(tmp_path):
    path = variant(tmp_path, 'index_1 ("30, 300");', 'index_1 ("300, 30");')
    with pytest.raises(LibertyError, match="not strictly increasing"):
        read_library(path)


def test_default_operating_conditions_must_exist(tmp_path):
    path = variant(tmp_path, "default_operating_conditions : tt_1100mV_25C;",
                   "default_operating_conditions : ff;")
    with pytest.raises(LibertyError, match="names 'ff'; expected one of"):
        read_library(path)


def test_pin_without_direction(tmp_path):
    path = variant(tmp_path, '      direction : "input";\n      capacitance : 3.5;',
                   "      capacitance : 3.5;")
    with pytest.raises(LibertyError, match="direction is None; expected one of input"):
        read_library(path)


# CORNERS.TOML AND THE KIT

def test_load_corners():
    corners = load_corners()
    assert load_kit() == KIT
    assert list(corners) == ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C",
                             "typ_1p50V_25C", "slow_1p35V_125C", "fast_1p65V_m40C"]
    assert corners["slow_1p08V_125C"] == Corner("slow_1p08V_125C",
                                                "sg13g2_stdcell_slow_1p08V_125C.lib",
                                                "mos_ss", 1.08, 125.0)


def test_garbled_corners_toml(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text('kit = "nokit"\n[corner.a]\nliberty = "a.lib"\nsection = \n')
    with pytest.raises(CornerError, match="not valid TOML") as error:
        load_corners(path)
    assert str(path) in str(error.value)
    path.write_text('kit = "nokit"\n[corner.a]\nliberty = "a.lib"\nsection = "s"\nvdd = 1.2\n')
    with pytest.raises(CornerError, match=r"\[corner.a\]: expected temp = a number"):
        load_corners(path)


@pytest.mark.parametrize("vdd, temp, wrong", [
    (1.1, 25.0, None),
    (1.1 * (1 + 0.5e-9), 25.0 * (1 - 0.5e-9), None),
    (1.1 * (1 + 2e-9), 25.0, "nom_voltage"),
    (1.1 * (1 - 2e-9), 25.0, "nom_voltage"),
    (1.1, 25.0 * (1 + 2e-9), "nom_temperature"),
    (1.1, 25.0 * (1 - 2e-9), "nom_temperature"),
])
def test_check_corner_header_tolerance(lib, vdd, temp, wrong):
    corner = Corner("tt", "reader_two_cells.lib", "mos_tt", vdd, temp)
    if wrong is None:
        check_corner_header(corner, lib)
    else:
        with pytest.raises(CornerError, match=f"{wrong} = .* but corners.toml"):
            check_corner_header(corner, lib)


@pytest.mark.parametrize("old, new, wrong", [
    ("    voltage : 1100;", "    voltage : 1000;", "operating_conditions (tt_1100mV_25C) voltage"),
    ("    temperature : 25;\n  }\n  operating_conditions (ss",
     "    temperature : 27;\n  }\n  operating_conditions (ss",
     "operating_conditions (tt_1100mV_25C) temperature"),
])
def test_check_corner_header_default_operating_conditions(tmp_path, old, new, wrong):
    lib = read_library(variant(tmp_path, old, new))
    with pytest.raises(CornerError, match=rf"{re.escape(wrong)} = .* but corners.toml") as error:
        check_corner_header(Corner("tt", "variant.lib", "mos_tt", 1.1, 25.0), lib)
    assert "nom_" not in str(error.value)


def test_kit_liberty_path_unknown_kit():
    with pytest.raises(LibertyError, match="unknown kit 'nokit'; expected 'ihp-sg13g2'"):
        kit_liberty_path("nokit", "typ_1p20V_25C")


def test_kit_liberty_path_unknown_corner():
    with pytest.raises(CornerError, match="corners.toml: unknown corner 'typ_9V_25C'; expected "
                                          "one of typ_1p20V_25C, slow_1p08V_125C"):
        kit_liberty_path(KIT, "typ_9V_25C")


def test_load_corner():
    assert load_corner("slow_1p08V_125C") == load_corners()["slow_1p08V_125C"]


def test_load_corner_unknown_name_lists_the_corners():
    with pytest.raises(CornerError) as error:
        load_corner("typ_9V_25C")
    assert str(error.value) == (f"{CORNERS_TOML}: unknown corner 'typ_9V_25C'; expected one of "
                                f"{', '.join(load_corners())}")


def test_kit_liberty_path_without_pdk_root_names_the_variable(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError) as error:
        kit_liberty_path(KIT, "typ_1p20V_25C")
    assert str(error.value) == f"PDK_ROOT is not set; expected the folder that holds {KIT}"
    assert "corners.toml" not in str(error.value)


def test_kit_liberty_path_kit_not_under_pdk_root(tmp_path):
    corners = tmp_path / "corners.toml"
    corners.write_text('kit = "nokit"\n[corner.typ]\nliberty = "x.lib"\nsection = "mos_tt"\n'
                       'vdd = 1.2\ntemp = 25\n')
    with pytest.raises(KitError, match="nokit: no such folder; expected the nokit kit under "
                                       "PDK_ROOT"):
        kit_liberty_path("nokit", "typ", pdk_root=tmp_path, corners_path=corners)
    with pytest.raises(KitError, match=f"no such folder; expected the {KIT} kit under PDK_ROOT"):
        kit_liberty_path(KIT, "typ_1p20V_25C", pdk_root=tmp_path)


@pytest.mark.parametrize("error_class", [LibertyError, CornerError, KitError])
def test_errors_are_jorocheck_errors(error_class):
    assert issubclass(error_class, JorocheckError)


def test_kit_typ_1p20V_25C_structure():
    path = kit_liberty_path(KIT, "typ_1p20V_25C")
    assert path == (Path(os.environ["PDK_ROOT"]) / KIT / "libs.ref" / "sg13g2_stdcell" / "lib"
                    / "sg13g2_stdcell_typ_1p20V_25C.lib")
    lib = read_library(path, cells=["sg13g2_nor3_1", "sg13g2_a21oi_1"])
    check_corner_header(load_corners()["typ_1p20V_25C"], lib)
    units = lib.units
    assert (units.time_unit, units.capacitive_load_unit, units.voltage_unit,
            units.leakage_power_unit, units.current_unit,
            units.pulling_resistance_unit) == ("1ns", "1,pf", "1V", "1pW", "1uA", "1kohm")
    assert (units.time, units.capacitance, units.voltage,
            units.leakage_power) == (1e-9, 1e-12, 1.0, 1e-12)
    assert threshold_values(lib) == (50, 50, 50, 50, 20, 20, 80, 80, 1.0)
    assert (lib.nom_voltage, lib.nom_temperature) == (1.2, 25.0)

    nor3 = lib.cells["sg13g2_nor3_1"]
    assert sorted(nor3.pins) == ["A", "B", "C", "Y"]
    assert [p.name for p in nor3.outputs()] == ["Y"]
    assert sorted(a.related_pin for a in nor3.pins["Y"].arcs) == ["A", "B", "C"]

    a21oi = lib.cells["sg13g2_a21oi_1"]
    assert sorted(a21oi.pins) == ["A1", "A2", "B1", "Y"]
    arcs = a21oi.pins["Y"].arcs
    assert len(arcs) == 6
    b1 = [a for a in arcs if a.related_pin == "B1"]
    assert sum(a.when is not None for a in b1) == 3
    assert sum(a.when is None for a in b1) == 1
    assert all(a.sdf_cond is not None for a in b1 if a.when is not None)

    for cell in (nor3, a21oi):
        for arc in cell.pins["Y"].arcs:
            assert (arc.timing_sense, arc.timing_type) == ("negative_unate", "combinational")
            assert set(arc.tables) == set(TABLE_NAMES)
            for table in arc.tables.values():
                assert table.values.shape == (table.index_1.size, table.index_2.size)
                assert np.all((table.values > 1e-12) & (table.values < 1e-8))
                assert np.all((table.index_1 > 1e-12) & (table.index_1 < 1e-8))
                assert np.all((table.index_2 > 1e-17) & (table.index_2 < 1e-11))
        for pin in cell.inputs():
            assert 1e-16 < pin.capacitance < 1e-13


@pytest.mark.parametrize("corner", sorted(load_corners()))
def test_every_kit_corner_header_agrees_with_corners_toml(corner):
    entry = load_corners()[corner]
    lib = read_library(kit_liberty_path(KIT, corner), cells=["sg13g2_nor3_1"])
    check_corner_header(entry, lib)
    assert (lib.nom_voltage, lib.nom_temperature) == (entry.vdd, entry.temp)
