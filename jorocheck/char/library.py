from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from jorocheck.char.record import CellRecord
from jorocheck.errors import JorocheckError
from jorocheck.lef import cell_area
from jorocheck.liberty import function
from jorocheck.liberty.model import Arc, Cell, Leakage, Library, OperatingConditions, Pin, Table, Template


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

    @property
    def name(self) -> str:
        condition = f" when {self.when}" if self.when else ""
        return f"{self.cell} {self.related_pin}->{self.output}{condition}"

    @property
    def error_pct(self) -> float:
        return 100.0 * self.error / self.ngspice


def timing_sense(function_text: str, related_pin: str, inputs: list[str], when: str | None) -> str:
    sense = function.unateness(function_text, related_pin, inputs, when)
    if sense is None:
        raise OurLibraryError(f"{related_pin} does not act on {function_text!r} when {when!r}")
    return sense


def _template(lib: Library, index_1: list[float], index_2: list[float]) -> str:
    for name, template in lib.templates.items():
        if list(template.index_1) == index_1 and list(template.index_2) == index_2:
            return name
    name = f"delay_template_{len(index_1)}x{len(index_2)}_{len(lib.templates)}"
    lib.templates[name] = Template(name, "input_net_transition", np.array(index_1),
                                   "total_output_net_capacitance", np.array(index_2))
    return name


def our_library(kit: Library, corner: str, records: dict[str, CellRecord]) -> tuple[Library, list[LeftOut]]:
    """Our Liberty: the kit's header conditions and arc structure, every number from our runs. A
    timing() group that missed G2 is left out and returned."""
    name = f"jorocheck_{corner}"
    conditions = kit.operating_conditions[kit.default_operating_conditions]
    lib = Library(name=name, path=None, units=kit.units, thresholds=kit.thresholds,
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
            rise, fall = float(np.mean(cap.rise)), float(np.mean(cap.fall))
            groups = [g for g in record.groups if g.related_pin == kit_pin.name]
            cell.pins[kit_pin.name] = Pin(
                kit_pin.name, "input", capacitance=0.5 * (rise + fall), rise_capacitance=rise,
                fall_capacitance=fall,
                rise_capacitance_range=(min(cap.rise), max(cap.rise)),
                fall_capacitance_range=(min(cap.fall), max(cap.fall)),
                max_transition=max(g.index_1[-1] for g in groups) if groups else None)

        # output pins and their timing() groups
        for kit_output in kit_cell.outputs():
            out = Pin(kit_output.name, kit_output.direction, function=kit_output.function,
                      three_state=kit_output.three_state)
            groups = sorted((g for g in record.groups if g.output == kit_output.name), key=lambda g: g.index)
            if len(groups) != len(kit_output.arcs):
                raise OurLibraryError(f"{cell_name}.{kit_output.name}: {len(groups)} characterised timing "
                                      f"groups, the kit has {len(kit_output.arcs)}")
            for group, kit_arc in zip(groups, kit_output.arcs):
                if (group.related_pin, group.when) != (kit_arc.related_pin, kit_arc.when):
                    raise OurLibraryError(f"{cell_name}.{kit_output.name}: group {group.index} is "
                                          f"{group.related_pin} when {group.when}, the kit's is "
                                          f"{kit_arc.related_pin} when {kit_arc.when}")
                if not group.g2_passed:
                    worst = group.g2_worst
                    left_out.append(LeftOut(cell_name, kit_output.name, group.related_pin, group.when,
                                            worst.table, worst.error, worst.allowed, worst.ngspice))
                    continue
                template = _template(lib, group.index_1, group.index_2)
                arc = Arc(kit_arc.related_pin,
                          timing_sense(kit_output.function, kit_arc.related_pin, inputs, kit_arc.when),
                          kit_arc.timing_type, kit_arc.when, kit_arc.sdf_cond)
                for table_name, values in group.tables.items():
                    arc.tables[table_name] = Table("input_net_transition", np.array(group.index_1),
                                                   np.array(values), "total_output_net_capacitance",
                                                   np.array(group.index_2), template)
                out.arcs.append(arc)
            out.max_capacitance = max((g.index_2[-1] for g in groups), default=None)
            cell.pins[kit_output.name] = out
        lib.cells[cell_name] = cell
    return lib, left_out
