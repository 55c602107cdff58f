from __future__ import annotations

import csv
import json
import tempfile
from dataclasses import dataclass
from pathlib import Path

from jorocheck.char.characterise import CELLS
from jorocheck.char.conditions import CellNetlist, CornerConditions
from jorocheck.corners import check_corner_header, load_corner, load_kit
from jorocheck.errors import JorocheckError
from jorocheck.files import replace_file
from jorocheck.liberty.model import Library, arc_name
from jorocheck.liberty.read import kit_liberty_path, read_library
from jorocheck.netlist import cell_subckt
from jorocheck.ring import predict as predictor
from jorocheck.ring.loads import net_loads, ring_leakage
from jorocheck.ring.model import EDGES, Ring
from jorocheck.ring.read import read_ring
from jorocheck.ring.sim import ClosedRing, closed_ring, ring_deck
from jorocheck.ring.sta import START_SLEW, StaRing, parse_report, run_round, time_ring
from jorocheck.spice.run import Runner
from jorocheck.table import lookup

RING_DIR = Path("rings")
LIBRARIES = ("ours", "kit")

# Our lookup at the slew and load OpenSTA printed must give OpenSTA's table value within this.
LOOKUP_AGREEMENT = 1e-4


class RingFlowError(JorocheckError):
    pass


@dataclass
class RingResult:
    ring: Ring
    closed: ClosedRing
    sta: dict[str, StaRing]                 # ours, kit
    predicted: dict[str, predictor.Prediction]
    loads: dict[str, dict[str, dict[str, float]]]   # ours, kit -> net -> edge -> F
    leakage: dict[str, float]               # ours, kit -> W
    lookup_difference: float                # greatest relative difference, our lookup against OpenSTA's
    kit_outside: list[str]                  # the kit's lookups past an axis end
    opensta_loads: dict[str, dict[str, dict[str, float]]]   # ours, kit -> net -> edge -> F, OpenSTA's own

    def error(self, which: str) -> float:
        return predictor.period_error(self.sta[which].period, self.closed.period)

    @property
    def g3_passed(self) -> bool:
        return abs(self.error("ours")) * 100 <= predictor.G3_PCT

    def stage_errors(self, which: str) -> dict[str, float]:
        """Per stage, OpenSTA's rise plus fall delay less the closed ring's, s."""
        return {stage.instance: sum(self.sta[which].stages[stage.instance][edge].delay
                                    - self.closed.delays[stage.instance][edge] for edge in EDGES)
                for stage in self.ring.stages}

    def worst_stage(self, which: str) -> str:
        errors = self.stage_errors(which)
        return max(errors, key=lambda instance: abs(errors[instance]))


def our_liberty_path(build: Path, corner: str) -> Path:
    return build / "lib" / corner / f"jorocheck_{corner}.lib"


def read_ours(path: Path) -> Library:
    if not Path(path).exists():
        raise RingFlowError(f"{path}: no Liberty of ours; run `jorocheck lib` first")
    return read_library(path)


def liberty_run_id(library: Library) -> str:
    """The run of our Liberty, which `jorocheck lib` writes as the library's revision."""
    run = library.attributes.get("revision")
    if not isinstance(run, str) or not run.strip():
        raise RingFlowError(f"{library.path}: revision is {run!r}; expected the run that `jorocheck lib` "
                            f"wrote it from")
    return run


def ring_files(root: Path = RING_DIR) -> list[tuple[Path, Path]]:
    rings = sorted(Path(root).glob("*.ring"))
    if not rings:
        raise RingFlowError(f"{root}: no ring descriptions (NAME.ring); expected at least one")
    return [(path, path.with_suffix(".cap")) for path in rings]


# CHECKS

def _left_out(path: Path) -> dict[str, dict]:
    """The timing groups G2 left out of our Liberty, by name, from the left_out.csv beside it."""
    if not path.exists():
        return {}
    with path.open(newline="") as file:
        reader = csv.DictReader(file)
        if not {"cell", "arc", "table", "error_pct"} <= set(reader.fieldnames or []):
            raise RingFlowError(f"{path}: columns {reader.fieldnames}; expected cell, arc, table, "
                                f"error_pct as `jorocheck lib` writes them")
        return {row["arc"]: row for row in reader}


def _check_ours_holds(ring: Ring, ours: Library, kit: Library) -> None:
    """Every cell and timing group the ring needs is in our Liberty, or the reason it is not."""
    missing = sorted({cell for cell in ring.instances.values() if cell not in ours.cells})
    if missing:
        held = ", ".join(ours.cells) or "no cell"
        raise RingFlowError(f"ring {ring.name}: {', '.join(missing)} not in our Liberty {ours.path}, which "
                            f"`jorocheck lib` wrote for {held} only; expected every cell the rings use (run "
                            f"`jorocheck lib` without --cells)")
    for stage in ring.stages:
        try:
            predictor.stage_arc(ours, stage)
        except predictor.PredictError:
            group = predictor.stage_arc(kit, stage)
            name = arc_name(stage.cell, group.related_pin, stage.output_pin, group.timing_type, group.when)
            left_out = Path(ours.path).parent / "left_out.csv"
            row = _left_out(left_out).get(name)
            if row is None:
                raise
            raise RingFlowError(f"ring {ring.name}: stage {stage.instance} is timed through {name}, which G2 "
                                f"left out of our Liberty {ours.path} ({left_out}: {row['table']} off by "
                                f"{row['error_pct']}%); the ring can't be timed from it") from None


def compare_lookups(ring: Ring, library: Library, sta: StaRing) -> float:
    """The greatest relative difference between OpenSTA's table values and our lookup of the same
    timing group at the slew and load OpenSTA printed; a different group is an error."""
    worst = 0.0
    for stage in ring.stages:
        arc = predictor.stage_arc(library, stage)
        for edge in EDGES:
            timed = sta.stages[stage.instance][edge]
            if timed.when != arc.when:
                raise RingFlowError(f"ring {ring.name}, {library.path}: OpenSTA timed {stage.instance} "
                                    f"through when {timed.when!r}, our predictor through {arc.when!r}")
            for name, table_lookup in ((f"cell_{edge}", timed.delay_lookup),
                                       (f"{edge}_transition", timed.slew_lookup)):
                ours = lookup(arc.tables[name], table_lookup.input_net_transition,
                              table_lookup.total_output_net_capacitance)
                difference = abs(ours - table_lookup.table_value) / abs(table_lookup.table_value)
                if difference > LOOKUP_AGREEMENT:
                    raise RingFlowError(
                        f"ring {ring.name}, {library.path}: {stage.instance} {name} at "
                        f"{table_lookup.input_net_transition:.6g} s, {table_lookup.total_output_net_capacitance:.6g} F: "
                        f"our lookup {ours:.9g} s, OpenSTA's {table_lookup.table_value:.9g} s; expected "
                        f"within {LOOKUP_AGREEMENT:.2%}")
                worst = max(worst, difference)
    return worst


def _check_ours_in_range(ring: Ring, library: Library, prediction: predictor.Prediction,
                         sta: StaRing | None = None) -> None:
    """Our predictor's lookups, and OpenSTA's where given, lie inside our Liberty."""
    problems = predictor.range_problems(prediction, library, ring)
    for stage in ring.stages if sta else []:
        arc = predictor.stage_arc(library, stage)
        for edge in EDGES:
            timed = sta.stages[stage.instance][edge]
            step = predictor.stage_lookup(library, stage, arc, stage.output_edge(edge), timed.input_slew,
                                          timed.load)
            problems += [f"{stage.instance} (OpenSTA) {text}" for text in step.outside]
    if problems:
        raise RingFlowError(f"ring {ring.name} lies outside our Liberty ({library.path}), so G3 would judge "
                            f"an extrapolation: {'; '.join(problems)}")


def opensta_own_loads(ring: Ring, library: Library, sta: StaRing) -> tuple[dict[str, dict[str, float]], float]:
    """Each ring net's total load as OpenSTA takes it without set_load (the upper value of a load
    pin's capacitance range in a max analysis), plus the wire, at the fixed point's slews; and
    the core-seconds of that sta run."""
    slews = {lap.input_edge: lap.input_slew for lap in sta.laps.values()}
    with tempfile.TemporaryDirectory(prefix="jorocheck-sta-") as folder:
        text, seconds = run_round(ring, library, {}, slews, Path(folder))
    own = parse_report(text, ring, library, slews)
    loads: dict[str, dict[str, float]] = {}
    for lap in own.laps.values():
        for arc in lap.stages:
            net = ring.stage(arc.instance).output_net
            loads.setdefault(net, {})[arc.output_edge] = arc.load + ring.wire[net]
    return loads, seconds


# FLOW

def time_rings(corner_name: str, build: Path, jobs: int | None, progress=None,
               files: list[tuple[Path, Path]] | None = None, kit: Library | None = None,
               ours: Library | None = None) -> tuple[list[RingResult], float]:
    """Every ring at a corner: the closed ring in ngspice, OpenSTA and our predictor with our
    Liberty and the kit's. Returns the results and the core-seconds of ngspice and OpenSTA. The
    kit's Liberty (with every cell) and ours are read here unless the caller has them."""
    corner = load_corner(corner_name)
    if kit is None:
        kit = read_library(kit_liberty_path(load_kit(), corner_name), cells=list(CELLS))
    check_corner_header(corner, kit)
    if ours is None:
        ours = read_ours(our_liberty_path(build, corner_name))
    libraries = {"ours": ours, "kit": kit}
    conditions = CornerConditions(corner.name, corner.section, corner.vdd, corner.temp, kit.thresholds)
    rings = [read_ring(path, cap, kit) for path, cap in (files or ring_files())]

    # OpenSTA and our predictor
    partial = []
    sta_seconds = 0.0
    for ring in rings:
        _check_ours_holds(ring, ours, kit)
        loads = {which: net_loads(ring, library) for which, library in libraries.items()}
        predicted = {which: predictor.predict(ring, library, loads[which], start_slew=START_SLEW)
                     for which, library in libraries.items()}

        # Extrapolated lookups can put OpenSTA's path and report_dcalc apart, so a ring outside
        # our Liberty is refused before OpenSTA runs, and again on OpenSTA's own lookups.
        _check_ours_in_range(ring, ours, predicted["ours"])
        sta = {which: time_ring(ring, library, loads[which]) for which, library in libraries.items()}
        sta_seconds += sum(sum(timed.cpu_seconds) for timed in sta.values())
        _check_ours_in_range(ring, ours, predicted["ours"], sta["ours"])
        difference = max(compare_lookups(ring, libraries[which], sta[which]) for which in LIBRARIES)
        own = {}
        for which in LIBRARIES:
            own[which], seconds = opensta_own_loads(ring, libraries[which], sta[which])
            sta_seconds += seconds
        partial.append((ring, sta, predicted, loads, difference, own))
        if progress:
            progress.say(f"{corner_name} rings: {ring.name} timed in OpenSTA, ours {sta['ours'].period * 1e12:.1f} ps, "
                         f"kit {sta['kit'].period * 1e12:.1f} ps")

    # closed rings, all at once
    cells = sorted({cell for ring in rings for cell in ring.instances.values()})
    netlists = {cell: CellNetlist(cell, cell_subckt(cell)) for cell in cells}
    benches = [ring_deck(ring, conditions, netlists, predicted["kit"].period)
               for ring, _, predicted, _, _, _ in partial]
    runner = Runner(build, jobs, progress=(lambda done, total, seconds: progress("rings", done, total, seconds))
                    if progress else None)
    runs = runner.run([bench.deck for bench in benches])

    results = []
    for (ring, sta, predicted, loads, difference, own), bench, run in zip(partial, benches, runs):
        closed = closed_ring(bench, ring, conditions, run.records, run.cpu_seconds)
        results.append(RingResult(ring, closed, sta, predicted, loads,
                                  {which: ring_leakage(ring, library) for which, library in libraries.items()},
                                  difference, predicted["kit"].outside(), own))
    return results, runner.stats.cpu_seconds + sta_seconds


# RECORD

def ring_record(result: RingResult) -> dict:
    ring = result.ring
    stages = []
    for stage in ring.stages:
        row = dict(instance=stage.instance, cell=stage.cell, input_pin=stage.input_pin,
                   output_pin=stage.output_pin, output_net=stage.output_net, sense=stage.sense,
                   when={which: result.sta[which].stages[stage.instance]["rise"].when for which in LIBRARIES},
                   closed={edge: result.closed.delays[stage.instance][edge] for edge in EDGES},
                   closed_transition={edge: result.closed.transitions[stage.instance][edge] for edge in EDGES})
        for which in LIBRARIES:
            timed = result.sta[which].stages[stage.instance]
            row[which] = {edge: dict(delay=timed[edge].delay, input_slew=timed[edge].input_slew,
                                     output_slew=timed[edge].output_slew, load=timed[edge].load,
                                     predicted=result.predicted[which].lookup_of(stage.instance, edge).delay)
                          for edge in EDGES}
        stages.append(row)
    return dict(
        name=ring.name, ring_file=str(ring.path), cap_file=str(ring.cap_path), enable=ring.enable,
        inversions=ring.inversions,
        closed=dict(period=result.closed.period, periods=result.closed.periods, skip=result.closed.skip,
                    cycles=result.closed.cycles, max_step=result.closed.max_step, deck=result.closed.deck,
                    cpu_seconds=result.closed.cpu_seconds),
        **{which: dict(period=result.sta[which].period, predicted_period=result.predicted[which].period,
                   rounds=result.sta[which].rounds, error=result.error(which), direction=predictor.direction(result.error(which)),
                   worst_stage=result.worst_stage(which),
                   worst_stage_error=result.stage_errors(which)[result.worst_stage(which)], leakage=result.leakage[which], loads=result.loads[which],
                   opensta_own_loads=result.opensta_loads[which])
           for which in LIBRARIES},
        g3_pct=predictor.G3_PCT, g3_passed=result.g3_passed,
        kit_out_of_tolerance=abs(result.error("kit")) * 100 > predictor.G3_PCT,
        cross_check=result.lookup_difference, kit_outside=result.kit_outside, stages=stages)


def write_rings_json(path: Path, corner: str, run: str, liberty: Path, results: list[RingResult],
                     core_seconds: float) -> None:
    record = dict(corner=corner, run=run, liberty=str(liberty), core_seconds=core_seconds,
                  rings=[ring_record(r) for r in results])
    replace_file(path, json.dumps(record, indent=1) + "\n")
