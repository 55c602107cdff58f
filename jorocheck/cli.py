"""`jorocheck characterise|lib|findings|report|run`: each step reads the previous step's files in build/."""
from __future__ import annotations

import argparse
import csv
import datetime
import json
import os
import subprocess
import sys
from pathlib import Path

BUILD = Path("build")
BUILT_CORNERS = ("typ_1p20V_25C",)
SIGNOFF_REPORT = BUILD / "signoff" / "jorocheck" / "report.json"


def run_id(build: Path = BUILD) -> str:
    path = build / "run.json"
    try:
        return json.loads(path.read_text())["id"]
    except FileNotFoundError:
        raise SystemExit(f"{path}: no run record; run `jorocheck characterise` first") from None


def new_run_id(build: Path = BUILD) -> str:
    def git(*args):
        r = subprocess.run(["git", *args], capture_output=True, text=True)
        return r.stdout.strip() if r.returncode == 0 else ""
    commit = git("rev-parse", "--short=10", "HEAD") or "no-commit"
    dirty = "+changes" if git("status", "--porcelain", "--untracked-files=no") else ""
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%dT%H:%MZ")
    rid = f"{stamp} {commit}{dirty}"
    build.mkdir(parents=True, exist_ok=True)
    (build / "run.json").write_text(json.dumps({"id": rid, "host": os.uname().nodename,
                                                "cores": os.cpu_count()}) + "\n")
    return rid


def cmd_characterise(a) -> None:
    from jorocheck.char.characterise import characterise
    rid = new_run_id()
    for corner in a.corner:
        s = characterise(corner, a.cells, BUILD, a.jobs, rid)
        print(f"{corner}: {s['simulated_points']} point-edges, {s['fresh_runs']} decks run, "
              f"{s['cached_runs']} from the cache, {s['cpu_seconds']:.1f} core-s, {s['wall_seconds']:.1f} s")


def cmd_lib(a) -> None:
    from jorocheck.char.library import our_library
    from jorocheck.liberty.read import kit_liberty_path, read_library
    from jorocheck.liberty.readers import opensta_read, yosys_read
    from jorocheck.liberty.write import write_library
    rid = run_id()
    for corner in a.corner:
        kit = read_library(kit_liberty_path("ihp-sg13g2", corner), cells=list(a.cells))
        lib, left_out = our_library(kit, corner, list(a.cells), BUILD)
        out = BUILD / "lib" / corner / f"jorocheck_{corner}.lib"
        out.parent.mkdir(parents=True, exist_ok=True)
        write_library(lib, out, f"jorocheck lib (jorocheck/liberty/write.py), run {rid}")
        complaints = opensta_read(out) + yosys_read(out)
        if complaints:
            raise SystemExit(f"{out}: " + "\n".join(complaints))
        with (out.parent / "left_out.csv").open("w", newline="") as f:
            w = csv.writer(f)
            w.writerow(["cell", "arc", "table", "error_pct", "error_ps", "allowed_ps"])
            for lo in left_out:
                w.writerow([lo.cell, lo.name, lo.table, f"{lo.error_pct:.2f}", f"{lo.error * 1e12:.2f}",
                            f"{lo.allowed * 1e12:.2f}"])
        print(f"{out}: {len(lib.cells)} cells; {len(left_out)} arcs left out (G2)")


def cmd_findings(a) -> None:
    from jorocheck import findings, report
    from jorocheck.char.library import read_cell_doc
    from jorocheck.liberty.read import kit_liberty_path, read_library
    rid = run_id()
    for corner in a.corner:
        kit = read_library(kit_liberty_path("ihp-sg13g2", corner), cells=list(a.cells))
        docs = {c: read_cell_doc(BUILD, corner, c) for c in a.cells}
        fs = findings.compare(kit, docs, corner)
        out = BUILD / "report" / corner
        findings.write_csv(out / "findings.csv", fs, kit.units.time, kit.units.capacitance, rid)
        signoff = report.signoff_median(SIGNOFF_REPORT, corner) if a.signoff else None
        report.write_findings_md(out / "findings.md", corner, fs, rid, signoff,
                                 json.loads((BUILD / "char" / corner / "summary.json").read_text()), kit.units)
        print(f"{out}: median |error| {100 * findings.corner_median_abs(fs):.1f}% over "
              f"{sum(len(f.points) for f in fs)} points")


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="jorocheck")
    sub = p.add_subparsers(dest="cmd", required=True)
    from jorocheck.char.characterise import CELLS

    def common(sp):
        sp.add_argument("--corner", nargs="+", default=list(BUILT_CORNERS))
        sp.add_argument("--cells", nargs="+", default=list(CELLS))
    sp = sub.add_parser("characterise", help="ngspice runs -> build/char/CORNER/")
    common(sp)
    sp.add_argument("--jobs", type=int, default=None)
    sp.set_defaults(fn=cmd_characterise)
    sp = sub.add_parser("lib", help="our Liberty -> build/lib/CORNER/")
    common(sp)
    sp.set_defaults(fn=cmd_lib)
    sp = sub.add_parser("findings", help="shipped tables against ours -> build/report/CORNER/")
    common(sp)
    sp.add_argument("--signoff", action="store_true",
                    help=f"print signoff's G1 figure beside ours, from {SIGNOFF_REPORT}")
    sp.set_defaults(fn=cmd_findings)
    sp = sub.add_parser("run", help="characterise, lib, findings")
    common(sp)
    sp.add_argument("--jobs", type=int, default=None)
    sp.set_defaults(fn=None, signoff=False)
    a = p.parse_args(argv)
    if a.cmd == "run":
        cmd_characterise(a)
        cmd_lib(a)
        cmd_findings(a)
    else:
        a.fn(a)
    return 0


if __name__ == "__main__":
    sys.exit(main())
