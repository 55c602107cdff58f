from __future__ import annotations

import itertools
import math
import os
import re
import resource
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from jorocheck.errors import JorocheckError
from jorocheck.liberty.function import FunctionError, equivalent
from jorocheck.liberty.model import Arc, Library, arc_name
from jorocheck.ring.laps import MAX_ROUNDS, SLEW_TOLERANCE, START_SLEW, settle_laps
from jorocheck.ring.model import EDGES, Ring, Stage
from jorocheck.ring.predict import PredictError, stage_arc
from jorocheck.units import UnitError, capacitance_factor, time_factor

SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "ring.tcl"

# OpenSTA's default of two digits hides a 0.01% step, and six digits in ns and pF leave a
# 5 fF load with four significant figures. Nine digits print OpenSTA's floats in full.
DIGITS = 9

# OpenSTA keeps its graph delays in single precision, and report_dcalc interpolates afresh, so
# a path delay and report_dcalc's value of the same arc agree to a few float steps only.
FLOAT_AGREEMENT = 1e-6

PORT_IN, PORT_OUT = "IN", "OUT"
EDGE_MARK = {"^": "rise", "v": "fall"}

_IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
_COMPLAINT = re.compile(r"^\s*(warning|error)\b", re.IGNORECASE)


class StaError(JorocheckError, RuntimeError):
    """OpenSTA could not time a ring, or its report was not as expected."""


# RESULTS

@dataclass
class TableLookup:
    """One table of report_dcalc: the value looked up and where, in SI units."""
    table_value: float
    scale: float                    # PVT scale factor
    value: float                    # Delay = or Slew =, s
    input_net_transition: float     # s
    total_output_net_capacitance: float   # F
    slew_index: tuple[float, float]       # s, the two surrounding index values
    load_index: tuple[float, float]       # F
    values: tuple[tuple[float, float], tuple[float, float]]   # s, [slew][load]


@dataclass
class StageArc:
    """One stage of one lap: the path's figures and report_dcalc's lookups of the same arc."""
    instance: str
    cell: str
    input_pin: str
    output_pin: str
    input_edge: str
    output_edge: str
    when: str | None                # the Liberty's when of the group timed
    arc: str
    delay: float                    # s
    input_slew: float               # s
    output_slew: float              # s
    load: float                     # F, total on the output net
    delay_lookup: TableLookup       # cell_rise or cell_fall
    slew_lookup: TableLookup        # rise_transition or fall_transition


@dataclass
class StaLap:
    input_edge: str                 # at IN
    input_slew: float               # s
    arrival: float                  # s, at OUT
    output_edge: str
    output_slew: float              # s
    stages: list[StageArc]


@dataclass
class StaRound:
    input_slew: dict[str, float]    # by edge at IN, s
    laps: dict[str, StaLap]         # by input edge
    report: str
    cpu_seconds: float


@dataclass
class StaRing:
    ring: str
    liberty: Path
    period: float                   # s
    rounds: int
    laps: dict[str, StaLap]         # at the fixed point
    stages: dict[str, dict[str, StageArc]]   # instance -> output edge -> arc
    cpu_seconds: list[float] = field(default_factory=list)   # one per sta run
    history: list[dict[str, float]] = field(default_factory=list)   # input slews of each round
    report: str = ""                # sta's output of the last round


# VERILOG

def _check_name(ring: Ring, kind: str, name: str) -> None:
    if not _IDENTIFIER.fullmatch(name):
        raise StaError(f"{ring.path}: ring {ring.name}: {kind} {name!r} is not a plain Verilog "
                       f"identifier; expected letters, digits and _")


def _constant(level: bool) -> str:
    return "1'b1" if level else "1'b0"


def _load_copy_name(ring: Ring, instance: str) -> str:
    taken = set(ring.instances) | set(ring.nets)
    name = f"{instance}_load"
    for n in itertools.count(1):
        if name not in taken:
            return name
        name = f"{instance}_load{n}"


def ring_verilog(ring: Ring) -> str:
    """The ring broken at the enable stage's ring input, as structural Verilog with ports IN
    and OUT. The last net drives OUT and a load-only copy of the enable stage."""
    if not ring.stages:
        raise StaError(f"{ring.path}: ring {ring.name} has no stages")
    _check_name(ring, "ring name", ring.name)
    first = ring.stages[0]
    last_net = first.input_net

    connections: dict[str, dict[str, str]] = {instance: {} for instance in ring.instances}
    wires = []
    for net in ring.nets.values():
        if isinstance(net.driver, str):
            continue
        _check_name(ring, "net", net.name)
        if net.name in (PORT_IN, PORT_OUT):
            raise StaError(f"{ring.path}: ring {ring.name}: net {net.name} takes the name of a "
                           f"port of the broken ring; expected another name")
        wires.append(net.name)
        for pin in [net.driver, *net.loads]:
            connections[pin.instance][pin.pin] = net.name
    for pin, level in ring.ties.items():
        connections[pin.instance][pin.pin] = _constant(level)
    connections[ring.enable_pin.instance][ring.enable_pin.pin] = _constant(ring.enable_run)
    if ring.enable_pin.instance != first.instance:
        raise StaError(f"{ring.path}: ring {ring.name}: the enable drives {ring.enable_pin}, but "
                       f"the first stage is {first.instance}; expected the enable stage first")

    copy = dict(connections[first.instance])
    copy[first.input_pin] = last_net
    copy[first.output_pin] = ""
    connections[first.instance][first.input_pin] = PORT_IN

    extra = [i for i in ring.instances if i not in {stage.instance for stage in ring.stages}]
    if extra:
        raise StaError(f"{ring.path}: ring {ring.name}: instances {', '.join(extra)} are in no "
                       f"stage; expected every instance in the loop")
    instances = [(stage.instance, stage, connections[stage.instance]) for stage in ring.stages]
    instances.append((_load_copy_name(ring, first.instance), first, copy))

    lines = [f"module {ring.name} ({PORT_IN}, {PORT_OUT});",
             f"  input {PORT_IN};",
             f"  output {PORT_OUT};"]
    lines += [f"  wire {name};" for name in wires]
    for instance, stage, pins in instances:
        _check_name(ring, "instance", instance)
        order = sorted(pins, key=lambda pin: (pin == stage.output_pin, pin))
        ports = ", ".join(f".{pin}({pins[pin]})" for pin in order)
        lines.append(f"  {stage.cell} {instance} ({ports});")
    lines.append(f"  assign {PORT_OUT} = {last_net};")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# RUN

def _sta(ring: Ring, library: Library) -> str:
    found = shutil.which("sta")
    if found is None:
        raise StaError(f"sta is not on PATH; expected OpenSTA to time ring {ring.name} with "
                       f"{library.path}")
    return found


def _number_text(value: float) -> str:
    return repr(float(value))


def lap_edges(ring: Ring, input_edge: str) -> dict[str, str]:
    """The edge each ring net carries in the lap that starts with input_edge at IN."""
    edges, edge = {}, input_edge
    for stage in ring.stages:
        edge = stage.output_edge(edge)
        edges[stage.output_net] = edge
    return edges


def run_round(ring: Ring, library: Library, loads: dict[str, dict[str, float]], input_slew: dict[str, float],
              folder: Path, digits: int = DIGITS) -> tuple[str, float]:
    """One sta run of sta/ring.tcl: its stdout and its core-seconds. loads (F) are each lap's,
    by the input edge at IN, then by net; a net left out carries OpenSTA's own pin load and no
    wire."""
    if set(loads) - set(EDGES):
        raise StaError(f"ring {ring.name}, {library.path}: loads keyed {sorted(loads)}; expected each lap's "
                       f"loads under rise or fall")
    sta = _sta(ring, library)
    verilog = Path(folder).resolve() / f"{ring.name}.v"
    verilog.write_text(ring_verilog(ring))
    units = library.units
    environment = dict(os.environ)
    environment.update({
        "JOROCHECK_STA_LIBERTY": str(Path(library.path).resolve()),
        "JOROCHECK_STA_VERILOG": str(verilog),
        "JOROCHECK_STA_MODULE": ring.name,
        **{f"JOROCHECK_STA_LOADS_{edge.upper()}": " ".join(
            f"{net} {_number_text(load / units.capacitance)}" for net, load in loads.get(edge, {}).items())
           for edge in EDGES},
        "JOROCHECK_STA_STAGES": " ".join(f"{s.instance} {s.input_pin} {s.output_pin}"
                                         for s in ring.stages),
        "JOROCHECK_STA_SLEW_RISE": _number_text(input_slew["rise"] / units.time),
        "JOROCHECK_STA_SLEW_FALL": _number_text(input_slew["fall"] / units.time),
        "JOROCHECK_STA_DIGITS": str(digits),
    })
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run([sta, "-no_init", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)],
                            cwd=folder, env=environment, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    where = f"ring {ring.name}, {library.path}"
    lines = result.stdout.splitlines()
    for number, line in enumerate(lines, 1):
        if _COMPLAINT.match(line):
            raise StaError(f"{where}: sta stdout line {number}: {line.strip()}")
    for line in result.stderr.splitlines():
        if line.strip():
            raise StaError(f"{where}: sta stderr: {line.strip()}")
    if result.returncode != 0:
        raise StaError(f"{where}: sta exited with status {result.returncode}; expected 0")
    return result.stdout, cpu


# PARSE

class _Lines:
    """The report's lines with a cursor; every failure names the ring, the Liberty and the line."""

    def __init__(self, text: str, where: str):
        self.lines = text.splitlines()
        self.where = where
        self.at = 0

    def fail(self, expected: str, number: int | None = None) -> StaError:
        number = self.at if number is None else number
        if number < len(self.lines):
            found = f"line {number + 1}: {self.lines[number].strip()!r}"
        else:
            found = "the end of the report"
        return StaError(f"{self.where}: sta output {found}: expected {expected}")

    def peek(self) -> str | None:
        return self.lines[self.at] if self.at < len(self.lines) else None

    def take(self, expected: str) -> str:
        line = self.peek()
        if line is None:
            raise self.fail(expected)
        self.at += 1
        return line

    def match(self, pattern: str, expected: str) -> re.Match:
        line = self.peek()
        found = re.fullmatch(pattern, line.strip()) if line is not None else None
        if found is None:
            raise self.fail(expected)
        self.at += 1
        return found

    def blank(self) -> None:
        self.match(r"", "a blank line")

    def skip_blank(self) -> None:
        while self.peek() is not None and not self.peek().strip():
            self.at += 1


def _float(text: str) -> float:
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


@dataclass
class _Row:
    line: int
    numbers: dict[str, float]
    edge: str | None
    description: str


def _row(lines: _Lines, number: int, columns: dict[int, str], description_at: int) -> _Row:
    """One report_checks row: each number must end under its column's heading."""
    line = lines.lines[number]
    numbers = {}
    for token in re.finditer(r"\S+", line[:description_at - 2]):
        column = columns.get(token.end())
        try:
            value = _float(token.group())
        except ValueError:
            raise lines.fail("numbers in the Cap, Slew, Delay and Time columns", number)
        if column is None or column in numbers:
            raise lines.fail("numbers in the Cap, Slew, Delay and Time columns", number)
        numbers[column] = value
    tail = re.fullmatch(r"([\^v ]) (\S.*)", line[description_at - 2:].rstrip())
    if tail is None or not numbers:
        raise lines.fail("a path row: numbers, an edge and a description", number)
    return _Row(number, numbers, EDGE_MARK.get(tail.group(1)), tail.group(2))


def _path_rows(lines: _Lines) -> list[_Row]:
    """The rows of one report_checks path up to `data arrival time`; the required time and
    the slack below it are read and checked, not kept."""
    lines.match(r"Startpoint: IN \(input port clocked by ring_clock\)", "Startpoint: IN")
    lines.match(r"Endpoint: OUT \(output port clocked by ring_clock\)", "Endpoint: OUT")
    lines.match(r"Path Group: ring_clock", "Path Group: ring_clock")
    lines.match(r"Path Type: max", "Path Type: max")
    lines.blank()
    header = lines.take("the column header Cap Slew Delay Time Description")
    columns = {}
    for name in ("Cap", "Slew", "Delay", "Time"):
        found = re.search(rf"\b{name}\b", header)
        if found is None:
            raise lines.fail("the column header Cap Slew Delay Time Description", lines.at - 1)
        columns[found.end()] = name
    description_at = header.find("Description")
    if description_at < 0:
        raise lines.fail("the column header Cap Slew Delay Time Description", lines.at - 1)
    lines.match(r"-+", "a line of dashes")

    rows = []
    while not rows or rows[-1].description != "data arrival time":
        lines.take("a path row, up to `data arrival time`")
        rows.append(_row(lines, lines.at - 1, columns, description_at))
    while True:
        line = lines.take("the slack line that ends a report_checks path")
        if not line.strip() or re.fullmatch(r"-+", line.strip()):
            continue
        row = _row(lines, lines.at - 1, columns, description_at)
        if re.fullmatch(r"slack \((MET|VIOLATED)\)", row.description):
            return rows


@dataclass
class _PathStage:
    stage: Stage
    input_edge: str
    output_edge: str
    delay: float
    input_slew: float
    output_slew: float
    load: float
    line: int


def _parse_lap(lines: _Lines, ring: Ring, library: Library, input_edge: str):
    rows = _path_rows(lines)
    lines.skip_blank()
    time, cap = library.units.time, library.units.capacitance

    def need(row: _Row, column: str, expected: str) -> float:
        if column not in row.numbers:
            raise lines.fail(f"{column} in {expected}", row.line)
        return row.numbers[column]

    pins = iter(row for row in rows if row.description not in (
        "clock ring_clock (rise edge)", "clock network delay (ideal)", "input external delay"))
    start = next(pins, None)
    if start is None or start.description != "IN (in)" or start.edge != input_edge:
        raise lines.fail(f"the {input_edge} IN (in) row", start.line if start else None)
    input_slew = need(start, "Slew", "the IN row") * time

    stages = []
    edge = input_edge
    for stage in ring.stages:
        pin_row = next(pins, None)
        out_row = next(pins, None)
        expected_in = f"{stage.instance}/{stage.input_pin} ({stage.cell})"
        expected_out = f"{stage.instance}/{stage.output_pin} ({stage.cell})"
        if pin_row is None or pin_row.description != expected_in or pin_row.edge != edge:
            raise lines.fail(f"the {edge} row {expected_in}", pin_row.line if pin_row else None)
        if need(pin_row, "Delay", expected_in) != 0.0:
            raise lines.fail(f"no wire delay at {expected_in}", pin_row.line)
        output_edge = stage.output_edge(edge)
        if out_row is None or out_row.description != expected_out or out_row.edge != output_edge:
            raise lines.fail(f"the {output_edge} row {expected_out}",
                             out_row.line if out_row else None)
        stages.append(_PathStage(stage, edge, output_edge,
                                 need(out_row, "Delay", expected_out) * time,
                                 need(pin_row, "Slew", expected_in) * time,
                                 need(out_row, "Slew", expected_out) * time,
                                 need(out_row, "Cap", expected_out) * cap, out_row.line))
        edge = output_edge

    end = next(pins, None)
    if end is None or end.description != "OUT (out)" or end.edge != edge:
        raise lines.fail(f"the {edge} OUT (out) row", end.line if end else None)
    arrival_row = next(pins, None)
    if arrival_row is None or arrival_row.description != "data arrival time":
        raise lines.fail("data arrival time after OUT", arrival_row.line if arrival_row else None)
    arrival = need(arrival_row, "Time", "data arrival time") * time
    return input_slew, arrival, edge, need(end, "Slew", "the OUT row") * time, stages


def _parse_table(lines: _Lines, library: Library) -> dict:
    scale = {"input_net_transition": library.units.time,
             "total_output_net_capacitance": library.units.capacitance}
    first = lines.match(rf"------- (\w+) = ({_NUMBER})", "------- input_net_transition = X")
    second = lines.match(rf"\|\s+(\w+) = ({_NUMBER})", "| total_output_net_capacitance = X")
    variables = (first.group(1), second.group(1))
    if set(variables) != set(scale):
        raise lines.fail("a table of input_net_transition and total_output_net_capacitance",
                         lines.at - 2)
    index_2 = lines.match(rf"\|\s+({_NUMBER})\s+({_NUMBER})", "| two index_2 values")
    lines.match(r"v\s+-+", "v ----")
    rows = [lines.match(rf"({_NUMBER}) \|\s+({_NUMBER})\s+({_NUMBER})", "index_1 | two values")
            for _ in range(2)]
    value_scale = library.units.time
    index_1 = tuple(_float(r.group(1)) * scale[variables[0]] for r in rows)
    index_2 = tuple(_float(index_2.group(i)) * scale[variables[1]] for i in (1, 2))
    values = tuple(tuple(_float(r.group(i)) * value_scale for i in (2, 3)) for r in rows)
    at = {variables[0]: _float(first.group(2)) * scale[variables[0]],
          variables[1]: _float(second.group(2)) * scale[variables[1]]}
    if variables[0] == "input_net_transition":
        slew_index, load_index = index_1, index_2
    else:
        slew_index, load_index = index_2, index_1
        values = tuple(zip(*values))
    table_value = _float(lines.match(rf"Table value = ({_NUMBER})", "Table value = X").group(1))
    factor = _float(lines.match(rf"PVT scale factor = ({_NUMBER})",
                                "PVT scale factor = X").group(1))
    return dict(table_value=table_value * value_scale, scale=factor,
                input_net_transition=at["input_net_transition"],
                total_output_net_capacitance=at["total_output_net_capacitance"],
                slew_index=slew_index, load_index=load_index, values=values)


def _parse_edge_dcalc(lines: _Lines, library: Library, stage: Stage) -> dict:
    """report_dcalc of one edge: its arcs by (input edge, output edge)."""
    lines.match(r"Library: \S+", "Library: NAME")
    lines.match(rf"Cell: {re.escape(stage.cell)}", f"Cell: {stage.cell}")
    if (lines.peek() or "").startswith("Arc sense:"):
        lines.take("Arc sense:")
    lines.match(r"Arc type: combinational", "Arc type: combinational")
    time = library.units.time
    arcs = {}
    while (lines.peek() or "").startswith(f"{stage.input_pin} "):
        heading = lines.match(rf"{re.escape(stage.input_pin)} ([\^v]) -> "
                              rf"{re.escape(stage.output_pin)} ([\^v])",
                              f"{stage.input_pin} ^|v -> {stage.output_pin} ^|v")
        lines.match(rf"P = {_NUMBER} V = {_NUMBER} T = {_NUMBER}", "P = X V = X T = X")
        delay = _parse_table(lines, library)
        delay["value"] = _float(lines.match(rf"Delay = ({_NUMBER})", "Delay = X").group(1)) * time
        lines.blank()
        slew = _parse_table(lines, library)
        slew["value"] = _float(lines.match(rf"Slew = ({_NUMBER})", "Slew = X").group(1)) * time
        lines.match(rf"Driver waveform slew = {_NUMBER}", "Driver waveform slew = X")
        lines.blank()
        lines.match(r"\.+", "a line of dots")
        lines.blank()
        key = (EDGE_MARK[heading.group(1)], EDGE_MARK[heading.group(2)])
        arcs[key] = (TableLookup(**delay), TableLookup(**slew))
    if not arcs:
        raise lines.fail(f"an arc {stage.input_pin} ^|v -> {stage.output_pin} ^|v")
    return arcs


def _parse_stage(lines: _Lines, library: Library, stage: Stage) -> tuple[Arc, dict]:
    where = lines.where
    lines.match(rf"jorocheck: stage {re.escape(stage.instance)} {re.escape(stage.input_pin)} "
                rf"{re.escape(stage.output_pin)}",
                f"jorocheck: stage {stage.instance} {stage.input_pin} {stage.output_pin}")
    enabled = []
    while (lines.peek() or "").startswith("jorocheck: edge"):
        marker = lines.match(r"jorocheck: edge (enabled|disabled) when \{([^{}]*)\}(?: .*)?",
                             "jorocheck: edge enabled|disabled when {COND}")
        if marker.group(1) == "enabled":
            enabled.append((marker.group(2), _parse_edge_dcalc(lines, library, stage)))
    if len(enabled) != 1:
        conditions = ", ".join(c or "(none)" for c, _ in enabled) or "none"
        raise StaError(f"{where}: stage {stage.instance} ({stage.cell} {stage.input_pin}->"
                       f"{stage.output_pin}): OpenSTA leaves {conditions} enabled; expected one "
                       f"timing group")
    condition, arcs = enabled[0]

    # OpenSTA must have timed the group the predictor takes for the ties
    try:
        group = stage_arc(library, stage)
    except PredictError as error:
        raise StaError(f"{where}: {error}") from None
    try:
        if condition and group.when:
            same = equivalent(condition, group.when)
        else:
            same = not condition and not group.when
    except FunctionError as error:
        raise StaError(f"{where}: stage {stage.instance}: when {condition!r}: {error}") from None
    if not same:
        raise StaError(f"{where}: stage {stage.instance}: OpenSTA timed the group when "
                       f"{condition or '(none)'}; expected when {group.when or '(none)'}, the group "
                       f"for the ties")
    return group, arcs


def _agrees(a: float, b: float, step: float) -> bool:
    return abs(a - b) <= step + FLOAT_AGREEMENT * max(abs(a), abs(b))


def parse_report(text: str, ring: Ring, library: Library, input_slew: dict[str, float],
                 digits: int = DIGITS, cpu_seconds: float = 0.0) -> StaRound:
    """The figures of one run of sta/ring.tcl, in SI units."""
    where = f"ring {ring.name}, {library.path}"
    lines = _Lines(text, where)
    lines.match(r"jorocheck: units", "jorocheck: units (nothing may come before it)")
    units = {}
    while (line := lines.peek()) is not None and not line.startswith("jorocheck:"):
        found = re.fullmatch(r"\s*(\w+) ([0-9.]+)([A-Za-z]+)", line)
        if found is None:
            raise lines.fail("a report_units line such as `time 1ns`")
        units[found.group(1)] = (found.group(2), found.group(3))
        lines.at += 1
    try:
        sta_time = time_factor("".join(units["time"]))
        sta_cap = capacitance_factor(*units["capacitance"])
    except (KeyError, UnitError):
        raise lines.fail("report_units lines for time and capacitance")
    if not (math.isclose(sta_time, library.units.time, rel_tol=1e-12)
            and math.isclose(sta_cap, library.units.capacitance, rel_tol=1e-12)):
        raise StaError(f"{where}: OpenSTA reports in {''.join(units['time'])} and "
                       f"{''.join(units['capacitance'])}; expected the Liberty's "
                       f"{library.units.time_unit} and {library.units.capacitive_load_unit}")

    paths = {}
    groups = {}
    lookups = {edge: {} for edge in EDGES}
    for edge in EDGES:
        lines.match(rf"jorocheck: lap {edge}", f"jorocheck: lap {edge}")
        paths[edge] = _parse_lap(lines, ring, library, edge)
        for stage in ring.stages:
            at = lines.at
            group, lookups[edge][stage.instance] = _parse_stage(lines, library, stage)
            if groups.setdefault(stage.instance, group) is not group:
                raise lines.fail(f"{stage.instance} timed through one group in both laps", at)
    lines.match(r"jorocheck: end", "jorocheck: end")
    if lines.peek() is not None:
        raise lines.fail("nothing after jorocheck: end")

    # The path's figures and report_dcalc's must be of the same arc.
    step_time = 10.0 ** -digits * library.units.time
    step_cap = 10.0 ** -digits * library.units.capacitance
    laps = {}
    for edge, (slew, arrival, output_edge, output_slew, path) in paths.items():
        arcs = []
        for item in path:
            stage = item.stage
            key = (item.input_edge, item.output_edge)
            if key not in lookups[edge][stage.instance]:
                raise lines.fail(f"report_dcalc of {stage.instance} {key[0]} -> {key[1]}",
                                 item.line)
            delay_lookup, slew_lookup = lookups[edge][stage.instance][key]
            checks = [("delay", item.delay, delay_lookup.value, step_time),
                      ("output slew", item.output_slew, slew_lookup.value, step_time),
                      ("input slew", item.input_slew, delay_lookup.input_net_transition, step_time),
                      ("load", item.load, delay_lookup.total_output_net_capacitance, step_cap)]
            for name, path_value, dcalc_value, step in checks:
                if not _agrees(path_value, dcalc_value, step):
                    raise lines.fail(f"{stage.instance} {name} {dcalc_value:.9g} as report_dcalc "
                                     f"has it", item.line)
            group = groups[stage.instance]
            arcs.append(StageArc(stage.instance, stage.cell, stage.input_pin, stage.output_pin,
                                 item.input_edge, item.output_edge, group.when,
                                 arc_name(stage.cell, stage.input_pin, stage.output_pin,
                                          group.timing_type, group.when),
                                 item.delay, item.input_slew, item.output_slew, item.load,
                                 delay_lookup, slew_lookup))
        laps[edge] = StaLap(edge, slew, arrival, output_edge, output_slew, arcs)
    return StaRound(dict(input_slew), laps, text, cpu_seconds)


# FIXED POINT

def time_ring(ring: Ring, library: Library, loads: dict[str, dict[str, float]],
              start_slew: float = START_SLEW, max_rounds: int = MAX_ROUNDS,
              tolerance: float = SLEW_TOLERANCE, digits: int = DIGITS) -> StaRing:
    """The ring's period in OpenSTA: a rising and a falling lap from IN to OUT, with the slew
    at OUT of one lap fed to IN of the other until it settles. loads are total net loads, F, by
    net and then by the net's edge."""
    where = f"ring {ring.name}, {library.path}"
    nets = [stage.output_net for stage in ring.stages]
    missing = [net for net in nets if net not in loads]
    extra = [net for net in loads if net not in nets]
    if missing or extra:
        raise StaError(f"{where}: loads for nets {', '.join(sorted(loads)) or '(none)'}; "
                       f"expected exactly the ring nets {', '.join(nets)}")
    for net in nets:
        for edge in EDGES:
            value = loads[net].get(edge) if isinstance(loads[net], dict) else None
            if not (isinstance(value, float) and math.isfinite(value) and value > 0):
                raise StaError(f"{where}: {edge} load of net {net} is {value!r}; expected a "
                               f"positive number of farads for each edge")
    try:
        arcs = {stage.instance: stage_arc(library, stage) for stage in ring.stages}
    except PredictError as error:
        raise StaError(f"{where}: {error}") from None
    lap_loads = {edge: {net: loads[net][net_edge] for net, net_edge in lap_edges(ring, edge).items()}
                 for edge in EDGES}
    _sta(ring, library)

    # One sta run a round, so the fixed point is judged on the figures returned and each
    # round's report is checked whole. A run reads the Liberty anew, a fraction of a core-second.
    history, cpu = [], []
    with tempfile.TemporaryDirectory(prefix="jorocheck-sta-") as folder:
        def time_round(slews: dict[str, float]) -> StaRound:
            text, seconds = run_round(ring, library, lap_loads, slews, Path(folder), digits)
            cpu.append(seconds)
            history.append(dict(slews))
            result = parse_report(text, ring, library, slews, digits, seconds)
            for lap in result.laps.values():
                for arc in lap.stages:
                    expected = loads[ring.stage(arc.instance).output_net][arc.output_edge]
                    if not math.isclose(arc.load, expected, rel_tol=FLOAT_AGREEMENT):
                        raise StaError(f"{where}: OpenSTA's load on the output of "
                                       f"{arc.instance} is {arc.load:.9g} F; expected the set "
                                       f"total {expected:.9g} F")
            return result

        result, rounds = settle_laps(ring, library, arcs, loads, time_round, StaError, start_slew, max_rounds,
                                     tolerance)
    stages = {}
    for lap in result.laps.values():
        for arc in lap.stages:
            stages.setdefault(arc.instance, {})[arc.output_edge] = arc
    period = sum(lap.arrival for lap in result.laps.values())
    return StaRing(ring.name, Path(library.path), period, rounds, result.laps, stages, cpu, history, result.report)
