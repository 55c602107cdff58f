from __future__ import annotations

import math
from collections.abc import Iterable

from jorocheck.errors import JorocheckError
from jorocheck.liberty.model import Arc, Cell, Library, Pin, arc_name
from jorocheck.ring.model import EDGES, PinRef, Ring


class LoadError(JorocheckError, ValueError):
    """A ring net or instance whose load or leakage the library can't give, or a load far
    past the tables that time it."""


def load_sum(wire: float, pin_caps: Iterable[float], driver_cap: float = 0.0) -> float:
    """Wire plus driven pins plus the driver's own pin, in whatever unit they are given."""
    return math.fsum([wire, *pin_caps, driver_cap])


def _cell(ring: Ring, instance: str, library: Library) -> Cell:
    cell = ring.instances[instance]
    if cell not in library.cells:
        raise LoadError(f"{library.path}: no cell {cell} (instance {instance} of ring "
                        f"{ring.name}); expected a library read with that cell")
    return library.cells[cell]


def _pin(ring: Ring, ref: PinRef, library: Library) -> Pin:
    cell = _cell(ring, ref.instance, library)
    if ref.pin not in cell.pins:
        raise LoadError(f"{library.path}: {cell.name} has no pin {ref.pin} ({ref} of ring "
                        f"{ring.name}); expected one of {', '.join(cell.pins)}")
    return cell.pins[ref.pin]


def _capacitance(pin: Pin, edge: str | None) -> float | None:
    """The pin's rise_capacitance or fall_capacitance for a net's edge, its capacitance where the
    library gives no edge value or no edge is asked for."""
    if edge is not None and getattr(pin, f"{edge}_capacitance") is not None:
        return getattr(pin, f"{edge}_capacitance")
    return pin.capacitance


def total_load(ring: Ring, net: str, library: Library, edge: str | None = None) -> float:
    """The net's wire capacitance plus every driven pin's capacitance, plus the driver pin's
    own where it has one (a three-state output), in F; for one edge of the net where given, as
    Liberty's index_2 counts a three-state output's own capacitance per edge."""
    if net not in ring.nets:
        raise LoadError(f"{ring.path}: ring {ring.name} has no net {net}; expected one of "
                        f"{', '.join(ring.nets)}")
    if net not in ring.wire:
        raise LoadError(f"{ring.cap_path}: net {net} of ring {ring.name} has no wire "
                        f"capacitance; expected a line '{net} CAPACITANCE'")
    if edge not in (None, *EDGES):
        raise LoadError(f"net {net} of ring {ring.name}: edge {edge!r}; expected rise or fall")

    pin_caps = []
    for load in ring.nets[net].loads:
        capacitance = _capacitance(_pin(ring, load, library), edge)
        if capacitance is None:
            raise LoadError(f"{library.path}: {ring.instances[load.instance]} pin {load.pin} "
                            f"has no capacitance ({load} on net {net} of ring {ring.name}); "
                            f"expected capacitance : VALUE;")
        pin_caps.append(capacitance)

    # an ordinary output adds nothing; a three-state output must carry its own capacitance
    driver = ring.nets[net].driver
    driver_cap = 0.0
    if isinstance(driver, PinRef):
        pin = _pin(ring, driver, library)
        own = _capacitance(pin, edge)
        if own is None and pin.three_state:
            raise LoadError(f"{library.path}: {ring.instances[driver.instance]} pin {driver.pin} is "
                            f"three-state and has no capacitance ({driver} drives net {net} of ring "
                            f"{ring.name}); expected capacitance : VALUE;")
        driver_cap = own or 0.0
    return load_sum(ring.wire[net], pin_caps, driver_cap)


def net_loads(ring: Ring, library: Library) -> dict[str, dict[str, float]]:
    """Every ring net's total load for each of its edges, F."""
    return {stage.output_net: {edge: total_load(ring, stage.output_net, library, edge) for edge in EDGES}
            for stage in ring.stages}


def ring_leakage(ring: Ring, library: Library) -> float:
    """The sum of every instance's cell_leakage_power, in W."""
    powers = []
    for instance in ring.instances:
        cell = _cell(ring, instance, library)
        if cell.cell_leakage_power is None:
            raise LoadError(f"{library.path}: {cell.name} has no cell_leakage_power "
                            f"(instance {instance} of ring {ring.name}); expected "
                            f"cell_leakage_power : VALUE;")
        powers.append(cell.cell_leakage_power)
    return math.fsum(powers)


# RANGE

def check_load_range(ring: Ring, library: Library, arcs: dict[str, Arc],
                     loads: dict[str, dict[str, float]]) -> None:
    """Refuse a net whose load lies past the last index_2 of its driving group's tables by more
    than the table's last interval. arcs are the stages' timing groups by instance, loads the
    total net loads, F, by net and edge."""
    # Up to one last interval past the table the linear extrapolation of OpenSTA and of our
    # predictor still follows the table's own slope, and the range checks list the lookup.
    # Further out the slews run away (even negative), which mostly means fF numbers in a pF file.
    for stage in ring.stages:
        arc = arcs[stage.instance]
        for edge in EDGES:
            load = loads[stage.output_net][edge]
            for name in (f"cell_{edge}", f"{edge}_transition"):
                table = arc.tables.get(name)
                if table is None or table.index_2 is None:
                    continue
                last = float(table.index_2[-1])
                interval = last - float(table.index_2[-2]) if len(table.index_2) > 1 else 0.0
                if load > last + interval:
                    group = arc_name(stage.cell, arc.related_pin, stage.output_pin, arc.timing_type, arc.when)
                    raise LoadError(
                        f"{ring.cap_path}: net {stage.output_net} of ring {ring.name} carries "
                        f"{load * 1e15:.6g} fF on its {edge} edge, pins included; expected at most "
                        f"{(last + interval) * 1e15:.6g} fF, the last index_2 of {group} {name} in "
                        f"{library.path} ({last * 1e15:.6g} fF) plus its last interval (a .cap file "
                        f"is in pF unless its header says [fF])")
