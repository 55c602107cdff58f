from __future__ import annotations

import csv
import hashlib
import io
import json
from collections.abc import Iterable
from dataclasses import dataclass, field
from pathlib import Path

from jorocheck.errors import JorocheckError
from jorocheck.files import replace_file

G2_FIELDS = ("cell", "output", "related_pin", "timing_type", "when", "group", "table", "input_net_transition",
             "load", "ours", "ngspice", "error", "allowed", "passed", "source", "run")


class SummaryError(JorocheckError, ValueError):
    pass


def digest(paths: Iterable[Path], root: Path) -> str:
    """SHA-256 over the files' names below root and their contents."""
    total = hashlib.sha256()
    for path in sorted(Path(p) for p in paths):
        data = path.read_bytes()
        total.update(path.relative_to(root).as_posix().encode() + b"\0" + str(len(data)).encode() + b"\0")
        total.update(data)
    return total.hexdigest()


@dataclass
class Earlier:
    """What a run of some cells keeps of the corner's records: the other cells' runs, those runs'
    figures and the other cells' G2 points."""
    records: dict[str, str] = field(default_factory=dict)    # cell -> run
    runs: dict[str, dict] = field(default_factory=dict)      # run -> its figures
    g2_rows: list[dict] = field(default_factory=list)        # as written, strings


def earlier(out_dir: Path, corner: str, cells, every_cell, setup: dict[str, str]) -> Earlier:
    """The records that a run of `cells` merges with. A run of every cell replaces them all. A run
    of some cells keeps the others only where they were made with the same setup, and refuses
    otherwise, before any deck runs."""
    if set(cells) >= set(every_cell):
        return Earlier()
    summary_path, g2_path = out_dir / "summary.json", out_dir / "g2.csv"
    if not summary_path.exists():
        return Earlier()
    again = f"characterise every cell (`jorocheck characterise --corner {corner}`)"

    # summary.json
    try:
        document = json.loads(summary_path.read_text(encoding="utf-8"))
        stored_setup, records, runs = document["setup"], document["records"], document["runs"]
        if document["corner"] != corner:
            raise ValueError(f"corner {document['corner']!r}, not {corner!r}")
        if not all(isinstance(x, dict) for x in (stored_setup, records, runs)):
            raise TypeError("setup, records and runs must be objects")
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError) as error:
        raise SummaryError(f"{summary_path}: not a run summary with its setup, records and runs ({error}); "
                           f"{again}") from None
    kept = {cell: run for cell, run in records.items() if cell not in cells}
    if not kept:
        return Earlier()
    changed = [name for name in sorted(set(stored_setup) | set(setup)) if stored_setup.get(name) != setup.get(name)]
    if changed:
        raise SummaryError(f"{summary_path}: the records of {', '.join(kept)} were made with another setup "
                           f"({', '.join(changed)} changed); {again}")
    missing = sorted({run for run in kept.values() if run not in runs})
    if missing:
        raise SummaryError(f"{summary_path}: no figures of run {', '.join(missing)}; {again}")

    # g2.csv
    try:
        text = g2_path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise SummaryError(f"{g2_path}: cannot read the G2 points of {', '.join(kept)} ({error}); {again}") from None
    reader = csv.DictReader(line for line in text.splitlines() if not line.startswith("#"))
    if tuple(reader.fieldnames or ()) != G2_FIELDS:
        raise SummaryError(f"{g2_path}: columns {', '.join(reader.fieldnames or ())}; expected "
                           f"{', '.join(G2_FIELDS)}; {again}")
    rows = [row for row in reader if row["cell"] in kept]
    for cell, run in kept.items():
        found = sorted({row["run"] for row in rows if row["cell"] == cell})
        if found != [run]:
            raise SummaryError(f"{g2_path}: the G2 points of {cell} are of run {', '.join(found) or 'none'}, its "
                               f"record of run {run}; {again}")
    return Earlier(kept, {run: runs[run] for run in kept.values()}, rows)


def g2_row(values: dict, run_id: str) -> dict:
    """A G2 point as written: floats to seven digits, the rest as text."""
    row = {name: (f"{value:.6e}" if isinstance(value, float) else str(value)) for name, value in values.items()}
    row["run"] = run_id
    return row


def write_corner(out_dir: Path, setup: dict[str, str], figures: dict, g2_rows: list[dict], kept: Earlier,
                 every_cell) -> dict:
    """g2.csv and summary.json of the corner: this run's cells and the cells it keeps. The summary
    holds this run's figures at its top level, as a run of every cell writes them."""
    run_id = figures["run"]
    order = {cell: n for n, cell in enumerate(every_cell)}
    records = {**kept.records, **{cell: run_id for cell in figures["cells"]}}
    records = dict(sorted(records.items(), key=lambda item: order.get(item[0], len(order))))
    rows = sorted(kept.g2_rows + g2_rows, key=lambda row: order.get(row["cell"], len(order)))
    runs = list(dict.fromkeys(records.values()))

    text = io.StringIO()
    text.write("# G2 unseen points (source: seeded, or a fixed point of a review or of the refinement), "
               f"run {', run '.join(runs)}; times in s, capacitance in F\n")
    writer = csv.DictWriter(text, fieldnames=list(G2_FIELDS))
    writer.writeheader()
    writer.writerows(rows)
    replace_file(out_dir / "g2.csv", text.getvalue())

    document = {**figures, "setup": setup, "records": records,
                "runs": {run: figures if run == run_id else kept.runs[run] for run in runs}}
    replace_file(out_dir / "summary.json", json.dumps(document, indent=1))
    return document
