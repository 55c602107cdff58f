from __future__ import annotations

import argparse
import csv
import datetime
import fcntl
import io
import itertools
import json
import os
import subprocess
import sys
import traceback
from pathlib import Path

from jorocheck.errors import JorocheckError

BUILD = Path("build")
BUILT_CORNERS = ("typ_1p20V_25C",)
SIGNOFF_REPORT = BUILD / "signoff" / "jorocheck" / "report.json"
LOCK_FILE = "jorocheck.lock"
_RUN_COUNT = itertools.count()


class CommandError(JorocheckError):
    pass


# RUNS

def records_run(corner: str, records: dict) -> str:
    """The run behind a corner's records, which every file made from them names. Records of two
    runs would mix their data, so they are an error."""
    from jorocheck.char.record import record_path
    runs = {cell: record.run for cell, record in records.items()}
    if len(set(runs.values())) != 1:
        detail = ", ".join(f"{record_path(BUILD, corner, c)} from run {r}" for c, r in runs.items())
        raise CommandError(f"the records of {corner} come from more than one run ({detail}); run "
                           f"`jorocheck characterise --corner {corner}` for every cell")
    return next(iter(runs.values()))


def new_run_id() -> str:
    """The time to the second, the process and a count within it, then the commit. Two runs on
    one machine never share an id, so records of two runs never pass for one."""
    def git(*words):
        result = subprocess.run(["git", *words], capture_output=True, text=True)
        return result.stdout.strip() if result.returncode == 0 else ""
    commit = git("rev-parse", "--short=10", "HEAD") or "no-commit"
    dirty = "+changes" if git("status", "--porcelain", "--untracked-files=no") else ""
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")
    return f"{stamp}-{os.getpid()}-{next(_RUN_COUNT)} {commit}{dirty}"


def _built_run(build: Path = BUILD) -> str:
    try:
        return json.loads((build / "run.json").read_text())["id"]
    except (FileNotFoundError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise CommandError(f"{build / 'run.json'}: no run id ({type(error).__name__}); run `jorocheck characterise` "
                           f"first") from None


def write_run_record(build: Path, run_id: str) -> None:
    from jorocheck.files import replace_file
    replace_file(build / "run.json", json.dumps({"id": run_id, "host": os.uname().nodename,
                                                 "cores": os.cpu_count()}) + "\n")


# BUILD FOLDER LOCK

class BuildLock:
    """One jorocheck command at a time in a build folder; a second one refuses, naming the first."""

    def __init__(self, build: Path):
        self.path = build / LOCK_FILE
        self.file = None

    def __enter__(self):
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.file = open(self.path, "a+")
        try:
            fcntl.flock(self.file, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            self.file.seek(0)
            holder = self.file.read().strip() or "a process that has not yet written its name"
            self.file.close()
            raise CommandError(f"{self.path}: another jorocheck command is running in this build folder "
                               f"({holder}); wait for it to end") from None
        self.file.seek(0)
        self.file.truncate()
        started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")
        self.file.write(f"pid {os.getpid()}, `jorocheck {' '.join(sys.argv[1:])}`, since {started}")
        self.file.flush()
        return self

    def __exit__(self, *exc):
        self.file.close()
        return False


# PROGRESS

class Progress:
    """Decks done of a step and core-seconds so far, on stderr: the first deck, then each tenth."""

    def __init__(self, quiet: bool, stream=sys.stderr):
        self.quiet = quiet
        self.stream = stream
        self.corner = ""
        self.last = None

    def say(self, text: str) -> None:
        if not self.quiet:
            print(f"jorocheck: {text}", file=self.stream, flush=True)

    def __call__(self, step: str, done: int, total: int, cpu_seconds: float) -> None:
        tenth = (step, 10 * done // total)
        if tenth == self.last and done != total:
            return
        self.last = tenth
        self.say(f"{self.corner} {step}: {done} of {total} decks, {cpu_seconds:.0f} core-s")


# COMMANDS

def cmd_characterise(args, progress: Progress) -> None:
    from jorocheck.char.characterise import characterise
    run_id = new_run_id()
    for corner in args.corner:
        progress.corner = corner
        summary = characterise(corner, args.cells, BUILD, args.jobs, run_id, progress)
        print(f"{corner}: {summary['simulated_points']} transients, {summary['fresh_runs']} decks run, "
              f"{summary['cached_runs']} from the cache, {summary['cpu_seconds']:.1f} core-s, "
              f"{summary['wall_seconds']:.1f} s")
    write_run_record(BUILD, run_id)


def cmd_refine(args, progress: Progress) -> None:
    from jorocheck.char.characterise import characterise
    from jorocheck.char.grid import grid_path
    from jorocheck.char.plan import MAX_ROUNDS
    run_id = new_run_id()
    for corner in args.corner:
        progress.corner = corner
        summary = characterise(corner, args.cells, BUILD, args.jobs, run_id, progress, refine=True)
        print(f"{grid_path(corner)}: grid of {len(args.cells)} cells; transients {summary['transients']}, "
              f"{summary['cpu_seconds']:.1f} core-s, {summary['wall_seconds']:.1f} s")
        for key, ratio in summary["centre_misses_left"].items():
            print(f"{corner} {key}: centres past G2's bar after {MAX_ROUNDS} rounds, up to {ratio:.2f} x the bar; "
                  f"each is a fixed G2 point of {grid_path(corner)}")
    write_run_record(BUILD, run_id)


def cmd_waveform(args, progress: Progress) -> None:
    from jorocheck.char import driver
    from jorocheck.waveform import WAVEFORM_FILE, read_shape
    if args.study:
        shape = read_shape()
        print(f"{WAVEFORM_FILE}: run {shape.run}, against {driver.CELL}'s own edge at each slew of the kit's index_1")
        print("| slew (ps) | edge | load (fF) | output slew (ps) | largest difference (units) | fit error (share) |")
        print("|---:|---|---:|---:|---:|---:|")
        for row in driver.study(BUILD, args.jobs, shape):
            if "reason" in row:
                print(f"| {row['slew_ps']:.1f} | {row['edge']} | {row['reason']} | | | |")
                continue
            print(f"| {row['slew_ps']:.1f} | {row['edge']} | {row['load_ff']:.2f} | {row['output_slew_ps']:.1f} | "
                  f"{row['worst_units']:.3f} | {row['fit_error']:.3f} |")

        # the input edge of a closed-ring stage
        ring = driver.ring_study(BUILD, args.jobs, shape)
        net, edges = ring["net"], ring["edges"]
        print()
        print(f"ring {ring['ring']}, input {net} of {ring['instance']} in the closed ring (deck {ring['deck']}, period "
              f"{ring['period_ps']:.1f} ps): time from the 20% crossing in units of the edge's own 20-80% time; the "
              f"shape's first and last points stand for the 1% and 99% crossings")
        print(f"| share | shape | {net} rising | difference | {net} falling, mirrored | difference |")
        print("|---:|---:|---:|---:|---:|---:|")
        for point, measured in zip(shape.times, driver.MEASURED_SHARES):
            ours = point - shape.time_at(0.2)
            rise, fall = (edges[edge]["units"][measured] for edge in ("rise", "fall"))
            print(f"| {measured:g} | {ours:.3f} | {rise:.3f} | {rise - ours:+.3f} | {fall:.3f} | {fall - ours:+.3f} |")
        print()
        print(f"| {net} | 20-80% time (ps) | input slew of its driver (ps) | load from the kit (fF) | "
              f"largest difference (units) | fit error (share) |")
        print("|---|---:|---:|---:|---:|---:|")
        for edge, row in edges.items():
            print(f"| {edge} | {row['slew_ps']:.1f} | {row['driver_input_slew_ps']:.1f} | {row['load_ff']:.2f} | "
                  f"{row['worst_units']:.3f} | {row['fit_error']:.3f} |")
        return
    run_id = new_run_id()
    shape, fit = driver.generate(BUILD, args.jobs, run_id)
    print(f"{WAVEFORM_FILE}: {len(shape.times)} points, {shape.length:.3f} units long, fit error {fit:.4f} of the "
          f"swing; run {run_id}")


def cmd_history(args, progress: Progress, run_id: str | None = None) -> None:
    from jorocheck import report
    from jorocheck.char import history
    run_id = run_id or new_run_id()
    for corner in args.corner:
        progress.corner = corner
        rows, core_seconds = history.measure(corner, args.cells, BUILD, args.jobs,
                                             lambda done, total, seconds: progress("history", done, total, seconds))
        record = history.History(corner, run_id, core_seconds, rows)
        path = history.history_path(BUILD, corner)
        history.write_history(path, record)
        table = BUILD / "report" / corner / "history.md"
        report.write_history_md(table, history.read_history(path))
        worst = max(rows, key=lambda row: abs(row.relative("delay")))
        print(f"{table}: {len(rows)} points and edges; largest delay difference {100 * worst.relative('delay'):+.1f}% "
              f"({worst.arc} {worst.output_edge} at {worst.slew * 1e12:.1f} ps, {worst.load * 1e15:.2f} fF); "
              f"{core_seconds:.1f} core-s")


def records_shape(corner: str, build: Path = BUILD):
    """The driver shape of the corner's records, which must be the committed waveforms/driver.toml:
    summary.json's setup names it by its digest."""
    from jorocheck.char.characterise import driver_shape_digest
    from jorocheck.waveform import WAVEFORM_FILE, read_shape
    path = build / "char" / corner / "summary.json"
    try:
        setup = json.loads(path.read_text())["setup"]
        stored = setup.get("driver shape")
    except (OSError, json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        raise CommandError(f"{path}: no setup ({type(error).__name__}); run `jorocheck characterise --corner "
                           f"{corner}` first") from None
    if stored is None:
        raise CommandError(f"{path}: the records name no driver shape, so they were driven by another edge than "
                           f"{WAVEFORM_FILE}; run `jorocheck characterise --corner {corner}` again")
    if stored != driver_shape_digest():
        raise CommandError(f"{path}: the records rest on another driver shape than the committed {WAVEFORM_FILE}; "
                           f"run `jorocheck characterise --corner {corner}` again")
    return read_shape(WAVEFORM_FILE)


def cmd_lib(args, progress: Progress) -> None:
    from jorocheck.char.library import our_library
    from jorocheck.char.record import read_cell_record
    from jorocheck.corners import load_kit
    from jorocheck.files import replace_file
    from jorocheck.liberty.driver import add_driver_waveform
    from jorocheck.liberty.read import kit_liberty_path, read_library
    from jorocheck.liberty.readback import opensta_read, yosys_read
    from jorocheck.liberty.write import write_library
    for corner in args.corner:
        records = {c: read_cell_record(BUILD, corner, c) for c in args.cells}
        run_id = records_run(corner, records)
        shape = records_shape(corner)
        kit = read_library(kit_liberty_path(load_kit(), corner), cells=list(args.cells))
        lib, left_out = our_library(kit, corner, records)
        add_driver_waveform(lib, shape)
        out = BUILD / "lib" / corner / f"jorocheck_{corner}.lib"

        # in place only once OpenSTA and Yosys have read it
        unread = out.with_name(f".{out.name}.unread")
        try:
            write_library(lib, unread, f"jorocheck lib (jorocheck/liberty/write.py), run {run_id}")
            progress.say(f"{corner} lib: OpenSTA and Yosys read {out}")
            complaints = opensta_read(unread) + yosys_read(unread)
            if complaints:
                raise CommandError(f"{out}: {len(complaints)} complaints from OpenSTA or Yosys, first: "
                                   f"{complaints[0]}")
            rows = io.StringIO()
            writer = csv.writer(rows)
            writer.writerow(["cell", "arc", "table", "error_pct", "error_ps", "allowed_ps"])
            for arc in left_out:
                writer.writerow([arc.cell, arc.name, arc.table, f"{arc.error_pct:.2f}",
                                 f"{arc.error * 1e12:.2f}", f"{arc.allowed * 1e12:.2f}"])
            os.replace(unread, out)
            replace_file(out.parent / "left_out.csv", rows.getvalue())
        finally:
            unread.unlink(missing_ok=True)
        print(f"{out}: {len(lib.cells)} cells; {len(left_out)} arcs left out (G2)")


def corner_findings(corner: str, cells: list[str], progress: Progress):
    """Every finding of a corner: the shipped tables and pin capacitances against ours, senses,
    monotonicity, leakage and its classes, and each ring's leakage."""
    from jorocheck import findings, g4
    from jorocheck.char.characterise import CELLS
    from jorocheck.char.record import read_cell_record
    from jorocheck.corners import load_kit
    from jorocheck.liberty.read import kit_liberty_path, read_library
    from jorocheck.ring.flow import liberty_run_id, read_ours, ring_files
    from jorocheck.ring.loads import ring_leakage
    from jorocheck.ring.read import read_ring
    records = {c: read_cell_record(BUILD, corner, c) for c in cells}
    run_id = records_run(corner, records)
    # every cell a ring may hold, not only those compared
    kit = read_library(kit_liberty_path(load_kit(), corner), cells=sorted(set(cells) | set(CELLS)))
    liberty = BUILD / "lib" / corner / f"jorocheck_{corner}.lib"
    ours = read_ours(liberty)
    if (lib_run := liberty_run_id(ours)) != run_id:
        raise CommandError(f"{liberty} is of run {lib_run}, the records of run {run_id}; run `jorocheck lib` first")
    progress.say(f"{corner} findings: the kit's tables, pins, senses, monotonicity and leakage against ours")

    leakage = {c: [(state.when, state.power) for state in r.leakage] for c, r in records.items()}
    rings = []
    for ring_path, cap_path in ring_files():
        ring = read_ring(ring_path, cap_path, kit)
        missing = sorted(set(ring.instances.values()) - set(ours.cells))
        if missing:
            rings.append(findings.RingLeakage(ring.name, None, None, f"our Liberty has no {', '.join(missing)}"))
        else:
            rings.append(findings.RingLeakage(ring.name, ring_leakage(ring, ours), ring_leakage(ring, kit)))
    return findings.CornerFindings(
        corner, run_id, findings.plain_bound(),
        tables=findings.compare(kit, records, corner),
        pins=findings.compare_pins(kit, ours, list(cells)),
        senses=findings.sense_disagreements(kit, "kit", list(cells)) + findings.sense_disagreements(ours, "ours",
                                                                                                   list(cells)),
        monotonic=findings.nonmonotonic(kit, "kit", list(cells)) + findings.nonmonotonic(ours, "ours", list(cells)),
        leakage=g4.against_kit(leakage, kit),
        classes=g4.class_bounds(leakage),
        apart={c: g4.not_told_apart(states) for c, states in leakage.items()},
        rings=rings), kit.units


def cmd_findings(args, progress: Progress) -> None:
    from jorocheck import findings, report
    from jorocheck.char.characterise import CELLS
    if args.record and sorted(args.cells) != sorted(CELLS):
        raise CommandError(f"findings --record: the regression record holds every cell; drop --cells "
                           f"({', '.join(args.cells)})")
    for corner in args.corner:
        found, units = corner_findings(corner, args.cells, progress)
        out = BUILD / "report" / corner
        signoff = report.signoff_median(SIGNOFF_REPORT, corner) if args.signoff else None
        summary = report.run_summary(BUILD / "char" / corner / "summary.json", found.run)
        findings.write_csv(out / "findings.csv", found.tables, units.time, units.capacitance, found.run)
        findings.write_tables_csv(out / "tables.csv", found)
        findings.write_json(out / "findings.json", found)
        report.write_histograms(out, found)
        report.write_findings_md(out / "findings.md", found, signoff, summary)
        if args.record:
            findings.write_record(findings.record_path(corner), found)
            print(f"{findings.record_path(corner)}: the regression record of run {found.run}")
        tables, pins = found.out_of_tolerance()
        print(f"{out}: median |error| {100 * findings.corner_median_abs(found.tables):.1f}% over "
              f"{sum(len(f.points) for f in findings.comparable(found.tables))} points; out of tolerance: "
              f"{len(tables)} tables, {len(pins)} pin capacitances; "
              f"{sum(not f.comparable for f in found.tables)} tables listed as not comparable; "
              f"{len(found.senses)} sense disagreements; "
              f"{sum(m.listed for m in found.monotonic)} non-monotonic rows and columns past the floor")


def cmd_watch(args, progress: Progress) -> None:
    from jorocheck import findings
    if args.tables is None and args.pins is None and args.senses is None:
        raise CommandError("watch: name what to watch (--tables CELL [TABLE ...], --pins [CELL ...], "
                           "--senses CELL ...)")
    for corner in args.corner:
        path = BUILD / "report" / corner / "findings.json"
        doc = findings.read_json(path)
        built = _built_run()
        if doc["corner"] != corner or doc["run"] != built:
            raise CommandError(f"{path} is of {doc['corner']}, run {doc['run']}; expected {corner}, run {built} of "
                               f"{BUILD / 'run.json'}; run `jorocheck findings` first")
        run, record = findings.read_record(findings.record_path(corner))
        cells, tables = (args.tables[:1], args.tables[1:]) if args.tables else (None, None)
        caught = findings.watch(doc, record, tables, cells, args.pins, args.senses)
        for line in caught:
            print(f"{corner}: {line}")
        if caught:
            raise CommandError(f"watch: {len(caught)} caught at {corner} against the record of run {run}; "
                               f"first: {caught[0]}")
        print(f"{corner}: watch: nothing out of tolerance or moved against the record of run {run}")


def cmd_rings(args, progress: Progress, kits: dict | None = None) -> None:
    from jorocheck import report
    from jorocheck.char.history import history_path
    from jorocheck.ring.flow import liberty_run_id, our_liberty_path, read_ours, time_rings, write_rings_json
    from jorocheck.ring.predict import direction
    for corner in args.corner:
        progress.corner = corner
        liberty = our_liberty_path(BUILD, corner)
        ours = read_ours(liberty)
        run_id = liberty_run_id(ours)
        results, core_seconds = time_rings(corner, BUILD, args.jobs, progress, kit=(kits or {}).get(corner), ours=ours)
        out = BUILD / "report" / corner
        write_rings_json(out / "rings.json", corner, run_id, liberty, results, core_seconds)
        report.write_rings_md(out / "rings.md", report.read_rings_json(out / "rings.json"), out / "rings.json",
                              history_path(BUILD, corner))
        for result in results:
            kit_error = result.error("kit")
            print(f"{corner} {result.ring.name}: closed ring {result.closed.period * 1e12:.1f} ps; ours "
                  f"{result.sta['ours'].period * 1e12:.1f} ps ({100 * result.error('ours'):+.1f}%, G3 "
                  f"{'pass' if result.g3_passed else 'MISS'}); kit {result.sta['kit'].period * 1e12:.1f} ps "
                  f"({100 * kit_error:+.1f}%, {direction(kit_error)}, {result.worst_stage('kit')} off most)")
        print(f"{out / 'rings.md'}: {len(results)} rings, {core_seconds:.0f} core-s")


def cmd_run(args, progress: Progress) -> None:
    from jorocheck.char.characterise import CELLS
    from jorocheck.corners import load_kit
    from jorocheck.liberty.read import kit_liberty_path, read_library

    # the kit's Liberty, with every cell a ring may hold
    kits = {corner: read_library(kit_liberty_path(load_kit(), corner), cells=list(CELLS)) for corner in args.corner}
    cmd_characterise(args, progress)
    cmd_history(args, progress, _built_run())
    cmd_lib(args, progress)
    cmd_findings(args, progress)
    cmd_rings(args, progress, kits)


# COMMAND LINE

def _check_names(args) -> None:
    from jorocheck.char.characterise import CELLS
    from jorocheck.corners import kit_root, load_corner
    for corner in args.corner:
        load_corner(corner)
    kit_root()
    unknown = [c for c in args.cells if c not in CELLS]
    if unknown:
        raise CommandError(f"--cells: unknown cell {', '.join(unknown)}; expected one of {', '.join(CELLS)}")


def _jobs(text: str) -> int:
    try:
        count = int(text)
    except ValueError:
        count = 0
    if count < 1:
        raise argparse.ArgumentTypeError(f"{text!r}; expected a whole number of ngspice runs, at least 1")
    return count


def _parser() -> argparse.ArgumentParser:
    from jorocheck.char.characterise import CELLS
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--corner", nargs="+", default=list(BUILT_CORNERS))
    common.add_argument("--cells", nargs="+", default=list(CELLS))
    common.add_argument("-q", "--quiet", action="store_true", help="no progress on stderr")
    common.add_argument("--debug", action="store_true", help="print the traceback of an error")
    jobs = argparse.ArgumentParser(add_help=False)
    jobs.add_argument("--jobs", type=_jobs, default=None, help="ngspice runs at once (default: the core count)")

    parser = argparse.ArgumentParser(prog="jorocheck")
    sub = parser.add_subparsers(dest="cmd", required=True)
    sub.add_parser("characterise", parents=[common, jobs], help="ngspice runs -> build/char/CORNER/"
                   ).set_defaults(command=cmd_characterise)
    sub.add_parser("refine", parents=[common, jobs], help="grid refinement at interval and cell centres -> "
                   "grids/CORNER.toml (a design step; run and CI never refine)").set_defaults(command=cmd_refine)
    waveform = sub.add_parser("waveform", parents=[common, jobs], help="the driver shape from sg13g2_buf_1 -> "
                              "waveforms/driver.toml (a design step, committed)")
    waveform.add_argument("--study", action="store_true", help="print how buf_1's own edge at each slew of the "
                          "kit's index_1, and the input edge of stage u1 of ring a21oi_5, differ from the "
                          "committed shape")
    waveform.set_defaults(command=cmd_waveform)
    sub.add_parser("history", parents=[common, jobs], help="delay and transition from DC against after the opposite "
                   "edge -> build/char/CORNER/history.json, build/report/CORNER/history.md").set_defaults(
                   command=cmd_history)
    sub.add_parser("lib", parents=[common], help="our Liberty -> build/lib/CORNER/").set_defaults(command=cmd_lib)
    findings = sub.add_parser("findings", parents=[common], help="shipped tables against ours -> build/report/CORNER/")
    findings.add_argument("--signoff", action="store_true",
                          help=f"print signoff's G1 figure beside ours, from {SIGNOFF_REPORT}")
    findings.add_argument("--record", action="store_true",
                          help="write the regression record tests/expected/findings_CORNER.csv from this run")
    findings.set_defaults(command=cmd_findings)
    watch = sub.add_parser("watch", parents=[common], help="fail where watched findings went out of tolerance "
                           "or moved against the regression record (the planted faults' own check)")
    watch.add_argument("--tables", nargs="+", metavar="CELL [TABLE]", help="a cell's shipped tables, or the named ones")
    watch.add_argument("--pins", nargs="*", metavar="CELL", help="pin capacitances (of every cell if none is named)")
    watch.add_argument("--senses", nargs="+", metavar="CELL", help="timing_sense in our Liberty")
    watch.set_defaults(command=cmd_watch)
    sub.add_parser("rings", parents=[common, jobs], help="closed rings in ngspice, OpenSTA and our predictor on our "
                   "Liberty and the kit's -> build/report/CORNER/rings.md").set_defaults(command=cmd_rings)
    sub.add_parser("run", parents=[common, jobs], help="characterise, history, lib, findings, rings"
                   ).set_defaults(command=cmd_run, signoff=False, record=False)
    return parser


def _one_line(error: BaseException) -> str:
    return "; ".join(line.strip() for line in str(error).splitlines() if line.strip()) or type(error).__name__


def main(argv=None) -> int:
    from jorocheck.spice.run import Terminated, raise_on_sigterm
    args = _parser().parse_args(argv)
    raise_on_sigterm()
    try:
        _check_names(args)
        with BuildLock(BUILD):
            args.command(args, Progress(args.quiet))
    except JorocheckError as error:
        if args.debug:
            traceback.print_exc()
        print(f"jorocheck: {_one_line(error)}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("jorocheck: interrupted; ngspice runs ended", file=sys.stderr)
        return 130
    except Terminated as stop:
        print("jorocheck: ended by SIGTERM; its ngspice runs were stopped, and the decks that finished stay in "
              "the cache", file=sys.stderr)
        return stop.code
    except Exception as error:
        if args.debug:
            traceback.print_exc()
        print(f"jorocheck: internal error, {type(error).__name__}: {_one_line(error)} (--debug prints the traceback)",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
