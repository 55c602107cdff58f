import itertools
import os
import re
import resource
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from jorocheck.corners import load_corner

KIT = "ihp-sg13g2"
KIT_SPICE = Path(KIT) / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
KIT_SPICEINIT = Path(KIT) / "libs.tech" / "ngspice" / ".spiceinit"
SUPPLIES = ("VDD", "VSS")
OUTPUTS = ("X", "Y", "Z")       # every output of the six cells has one of these names
PROCESSES = 4

# The states draw 54 pA to 650 pA from the supply. abstol is set to 1 fA (2e-5 of the least
# current) and reltol to 1e-5, so convergence is judged far below the currents measured. gmin
# stays at its default, as 1 fS moved no state by more than 1e-6 of its power at typ. abstol=1e-17
# sends several states into gmin and source stepping, which run_deck refuses.
OPTIONS = "abstol=1e-15 reltol=1e-5"

_CURRENT = re.compile(r"^i\((\w+)\)\s*=\s*(\S+)\s*$")
_FAILED = re.compile(r"error|aborted|stepping failed|singular|too small|no such|ignored|"
                     r"not found|unknown", re.I)


class SecondSimulationError(RuntimeError):
    pass


@dataclass
class SecondSimulation:
    cell: str
    corner: str
    power: dict[str, float]         # W per state, keyed like the characterisation records (!A&B)
    cpu_seconds: float

    @property
    def mean(self) -> float:
        return sum(self.power.values()) / len(self.power)


# NETLIST

def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SecondSimulationError("PDK_ROOT is not set; expected the folder that holds " + KIT)
    return Path(root)


def kit_subckt(cell: str) -> str:
    """The cell's lines from `.subckt` through `.ends`, as the kit's netlist has them."""
    path = pdk_root() / KIT_SPICE
    lines = path.read_text().splitlines(keepends=True)
    starts = [i for i, line in enumerate(lines)
              if [word.lower() for word in line.split()[:1]] == [".subckt"]
              and line.split()[1:2] == [cell]]
    if len(starts) != 1:
        raise SecondSimulationError(f"{cell}: {len(starts)} .subckt lines in the kit's netlist; "
                                    f"expected one")
    for end in range(starts[0] + 1, len(lines)):
        if lines[end].lower().startswith(".ends"):
            return "".join(lines[starts[0]:end + 1])
    raise SecondSimulationError(f"{cell}: no .ends after its .subckt line in the kit's netlist")


def subckt_ports(subckt: str) -> tuple[str, list[str]]:
    header = []
    for n, line in enumerate(subckt.splitlines()):
        if n > 0 and not line.startswith("+"):
            break
        header += line.lstrip("+").split()
    if len(header) < 2 or header[0].lower() != ".subckt":
        raise SecondSimulationError(f"not a .subckt line: {subckt.splitlines()[0]!r}")
    return header[1], header[2:]


def input_states(inputs: list[str]) -> list[tuple[str, dict[str, bool]]]:
    """Every assignment of the inputs, the first input most significant, with its `when`."""
    states = []
    for levels in itertools.product((False, True), repeat=len(inputs)):
        state = dict(zip(inputs, levels))
        states.append(("&".join(pin if high else "!" + pin for pin, high in state.items()), state))
    return states


# DECK

def source_name(port: str) -> str:
    return "v" + port.lower()


def deck_text(subckt: str, levels: dict[str, float], section: str, temp: float,
              title: str) -> str:
    name, ports = subckt_ports(subckt)
    nodes = ["0" if port.upper() == "VSS" else port.lower() for port in ports]
    sources = [f"{source_name(port)} {port.lower()} 0 dc {level!r}" for port, level in levels.items()]
    currents = " ".join(f"i({source_name(port)})" for port in levels)
    return "\n".join([
        f"* {title}",
        f".lib cornerMOSlv.lib {section}",
        subckt.rstrip("\n"),
        f".temp {temp!r}",
        f".option {OPTIONS}",
        *sources,
        f"xcell {' '.join(nodes)} {name}",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "op",
        f"print {currents}",
        ".endc",
        ".end",
        ""])


def run_deck(folder: Path, text: str, sources: list[str], label: str) -> dict[str, float]:
    """Source name -> its branch current in A, as ngspice prints it after the operating point."""
    folder.mkdir(parents=True)
    shutil.copyfile(pdk_root() / KIT_SPICEINIT, folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SecondSimulationError("ngspice is not on PATH")
    environment = {**os.environ, "PDK": KIT, "PDK_ROOT": str(pdk_root())}
    done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=environment,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(output)

    failed = [line.strip() for line in output.splitlines() if _FAILED.search(line)]
    if done.returncode != 0:
        raise SecondSimulationError(f"{label}: ngspice exited with {done.returncode}"
                                    + (f" after {failed[0]!r}" if failed else ""))
    if failed:
        raise SecondSimulationError(f"{label}: ngspice printed {failed[0]!r}")

    currents: dict[str, float] = {}
    for line in done.stdout.splitlines():
        match = _CURRENT.match(line.strip())
        if not match:
            continue
        source, value = match.groups()
        if source in currents:
            raise SecondSimulationError(f"{label}: the current of {source} printed twice")
        try:
            currents[source] = float(value)
        except ValueError:
            raise SecondSimulationError(f"{label}: cannot read the current of {source} "
                                        f"from {value!r}") from None
    missing = sorted(set(sources) - set(currents))
    if missing:
        raise SecondSimulationError(f"{label}: no current printed for {', '.join(missing)}")
    return currents


# SIMULATION

def simulate(cell: str, corner: str, folder: Path, subckt: str | None = None) -> SecondSimulation:
    """Leakage power of every input state: one operating point a state, the power being the sum
    over every source of -V x I. `subckt` replaces the kit's netlist of the cell."""
    conditions = load_corner(corner)
    subckt = kit_subckt(cell) if subckt is None else subckt
    name, ports = subckt_ports(subckt)
    if "VDD" not in ports or "VSS" not in ports:
        raise SecondSimulationError(f"{name}: ports {' '.join(ports)}; expected VDD and VSS")
    inputs = [port for port in ports if port not in SUPPLIES + OUTPUTS]

    # One deck a state
    jobs = []
    for n, (when, state) in enumerate(input_states(inputs)):
        levels = {"VDD": conditions.vdd}
        levels |= {pin: conditions.vdd if high else 0.0 for pin, high in state.items()}
        text = deck_text(subckt, levels, conditions.section, conditions.temp,
                         f"leakage second simulation of {name} at {corner}, {when}")
        jobs.append((when, levels, folder / f"{name}_s{n}", text))

    def run(job):
        when, levels, state_folder, text = job
        currents = run_deck(state_folder, text, [source_name(port) for port in levels],
                            f"{name} {when}")
        power = -sum(level * currents[source_name(port)] for port, level in levels.items())
        if not power > 0:
            raise SecondSimulationError(f"{name} {when}: the sources deliver {power:.4g} W; "
                                        f"expected a positive leakage")
        return when, power

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        power = dict(pool.map(run, jobs))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return SecondSimulation(name, corner, power, cpu)
