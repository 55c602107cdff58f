from __future__ import annotations

import math
import re
from pathlib import Path

from jorocheck.errors import JorocheckError
from jorocheck.liberty.function import FunctionError, parse
from jorocheck.liberty.model import Cell, Library, Pin
from jorocheck.ring.model import Net, PinRef, Ring, Stage, inversion_problem
from jorocheck.units import capacitance_factor

SECTIONS = ("PINS", "COMPONENTS", "NET", "TIE")
REQUIRED_SECTIONS = ("PINS", "COMPONENTS", "NET")
PORT_DIRECTIONS = ("IN", "OUT", "INOUT")
CAP_UNITS = ("ff", "pf")     # the net load file's unit, pF unless the header says
DEFAULT_CAP_UNIT = "pf"

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_\[\]$/]*\Z")
_NUMBER = re.compile(r"[-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?\Z")
_CAP_HEADER = re.compile(r"#\s*NET_NAME\s+CAPACITANCE\s*(?:\[([^\]]*)\])?\s*\Z",
                         re.IGNORECASE)
_CAP_HEADER_START = re.compile(r"#\s*NET_NAME\b", re.IGNORECASE)
_NON_FINITE = ("inf", "infinity", "nan")


class RingError(JorocheckError, ValueError):
    """A ring description or net load file that can't be read as a ring: names the file and line."""

    def __init__(self, path, line: int | None, message: str):
        self.path = path
        self.line = line
        self.message = message
        where = f"{path}:{line}" if line is not None else f"{path}"
        super().__init__(f"{where}: {message}")


def _lines(path: Path, what: str) -> list[str]:
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise RingError(path, None, f"no such file; expected {what}") from None
    except UnicodeDecodeError as e:
        raise RingError(path, None, f"not UTF-8 text (byte {e.start}); expected {what}") from None
    except OSError as e:
        raise RingError(path, None, f"can't be read ({e.strerror}); expected {what}") from None
    # Split on newlines only, so that line numbers match an editor's
    lines = [line.removesuffix("\r") for line in text.split("\n")]
    if lines and not lines[-1]:
        lines.pop()
    if not any(line.strip() and not line.lstrip().startswith("#") for line in lines):
        raise RingError(path, None, f"holds no lines but comments; expected {what}")
    return lines


def _level(value: bool) -> str:
    return "1" if value else "0"


# RING DESCRIPTION TEXT

class _Description:
    """The .ring file as written: sections, names and line numbers, nothing checked against a
    library yet."""

    def __init__(self, path: Path):
        self.path = path
        self.sections: dict[str, int] = {}
        self.ports: dict[str, str] = {}
        self.port_lines: dict[str, int] = {}
        self.instances: dict[str, str] = {}
        self.instance_lines: dict[str, int] = {}
        self.nets: dict[str, list[PinRef | str]] = {}
        self.net_lines: dict[str, int] = {}
        self.ties: dict[PinRef, bool] = {}
        self.tie_lines: dict[PinRef, int] = {}
        self.last_line = 0

    def fail(self, line: int | None, message: str):
        raise RingError(self.path, line, message)

    def read(self) -> _Description:
        lines = _lines(self.path, "a ring description (PINS, COMPONENTS, NET and TIE sections)")
        self.last_line = len(lines)
        handlers = {"PINS": self.port, "COMPONENTS": self.instance, "NET": self.net,
                    "TIE": self.tie}
        section, opened = None, 0
        for number, text in enumerate(lines, start=1):
            words = text.split()
            if not words or words[0].startswith("#"):
                continue

            # Outside a section
            if section is None:
                if len(words) == 1 and words[0] in SECTIONS:
                    if words[0] in self.sections:
                        self.fail(number, f"section {words[0]} given twice (first at line "
                                          f"{self.sections[words[0]]}); expected it once")
                    section, opened = words[0], number
                    self.sections[section] = number
                elif words[0] == "END":
                    self.fail(number, f"{' '.join(words)!r} closes no open section; expected "
                                      f"one of {', '.join(SECTIONS)} to open one")
                elif len(words) == 1:
                    self.fail(number, f"unknown section {words[0]!r}; expected one of "
                                      f"{', '.join(SECTIONS)}")
                else:
                    self.fail(number, f"{text.strip()!r} is outside a section; expected one of "
                                      f"{', '.join(SECTIONS)} to open one")
                continue

            # Inside one
            if words[0] == "END":
                if words != ["END", section]:
                    self.fail(number, f"{' '.join(words)!r} inside section {section} (line "
                                      f"{opened}); expected END {section}")
                section = None
            elif len(words) == 1 and words[0] in SECTIONS:
                self.fail(number, f"section {words[0]} opened inside section {section} (line "
                                  f"{opened}), which is not closed; expected END {section} first")
            else:
                handlers[section](words, number)

        if section is not None:
            self.fail(opened, f"section {section} is not closed; expected END {section} "
                              f"before the end of the file")
        for name in REQUIRED_SECTIONS:
            if name not in self.sections:
                self.fail(self.last_line, f"the file ends without a {name} section; expected "
                                          f"{name} ... END {name}")
        return self

    def name(self, word: str, what: str, number: int, form: str) -> str:
        if not _NAME.match(word):
            self.fail(number, f"{what} {word!r} is not a name; expected {form}")
        return word

    def member(self, word: str, number: int, form: str) -> PinRef | str:
        if "." not in word:
            return self.name(word, "member", number, form)
        instance, pin = word.split(".", 1)
        if not _NAME.match(instance) or not _NAME.match(pin):
            self.fail(number, f"member {word!r} is not INSTANCE.PIN or a port name; "
                              f"expected {form}")
        return PinRef(instance, pin)

    def port(self, words: list[str], number: int):
        form = "NAME IN, NAME OUT or NAME INOUT"
        if len(words) != 2 or words[1] not in PORT_DIRECTIONS:
            self.fail(number, f"{' '.join(words)!r} is not a port; expected {form}")
        name = self.name(words[0], "port", number, form)
        if name in self.ports:
            self.fail(number, f"port {name} given twice (first at line "
                              f"{self.port_lines[name]}); expected each port once")
        self.ports[name] = words[1]
        self.port_lines[name] = number

    def instance(self, words: list[str], number: int):
        form = "INSTANCE CELL"
        if len(words) != 2:
            self.fail(number, f"{' '.join(words)!r} is not a component; expected {form}")
        name = self.name(words[0], "instance", number, form)
        if name in self.instances:
            self.fail(number, f"instance {name} given twice (first at line "
                              f"{self.instance_lines[name]}); expected each instance once")
        self.instances[name] = self.name(words[1], "cell", number, form)
        self.instance_lines[name] = number

    def net(self, words: list[str], number: int):
        form = "NET DRIVER LOAD ... (a member is INSTANCE.PIN or a port name)"
        if len(words) < 2:
            self.fail(number, f"net {words[0]!r} has no members; expected {form}")
        name = self.name(words[0], "net", number, form)
        if name in self.nets:
            self.fail(number, f"net {name} given twice (first at line {self.net_lines[name]}); "
                              f"expected each net once")
        self.nets[name] = [self.member(word, number, form) for word in words[1:]]
        self.net_lines[name] = number

    def tie(self, words: list[str], number: int):
        form = "INSTANCE.PIN 0 or INSTANCE.PIN 1"
        if len(words) != 2 or words[1] not in ("0", "1"):
            self.fail(number, f"{' '.join(words)!r} is not a tie; expected {form}")
        pin = self.member(words[0], number, form)
        if not isinstance(pin, PinRef):
            self.fail(number, f"tie of {pin!r}, which is not INSTANCE.PIN; expected {form}")
        if pin in self.ties:
            self.fail(number, f"{pin} tied twice (first at line {self.tie_lines[pin]}); "
                              f"expected each pin tied once")
        self.ties[pin] = words[1] == "1"
        self.tie_lines[pin] = number


# NET LOAD FILE

def _read_loads(path: Path) -> tuple[dict[str, float], dict[str, int]]:
    """Net -> wire capacitance in F, and net -> line."""
    lines = _lines(path, "a net load file (NET CAPACITANCE lines)")
    factor, header_line = capacitance_factor(1, DEFAULT_CAP_UNIT), None
    loads: dict[str, float] = {}
    load_lines: dict[str, int] = {}
    form = "NET CAPACITANCE"
    for number, text in enumerate(lines, start=1):
        stripped = text.strip()
        if not stripped:
            continue

        # Unit header and comments
        if stripped.startswith("#"):
            if not _CAP_HEADER_START.match(stripped):
                continue
            header = _CAP_HEADER.match(stripped)
            if header is None:
                raise RingError(path, number, f"header {stripped!r} can't be read; expected "
                                              f"#NET_NAME CAPACITANCE, optionally with [fF] "
                                              f"or [pF]")
            if header_line is not None:
                raise RingError(path, number, f"a second unit header (first at line "
                                              f"{header_line}); expected one")
            if loads:
                raise RingError(path, number, "unit header after the first net; expected it "
                                              "before every NET CAPACITANCE line")
            unit = header.group(1)
            if unit is not None:
                if unit.strip().lower() not in CAP_UNITS:
                    raise RingError(path, number, f"capacitance unit [{unit}]; expected [fF] "
                                                  f"or [pF]")
                factor = capacitance_factor(1, unit.strip().lower())
            header_line = number
            continue

        # Net loads
        words = stripped.split()
        if len(words) != 2:
            raise RingError(path, number, f"{stripped!r} is not a net load; expected {form}")
        net, value_text = words
        if not _NAME.match(net):
            raise RingError(path, number, f"net {net!r} is not a name; expected {form}")
        if net in loads:
            raise RingError(path, number, f"net {net} given twice (first at line "
                                          f"{load_lines[net]}); expected each net once")
        if not _NUMBER.match(value_text):
            if value_text.lower().lstrip("+-") in _NON_FINITE:
                raise RingError(path, number, f"capacitance {value_text!r} of net {net} is not "
                                              f"finite; expected a finite number >= 0")
            raise RingError(path, number, f"capacitance {value_text!r} of net {net} is not a "
                                          f"number; expected a plain number such as 0.0035")
        value = float(value_text) * factor
        if not math.isfinite(value):
            raise RingError(path, number, f"capacitance {value_text!r} of net {net} is not "
                                          f"finite; expected a finite number >= 0")
        if value < 0:
            raise RingError(path, number, f"capacitance {value_text} of net {net} is negative; "
                                          f"expected a number >= 0")
        loads[net] = value
        load_lines[net] = number
    return loads, load_lines


# CHECKS AGAINST THE LIBRARY

class _Builder:
    def __init__(self, text: _Description, library: Library):
        self.text = text
        self.library = library
        self.path = text.path

    def fail(self, line: int | None, message: str):
        raise RingError(self.path, line, message)

    def cell(self, instance: str) -> Cell:
        return self.library.cells[self.text.instances[instance]]

    def pin(self, ref: PinRef, line: int) -> Pin:
        if ref.instance not in self.text.instances:
            self.fail(line, f"unknown instance {ref.instance} in {ref}; expected one of "
                            f"COMPONENTS: {', '.join(self.text.instances)}")
        cell = self.cell(ref.instance)
        pins = {name: pin for name, pin in cell.pins.items()
                if pin.direction in ("input", "output", "inout")}
        if ref.pin not in pins:
            self.fail(line, f"unknown pin {ref}: {cell.name} has no pin {ref.pin}; expected "
                            f"one of {', '.join(pins)}")
        return pins[ref.pin]

    def cells(self):
        for instance, cell in self.text.instances.items():
            if cell not in self.library.cells:
                self.fail(self.text.instance_lines[instance],
                          f"unknown cell {cell} for {instance}; expected one of "
                          f"{', '.join(self.library.cells)} (library {self.library.path})")

    def ports(self) -> str:
        text = self.text
        pins_line = text.sections["PINS"]
        if not text.ports:
            self.fail(pins_line, "no port; expected exactly one, the enable (NAME IN)")
        enable, *others = text.ports
        if others:
            self.fail(text.port_lines[others[0]],
                      f"port {others[0]} is a second port after {enable} (line "
                      f"{text.port_lines[enable]}); expected exactly one, the enable")
        if text.ports[enable] != "IN":
            self.fail(text.port_lines[enable], f"port {enable} is {text.ports[enable]}; "
                                               f"expected the enable as an IN port")
        return enable

    def nets(self) -> tuple[dict[str, Net], dict[PinRef, str]]:
        """Every net with one driver first; returns the nets and input pin -> net."""
        text = self.text
        nets: dict[str, Net] = {}
        driven: dict[PinRef | str, str] = {}
        connected: dict[PinRef, str] = {}
        for name, members in text.nets.items():
            line = text.net_lines[name]

            # Driver
            driver, *loads = members
            if isinstance(driver, PinRef):
                if self.pin(driver, line).direction == "input":
                    self.fail(line, f"net {name} has no driver: its first member {driver} is an "
                                    f"input pin of {self.cell(driver.instance).name}; expected "
                                    f"the driver (an output pin or the enable port) first")
            elif driver not in text.ports:
                self.fail(line, f"net {name}: no port {driver}; expected a port name or "
                                f"INSTANCE.PIN")
            if driver in driven:
                self.fail(line, f"{driver} drives net {driven[driver]} (line "
                                f"{text.net_lines[driven[driver]]}) and net {name}; expected "
                                f"it to drive one net")
            driven[driver] = name

            # Loads
            for load in loads:
                if not isinstance(load, PinRef):
                    if load not in text.ports:
                        self.fail(line, f"net {name}: no port {load}; expected a port name or "
                                        f"INSTANCE.PIN")
                    self.fail(line, f"net {name} has two drivers: {load} is the "
                                    f"{text.ports[load]} port written as a load, and {driver} "
                                    f"drives the net; expected one driver, written first")
                if self.pin(load, line).direction != "input":
                    self.fail(line, f"net {name} has two drivers: {load} is an output pin of "
                                    f"{self.cell(load.instance).name} written as a load, and "
                                    f"{driver} drives the net; expected one driver, written "
                                    f"first")
                if load in connected:
                    self.fail(line, f"{load} is connected twice, on net {connected[load]} (line "
                                    f"{text.net_lines[connected[load]]}) and on net {name}; "
                                    f"expected it on one net")
                connected[load] = name
            nets[name] = Net(name, driver, list(loads), line)
        return nets, connected

    def ties(self, connected: dict[PinRef, str]):
        text = self.text
        for ref, line in text.tie_lines.items():
            pin = self.pin(ref, line)
            if pin.direction != "input":
                self.fail(line, f"{ref} is an output pin of {self.cell(ref.instance).name} and "
                                f"can't be tied; expected an input pin")
            if ref in connected:
                self.fail(line, f"{ref} is tied and also connected, on net {connected[ref]} "
                                f"(line {text.net_lines[connected[ref]]}); expected one of "
                                f"the two")
        for instance, line in text.instance_lines.items():
            cell = self.cell(instance)
            for pin in cell.inputs():
                ref = PinRef(instance, pin.name)
                if ref not in connected and ref not in text.ties:
                    self.fail(line, f"{ref} of {cell.name} is neither connected nor tied; "
                                    f"expected it on a net or in TIE")

    def enable_pin(self, enable: str, nets: dict[str, Net]) -> tuple[Net, PinRef]:
        driven = [net for net in nets.values() if net.driver == enable]
        if not driven:
            self.fail(self.text.port_lines[enable],
                      f"enable {enable} drives no net; expected it to drive one input pin of "
                      f"the enable stage")
        net = driven[0]
        if len(net.loads) != 1:
            loads = ", ".join(str(load) for load in net.loads) or "nothing"
            self.fail(net.line, f"enable {enable} drives {loads}; expected exactly one input "
                                f"pin, of the enable stage")
        return net, net.loads[0]

    def loop(self, nets: dict[str, Net], connected: dict[PinRef, str],
             start: str) -> tuple[list[str], dict[str, PinRef], dict[str, PinRef]]:
        """The instances in ring order from start, and each one's ring input and output."""
        text = self.text
        ring_inputs: dict[str, PinRef] = {}
        outputs: dict[str, PinRef] = {}

        # One ring input and one output per instance
        for instance, line in text.instance_lines.items():
            inputs = []
            for pin in self.cell(instance).inputs():
                ref = PinRef(instance, pin.name)
                if ref in connected and isinstance(nets[connected[ref]].driver, PinRef):
                    inputs.append(ref)
            for ref in inputs:
                if nets[connected[ref]].driver.instance == instance:
                    self.fail(line, f"{ref} is on net {connected[ref]}, which {instance} drives "
                                    f"itself; expected its ring input driven by another "
                                    f"instance")
            if len(inputs) != 1:
                found = ", ".join(f"{ref.pin} (net {connected[ref]})" for ref in inputs)
                self.fail(line, f"{instance} has {len(inputs)} inputs on nets driven by "
                                f"instances{': ' + found if found else ''}; expected exactly "
                                f"one (its ring input) for the ring to be one loop")
            ring_inputs[instance] = inputs[0]
            drives = [net.driver for net in nets.values() if isinstance(net.driver, PinRef)
                      and net.driver.instance == instance]
            if len(drives) != 1:
                self.fail(line, f"{instance} drives {len(drives)} nets; expected its output to "
                                f"drive the next stage's ring input")
            outputs[instance] = drives[0]

        # One ring input per driven net
        following: dict[str, str] = {}
        for net in nets.values():
            if not isinstance(net.driver, PinRef):
                continue
            if len(net.loads) != 1:
                loads = ", ".join(str(load) for load in net.loads)
                what = f"feeds {len(net.loads)} ring inputs ({loads})" if loads \
                    else "drives nothing"
                self.fail(net.line, f"net {net.name} from {net.driver} {what}; expected "
                                    f"exactly one (the next stage's ring input) for the ring "
                                    f"to be one loop")
            following[net.driver.instance] = net.loads[0].instance

        # Follow the outputs
        order = [start]
        while following[order[-1]] != start:
            order.append(following[order[-1]])
        left_out = [instance for instance in text.instances if instance not in order]
        if left_out:
            self.fail(text.instance_lines[left_out[0]],
                      f"the ring is not one loop: from {start} the outputs pass "
                      f"{' -> '.join(order)} -> {start}, and {', '.join(left_out)} are left "
                      f"out; expected every instance on one loop")
        return order, ring_inputs, outputs

    def transfer(self, instance: str, output: PinRef, ring_input: PinRef,
                 side: dict[str, bool]) -> tuple[list[bool], list[bool]]:
        """The output at ring input 0 and 1, and whether it is three-state at each."""
        pin = self.cell(instance).pins[output.pin]
        line = self.text.instance_lines[instance]
        if not pin.function:
            self.fail(line, f"{self.cell(instance).name} pin {output.pin} has no function in "
                            f"{self.library.path}; expected one to find the stage's sense")
        values, floating = [], []
        try:
            function = parse(pin.function)
            three_state = parse(pin.three_state) if pin.three_state else None
            for level in (False, True):
                state = {**side, ring_input.pin: level}
                values.append(function.eval(state))
                floating.append(three_state is not None and three_state.eval(state))
        except FunctionError as e:
            raise RingError(self.path, line, f"{self.cell(instance).name} pin {output.pin}: "
                                             f"{e}; expected a function of the cell's input "
                                             f"pins") from None
        return values, floating

    def describe(self, output: PinRef, ring_input: PinRef, values, floating) -> str:
        if any(floating):
            levels = " and ".join(f"{ring_input.pin}={_level(level)}"
                                  for level, off in zip((False, True), floating) if off)
            return f"{output.pin} is three-state at {levels} (the node floats)"
        if values[0] == values[1]:
            return f"{output.pin} is constant {_level(values[0])}"
        return f"{output.pin} passes {ring_input.pin}"

    def stop_level(self, enable: str, enable_net: Net, pin: PinRef, output: PinRef,
                   ring_input: PinRef, side: dict[str, bool]) -> bool:
        behaviour = {}
        for level in (False, True):
            values, floating = self.transfer(pin.instance, output, ring_input,
                                             {**side, pin.pin: level})
            behaviour[level] = (values, floating)

        def stops(level):
            values, floating = behaviour[level]
            return not any(floating) and values[0] == values[1]

        def passes(level):
            values, floating = behaviour[level]
            return not any(floating) and values[0] != values[1]

        for level in (False, True):
            if stops(level) and passes(not level):
                return level
        found = ", ".join(f"at {enable}={_level(level)} "
                          f"{self.describe(output, ring_input, *behaviour[level])}"
                          for level in (False, True))
        self.fail(enable_net.line, f"enable {enable} on {pin} does not both stop and run the "
                                   f"ring: {found}; "
                                   f"expected {output.pin} a driven constant at one level and "
                                   f"passing {ring_input.pin} at the other")

    def stage(self, instance: str, output: PinRef, ring_input: PinRef, nets_of: dict,
              side: dict[str, bool]) -> Stage:
        values, floating = self.transfer(instance, output, ring_input, side)
        if any(floating) or values[0] == values[1]:
            state = ", ".join(f"{name}={_level(level)}" for name, level in side.items())
            self.fail(self.text.instance_lines[instance],
                      f"{instance} ({self.cell(instance).name}) does not pass its ring input "
                      f"{ring_input.pin} under {state}: "
                      f"{self.describe(output, ring_input, values, floating)}; expected "
                      f"{output.pin} to follow or invert {ring_input.pin}")
        return Stage(instance=instance, cell=self.cell(instance).name,
                     input_pin=ring_input.pin, output_pin=output.pin,
                     input_net=nets_of[ring_input], output_net=nets_of[output],
                     sense="positive_unate" if values[1] else "negative_unate", side=side)


def read_ring(ring_path: Path | str, cap_path: Path | str, library: Library) -> Ring:
    """A ring description and its net load file, checked against the library's cells."""
    ring_path, cap_path = Path(ring_path), Path(cap_path)
    text = _Description(ring_path).read()
    loads, load_lines = _read_loads(cap_path)
    builder = _Builder(text, library)

    # Cells, ports, nets and ties
    builder.cells()
    enable = builder.ports()
    nets, connected = builder.nets()
    builder.ties(connected)
    enable_net, enable_pin = builder.enable_pin(enable, nets)

    # The loop from the enable stage
    order, ring_inputs, outputs = builder.loop(nets, connected, enable_pin.instance)
    nets_of = {**connected, **{net.driver: net.name for net in nets.values()
                               if isinstance(net.driver, PinRef)}}

    def side_of(instance: str) -> dict[str, bool]:
        return {pin.name: text.ties[PinRef(instance, pin.name)]
                for pin in builder.cell(instance).inputs()
                if PinRef(instance, pin.name) in text.ties}

    first = enable_pin.instance
    enable_stop = builder.stop_level(enable, enable_net, enable_pin, outputs[first],
                                     ring_inputs[first], side_of(first))

    # Stages in ring order
    stages = []
    for instance in order:
        side = side_of(instance)
        if instance == first:
            side[enable_pin.pin] = not enable_stop
        cell = builder.cell(instance)
        side = {pin.name: side[pin.name] for pin in cell.inputs() if pin.name in side}
        stages.append(builder.stage(instance, outputs[instance], ring_inputs[instance],
                                    nets_of, side))
    problem = inversion_problem(stages)
    if problem:
        builder.fail(text.sections["NET"], problem)

    # Wire loads
    for net, line in load_lines.items():
        if net not in nets:
            raise RingError(cap_path, line, f"net {net} is not a net of {ring_path}; expected "
                                            f"one of {', '.join(nets)}")
    for net in nets.values():
        if net.name not in loads and net.name != enable_net.name:
            raise RingError(ring_path, net.line, f"net {net.name} has no capacitance in "
                                                 f"{cap_path}; expected a line "
                                                 f"'{net.name} CAPACITANCE' there")

    return Ring(name=ring_path.stem, path=ring_path, cap_path=cap_path, ports=dict(text.ports),
                instances=dict(text.instances), nets=nets, ties=dict(text.ties),
                wire={net: loads[net] for net in nets if net in loads}, enable=enable,
                enable_pin=enable_pin, enable_stop=enable_stop, stages=stages)
