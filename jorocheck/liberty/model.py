from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def table_edge(table: str) -> str:
    """The output edge of a delay or transition table: rise for cell_rise and rise_transition."""
    return "rise" if table in ("cell_rise", "rise_transition") else "fall"


def arc_name(cell: str, related_pin: str, output: str, timing_type: str = "combinational",
             when: str | None = None) -> str:
    """A timing() group as reports name it, e.g. sg13g2_ebufn_2 TE_B->Z three_state_enable."""
    kind = "" if timing_type == "combinational" else f" {timing_type}"
    condition = f" when {when}" if when else ""
    return f"{cell} {related_pin}->{output}{kind}{condition}"


@dataclass
class Table:
    """A lookup table: values[i, j] at index_1[i], index_2[j] (a 1-D table has index_2 None)."""
    variable_1: str
    index_1: np.ndarray
    values: np.ndarray
    variable_2: str | None = None
    index_2: np.ndarray | None = None
    template: str | None = None


@dataclass
class Template:
    name: str
    variable_1: str
    index_1: np.ndarray | None = None
    variable_2: str | None = None
    index_2: np.ndarray | None = None
    kind: str = "lu_table_template"


@dataclass
class DriverWaveform:
    """A normalized_driver_waveform group: values[i, j] is the time at which the rising edge of
    input_net_transition index_1[i] reaches the share index_2[j] of the swing."""
    name: str
    template: str
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray


@dataclass
class Arc:
    """One timing() group of an output pin."""
    related_pin: str
    timing_sense: str | None = None
    timing_type: str = "combinational"
    when: str | None = None
    sdf_cond: str | None = None
    tables: dict[str, Table] = field(default_factory=dict)


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    three_state: str | None = None
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    rise_capacitance_range: tuple[float, float] | None = None
    fall_capacitance_range: tuple[float, float] | None = None
    max_transition: float | None = None
    max_capacitance: float | None = None
    min_capacitance: float | None = None
    driver_waveform_rise: str | None = None     # a DriverWaveform's name
    driver_waveform_fall: str | None = None
    arcs: list[Arc] = field(default_factory=list)


@dataclass
class Leakage:
    value: float
    when: str | None = None


@dataclass
class Cell:
    name: str
    area: float | None = None
    cell_footprint: str | None = None
    cell_leakage_power: float | None = None
    leakage_power: list[Leakage] = field(default_factory=list)
    pins: dict[str, Pin] = field(default_factory=dict)

    def inputs(self) -> list[Pin]:
        return [pin for pin in self.pins.values() if pin.direction == "input"]

    def outputs(self) -> list[Pin]:
        return [pin for pin in self.pins.values() if pin.direction in ("output", "inout")]


@dataclass
class OperatingConditions:
    name: str
    process: float
    voltage: float
    temperature: float


@dataclass
class Units:
    """The header's unit strings as written, and their SI factors."""
    time_unit: str
    capacitive_load_unit: str
    voltage_unit: str
    leakage_power_unit: str
    current_unit: str | None
    pulling_resistance_unit: str | None
    time: float
    capacitance: float
    voltage: float
    leakage_power: float
    current: float | None = None
    pulling_resistance: float | None = None


@dataclass
class Thresholds:
    """Liberty's threshold attributes, in percent of the swing as written."""
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float = 1.0


@dataclass
class Library:
    """A Liberty library in SI units, except temperatures, which stay in degrees C as Liberty
    gives them, and areas, which stay in um^2 because Liberty gives area no unit."""
    name: str
    path: Path | None
    units: Units
    thresholds: Thresholds
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    operating_conditions: dict[str, OperatingConditions] = field(default_factory=dict)
    default_operating_conditions: str | None = None
    templates: dict[str, Template] = field(default_factory=dict)
    driver_waveforms: dict[str, DriverWaveform] = field(default_factory=dict)
    cells: dict[str, Cell] = field(default_factory=dict)
    attributes: dict[str, object] = field(default_factory=dict)
    comment: str = ""              # the comment that opens the file, as read

    def cell(self, name: str) -> Cell:
        try:
            return self.cells[name]
        except KeyError:
            raise KeyError(f"{self.path}: no cell {name!r}; expected one of "
                           f"{', '.join(sorted(self.cells)) or '(none)'}") from None
