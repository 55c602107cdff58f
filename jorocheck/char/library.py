from __future__ import annotations

from dataclasses import dataclass, replace

import numpy as np

from jorocheck.char.record import CellRecord
from jorocheck.errors import JorocheckError
from jorocheck.lef import cell_area
from jorocheck.liberty import function
from jorocheck.liberty.model import (Arc, Cell, Leakage, Library, OperatingConditions, Pin, Table, Template, arc_name,
                                     table_edge)


class OurLibraryError(JorocheckError, RuntimeError):
    pass


@dataclass
class LeftOut:
    cell: str
    output: str
    related_pin: str
    when: str | None
    table: str
    error: float        # s, ours - ngspice at the worst unseen point
    allowed: float
    ngspice: float
    timing_type: str = "combinational"

    @property
    def name(self) -> str:
        return arc_name(self.cell, self.related_pin, self.output, self.timing_type, self.when)

    @property
    def error_pct(self) -> float:
        return 100.0 * self.error / self.ngspice


OUR_CAPACITIVE_LOAD_UNIT = "1,ff"

OPPOSITE = {"positive_unate": "negative_unate", "negative_unate": "positive_unate", "non_unate": "non_unate"}


def timing_sense(function_text: str, related_pin: str, inputs: list[str], when: str | None,
                 timing_type: str = "combinational", three_state: str | None = None) -> str:
    """The sense from the function; for an enable or disable arc from the three_state expression,
    which is true while the output is off, so a disable follows it and an enable opposes it."""
    if timing_type == "combinational":
        sense = function.unateness(function_text, related_pin, inputs, when)
    elif three_state is None:
        raise OurLibraryError(f"{related_pin}: a {timing_type} arc on an output with no three_state")
    else:
        sense = function.unateness(three_state, related_pin, inputs, when)
        if sense is not None and timing_type == "three_state_enable":
            sense = OPPOSITE[sense]
    if sense is None:
        checked = function_text if timing_type == "combinational" else f"three_state {three_state!r}"
        raise OurLibraryError(f"{related_pin} does not act on {checked!r} when {when!r}")
    return sense


def _capacitance_pin(pin: Pin, cap) -> None:
    rise, fall = float(np.mean(cap.rise)), float(np.mean(cap.fall))
    pin.capacitance = 0.5 * (rise + fall)
    pin.rise_capacitance, pin.fall_capacitance = rise, fall
    pin.rise_capacitance_range = (min(cap.rise), max(cap.rise))
    pin.fall_capacitance_range = (min(cap.fall), max(cap.fall))


def _template(lib: Library, index_1: list[float], index_2: list[float]) -> str:
    for name, template in lib.templates.items():
        if list(template.index_1) == index_1 and list(template.index_2) == index_2:
            return name
    name = f"delay_template_{len(index_1)}x{len(index_2)}_{len(lib.templates)}"
    lib.templates[name] = Template(name, "input_net_transition", np.array(index_1),
                                   "total_output_net_capacitance", np.array(index_2))
    return name


def index_axes(grid, own_capacitance: float) -> tuple[list[float], list[float]]:
    """A table's index_1 and index_2: the load the deck placed on the output plus the output's own
    capacitance for the table's edge (zero for an output that has none), as OpenSTA adds the
    driving pin's capacitance to the net."""
    return list(grid.index_1), [load + own_capacitance for load in grid.loads]


def our_library(kit: Library, corner: str, records: dict[str, CellRecord]) -> tuple[Library, list[LeftOut]]:
    """Our Liberty: the kit's header conditions and arc structure, every number from our runs. A
    timing() group that missed G2 is left out and returned."""
    name = f"jorocheck_{corner}"
    conditions = kit.operating_conditions[kit.default_operating_conditions]

    # Capacitance is written in fF although the kit's Liberty and the rings' loads are in pF, so
    # every reader of our Liberty (OpenSTA's set_load too) must take its unit from the header.
    units = replace(kit.units, capacitive_load_unit=OUR_CAPACITIVE_LOAD_UNIT, capacitance=1e-15)
    lib = Library(name=name, path=None, units=units, thresholds=kit.thresholds,
                  nom_process=kit.nom_process, nom_voltage=kit.nom_voltage, nom_temperature=kit.nom_temperature,
                  operating_conditions={name: OperatingConditions(name, conditions.process, conditions.voltage,
                                                                  conditions.temperature)},
                  default_operating_conditions=name)
    left_out: list[LeftOut] = []
    for cell_name, record in records.items():
        kit_cell = kit.cell(cell_name)
        inputs = [p.name for p in kit_cell.inputs()]
        cell = Cell(cell_name, area=cell_area(cell_name), cell_footprint=kit_cell.cell_footprint)

        # leakage
        if len(record.leakage) != 2 ** len(inputs):
            raise OurLibraryError(f"{cell_name}: {len(record.leakage)} leakage states, expected "
                                  f"{2 ** len(inputs)}")
        cell.leakage_power = [Leakage(state.power, state.when) for state in record.leakage]
        cell.cell_leakage_power = float(np.mean([state.power for state in record.leakage]))

        # input pins
        for kit_pin in kit_cell.inputs():
            cap = record.capacitance.get(kit_pin.name)
            if cap is None:
                raise OurLibraryError(f"{cell_name}.{kit_pin.name}: no pin capacitance run")
            groups = [g for g in record.groups if g.related_pin == kit_pin.name]
            pin = Pin(kit_pin.name, "input", max_transition=max(
                (grid.index_1[-1] for g in groups for grid in g.grids.values()), default=None))
            _capacitance_pin(pin, cap)
            cell.pins[kit_pin.name] = pin

        # output pins and their timing() groups
        for kit_output in kit_cell.outputs():
            out = Pin(kit_output.name, kit_output.direction, function=kit_output.function,
                      three_state=kit_output.three_state)
            own = {"rise": 0.0, "fall": 0.0}
            if kit_output.three_state is not None:
                cap = record.capacitance.get(kit_output.name)
                if cap is None:
                    raise OurLibraryError(f"{cell_name}.{kit_output.name}: a three-state output with no pin "
                                          f"capacitance run")
                _capacitance_pin(out, cap)
                own = {"rise": out.rise_capacitance, "fall": out.fall_capacitance}
            groups = sorted((g for g in record.groups if g.output == kit_output.name), key=lambda g: g.index)
            if len(groups) != len(kit_output.arcs):
                raise OurLibraryError(f"{cell_name}.{kit_output.name}: {len(groups)} characterised timing "
                                      f"groups, the kit has {len(kit_output.arcs)}")
            for group, kit_arc in zip(groups, kit_output.arcs):
                if (group.related_pin, group.when, group.timing_type) != \
                        (kit_arc.related_pin, kit_arc.when, kit_arc.timing_type):
                    raise OurLibraryError(f"{cell_name}.{kit_output.name}: group {group.index} is "
                                          f"{group.related_pin} {group.timing_type} when {group.when}, the "
                                          f"kit's is {kit_arc.related_pin} {kit_arc.timing_type} when "
                                          f"{kit_arc.when}")
                if not group.g2_passed:
                    worst = group.g2_worst
                    left_out.append(LeftOut(cell_name, kit_output.name, group.related_pin, group.when,
                                            worst.table, worst.error, worst.allowed, worst.ngspice,
                                            group.timing_type))
                    continue
                arc = Arc(kit_arc.related_pin,
                          timing_sense(kit_output.function, kit_arc.related_pin, inputs, kit_arc.when,
                                       kit_arc.timing_type, kit_output.three_state),
                          kit_arc.timing_type, kit_arc.when, kit_arc.sdf_cond)
                for table_name, values in group.tables.items():
                    edge = table_edge(table_name)
                    index_1, index_2 = index_axes(group.grids[edge], own[edge])
                    arc.tables[table_name] = Table("input_net_transition", np.array(index_1), np.array(values),
                                                   "total_output_net_capacitance", np.array(index_2),
                                                   _template(lib, index_1, index_2))
                out.arcs.append(arc)
            out.max_capacitance = max((index_axes(grid, own[edge])[1][-1] for g in groups
                                       for edge, grid in g.grids.items()), default=None)
            cell.pins[kit_output.name] = out
        lib.cells[cell_name] = cell
    return lib, left_out
