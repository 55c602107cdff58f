from __future__ import annotations

import numpy as np

from jorocheck.errors import JorocheckError
from jorocheck.liberty.model import DriverWaveform, Library, Template
from jorocheck.waveform import DriverShape

WAVEFORM_TEMPLATE = "driver_waveform_template"
SAME_SLEW = 1e-9            # relative; index_1 entries closer than this are one slew


class DriverWaveformError(JorocheckError, ValueError):
    pass


def table_slews(lib: Library) -> list[float]:
    """Every index_1 value of the library's timing tables, in s, once each."""
    slews = sorted(float(slew) for cell in lib.cells.values() for pin in cell.pins.values()
                   for arc in pin.arcs for table in arc.tables.values() for slew in table.index_1)
    unique: list[float] = []
    for slew in slews:
        if not unique or slew > unique[-1] * (1 + SAME_SLEW):
            unique.append(slew)
    return unique


def driver_waveform(shape: DriverShape, slews, derate: float,
                    template: str = WAVEFORM_TEMPLATE) -> DriverWaveform:
    """The shape as OpenSTA reads a normalized_driver_waveform. OpenSTA takes the values as the
    absolute times of the edge at each slew and scales nothing, so each row is the shape stretched
    to its own slew. The rows are linear in slew, so OpenSTA's interpolation between them is exact."""
    index_1 = np.asarray(slews, dtype=float)
    if index_1.ndim != 1 or index_1.size == 0 or not np.all(index_1 > 0):
        raise DriverWaveformError(f"driver shape {shape.name}: slews {list(index_1)}; expected "
                                  f"positive times")
    values = np.outer(index_1 * derate, np.asarray(shape.times))
    return DriverWaveform(shape.name, template, index_1, np.asarray(shape.shares, dtype=float), values)


def add_driver_waveform(lib: Library, shape: DriverShape) -> None:
    """Carry the shape in lib: a template, its table at every slew of lib's timing tables, and its
    name as driver_waveform_rise and driver_waveform_fall of every input pin."""
    shape.check_thresholds(lib.thresholds)
    slews = table_slews(lib)
    if not slews:
        raise DriverWaveformError(f"library {lib.name}: no timing tables; expected some to take "
                                  f"the driver waveform's slews from")
    if WAVEFORM_TEMPLATE in lib.templates or shape.name in lib.driver_waveforms:
        raise DriverWaveformError(f"library {lib.name}: already holds {WAVEFORM_TEMPLATE} or "
                                  f"{shape.name}; expected one driver waveform")

    # Template and table
    waveform = driver_waveform(shape, slews, lib.thresholds.slew_derate_from_library)
    lib.templates[WAVEFORM_TEMPLATE] = Template(WAVEFORM_TEMPLATE, "input_net_transition", waveform.index_1.copy(),
                                                "normalized_voltage", waveform.index_2.copy())
    lib.driver_waveforms[shape.name] = waveform

    # Every input pin
    for cell in lib.cells.values():
        for pin in cell.inputs():
            pin.driver_waveform_rise = pin.driver_waveform_fall = shape.name
