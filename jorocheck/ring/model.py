from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

EDGES = ("rise", "fall")


@dataclass(frozen=True)
class PinRef:
    """An instance pin as the ring file writes it (u0.A)."""
    instance: str
    pin: str

    def __str__(self) -> str:
        return f"{self.instance}.{self.pin}"


@dataclass
class Net:
    name: str
    driver: PinRef | str            # an instance pin, or a port name (the enable)
    loads: list[PinRef]
    line: int                       # line of the NET section in the .ring file


@dataclass
class Stage:
    """One instance of the ring, from its ring input to its output, under the ties (and the
    enable at its running level for the enable stage)."""
    instance: str
    cell: str
    input_pin: str
    output_pin: str
    input_net: str
    output_net: str
    sense: str                      # positive_unate or negative_unate
    side: dict[str, bool]           # every other input pin of the cell at its level

    def output_edge(self, input_edge: str) -> str:
        if self.sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"


@dataclass
class Ring:
    name: str
    path: Path                      # the .ring file
    cap_path: Path                  # the .cap file
    ports: dict[str, str]           # port -> IN, OUT or INOUT
    instances: dict[str, str]       # instance -> cell, in file order
    nets: dict[str, Net]
    ties: dict[PinRef, bool]
    wire: dict[str, float]          # net -> wire capacitance, F
    enable: str                     # the port that stops the ring
    enable_pin: PinRef
    enable_stop: bool               # the enable's level that stops the ring; it runs at the other
    stages: list[Stage] = field(default_factory=list)   # ring order, the enable stage first

    @property
    def enable_run(self) -> bool:
        return not self.enable_stop

    @property
    def inversions(self) -> int:
        return sum(stage.sense == "negative_unate" for stage in self.stages)

    def stage(self, instance: str) -> Stage:
        for stage in self.stages:
            if stage.instance == instance:
                return stage
        raise KeyError(f"{self.path}: ring {self.name} has no stage {instance!r}")


def inversion_problem(stages: list[Stage]) -> str | None:
    """Why a loop of these stages can't oscillate, or None: an even number of inverting stages
    leaves every lap on the edge it started with."""
    inverting = [stage.instance for stage in stages if stage.sense == "negative_unate"]
    if len(inverting) % 2 == 1:
        return None
    return (f"the ring has {len(inverting)} inverting stages under its ties "
            f"({', '.join(inverting) or 'none'}); expected an odd number, else it does not oscillate")
