"""Our Liberty as a Library object: the kit's header conditions and arc structure, every number from
our runs (build/char/CORNER/CELL.json). An arc that missed G2 is left out and returned by name."""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jorocheck.liberty import function
from jorocheck.liberty.model import Arc, Cell, Leakage, Library, OperatingConditions, Pin, Table, Template
from jorocheck.lef import cell_area


class OurLibraryError(RuntimeError):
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
        w = f" when {self.when}" if self.when else ""
        return f"{self.cell} {self.related_pin}->{self.output}{w}"

    @property
    def error_pct(self) -> float:
        return 100.0 * self.error / self.ngspice


def read_cell_doc(build: Path, corner: str, cell: str) -> dict:
    path = build / "char" / corner / f"{cell}.json"
    try:
        doc = json.loads(path.read_text())
    except FileNotFoundError:
        raise OurLibraryError(f"{path}: no characterisation of {cell} at {corner}; run "
                              f"`jorocheck characterise --corner {corner}` first") from None
    except json.JSONDecodeError as e:
        raise OurLibraryError(f"{path}: not a characterisation record ({e})") from None
    if doc.get("cell") != cell or doc.get("corner") != corner:
        raise OurLibraryError(f"{path}: holds {doc.get('cell')} at {doc.get('corner')}, expected {cell} at {corner}")
    return doc


def timing_sense(function_text: str, related_pin: str, inputs: list[str], when: str | None) -> str:
    sense = function.unateness(function_text, related_pin, inputs, when)
    if sense is None:
        raise OurLibraryError(f"{related_pin} does not act on {function_text!r} when {when!r}")
    return sense


def _template(lib: Library, index_1: list[float], index_2: list[float]) -> str:
    for name, t in lib.templates.items():
        if list(t.index_1) == index_1 and list(t.index_2) == index_2:
            return name
    name = f"delay_template_{len(index_1)}x{len(index_2)}_{len(lib.templates)}"
    lib.templates[name] = Template(name, "input_net_transition", np.array(index_1),
                                   "total_output_net_capacitance", np.array(index_2))
    return name


def our_library(kit: Library, corner: str, cells: list[str], build: Path = Path("build")
                ) -> tuple[Library, list[LeftOut]]:
    name = f"jorocheck_{corner}"
    oc = kit.operating_conditions[kit.default_operating_conditions]
    lib = Library(name=name, path=None, units=kit.units, thresholds=kit.thresholds,
                  nom_process=kit.nom_process, nom_voltage=kit.nom_voltage, nom_temperature=kit.nom_temperature,
                  operating_conditions={name: OperatingConditions(name, oc.process, oc.voltage, oc.temperature)},
                  default_operating_conditions=name)
    left_out: list[LeftOut] = []
    for cname in cells:
        doc = read_cell_doc(build, corner, cname)
        kc = kit.cell(cname)
        inputs = [p.name for p in kc.inputs()]
        cell = Cell(cname, area=cell_area(cname), cell_footprint=kc.cell_footprint)
        leaks = doc["leakage"]
        if len(leaks) != 2 ** len(inputs):
            raise OurLibraryError(f"{cname}: {len(leaks)} leakage states, expected {2 ** len(inputs)}")
        cell.leakage_power = [Leakage(s["power"], s["when"]) for s in leaks]
        cell.cell_leakage_power = float(np.mean([s["power"] for s in leaks]))
        for p in kc.inputs():
            cap = doc["capacitance"].get(p.name)
            if cap is None:
                raise OurLibraryError(f"{cname}.{p.name}: no pin capacitance run")
            rise, fall = float(np.mean(cap["rise"])), float(np.mean(cap["fall"]))
            groups = [g for g in doc["groups"] if g["related_pin"] == p.name]
            cell.pins[p.name] = Pin(
                p.name, "input", capacitance=0.5 * (rise + fall), rise_capacitance=rise, fall_capacitance=fall,
                rise_capacitance_range=(min(cap["rise"]), max(cap["rise"])),
                fall_capacitance_range=(min(cap["fall"]), max(cap["fall"])),
                max_transition=max(g["index_1"][-1] for g in groups) if groups else None)
        for ko in kc.outputs():
            out = Pin(ko.name, ko.direction, function=ko.function, three_state=ko.three_state)
            groups = sorted((g for g in doc["groups"] if g["output"] == ko.name), key=lambda g: g["index"])
            if len(groups) != len(ko.arcs):
                raise OurLibraryError(f"{cname}.{ko.name}: {len(groups)} characterised timing groups, "
                                      f"the kit has {len(ko.arcs)}")
            for g, ka in zip(groups, ko.arcs):
                if (g["related_pin"], g["when"]) != (ka.related_pin, ka.when):
                    raise OurLibraryError(f"{cname}.{ko.name}: group {g['index']} is {g['related_pin']} when "
                                          f"{g['when']}, the kit's is {ka.related_pin} when {ka.when}")
                if not g["g2_passed"]:
                    w = g["g2_worst"]
                    left_out.append(LeftOut(cname, ko.name, g["related_pin"], g["when"], w["table"], w["error"],
                                            w["allowed"], w["ngspice"]))
                    continue
                tname = _template(lib, g["index_1"], g["index_2"])
                arc = Arc(ka.related_pin, timing_sense(ko.function, ka.related_pin, inputs, ka.when),
                          ka.timing_type, ka.when, ka.sdf_cond)
                for tab, values in g["tables"].items():
                    arc.tables[tab] = Table("input_net_transition", np.array(g["index_1"]), np.array(values),
                                            "total_output_net_capacitance", np.array(g["index_2"]), tname)
                out.arcs.append(arc)
            out.max_capacitance = max((g["index_2"][-1] for g in groups), default=None)
            cell.pins[ko.name] = out
        lib.cells[cname] = cell
    return lib, left_out
