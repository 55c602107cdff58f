from __future__ import annotations

import functools
import math
import re
from decimal import Decimal
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import ArithExpression, EscapedString, Group, NameBitSelection, WithUnit

from jorocheck import units as unit_strings
from jorocheck.corners import CORNERS_TOML, kit_root, load_corner, load_kit
from jorocheck.errors import JorocheckError
from jorocheck.liberty.model import (
    TABLE_NAMES, Arc, Cell, DriverWaveform, Leakage, Library, OperatingConditions, Pin, Table,
    Template, Thresholds, Units,
)

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)

# Table variable -> the header unit its index is written in.
VARIABLE_UNITS = {
    "input_net_transition": "time",
    "input_transition_time": "time",
    "related_pin_transition": "time",
    "constrained_pin_transition": "time",
    "output_pin_transition": "time",
    "total_output_net_capacitance": "capacitance",
    "related_out_total_output_net_capacitance": "capacitance",
    "equal_or_opposite_output_net_capacitance": "capacitance",
}

# A normalized_driver_waveform's axes, in this order; the second is a share of the swing and has
# no unit.
WAVEFORM_VARIABLES = ("input_net_transition", "normalized_voltage")

UNIT_EXAMPLES = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1pW",
                 "current_unit": "1uA", "pulling_resistance_unit": "1kohm"}

TEMPLATE_GROUPS = ("lu_table_template", "power_lut_template")
DIRECTIONS = ("input", "output", "inout", "internal")
KIT_LIBERTY_DIR = Path("libs.ref") / "sg13g2_stdcell" / "lib"

_OPENING_COMMENT = re.compile(r"\s*/\*(.*?)\*/", re.S)


class LibertyError(JorocheckError, ValueError):
    """A Liberty file that can't be read as expected: names the file, the line where known."""

    def __init__(self, path, message: str, line: int | None = None):
        self.path = path
        self.line = line
        self.message = message
        where = f"{path}:{line}" if line is not None else f"{path}"
        super().__init__(f"{where}: {message}")


# LINE NUMBERS FOR ERROR MESSAGES

class _Locator:
    """Finds the line of a group or attribute by walking the text as the parser did."""

    def __init__(self, path: Path):
        try:
            text = path.read_text(errors="replace")
        except OSError:
            text = ""
        # Blank out comments but keep their newlines, so a commented-out group is not found
        # and line numbers still count.
        self.text = re.sub(r"/\*.*?\*/",
                           lambda comment: re.sub(r"[^\n]", " ", comment.group(0)),
                           text, flags=re.S)

    def line(self, steps) -> int | None:
        pos = 0
        for pattern, nth in steps:
            matches = re.compile(pattern).finditer(self.text, pos)
            found = None
            for _ in range(nth):
                found = next(matches, None)
                if found is None:
                    return None
            pos = found.start()
        return self.text.count("\n", 0, pos) + 1 if steps else None


class _At:
    """A place in the file: a readable label and the steps that find its line."""

    def __init__(self, label: str = "", steps: tuple = ()):
        self.label = label
        self.steps = steps

    def _then(self, label: str, pattern: str, nth: int = 1) -> _At:
        return _At(f"{self.label}, {label}" if self.label else label,
                   self.steps + ((pattern, nth),))

    def group(self, kind: str, name: str | None = None, nth: int = 1) -> _At:
        if name is None:
            return self._then(f"{kind} #{nth}" if nth > 1 else kind,
                              rf"\b{kind}\s*\(", nth)
        arg = re.escape(name)
        return self._then(f"{kind} ({name})",
                          rf"\b{kind}\s*\((?:[^)]*,)?\s*\"?{arg}\"?\s*(?:,[^)]*)?\)", nth)

    def attr(self, name: str) -> _At:
        return self._then(name, rf"\b{name}\s*[:(]")


# PARSING

@functools.lru_cache(maxsize=16)
def _parse_cached(path: str, mtime_ns: int, size: int) -> tuple[Group, str]:
    try:
        text = Path(path).read_text()
    except UnicodeDecodeError as error:
        raise LibertyError(path, f"not a text file ({error}); expected Liberty") from None
    opening = _OPENING_COMMENT.match(text)
    try:
        return parse_liberty(text), opening.group(1).strip() if opening else ""
    except Exception as error:
        # liberty-parser counts lines from 0, and an error at the end of the file is put on
        # its last line.
        line_index = getattr(error, "line_num", None)
        cause = getattr(error, "e", error)
        line = None if line_index is None else min(line_index + 1, text.count("\n") + 1)
        raise LibertyError(path, f"Liberty syntax error ({cause!r}); expected "
                           f"library (NAME) {{ attribute : value; group (ARGS) {{ ... }} }}",
                           line) from None


def _parse(path: Path) -> tuple[Group, str]:
    try:
        stat = path.stat()
    except OSError as error:
        message = f"cannot read ({error.strerror}); expected a Liberty file"
        raise LibertyError(path, message) from None
    return _parse_cached(str(path.resolve()), stat.st_mtime_ns, stat.st_size)


# PLAIN VALUES

def _plain(value):
    """A liberty-parser value as a plain Python value (strings unquoted)."""
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    if isinstance(value, ArithExpression):
        return value.value
    if isinstance(value, NameBitSelection):
        return str(value)
    if isinstance(value, list):
        return tuple(_plain(item) for item in value)
    return value


def _is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _si(value: float, factor: float) -> float:
    """value * factor rounded once, so 2.5 (fF) becomes exactly the float 2.5e-15."""
    return float(Decimal(repr(float(value))) * Decimal(repr(factor)))


def _si_array(rows, factor: float) -> np.ndarray:
    exact_factor = Decimal(repr(factor))
    return np.array([[float(Decimal(repr(x)) * exact_factor) for x in row] for row in rows])


# READER

class _Reader:
    def __init__(self, path: Path, root: Group):
        self.path = path
        self.root = root
        self._locator = None

    def fail(self, at: _At, message: str):
        if self._locator is None:
            self._locator = _Locator(self.path)
        label = f"{at.label}: " if at.label else ""
        raise LibertyError(self.path, label + message, self._locator.line(at.steps))

    # ATTRIBUTES

    def one(self, group: Group, name: str, at: _At):
        values = group.get_attributes(name)
        if len(values) > 1:
            self.fail(at.attr(name), f"given {len(values)} times; expected once")
        return values[0] if values else None

    def number(self, group: Group, name: str, at: _At, required: bool = False,
               default: float | None = None) -> float | None:
        value = self.one(group, name, at)
        if value is None:
            if required:
                self.fail(at, f"no {name}; expected {name} : NUMBER;")
            return default
        if isinstance(value, EscapedString):
            try:
                value = float(value.value)
            except ValueError:
                pass
        if not _is_number(value) or not math.isfinite(value):
            self.fail(at.attr(name), f"{name} is {_plain(value)!r}; expected a number")
        return float(value)

    def string(self, group: Group, name: str, at: _At) -> str | None:
        value = self.one(group, name, at)
        if value is None:
            return None
        if isinstance(value, list):
            self.fail(at.attr(name), f"{name} has a list {_plain(value)}; expected {name} : "
                                     f"VALUE;")
        return str(_plain(value))

    def numbers(self, value, what: str, at: _At) -> list[list[float]]:
        """Rows of numbers from a complex attribute: ("1, 2", "3, 4") or (1, 2)."""
        if not isinstance(value, list) or not value:
            self.fail(at, f"{what} is {_plain(value)!r}; expected {what} (\"N, N, ...\")")
        if all(_is_number(item) for item in value):
            rows = [[float(item) for item in value]]
        elif all(isinstance(item, EscapedString) for item in value):
            rows = []
            for string in value:
                tokens = string.value.replace("\\\n", " ").replace("\\\r\n", " ").split(",")
                row = []
                for token in tokens:
                    try:
                        row.append(float(token.strip()))
                    except ValueError:
                        self.fail(at, f"{what} holds {token.strip()!r} in \"{string.value}\"; "
                                      f"expected comma-separated numbers")
                rows.append(row)
        else:
            self.fail(at, f"{what} is {_plain(value)!r}; expected quoted comma-separated "
                          f"numbers")
        if not all(math.isfinite(x) for row in rows for x in row):
            self.fail(at, f"{what} holds NaN or infinity; expected finite numbers")
        return rows

    def index(self, group: Group, name: str, variable: str, at: _At) -> np.ndarray | None:
        value = self.one(group, name, at)
        if value is None:
            return None
        rows = self.numbers(value, name, at.attr(name))
        if len(rows) != 1:
            self.fail(at.attr(name), f"{name} has {len(rows)} strings; expected one "
                                     f"\"N, N, ...\"")
        axis = _si_array(rows, self.variable_factor(variable, at))[0]
        if axis.size > 1 and not np.all(np.diff(axis) > 0):
            self.fail(at.attr(name), f"{name} ({', '.join(f'{x:g}' for x in rows[0])}) is not "
                                     f"strictly increasing")
        return axis

    def variable_factor(self, variable: str, at: _At) -> float:
        if variable == "normalized_voltage":
            return 1.0
        try:
            return getattr(self.units, VARIABLE_UNITS[variable])
        except KeyError:
            self.fail(at, f"table variable {variable!r} is not read; expected one of "
                          f"{', '.join(VARIABLE_UNITS)} or normalized_voltage")

    # HEADER

    def unit_string(self, name: str, required: bool) -> str | None:
        value = self.one(self.root, name, _At())
        if value is None:
            if required:
                self.fail(_At(), f"no {name}; expected e.g. {name} : "
                                 f"\"{UNIT_EXAMPLES[name]}\";")
            return None
        if isinstance(value, list):
            self.fail(_At().attr(name), f"{name} is {_plain(value)}; expected {name} : "
                                        f"\"NUMBER UNIT\";")
        return str(_plain(value))

    def read_units(self) -> Units:
        # Unit strings
        parsers = {
            "time_unit": (unit_strings.time_factor, True),
            "voltage_unit": (unit_strings.voltage_factor, True),
            "leakage_power_unit": (unit_strings.power_factor, True),
            "current_unit": (unit_strings.current_factor, False),
            "pulling_resistance_unit": (unit_strings.resistance_factor, False),
        }
        written, factors = {}, {}
        for name, (parse, required) in parsers.items():
            text = self.unit_string(name, required)
            written[name] = text
            if text is not None:
                try:
                    factors[name] = parse(text)
                except unit_strings.UnitError as error:
                    self.fail(_At().attr(name), str(error))
            else:
                factors[name] = None

        # Capacitive load unit
        load_unit = self.one(self.root, "capacitive_load_unit", _At())
        if load_unit is None:
            self.fail(_At(), "no capacitive_load_unit; expected e.g. capacitive_load_unit "
                             "(1, pf);")
        if not isinstance(load_unit, list) or len(load_unit) != 2:
            self.fail(_At().attr("capacitive_load_unit"),
                      f"capacitive_load_unit is {_plain(load_unit)!r}; expected (NUMBER, ff|pf)")
        multiplier, unit = _plain(load_unit[0]), _plain(load_unit[1])
        try:
            cap_factor = unit_strings.capacitance_factor(multiplier, unit)
        except unit_strings.UnitError as error:
            self.fail(_At().attr("capacitive_load_unit"), str(error))

        return Units(
            time_unit=written["time_unit"],
            capacitive_load_unit=f"{multiplier},{unit}",
            voltage_unit=written["voltage_unit"],
            leakage_power_unit=written["leakage_power_unit"],
            current_unit=written["current_unit"],
            pulling_resistance_unit=written["pulling_resistance_unit"],
            time=factors["time_unit"],
            capacitance=cap_factor,
            voltage=factors["voltage_unit"],
            leakage_power=factors["leakage_power_unit"],
            current=factors["current_unit"],
            pulling_resistance=factors["pulling_resistance_unit"],
        )

    def read_thresholds(self) -> Thresholds:
        at = _At()
        values = {name: self.number(self.root, name, at, required=True) for name in THRESHOLDS}
        derate = self.number(self.root, "slew_derate_from_library", at, default=1.0)
        return Thresholds(**values, slew_derate_from_library=derate)

    def read_operating_conditions(self) -> dict[str, OperatingConditions]:
        result = {}
        for group in self.root.get_groups("operating_conditions"):
            if not group.args:
                self.fail(_At().group("operating_conditions"), "expected a name")
            name = str(_plain(group.args[0]))
            at = _At().group("operating_conditions", name)
            if name in result:
                self.fail(at, "given twice; expected one group per name")
            result[name] = OperatingConditions(
                name=name,
                process=self.number(group, "process", at, required=True),
                voltage=_si(self.number(group, "voltage", at, required=True),
                            self.units.voltage),
                temperature=self.number(group, "temperature", at, required=True),
            )
        return result

    def read_templates(self) -> dict[str, Template]:
        result = {}
        for kind in TEMPLATE_GROUPS:
            for group in self.root.get_groups(kind):
                if not group.args:
                    self.fail(_At().group(kind), "expected a template name")
                name = str(_plain(group.args[0]))
                at = _At().group(kind, name)
                if name in result:
                    self.fail(at, "template name given twice")
                variable_1 = self.string(group, "variable_1", at)
                if variable_1 is None:
                    self.fail(at, "no variable_1; expected e.g. variable_1 : "
                                  "input_net_transition;")
                variable_2 = self.string(group, "variable_2", at)
                if self.one(group, "variable_3", at) is not None:
                    self.three_d.add(name)
                result[name] = Template(
                    name=name,
                    variable_1=variable_1,
                    index_1=self.index(group, "index_1", variable_1, at),
                    variable_2=variable_2,
                    index_2=None if variable_2 is None
                    else self.index(group, "index_2", variable_2, at),
                    kind=kind,
                )
        return result

    # DRIVER WAVEFORMS

    def read_driver_waveforms(self) -> dict[str, DriverWaveform]:
        result = {}
        for k, group in enumerate(self.root.get_groups("normalized_driver_waveform"), start=1):
            at = _At().group("normalized_driver_waveform", nth=k)
            name = self.string(group, "driver_waveform_name", at)
            if name is None:
                self.fail(at, "no driver_waveform_name; expected driver_waveform_name : \"NAME\"; "
                              "(a library default waveform is not read)")
            if name in result:
                self.fail(at, f"driver_waveform_name {name!r} given twice; expected one group "
                              f"per name")
            table = self.read_table(group, at, WAVEFORM_VARIABLES)

            # Shares of the swing, and a rising edge at every slew
            shares = table.index_2
            if shares[0] < 0 or shares[-1] > 1:
                self.fail(at.attr("index_2"), f"index_2 runs from {shares[0]:g} to "
                                              f"{shares[-1]:g}; expected shares of the swing "
                                              f"within 0..1")
            for i, row in enumerate(table.values):
                if not np.all(np.diff(row) > 0):
                    slew = table.index_1[i] / self.units.time
                    self.fail(at.attr("values"), f"values at index_1 {slew:g} are not strictly "
                                                 f"increasing; expected the times of an edge "
                                                 f"in the order of index_2")
            result[name] = DriverWaveform(name, table.template, table.index_1, shares,
                                          table.values)
        return result

    # CELLS

    def read_table(self, group: Group, at: _At, variables: tuple | None = None) -> Table:
        # Template
        kind = group.group_name
        if not group.args:
            self.fail(at, "expected a template name, e.g. "
                          f"{kind} (TIMING_DELAY_7x7) {{ ... }}")
        name = str(_plain(group.args[0]))
        if name in self.three_d:
            self.fail(at, f"template {name} has three variables; expected one or two")
        template = self.templates.get(name)
        if template is None:
            if name == "scalar":
                self.fail(at, "a scalar table has no index; expected index_1 and a template "
                              "with variable_1")
            self.fail(at, f"unknown template {name!r}; expected one of "
                          f"{', '.join(self.templates) or '(none defined)'}")
        found = (template.variable_1, template.variable_2)
        if variables is not None and found != variables:
            self.fail(at, f"template {name} has variables ({', '.join(map(str, found))}); "
                          f"expected ({', '.join(variables)})")
        if variables is None and "normalized_voltage" in found:
            self.fail(at, f"template {name} is a driver waveform's; expected a timing "
                          f"template")

        # Own index, else the template's
        index_1 = self.index(group, "index_1", template.variable_1, at)
        if index_1 is None:
            index_1 = template.index_1
        if index_1 is None:
            self.fail(at, f"no index_1 here and none in template {name}; expected "
                          f"index_1 (\"N, N, ...\")")
        index_2 = None
        if template.variable_2 is not None:
            index_2 = self.index(group, "index_2", template.variable_2, at)
            if index_2 is None:
                index_2 = template.index_2
            if index_2 is None:
                self.fail(at, f"no index_2 here and none in template {name}; expected "
                              f"index_2 (\"N, N, ...\")")
        elif self.one(group, "index_2", at) is not None:
            self.fail(at.attr("index_2"), f"index_2 given but template {name} has only "
                                          f"variable_1")

        # Values against the index sizes
        raw = self.one(group, "values", at)
        if raw is None:
            self.fail(at, "no values; expected values (\"N, N, ...\", ...)")
        rows = self.numbers(raw, "values", at.attr("values"))
        counts = [len(row) for row in rows]
        if index_2 is None:
            # A one-axis table may also give one number per string.
            n = index_1.size
            if sum(counts) != n or not (len(rows) == 1 or all(c == 1 for c in counts)):
                self.fail(at.attr("values"),
                          f"{sum(counts)} values in {len(rows)} rows of {counts}; expected "
                          f"{n} values (index_1 has {n} points)")
            values = _si_array([[x for row in rows for x in row]], self.units.time)[0]
        else:
            n1, n2 = index_1.size, index_2.size
            if len(rows) != n1 or any(c != n2 for c in counts):
                self.fail(at.attr("values"),
                          f"{sum(counts)} values in {len(rows)} rows of {counts}; expected "
                          f"{n1} rows of {n2} = {n1 * n2} values (index_1 has {n1} points, "
                          f"index_2 has {n2})")
            values = _si_array(rows, self.units.time)
        return Table(variable_1=template.variable_1, index_1=index_1,
                     values=values, variable_2=template.variable_2,
                     index_2=index_2, template=name)

    def read_arc(self, group: Group, at: _At) -> Arc:
        related_pin = self.string(group, "related_pin", at)
        if related_pin is None:
            self.fail(at, "no related_pin; expected related_pin : \"PIN\";")
        arc = Arc(
            related_pin=related_pin,
            timing_sense=self.string(group, "timing_sense", at),
            timing_type=self.string(group, "timing_type", at) or "combinational",
            when=self.string(group, "when", at),
            sdf_cond=self.string(group, "sdf_cond", at),
        )
        # internal_power and constraint tables are not read
        for table_name in TABLE_NAMES:
            tables = group.get_groups(table_name)
            if len(tables) > 1:
                self.fail(at.group(table_name, nth=2), "given twice; expected once per timing")
            if tables:
                arc.tables[table_name] = self.read_table(tables[0], at.group(table_name))
        return arc

    def read_pin(self, group: Group, name: str, at: _At) -> Pin:
        direction = self.string(group, "direction", at)
        if direction not in DIRECTIONS:
            self.fail(at, f"direction is {direction!r}; expected one of {', '.join(DIRECTIONS)}")
        cap_factor, time_factor = self.units.capacitance, self.units.time

        def scaled(attr, factor):
            value = self.number(group, attr, at)
            return None if value is None else _si(value, factor)

        def cap_range(attr):
            value = self.one(group, attr, at)
            if value is None:
                return None
            if not isinstance(value, list) or len(value) != 2 \
                    or not all(_is_number(bound) and math.isfinite(bound) for bound in value):
                self.fail(at.attr(attr), f"{attr} is {_plain(value)!r}; expected "
                                         f"{attr} (LOW, HIGH);")
            return (_si(value[0], cap_factor), _si(value[1], cap_factor))

        pin = Pin(
            name=name,
            direction=direction,
            function=self.string(group, "function", at),
            three_state=self.string(group, "three_state", at),
            capacitance=scaled("capacitance", cap_factor),
            rise_capacitance=scaled("rise_capacitance", cap_factor),
            fall_capacitance=scaled("fall_capacitance", cap_factor),
            rise_capacitance_range=cap_range("rise_capacitance_range"),
            fall_capacitance_range=cap_range("fall_capacitance_range"),
            max_transition=scaled("max_transition", time_factor),
            max_capacitance=scaled("max_capacitance", cap_factor),
            min_capacitance=scaled("min_capacitance", cap_factor),
            driver_waveform_rise=self.waveform_name(group, "driver_waveform_rise", at),
            driver_waveform_fall=self.waveform_name(group, "driver_waveform_fall", at),
        )
        # The timing() groups of input pins are not read.
        if direction in ("output", "inout"):
            for k, timing in enumerate(group.get_groups("timing"), start=1):
                pin.arcs.append(self.read_arc(timing, at.group("timing", nth=k)))
        return pin

    def waveform_name(self, group: Group, attr: str, at: _At) -> str | None:
        # OpenSTA passes over a name it does not know without a word, so it is checked here.
        name = self.string(group, attr, at)
        if name is not None and name not in self.driver_waveforms:
            self.fail(at.attr(attr), f"{attr} {name!r} names no normalized_driver_waveform; "
                                     f"expected one of "
                                     f"{', '.join(self.driver_waveforms) or '(none in the library)'}")
        return name

    def read_cell(self, group: Group, name: str) -> Cell:
        # Cell attributes
        at = _At().group("cell", name)
        for unread in ("bus", "bundle"):
            if group.get_groups(unread):
                self.fail(at.group(unread), f"{unread} groups are not read; expected pin groups")
        cell = Cell(
            name=name,
            area=self.number(group, "area", at),
            cell_footprint=self.string(group, "cell_footprint", at),
            cell_leakage_power=None,
        )

        # Leakage
        leakage = self.number(group, "cell_leakage_power", at)
        if leakage is not None:
            cell.cell_leakage_power = _si(leakage, self.units.leakage_power)
        for k, leakage_group in enumerate(group.get_groups("leakage_power"), start=1):
            leakage_at = at.group("leakage_power", nth=k)
            value = self.number(leakage_group, "value", leakage_at, required=True)
            cell.leakage_power.append(Leakage(_si(value, self.units.leakage_power),
                                              self.string(leakage_group, "when", leakage_at)))

        # Pins
        for pin_group in group.get_groups("pin"):
            if not pin_group.args:
                self.fail(at.group("pin"), "expected a pin name")
            for arg in pin_group.args:
                pin_name = str(_plain(arg))
                pin_at = at.group("pin", pin_name)
                if pin_name in cell.pins:
                    self.fail(pin_at, "pin given twice")
                cell.pins[pin_name] = self.read_pin(pin_group, pin_name, pin_at)
        return cell

    # LIBRARY

    def library(self, cells: list[str] | None) -> Library:
        # Header
        root = self.root
        if root.group_name != "library":
            self.fail(_At(), f"top group is {root.group_name!r}; expected library (NAME) "
                             f"{{ ... }}")
        self.three_d: set[str] = set()
        self.units = self.read_units()
        thresholds = self.read_thresholds()
        at = _At()
        nom_process = self.number(root, "nom_process", at, required=True)
        nom_voltage = _si(self.number(root, "nom_voltage", at, required=True),
                          self.units.voltage)
        nom_temperature = self.number(root, "nom_temperature", at, required=True)
        operating_conditions = self.read_operating_conditions()
        default = self.string(root, "default_operating_conditions", at)
        if default is not None and default not in operating_conditions:
            self.fail(at.attr("default_operating_conditions"),
                      f"names {default!r}; expected one of the operating_conditions groups: "
                      f"{', '.join(operating_conditions) or '(none)'}")
        self.templates = self.read_templates()
        self.driver_waveforms = self.read_driver_waveforms()

        # Cells wanted
        groups: dict[str, Group] = {}
        for group in root.get_groups("cell"):
            if not group.args:
                self.fail(at.group("cell"), "expected a cell name")
            name = str(_plain(group.args[0]))
            if name in groups:
                self.fail(at.group("cell", name, nth=2), "cell given twice")
            groups[name] = group
        if cells is None:
            wanted = list(groups)
        else:
            wanted = list(dict.fromkeys(cells))
            missing = [cell for cell in wanted if cell not in groups]
            if missing:
                raise LibertyError(self.path, f"no cell {', '.join(missing)}; the file has: "
                                              f"{', '.join(groups) or '(no cells)'}")

        # Header attributes as plain values
        attributes = {}
        for attr in root.attributes:
            value = _plain(attr.value)
            if attr.name in attributes:
                previous = attributes[attr.name]
                attributes[attr.name] = (previous if isinstance(previous, list)
                                         else [previous]) + [value]
            else:
                attributes[attr.name] = value
        name = str(_plain(root.args[0])) if root.args else ""
        return Library(
            name=name,
            path=self.path,
            units=self.units,
            thresholds=thresholds,
            nom_process=nom_process,
            nom_voltage=nom_voltage,
            nom_temperature=nom_temperature,
            operating_conditions=operating_conditions,
            default_operating_conditions=default,
            templates=self.templates,
            driver_waveforms=self.driver_waveforms,
            cells={cell: self.read_cell(groups[cell], cell) for cell in wanted},
            attributes=attributes,
        )


# ENTRY POINTS

def read_library(path: Path | str, cells: list[str] | None = None) -> Library:
    """Read a Liberty file (all cells, or the named ones) into a Library in SI units.

    Library.attributes holds the library group's own attributes as plain values: strings
    unquoted, a complex attribute as a tuple, an attribute given more than once as a list.
    Units.capacitive_load_unit is written "VALUE,UNIT" as in capacitive_load_unit (1,pf).
    Library.comment holds the comment that opens the file, if one does.
    """
    path = Path(path)
    root, comment = _parse(path)
    library = _Reader(path, root).library(cells)
    library.comment = comment
    return library


def kit_liberty_path(kit: str, corner: str, pdk_root: Path | str | None = None,
                     corners_path: Path | str | None = None) -> Path:
    """The kit's sg13g2_stdcell Liberty for a corner named in corners.toml."""
    corners_file = Path(corners_path) if corners_path is not None else CORNERS_TOML
    known_kit = load_kit(corners_file)
    if kit != known_kit:
        raise LibertyError(corners_file, f"unknown kit {kit!r}; expected {known_kit!r}")
    liberty = load_corner(corner, corners_file).liberty
    path = kit_root(pdk_root, corners_file) / KIT_LIBERTY_DIR / liberty
    if not path.is_file():
        raise LibertyError(path, f"no such file; expected the {corner} Liberty of kit {kit}")
    return path
