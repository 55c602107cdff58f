from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

from jorocheck import units as unit_strings
from jorocheck.errors import JorocheckError
from jorocheck.files import replace_file
from jorocheck.liberty.model import TABLE_NAMES, Arc, Cell, DriverWaveform, Library, Pin, Table, Template


class LibertyWriteError(JorocheckError, ValueError):
    """A Library that cannot be written as a complete Liberty file.

    Nothing is filled in: a value Liberty needs that is missing, or a number that cannot stand
    in a table, raises this error.
    """


THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)

# Header attributes a caller may put in Library.attributes. They are plain values in the
# header's own units rather than SI, as the reader keeps them, and are written as they are.
HEADER_ATTRIBUTES = {
    "default_max_transition": "number",
    "default_max_capacitance": "number",
    "default_input_pin_cap": "number",
    "default_output_pin_cap": "number",
    "default_inout_pin_cap": "number",
    "default_cell_leakage_power": "number",
    "default_leakage_power_density": "number",
    "default_fanout_load": "number",
    "default_max_fanout": "number",
    "in_place_swap_mode": "word",
}

# Table axis variables and their quantity
VARIABLES = {
    "input_net_transition": "time",
    "input_transition_time": "time",
    "related_pin_transition": "time",
    "constrained_pin_transition": "time",
    "total_output_net_capacitance": "capacitance",
}

# The axes OpenSTA takes for a normalized_driver_waveform, in this order
WAVEFORM_VARIABLES = ("input_net_transition", "normalized_voltage")
WAVEFORM_QUANTITIES = {"input_net_transition": "time", "normalized_voltage": "share"}

DIRECTIONS = ("input", "output", "inout", "internal")
SENSES = ("positive_unate", "negative_unate", "non_unate")
TEMPLATE_KINDS = ("lu_table_template", "power_lut_template")
_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
_CAP_UNIT = re.compile(r"^\s*\(?\s*(1|10|100)\s*,?\s*(ff|pf)\s*\)?\s*$", re.IGNORECASE)


# CHECKED VALUES

def _num(value: float) -> str:
    return format(float(value), ".10g")


def _quoted(where: str, what: str, text: str) -> str:
    if '"' in text or "\n" in text or "\\" in text:
        raise LibertyWriteError(f"{where}: {what} {text!r} holds a quote, backslash or newline; "
                                f"expected a string Liberty can quote")
    return f'"{text}"'


def _name(where: str, what: str, text: str) -> str:
    if not isinstance(text, str) or not _NAME.match(text):
        raise LibertyWriteError(f"{where}: {what} {text!r} is not a plain Liberty name; "
                                f"expected letters, digits and '_'")
    return text


def _finite(where: str, what: str, value) -> float:
    if value is None:
        raise LibertyWriteError(f"{where}: {what} is missing; expected a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LibertyWriteError(f"{where}: {what} is {value!r}; expected a number") from None
    if not math.isfinite(number):
        raise LibertyWriteError(f"{where}: {what} is {number}; expected a finite number")
    return number


# WRITER

class _Writer:
    def __init__(self, lib: Library):
        self.lib = lib
        self.lines: list[str] = []
        self.scale = self._scales()

    # UNITS

    def _scales(self) -> dict[str, float]:
        """SI factor per quantity, from the unit strings; each must agree with Units' factor."""
        units = self.lib.units
        where = f"library {self.lib.name}"
        strings = [("time", "time_unit", unit_strings.time_factor),
                   ("voltage", "voltage_unit", unit_strings.voltage_factor),
                   ("leakage_power", "leakage_power_unit", unit_strings.power_factor),
                   ("current", "current_unit", unit_strings.current_factor),
                   ("pulling_resistance", "pulling_resistance_unit",
                    unit_strings.resistance_factor)]
        scale = {}
        for quantity, name, parse in strings:
            text = getattr(units, name)
            if text is None and quantity in ("current", "pulling_resistance"):
                continue
            try:
                parsed = parse(text)
            except unit_strings.UnitError as error:
                raise LibertyWriteError(f"{where}: {name}: {error}") from None
            scale[quantity] = self._agree(where, name, text, getattr(units, quantity), parsed)
        text = units.capacitive_load_unit
        match = _CAP_UNIT.match(text) if isinstance(text, str) else None
        if match is None:
            raise LibertyWriteError(f"{where}: capacitive_load_unit is {text!r}; expected "
                                    f"'(1,pf)', '1,pf' or the same with ff")
        value, unit = match.group(1), match.group(2).lower()
        self.cap_unit = f"({value},{unit})"
        parsed = unit_strings.capacitance_factor(value, unit)
        scale["capacitance"] = self._agree(where, "capacitive_load_unit", text,
                                           units.capacitance, parsed)
        scale["share"] = 1.0
        return scale

    @staticmethod
    def _agree(where, what, text, stated, parsed) -> float:
        stated = _finite(where, f"the SI factor of {what}", stated)
        if not math.isclose(stated, parsed, rel_tol=1e-9):
            raise LibertyWriteError(f"{where}: {what} {text!r} means {parsed:g} in SI, but the "
                                    f"Library's factor is {stated:g}; expected them to agree")
        return parsed

    def value(self, where: str, what: str, value, quantity: str) -> str:
        number = _finite(where, what, value)
        if quantity in ("number", "temperature"):
            return _num(number)
        return _num(number / self.scale[quantity])

    # OUTPUT

    def put(self, depth: int, text: str) -> None:
        self.lines.append("  " * depth + text)

    def attr(self, depth: int, name: str, text: str) -> None:
        self.put(depth, f"{name} : {text};")

    def header(self, generator: str) -> None:
        # Comment block
        lib = self.lib
        if "*/" in generator or "\n" in generator:
            raise LibertyWriteError(f"generator {generator!r}: expected one line without '*/'")
        self.put(0, "/*")
        self.put(0, f" Generated by {generator}. Do not edit.")
        self.put(0, " Its delay, slew, pin capacitance and leakage figures come from jorocheck's")
        self.put(0, " own ngspice runs of the kit's SPICE netlists.")
        self.put(0, "*/")

        # Units
        where = f"library {lib.name}"
        self.put(0, f"library ({_name('library', 'name', lib.name)}) {{")
        self.attr(1, "delay_model", "table_lookup")
        units = lib.units
        self.attr(1, "time_unit", _quoted(where, "time_unit", units.time_unit.strip()))
        self.attr(1, "voltage_unit", _quoted(where, "voltage_unit", units.voltage_unit.strip()))
        if units.current_unit is not None:
            self.attr(1, "current_unit", _quoted(where, "current_unit", units.current_unit.strip()))
        if units.pulling_resistance_unit is not None:
            self.attr(1, "pulling_resistance_unit",
                      _quoted(where, "pulling_resistance_unit",
                              units.pulling_resistance_unit.strip()))
        self.attr(1, "leakage_power_unit",
                  _quoted(where, "leakage_power_unit", units.leakage_power_unit.strip()))
        self.put(1, f"capacitive_load_unit {self.cap_unit};")

        # Thresholds and nominal values
        for name in THRESHOLDS:
            self.attr(1, name, self.value(where, name, getattr(lib.thresholds, name), "number"))
        self.attr(1, "slew_derate_from_library",
                  self.value(where, "slew_derate_from_library",
                             lib.thresholds.slew_derate_from_library, "number"))
        self.attr(1, "nom_process", self.value(where, "nom_process", lib.nom_process, "number"))
        self.attr(1, "nom_temperature",
                  self.value(where, "nom_temperature", lib.nom_temperature, "temperature"))
        self.attr(1, "nom_voltage", self.value(where, "nom_voltage", lib.nom_voltage, "voltage"))

        # Caller's header attributes
        for name in sorted(lib.attributes):
            self.attribute(where, name, lib.attributes[name])

        # Operating conditions
        for key, conditions in lib.operating_conditions.items():
            at = f"{where}, operating_conditions {key}"
            if conditions.name != key:
                raise LibertyWriteError(f"{at}: named {conditions.name!r} inside; expected the "
                                        f"key's name")
            self.put(1, f"operating_conditions ({_name(at, 'name', conditions.name)}) {{")
            self.attr(2, "process", self.value(at, "process", conditions.process, "number"))
            self.attr(2, "temperature", self.value(at, "temperature", conditions.temperature,
                                                   "temperature"))
            self.attr(2, "voltage", self.value(at, "voltage", conditions.voltage, "voltage"))
            self.put(1, "}")
        default = lib.default_operating_conditions
        if default is not None:
            if default not in lib.operating_conditions:
                raise LibertyWriteError(
                    f"{where}: default_operating_conditions {default!r} names no "
                    f"operating_conditions; expected one of "
                    f"{', '.join(lib.operating_conditions) or '(none)'}")
            self.attr(1, "default_operating_conditions", default)

    def attribute(self, where: str, name: str, value) -> None:
        quantity = HEADER_ATTRIBUTES.get(name)
        if quantity is None:
            raise LibertyWriteError(f"{where}: attribute {name!r} is not one the writer knows; "
                                    f"expected one of {', '.join(HEADER_ATTRIBUTES)}")
        if quantity == "word":
            if not isinstance(value, str) or not _NAME.match(value):
                raise LibertyWriteError(f"{where}: {name} is {value!r}; expected a Liberty word")
            self.attr(1, name, value)
        else:
            self.attr(1, name, self.value(where, name, value, quantity))

    # TEMPLATES

    def axis(self, where: str, what: str, index, quantity: str, positive: bool) -> str:
        if index is None:
            raise LibertyWriteError(f"{where}: {what} is missing; expected a list of numbers")
        values = np.asarray(index, dtype=float)
        if values.ndim != 1 or values.size == 0:
            raise LibertyWriteError(f"{where}: {what} has shape {values.shape}; expected a "
                                    f"non-empty list")
        numbers = [_finite(where, f"{what}[{k}]", value) for k, value in enumerate(values)]
        if positive and min(numbers) <= 0:
            raise LibertyWriteError(f"{where}: {what} holds {min(numbers):g}; expected every "
                                    f"entry above 0")
        if any(upper <= lower for lower, upper in zip(numbers, numbers[1:])):
            raise LibertyWriteError(f"{where}: {what} is {numbers}; expected strictly "
                                    f"increasing entries")
        return ", ".join(_num(number / self.scale[quantity]) for number in numbers)

    def variable(self, where: str, what: str, name: str | None, known: dict = VARIABLES) -> str:
        if name not in known:
            raise LibertyWriteError(f"{where}: {what} is {name!r}; expected one of "
                                    f"{', '.join(known)}")
        return known[name]

    def template(self, key: str, template: Template) -> None:
        where = f"library {self.lib.name}, template {key}"
        if template.name != key:
            raise LibertyWriteError(f"{where}: named {template.name!r} inside; expected the "
                                    f"key's name")
        if template.kind not in TEMPLATE_KINDS:
            raise LibertyWriteError(f"{where}: kind {template.kind!r}; expected one of "
                                    f"{', '.join(TEMPLATE_KINDS)}")
        self.put(1, f"{template.kind} ({_name(where, 'name', template.name)}) {{")
        known = VARIABLES
        if (template.variable_1, template.variable_2) == WAVEFORM_VARIABLES:
            if template.kind != "lu_table_template":
                raise LibertyWriteError(f"{where}: a driver waveform template of kind "
                                        f"{template.kind}; expected lu_table_template")
            known = WAVEFORM_QUANTITIES
        quantity_1 = self.variable(where, "variable_1", template.variable_1, known)
        self.attr(2, "variable_1", template.variable_1)
        quantity_2 = None
        if template.variable_2 is not None:
            quantity_2 = self.variable(where, "variable_2", template.variable_2, known)
            self.attr(2, "variable_2", template.variable_2)
        elif template.index_2 is not None:
            raise LibertyWriteError(f"{where}: index_2 without variable_2; expected both or "
                                    f"neither")
        if template.index_1 is not None:
            index_1 = self.axis(where, "index_1", template.index_1, quantity_1, False)
            self.put(2, f'index_1 ("{index_1}");')
        if template.index_2 is not None:
            index_2 = self.axis(where, "index_2", template.index_2, quantity_2, False)
            self.put(2, f'index_2 ("{index_2}");')
        self.put(1, "}")

    # DRIVER WAVEFORMS

    def driver_waveform(self, key: str, waveform: DriverWaveform) -> None:
        # Name and template
        where = f"library {self.lib.name}, normalized_driver_waveform {key}"
        if waveform.name != key:
            raise LibertyWriteError(f"{where}: named {waveform.name!r} inside; expected the "
                                    f"key's name")
        template = self.known_template(where, waveform.template)
        if (template.variable_1, template.variable_2) != WAVEFORM_VARIABLES:
            raise LibertyWriteError(f"{where}: template {template.name} has variables "
                                    f"({template.variable_1}, {template.variable_2}); expected "
                                    f"({', '.join(WAVEFORM_VARIABLES)})")

        # Axes and values
        index_1 = self.axis(where, "index_1", waveform.index_1, "time", True)
        index_2 = self.axis(where, "index_2", waveform.index_2, "share", False)
        shares = np.asarray(waveform.index_2, dtype=float)
        if shares[0] < 0 or shares[-1] > 1:
            raise LibertyWriteError(f"{where}: index_2 runs from {shares[0]:g} to "
                                    f"{shares[-1]:g}; expected shares of the swing within 0..1")
        values = np.asarray(waveform.values, dtype=float)
        expected = (len(waveform.index_1), len(shares))
        if values.shape != expected:
            raise LibertyWriteError(f"{where}: values have shape {values.shape}; expected "
                                    f"{expected} from index_1 and index_2")
        for i, row in enumerate(values):
            if not all(math.isfinite(t) for t in row) or any(b <= a for a, b in zip(row, row[1:])):
                raise LibertyWriteError(f"{where}: values row {i} is not strictly increasing; "
                                        f"expected the times of a rising edge")

        self.put(1, f"normalized_driver_waveform ({template.name}) {{")
        self.attr(2, "driver_waveform_name",
                  _quoted(where, "driver_waveform_name", _name(where, "name", waveform.name)))
        self.put(2, f'index_1 ("{index_1}");')
        self.put(2, f'index_2 ("{index_2}");')
        self.values(2, where, values, "time")
        self.put(1, "}")

    def values(self, depth: int, where: str, rows, quantity: str) -> None:
        """values ("row", "row", ...), one string per row."""
        written = []
        for i, row in enumerate(rows):
            entries = [self.value(where, f"values[{i}][{j}]", value, quantity)
                       for j, value in enumerate(row)]
            written.append('"' + ", ".join(entries) + '"')
        self.put(depth, "values (" + written[0] + (", \\" if len(written) > 1 else ");"))
        for k, row in enumerate(written[1:], start=1):
            self.put(depth + 1, row + (", \\" if k < len(written) - 1 else ");"))

    # CELLS

    def cell(self, key: str, cell: Cell) -> None:
        # Cell attributes
        where = f"cell {key}"
        if cell.name != key:
            raise LibertyWriteError(f"{where}: named {cell.name!r} inside; expected the key's name")
        self.put(1, f"cell ({_name(where, 'name', cell.name)}) {{")
        self.attr(2, "area", self.value(where, "area", cell.area, "number"))
        if cell.cell_footprint is not None:
            self.attr(2, "cell_footprint", _quoted(where, "cell_footprint", cell.cell_footprint))
        if cell.cell_leakage_power is not None:
            self.attr(2, "cell_leakage_power", self.value(where, "cell_leakage_power",
                                                          cell.cell_leakage_power,
                                                          "leakage_power"))

        # Leakage by state
        for k, leakage in enumerate(cell.leakage_power):
            at = f"{where}, leakage_power {k}" + (f" when {leakage.when!r}" if leakage.when else "")
            self.put(2, "leakage_power () {")
            self.attr(3, "value", self.value(at, "value", leakage.value, "leakage_power"))
            if leakage.when is not None:
                self.attr(3, "when", _quoted(at, "when", leakage.when))
            self.put(2, "}")

        # Pins, inputs first
        if not cell.pins:
            raise LibertyWriteError(f"{where}: no pins; expected at least one")
        for name, pin in cell.pins.items():
            if pin.name != name:
                raise LibertyWriteError(f"{where}, pin {name}: named {pin.name!r} inside; "
                                        f"expected the key's name")
            if pin.direction not in DIRECTIONS:
                raise LibertyWriteError(f"{where}, pin {name}: direction {pin.direction!r}; "
                                        f"expected one of {', '.join(DIRECTIONS)}")
        inputs = [pin for pin in cell.pins.values() if pin.direction == "input"]
        others = [pin for pin in cell.pins.values() if pin.direction != "input"]
        for pin in inputs + others:
            self.pin(cell, pin)
        self.put(1, "}")

    def pin(self, cell: Cell, pin: Pin) -> None:
        # Direction and function
        where = f"cell {cell.name}, pin {pin.name}"
        self.put(2, f"pin ({_name(where, 'name', pin.name)}) {{")
        self.attr(3, "direction", pin.direction)
        if pin.function is not None:
            self.attr(3, "function", _quoted(where, "function", pin.function))
        if pin.three_state is not None:
            self.attr(3, "three_state", _quoted(where, "three_state", pin.three_state))

        # Capacitance and limits
        if pin.capacitance is None and (pin.direction == "input" or pin.three_state is not None):
            raise LibertyWriteError(f"{where}: capacitance is missing; expected one on every "
                                    f"input and three-state output")
        for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            value = getattr(pin, name)
            if value is not None:
                self.attr(3, name, self.value(where, name, value, "capacitance"))
        for name in ("rise_capacitance_range", "fall_capacitance_range"):
            bounds = getattr(pin, name)
            if bounds is None:
                continue
            if len(bounds) != 2:
                raise LibertyWriteError(f"{where}: {name} is {bounds!r}; expected (low, high)")
            low = self.value(where, f"{name} low", bounds[0], "capacitance")
            high = self.value(where, f"{name} high", bounds[1], "capacitance")
            if float(bounds[0]) > float(bounds[1]):
                raise LibertyWriteError(f"{where}: {name} is {bounds!r}; expected low <= high")
            self.put(3, f"{name} ({low}, {high});")
        for name, quantity in (("max_transition", "time"), ("max_capacitance", "capacitance"),
                               ("min_capacitance", "capacitance")):
            value = getattr(pin, name)
            if value is not None:
                self.attr(3, name, self.value(where, name, value, quantity))

        # Driver waveforms
        for name in ("driver_waveform_rise", "driver_waveform_fall"):
            waveform = getattr(pin, name)
            if waveform is None:
                continue
            if pin.direction not in ("input", "inout"):
                raise LibertyWriteError(f"{where}: {name} on a {pin.direction} pin; expected "
                                        f"it on inputs only")
            if waveform not in self.lib.driver_waveforms:
                raise LibertyWriteError(f"{where}: {name} {waveform!r} names no "
                                        f"normalized_driver_waveform; expected one of "
                                        f"{', '.join(self.lib.driver_waveforms) or '(none)'}")
            self.attr(3, name, _quoted(where, name, waveform))

        # Timing arcs
        if pin.arcs and pin.direction not in ("output", "inout"):
            raise LibertyWriteError(f"{where}: a {pin.direction} pin with timing() groups; "
                                    f"expected them on outputs only")
        for k, arc in enumerate(pin.arcs):
            self.arc(cell, pin, k, arc)
        self.put(2, "}")

    def arc(self, cell: Cell, pin: Pin, k: int, arc: Arc) -> None:
        # Checks
        label = f"timing {k} (related_pin {arc.related_pin!r}"
        label += f", when {arc.when!r})" if arc.when is not None else ")"
        where = f"cell {cell.name}, pin {pin.name}, {label}"
        if arc.related_pin is None:
            raise LibertyWriteError(f"{where}: related_pin is missing; expected a pin name")
        if arc.related_pin not in cell.pins or arc.related_pin == pin.name:
            raise LibertyWriteError(f"{where}: related_pin {arc.related_pin!r}; expected "
                                    f"another pin of the cell")
        if not arc.tables:
            raise LibertyWriteError(f"{where}: no tables; expected some of "
                                    f"{', '.join(TABLE_NAMES)}")
        unknown = [name for name in arc.tables if name not in TABLE_NAMES]
        if unknown:
            raise LibertyWriteError(f"{where}: tables {', '.join(map(repr, unknown))}; expected "
                                    f"only {', '.join(TABLE_NAMES)}")
        for delay, transition in (("cell_rise", "rise_transition"),
                                  ("cell_fall", "fall_transition")):
            # OpenSTA warns of a delay table without its transition table and the reverse.
            if (delay in arc.tables) != (transition in arc.tables):
                raise LibertyWriteError(f"{where}: {delay} and {transition} not both present; "
                                        f"expected both or neither")

        # Attributes and tables
        self.put(3, "timing () {")
        self.attr(4, "related_pin", _quoted(where, "related_pin", arc.related_pin))
        if arc.timing_sense is not None:
            if arc.timing_sense not in SENSES:
                raise LibertyWriteError(f"{where}: timing_sense {arc.timing_sense!r}; expected "
                                        f"one of {', '.join(SENSES)}")
            self.attr(4, "timing_sense", arc.timing_sense)
        self.attr(4, "timing_type", _name(where, "timing_type", arc.timing_type))
        if arc.when is not None:
            self.attr(4, "when", _quoted(where, "when", arc.when))
        if arc.sdf_cond is not None:
            self.attr(4, "sdf_cond", _quoted(where, "sdf_cond", arc.sdf_cond))
        for name in TABLE_NAMES:
            if name in arc.tables:
                self.table(f"{where}, {name}", name, arc.tables[name])
        self.put(3, "}")

    def known_template(self, where: str, name: str) -> Template:
        template = self.lib.templates.get(name)
        if template is None:
            raise LibertyWriteError(f"{where}: template {name!r} is not in the library; expected one of "
                                    f"{', '.join(self.lib.templates) or '(none)'}")
        return template

    def table(self, where: str, name: str, table: Table) -> None:
        # Template
        if table.template is None:
            raise LibertyWriteError(f"{where}: no template; expected one of "
                                    f"{', '.join(self.lib.templates) or '(none)'}")
        template = self.known_template(where, table.template)
        if (table.variable_1, table.variable_2) != (template.variable_1, template.variable_2):
            raise LibertyWriteError(
                f"{where}: variables ({table.variable_1}, {table.variable_2}) differ from "
                f"template {template.name}'s ({template.variable_1}, {template.variable_2}); "
                f"expected the same")

        # Indices and the shape of the values
        quantity_1 = self.variable(where, "variable_1", table.variable_1)
        values = np.asarray(table.values, dtype=float)
        index_1 = self.axis(where, "index_1", table.index_1, quantity_1, True)
        n1 = len(np.asarray(table.index_1))
        self.put(4, f"{name} ({table.template}) {{")
        self.put(5, f'index_1 ("{index_1}");')
        if table.variable_2 is None:
            if table.index_2 is not None:
                raise LibertyWriteError(f"{where}: index_2 without variable_2; expected both "
                                        f"or neither")
            if values.shape != (n1,):
                raise LibertyWriteError(f"{where}: values have shape {values.shape}; expected "
                                        f"({n1},) from index_1")
            rows = [values]
        else:
            quantity_2 = self.variable(where, "variable_2", table.variable_2)
            index_2 = self.axis(where, "index_2", table.index_2, quantity_2, True)
            n2 = len(np.asarray(table.index_2))
            if values.shape != (n1, n2):
                raise LibertyWriteError(f"{where}: values have shape {values.shape}; expected "
                                        f"({n1}, {n2}) from index_1 and index_2")
            self.put(5, f'index_2 ("{index_2}");')
            rows = list(values)

        self.values(5, where, rows, "time")
        self.put(4, "}")


# ENTRY POINTS

def liberty_text(lib: Library, generator: str) -> str:
    """The Liberty text of lib, in its header's units."""
    writer = _Writer(lib)
    writer.header(generator)
    for key, template in lib.templates.items():
        writer.template(key, template)
    for key, waveform in lib.driver_waveforms.items():
        writer.driver_waveform(key, waveform)
    if not lib.cells:
        raise LibertyWriteError(f"library {lib.name}: no cells; expected at least one")
    for key, cell in lib.cells.items():
        writer.cell(key, cell)
    writer.put(0, "}")
    return "\n".join(writer.lines) + "\n"


def write_library(lib: Library, path: Path, generator: str) -> Path:
    """Write lib to path (temporary name in the same folder, then rename); returns path."""
    path = Path(path)
    replace_file(path, liberty_text(lib, generator))
    return path
