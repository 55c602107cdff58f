from __future__ import annotations

import io
import math
from pathlib import Path

from jorocheck.char.history import (ARCS, RESIDUAL_BOUND, History, HistoryArc, HistoryError, Row, arc_of, nearest,
                                    read_history)
from jorocheck.errors import JorocheckError
from jorocheck.files import read_json, replace_file
from jorocheck.findings import (DIRECTION_FLOOR, MONOTONIC_FLOOR, MONOTONIC_FLOOR_S, NOT_COMPARABLE, CornerFindings,
                                TABLE_KINDS, comparable, corner_median_abs, histogram_bins, histograms,
                                kind_medians, ranked)

PS, FF, PW = 1e-12, 1e-15, 1e-12


class ReportError(JorocheckError, RuntimeError):
    pass


def signoff_median(report_json: Path, corner: str) -> float:
    """signoff's G1 figure for a corner (kit_median_error_CORNER_plain_pct), from its report.json."""
    doc = read_json(report_json, ReportError, "no signoff report; run `signoff run signoff/jorocheck.toml` first",
                    "signoff's report.json")
    key = f"kit_median_error_{corner}_plain_pct"
    try:
        return float(doc["figures"][key])
    except (KeyError, TypeError, ValueError):
        raise ReportError(f"{report_json}: no figure {key}; expected signoff's reference check to have run") from None


def _pct(x: float) -> str:
    return f"{100 * x:+.1f}%"


def _bin(low: float, high: float) -> str:
    if low == -math.inf:
        return f"below {high:g}%"
    if high == math.inf:
        return f"{low:g}% and above"
    return f"{low:g}% to {high:g}%"


SUMMARY_FIGURES = ("simulated_points", "cpu_seconds")
LEADING_TABLES = 4                # medians within tolerance named in the opening lines
NAMED_OUT = 6                     # out-of-tolerance items named there before "and N more"


def run_summary(path: Path, run: str | None = None) -> dict:
    """The figures of summary.json that findings.md prints, those of the given run where the
    corner's records come from several characterise runs."""
    summary = read_json(path, ReportError, "no run summary; run `jorocheck characterise` first", "a run summary")
    if run is not None and isinstance(summary, dict) and summary.get("run") != run:
        runs = summary.get("runs")
        if not isinstance(runs, dict) or run not in runs:
            raise ReportError(f"{path}: no figures of run {run}; expected them under 'runs', as `jorocheck "
                              f"characterise` writes them")
        summary = runs[run]
    _check_summary(summary, path)
    return summary


def _check_summary(summary, source) -> None:
    for name in SUMMARY_FIGURES:
        value = summary.get(name) if isinstance(summary, dict) else None
        if not _number(value):
            raise ReportError(f"{source}: {name} is {value!r}; expected a number, as `jorocheck characterise` "
                              f"writes it")


def _number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _time(seconds: float) -> str:
    return f"{seconds / PS:.4g} ps"


def _names(items: list[str]) -> str:
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def _listed(items: list[str]) -> str:
    if len(items) > NAMED_OUT:
        items = items[:NAMED_OUT] + [f"{len(items) - NAMED_OUT} more, listed below"]
    return _names(items)


def _count(n: int, what: str) -> str:
    if n == 0:
        return f"No {what} is"
    return f"One {what} is" if n == 1 else f"{n} {what}s are"


def _table_figures(finding) -> str:
    return f"{finding.arc} {finding.table} at {100 * finding.median_abs:.1f}% (median {_pct(finding.median)}, " \
           f"{finding.direction})"


def _pin_rank(pin) -> tuple:
    return -abs(pin.error), pin.name


def _opening(ranking: list, tables_out: list, pins_out: list) -> str:
    sentences = [f"{_count(len(tables_out), 'shipped table')} out of tolerance"]
    if tables_out:
        sentences[-1] += ": " + _listed([_table_figures(f) for f in tables_out])
    sentences.append(f"{_count(len(pins_out), 'shipped pin capacitance')} out of tolerance")
    if pins_out:
        sentences[-1] += ": " + _listed([f"{p.name} at {_pct(p.error)} ({p.shipped / FF:.3f} fF shipped, "
                                         f"{p.ours / FF:.3f} fF ours)" for p in pins_out])
    # the tables out of tolerance are the head of the ranking
    inside = ranking[len(tables_out):len(tables_out) + LEADING_TABLES]
    if inside:
        sentences.append("Within tolerance, the largest median |error| values are those of " + _listed(
            [_table_figures(f) for f in inside]))
    return ". ".join(sentences) + "."


def write_findings_md(path: Path, found: CornerFindings, signoff_pct: float | None, summary: dict) -> None:
    corner, run_id, bound = found.corner, found.run, found.bound
    _check_summary(summary, "the run summary")
    table_findings = found.tables
    ours = corner_median_abs(table_findings)
    n = sum(len(f.points) for f in comparable(table_findings))
    ranking = ranked(table_findings)
    tables_out = [f for f in ranking if f.out_of_tolerance(bound)]
    pins_out = sorted(found.out_of_tolerance()[1], key=_pin_rank)
    folder = f"build/report/{corner}/"
    lines = [
        f"# Findings at {corner}",
        "",
        f"Generated by `jorocheck findings` from run {run_id}. Each shipped delay and transition table of "
        f"the kit is compared with our ngspice runs at the kit's own grid points, with error = (shipped - ours) "
        f"/ ours. A shipped value below ours is optimistic. A table's direction is that of its median, given "
        f"where the signed median is at least {100 * DIRECTION_FLOOR:g}% and two thirds of the table's points "
        f"share its sign, and \"mixed\" otherwise.",
        "",
        _opening(ranking, tables_out, pins_out),
        "",
        "## Out of tolerance",
        "",
        f"A shipped table is out of tolerance where the median |error| over its points exceeds "
        f"{100 * bound:g}%, the specification's plain-netlist bound, and a shipped pin capacitance where it "
        f"differs from ours (as our Liberty gives it) by more than that.",
        "",
    ]
    if tables_out:
        lines += ["| arc | table | median | median \\|error\\| | direction | points |", "|---|---|---|---|---|---|"]
        lines += [f"| {f.arc} | {f.table} | {_pct(f.median)} | {100 * f.median_abs:.1f}% | {f.direction} | "
                  f"{len(f.points)} |" for f in tables_out]
    else:
        lines.append("No shipped table is out of tolerance.")
    lines.append("")
    if pins_out:
        lines += ["| pin | attribute | shipped [fF] | ours [fF] | error |", "|---|---|---|---|---|"]
        lines += [f"| {p.cell}.{p.pin} | {p.edge} | {p.shipped / FF:.3f} | {p.ours / FF:.3f} | {_pct(p.error)} |"
                  for p in pins_out]
    else:
        lines.append("No shipped pin capacitance is out of tolerance.")
    lines += [
        "",
        "## Figures",
        "",
        "| figure | value | run |",
        "|---|---|---|",
        f"| our median \\|error\\| over {n} points | {100 * ours:.1f}% | {run_id} |",
    ]
    kinds = kind_medians(table_findings)
    for kind in TABLE_KINDS:
        if kind in kinds:
            count, median_abs, signed = kinds[kind]
            lines.append(f"| our median \\|error\\| of the {kind} tables over {count} points (signed median "
                         f"{_pct(signed)}) | {100 * median_abs:.1f}% | {run_id} |")
        else:
            lines.append(f"| our median \\|error\\| of the {kind} tables | no comparable {kind} table | {run_id} |")
    if signoff_pct is not None:
        lines.append(f"| signoff's G1 figure kit_median_error_{corner}_plain_pct (divides by the kit's value, "
                     f"samples our tables; need not agree, DR1) | {signoff_pct:.1f}% | signoff run after {run_id} |")
    else:
        lines.append(f"| signoff's G1 figure | not read: this report was made before `signoff run` | - |")
    lines += [
        f"| transients (table point, input edge and side state) | {summary['simulated_points']} | {run_id} |",
        f"| core-seconds of fresh ngspice runs | {summary['cpu_seconds']:.0f} | {run_id} |",
        "",
        "## Tables by median |error|",
        "",
        "One row a table. Equal medians are ranked by the worst point's |error|, then by arc and table. The "
        "worst point is the one of greatest |error|, with its own sign, and it is placed by the kit's index_1 "
        "(input_net_transition) and index_2 (total_output_net_capacitance, which includes a three-state "
        "output's own capacitance).",
        "",
        "| arc | table | points | median | median \\|error\\| | direction | worst | worst at index_1, index_2 |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for finding in ranking:
        worst = finding.worst
        lines.append(f"| {finding.arc} | {finding.table} | {len(finding.points)} | {_pct(finding.median)} | "
                     f"{100 * finding.median_abs:.1f}% | {finding.direction} | {_pct(worst.error)} "
                     f"({worst.error_s / PS:+.1f} ps) | {_time(worst.index_1)}, {worst.index_2 / FF:.4g} fF |")
    apart = [f for f in table_findings if not f.comparable]
    if apart:
        lines += ["", "## Not comparable", "",
                  "These shipped tables stay out of every median, of the histograms and of the list above. They "
                  "carry no error and no direction.", "", "| arc | table | reason |", "|---|---|---|"]
        lines += [f"| {f.arc} | {f.table} | {NOT_COMPARABLE[f.timing_type]} |" for f in apart]
    if found.pins:
        lines += ["", "## Pin capacitance, worst first", "",
                  "Ours is read back from our Liberty: the charge drawn over one edge, divided by the swing, "
                  "averaged over the side states (a three-state output with its driver off).", "",
                  "| pin | attribute | shipped [fF] | ours [fF] | error |", "|---|---|---|---|---|"]
        for pin in sorted(found.pins, key=_pin_rank):
            lines.append(f"| {pin.cell}.{pin.pin} | {pin.edge} | {pin.shipped / FF:.3f} | {pin.ours / FF:.3f} | "
                         f"{_pct(pin.error)} |")
    lines += _histogram_lines(found) + _monotonic_lines(found) + _sense_lines(found) + _leakage_lines(found)
    lines += ["", "## Files", "",
              f"`jorocheck findings` writes this report into {folder} together with the files below. The "
              f"committed copy in reports/{corner}/ has only tables.csv beside it, and the other files are made "
              f"again by running the command.",
              "", "| file | contents |", "|---|---|",
              "| tables.csv | one row a table, with the figures of the list above |",
              "| findings.csv | every point, in the units of the kit's Liberty |",
              "| findings.json | every figure of this report |",
              "| histogram_delay.png, histogram_transition.png | the error histograms |",
              ""]
    replace_file(path, "\n".join(lines))


def _histogram_lines(found: CornerFindings) -> list[str]:
    counts = histograms(found.tables)
    lines = ["", "## Error histograms", "",
             "Signed error of every point of the comparable tables, delays (cell_rise, cell_fall) and transitions "
             "(rise_transition, fall_transition) apart.", "",
             "| error | delay points | transition points |", "|---|---|---|"]
    for k, (low, high) in enumerate(histogram_bins()):
        lines.append(f"| {_bin(low, high)} | {counts['delay'][k]} | {counts['transition'][k]} |")
    return lines


def _monotonic_lines(found: CornerFindings) -> list[str]:
    floor = (f"{100 * MONOTONIC_FLOOR:g}% of the row's or column's largest value or {MONOTONIC_FLOOR_S / PS:g} ps, "
             f"whichever is greater,")
    lines = ["", "## Non-monotonic rows and columns", "",
             f"A row (one input_net_transition) that falls as load grows, or a column (one "
             f"total_output_net_capacitance) that changes direction as input_net_transition grows. A reversal's size "
             f"is the row's largest step down, or the smaller of the column's largest step up and largest step "
             f"down. Reversals up to {floor} are counted here and listed in findings.json only.", "",
             "| Liberty | rows and columns | past the floor |", "|---|---|---|"]
    for label in ("kit", "ours"):
        mine = [m for m in found.monotonic if m.library == label]
        lines.append(f"| {label} | {len(mine)} | {sum(m.listed for m in mine)} |")
    listed = [m for m in found.monotonic if m.listed]
    if listed:
        lines += ["", "| Liberty | arc | table | kind | at | values [ps] | size [ps] |", "|---|---|---|---|---|---|---|"]
        for m in listed:
            at = _time(m.at) if m.axis == "index_2" else f"{m.at / FF:.4g} fF"
            values = ", ".join(f"{v / PS:.1f}" for v in m.values)
            lines.append(f"| {m.library} | {m.arc} | {m.table} | {m.kind} | {at} | {values} | {m.size / PS:.2f} |")
    return lines


def _sense_lines(found: CornerFindings) -> list[str]:
    lines = ["", "## Senses", "",
             "timing_sense of every delay arc against the sense that its function gives (three_state for an enable "
             "or disable arc), over the states its when allows, in the kit's Liberty and in ours.", ""]
    if not found.senses:
        return lines + ["No disagreement in either Liberty."]
    lines += ["| Liberty | arc | timing_sense | from the function |", "|---|---|---|---|"]
    lines += [f"| {s.library} | {s.arc} | {s.written or '(none)'} | {s.expected} |" for s in found.senses]
    return lines


def _leakage_lines(found: CornerFindings) -> list[str]:
    if not found.leakage:
        return []
    lines = ["", "## Leakage", "",
             "Ours is the DC power of each input state from our runs, and a cell's figure the mean over its states. "
             "Gate G4 holds each cell's figure against the kit's within its class bound, the greatest "
             "state-to-state spread of one cell of that class in our own runs, taken before any comparison with "
             "the kit. A separately written simulation of every state is G4's second part (the built test of G4).",
             "", "| class | bound [pW] | set by |", "|---|---|---|"]
    for name, b in found.classes.items():
        lines.append(f"| {name} | {b.bound / PW:.1f} | {b.cell}, {b.high} against {b.low} |")
    lines += ["", "| cell | class | ours [pW] | kit [pW] | kit - ours [pW] | bound [pW] | G4 |",
              "|---|---|---|---|---|---|---|"]
    for c in found.leakage:
        lines.append(f"| {c.cell} | {c.klass} | {c.ours / PW:.1f} | {c.kit / PW:.1f} | {c.error / PW:+.1f} | "
                     f"{c.bound / PW:.1f} | {'pass' if c.passed else 'MISS'} |")
    lines += ["", "| cell | state | ours [pW] | kit [pW] |", "|---|---|---|---|"]
    for c in found.leakage:
        for state in c.states:
            kit = "-" if state.kit is None else f"{state.kit / PW:.1f}"
            lines.append(f"| {c.cell} | {state.when} | {state.ours / PW:.1f} | {kit} |")
    pairs = [(cell, a, b, d) for cell, found_pairs in found.apart.items() for a, b, d in found_pairs]
    lines += [""]
    if pairs:
        lines += ["States closer to each other than 5% are not told apart by G4's second part (two swapped "
                  "would pass):", "", "| cell | states | difference |", "|---|---|---|"]
        lines += [f"| {cell} | {a}, {b} | {d:.2f}% |" for cell, a, b, d in pairs]
    else:
        lines.append("Every two states of a cell differ by 5% or more, so G4's second part tells each state apart.")
    if found.rings:
        lines += ["", "Each ring's leakage, summed over its instances:", "",
                  "| ring | ours [pW] | kit [pW] |", "|---|---|---|"]
        for r in found.rings:
            if r.not_summed:
                lines.append(f"| {r.ring} | not summed: {r.not_summed} | - |")
            else:
                lines.append(f"| {r.ring} | {r.ours / PW:.1f} | {r.kit / PW:.1f} |")
    return lines


def write_histograms(folder: Path, found: CornerFindings) -> list[Path]:
    """histogram_delay.png and histogram_transition.png: the counts of the findings' histogram bins."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    counts = histograms(found.tables)
    bins = histogram_bins()
    labels = [_bin(low, high).replace(" to ", "..").replace("% and above", "%+").replace("below ", "<")
              for low, high in bins]
    written = []
    for kind, row in counts.items():
        figure, axes = pyplot.subplots(figsize=(9, 3.6))
        axes.bar(range(len(row)), row, color="tab:blue" if kind == "delay" else "tab:orange")
        axes.set_xticks(range(len(row)), labels, rotation=60, ha="right", fontsize=7)
        axes.set_ylabel("points")
        axes.set_xlabel("error = (shipped - ours) / ours; negative is optimistic")
        axes.set_title(f"{found.corner}: {kind} tables, run {found.run}", fontsize=9)
        figure.tight_layout()
        image = io.BytesIO()
        figure.savefig(image, format="png", dpi=110)
        pyplot.close(figure)
        path = Path(folder) / f"histogram_{kind}.png"
        replace_file(path, image.getvalue())
        written.append(path)
    return written


# RINGS

EDGES = ("rise", "fall")
RING_FIELDS = ("name", "enable", "inversions", "g3_pct", "g3_passed", "kit_out_of_tolerance", "cross_check",
               "kit_outside", "stages", "closed.period", "closed.cycles", "closed.skip", "kit.direction",
               "kit.worst_stage", "kit.worst_stage_error",
               *(f"{w}.{name}" for w in ("ours", "kit") for name in ("period", "predicted_period", "error", "leakage")),
               "ours.opensta_own_loads")
STAGE_NUMBERS = (*(f"closed.{e}" for e in EDGES),
                 *(f"{w}.{e}.{name}" for w in ("ours", "kit") for e in EDGES for name in ("delay", "load")),
                 *(f"ours.{e}.input_slew" for e in EDGES))
STAGE_FIELDS = ("instance", "cell", "input_pin", "output_pin", "output_net", "side", "when.kit", *STAGE_NUMBERS)
RING_NUMBERS = ("inversions", "g3_pct", "cross_check", "closed.period", "closed.cycles", "closed.skip",
                "kit.worst_stage_error", "ours.period", "ours.predicted_period", "ours.error", "ours.leakage",
                "kit.period", "kit.predicted_period", "kit.error", "kit.leakage")


class _Missing(Exception):
    pass


def _field(record, dotted: str):
    value = record
    for key in dotted.split("."):
        if not isinstance(value, dict) or key not in value:
            raise _Missing(dotted)
        value = value[key]
    return value


def read_rings_json(path: Path) -> dict:
    return read_json(path, ReportError, "no ring results; run `jorocheck rings` first", "rings.json")


def check_rings(record, source) -> None:
    """Every field that rings.md prints, present and of its kind."""
    def need(item, dotted: str, where: str, number: bool = False):
        try:
            value = _field(item, dotted)
        except _Missing:
            raise ReportError(f"{source}: {where} has no {dotted}; expected rings.json as `jorocheck rings` "
                              f"writes it") from None
        if number and not _number(value):
            raise ReportError(f"{source}: {where} {dotted} is {value!r}; expected a number")
        return value

    for name in ("corner", "run", "liberty"):
        need(record, name, "the record")
    need(record, "core_seconds", "the record", number=True)
    rings = need(record, "rings", "the record")
    if not isinstance(rings, list):
        raise ReportError(f"{source}: rings is {type(rings).__name__}; expected a list")
    for n, ring in enumerate(rings):
        where = f"ring {ring.get('name', n) if isinstance(ring, dict) else n}"
        for name in RING_FIELDS:
            need(ring, name, where, number=name in RING_NUMBERS)
        stages = ring["stages"]
        if not isinstance(stages, list) or not stages:
            raise ReportError(f"{source}: {where} has no stages; expected one entry a stage")
        for stage in stages:
            at = f"{where} stage {stage.get('instance', '?') if isinstance(stage, dict) else '?'}"
            for name in STAGE_FIELDS:
                need(stage, name, at, number=name in STAGE_NUMBERS)
            for edge in EDGES:
                need(ring, f"ours.opensta_own_loads.{stage['output_net']}.{edge}", where, number=True)
        if ring["kit"]["worst_stage"] not in [stage["instance"] for stage in stages]:
            raise ReportError(f"{source}: {where}: the kit's stage off most {ring['kit']['worst_stage']!r} is not "
                              f"among its stages")
    if len({ring["g3_pct"] for ring in rings}) > 1:
        raise ReportError(f"{source}: the rings give G3 figures {sorted({ring['g3_pct'] for ring in rings})}; "
                          f"expected one")


def _ps(seconds: float) -> str:
    return f"{seconds * 1e12:.1f}"


def _stage_arc(stage: dict) -> str:
    when = stage["when"]["kit"]
    return f"{stage['input_pin']}->{stage['output_pin']}" + (f" when {when}" if when else "")


def _off_most(ring: dict) -> str:
    """The kit's stage off most, its edge off more, and the stage's rise plus fall difference."""
    kit = ring["kit"]
    stage = next(s for s in ring["stages"] if s["instance"] == kit["worst_stage"])
    offsets = {e: stage["kit"][e]["delay"] - stage["closed"][e] for e in EDGES}
    edge = max(EDGES, key=lambda e: abs(offsets[e]))          # rise on a tie
    return f"{stage['instance']} {stage['cell']} {_stage_arc(stage)} {edge} ({kit['worst_stage_error'] * 1e12:+.1f})"


def _tolerance(rings: list[dict]) -> str:
    """One sentence on the rings past G3's figure, ours and the kit's."""
    figure = rings[0]["g3_pct"]
    ours = [r["name"] for r in rings if not r["g3_passed"]]
    kit = [r["name"] for r in rings if r["kit_out_of_tolerance"]]
    if not ours and not kit:
        return (f"No ring is out of tolerance, since every period from our Liberty (G3) and from the kit's is "
                f"within {figure:g}% of the closed ring's.")
    if ours:
        ours_text = f"{_names(ours)} {'is' if len(ours) == 1 else 'are'} past {figure:g}% and " \
                    f"{'misses' if len(ours) == 1 else 'miss'} G3"
    else:
        ours_text = f"every ring is within {figure:g}% (G3)"
    kit_text = f"{_names(kit)} {'is' if len(kit) == 1 else 'are'} out of tolerance" if kit \
        else "every ring is within tolerance"
    return f"From our Liberty {ours_text}, and from the kit's {kit_text}."


def _stage_history_arc(stage: dict) -> HistoryArc | None:
    return arc_of(stage["cell"], stage["input_pin"], stage["output_pin"], stage["side"])


def read_history_for_rings(record: dict, path: Path | None, source) -> History | None:
    """The edge history where a stage of the rings runs through a measured arc, checked to hold
    both output edges of every such arc; None where no stage needs it."""
    needed = {arc for ring in record["rings"] for stage in ring["stages"] if (arc := _stage_history_arc(stage))}
    if not needed:
        return None
    if path is None:
        raise ReportError(f"{source}: stages run through {', '.join(sorted(map(str, needed)))}, and no edge history "
                          f"was given; expected history.json from `jorocheck history`")
    try:
        history = read_history(path)
    except HistoryError as error:
        raise ReportError(str(error)) from None
    if history.corner != record["corner"]:
        raise ReportError(f"{path}: an edge history of {history.corner}; expected {record['corner']}, the corner of "
                          f"{source}")
    for arc in sorted(needed, key=str):
        for edge in EDGES:
            if not [row for row in history.rows if row.arc == arc and row.output_edge == edge]:
                raise ReportError(f"{path}: no {edge} output edge of {arc}, which a ring stage runs through; run "
                                  f"`jorocheck history` for {arc.cell}")
    return history


def stage_residual(stage: dict, edge: str, history: History | None) -> tuple[Row, float, float] | None:
    """The measured point nearest the stage's own input slew and load on its arc and output edge, with
    that slew and load, where the history there reaches the bound."""
    arc = _stage_history_arc(stage)
    if arc is None or history is None:
        return None
    slew, load = stage["ours"][edge]["input_slew"], stage["ours"][edge]["load"]
    row = nearest([row for row in history.rows if row.arc == arc and row.output_edge == edge], slew, load)
    return (row, slew, load) if row.shows_history else None


def _residual_lines(ring: dict, history: History | None) -> list[str]:
    bullets = []
    for stage in ring["stages"]:
        for edge in EDGES:
            found = stage_residual(stage, edge, history)
            if found is None:
                continue
            row, slew, load = found
            bullets.append(f"- {stage['instance']} {stage['cell']} {_stage_arc(stage)} {edge}: after the opposite "
                           f"edge ({row.spacing / PS:.0f} ps before) the delay differs by {row.difference() / PS:+.1f} "
                           f"ps ({_pct(row.relative())}) from DC, at {row.slew / PS:.1f} ps and "
                           f"{row.total_load / FF:.2f} fF, the measured point nearest the stage's {slew / PS:.1f} ps "
                           f"and {load / FF:.2f} fF.")
    if not bullets:
        return []
    return ["", "Method residual (edge history):", "", *bullets]


def _history_paragraph(rings: list[dict], history: History | None) -> list[str]:
    if history is None:
        return []
    named = sum(stage_residual(stage, edge, history) is not None
                for ring in rings for stage in ring["stages"] for edge in EDGES)
    arcs = ", ".join(str(arc) for arc in ARCS)
    return [f"Our tables are made from the DC operating point, while a running ring leaves charge on a floating "
            f"node from the previous edge. The edge history of run {history.run} measures each cell's delay after "
            f"the opposite edge for one arc a cell ({arcs}). A stage of such an arc is named below its ring's table "
            f"as a method residual where, at the measured point nearest its own input slew and load, the delay "
            f"after the opposite edge differs from DC by {100 * RESIDUAL_BOUND:g}% or more. "
            + {0: "No stage reaches it.", 1: "One stage edge is named."}.get(named, f"{named} stage edges are named."),
            ""]


def write_rings_md(path: Path, record: dict, source: Path | str = "rings.json", history_path: Path | None = None
                   ) -> None:
    """record: rings.json as jorocheck/ring/flow.py writes it; history_path: the edge history, read
    where a stage runs through a measured arc."""
    check_rings(record, source)
    history = read_history_for_rings(record, history_path, source)
    corner, run, rings = record["corner"], record["run"], record["rings"]
    if not rings:
        replace_file(path, "\n".join([f"# Rings at {corner}", "", "No rings.", ""]))
        return
    lines = [
        f"# Rings at {corner}",
        "",
        f"Generated by `jorocheck rings` on our Liberty of run {run} ({record['liberty']}). Each ring "
        f"runs closed in ngspice (the period is averaged over counted cycles after the start-up) and is timed in "
        f"OpenSTA from our Liberty and from the kit's (summed stage delays of a rising and a falling lap, the "
        f"slew at the break at its fixed point). Error = (predicted - closed ring) / closed ring, and a shorter "
        f"predicted period is optimistic. G3 requires our error to lie within {rings[0]['g3_pct']:g}%, and the "
        f"kit's error past the same figure is out of tolerance.",
        "",
        "The kit's stage off most is the one whose rise plus fall delay differs most from the closed ring's. "
        "It is named with its arc and the output edge that differs more, and the figure is the difference of "
        "its rise plus fall delay.",
        "",
        "| ring | closed ring [ps] | ours [ps] | error | G3 | kit [ps] | error | direction | kit stage off most [ps] |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for ring in rings:
        kit = ring["kit"]
        flag = " (out of tolerance)" if ring["kit_out_of_tolerance"] else ""
        lines.append(f"| {ring['name']} | {_ps(ring['closed']['period'])} | {_ps(ring['ours']['period'])} | "
                     f"{_pct(ring['ours']['error'])} | {'pass' if ring['g3_passed'] else 'MISS'} | "
                     f"{_ps(kit['period'])} | {_pct(kit['error'])} | {kit['direction']}{flag} | {_off_most(ring)} |")
    lines += ["", _tolerance(rings), "", *_history_paragraph(rings, history),
              f"ngspice and OpenSTA took {record['core_seconds']:.0f} core-s for these rings (0 for a deck found in "
              f"the cache).", ""]
    for ring in rings:
        lines += [f"## {ring['name']}", "",
                  f"{len(ring['stages'])} stages, {ring['inversions']} inverting, started by releasing "
                  f"{ring['enable']}. The period is averaged over {ring['closed']['cycles']} cycles after "
                  f"{ring['closed']['skip']}. Leakage summed over the instances is "
                  f"{ring['ours']['leakage'] * 1e12:.1f} pW from our Liberty and {ring['kit']['leakage'] * 1e12:.1f} "
                  f"pW from the kit's. Our predictor gives {_ps(ring['ours']['predicted_period'])} ps from our "
                  f"Liberty and {_ps(ring['kit']['predicted_period'])} ps from the kit's, and its table lookups "
                  f"differ from OpenSTA's by {ring['cross_check']:.1e} relative at most.", "",
                  "The load column is the total that OpenSTA and our predictor use with our Liberty (wire plus "
                  "each driven pin's capacitance, and a three-state driver's own). OpenSTA's own total, "
                  "without set_load, takes the upper value of each pin's capacitance range.", "",
                  "| stage | cell | arc | output edge | load ours [fF] | OpenSTA's own [fF] | closed ring [ps] | "
                  "ours [ps] | kit [ps] | ours - ring [ps] | kit - ring [ps] |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for stage in ring["stages"]:
            for edge in EDGES:
                closed, ours, kit = stage["closed"][edge], stage["ours"][edge], stage["kit"][edge]
                own = ring["ours"]["opensta_own_loads"][stage["output_net"]][edge]
                lines.append(f"| {stage['instance']} | {stage['cell']} | {_stage_arc(stage)} | {edge} | "
                             f"{ours['load'] * 1e15:.2f} | {own * 1e15:.2f} | {_ps(closed)} | {_ps(ours['delay'])} | "
                             f"{_ps(kit['delay'])} | {(ours['delay'] - closed) * 1e12:+.1f} | "
                             f"{(kit['delay'] - closed) * 1e12:+.1f} |")
        lines += _residual_lines(ring, history)
        if ring["kit_outside"]:
            lines += ["", "The kit's tables were extrapolated for: " + "; ".join(ring["kit_outside"]) + "."]
        lines.append("")
    replace_file(path, "\n".join(lines))


# EDGE HISTORY

def write_history_md(path: Path, history: History) -> None:
    window = f"{history.spacing_windows:g} window" + ("s" if history.spacing_windows != 1 else "")
    lines = [
        f"# Edge history at {history.corner}",
        "",
        f"Generated by `jorocheck history` from run {history.run}. Every characterisation transient starts from "
        f"its DC operating point. In a running ring a floating internal node keeps charge from the previous "
        f"edge, so each cell's ring arc is measured twice here: from DC, as the tables are, and after the "
        f"opposite input edge. That edge ends {window} before the measured one starts (the spacing), where a "
        f"window is {history.window_k:g} times the kit's delay plus transition of its own output edge. Both input "
        f"edges have the driver shape. The difference is the value after the opposite edge less the value from "
        f"DC. A floating node relaxes slowly after an edge, so the difference is larger at a shorter spacing.",
        "",
        "The low point is the second entry of each axis of the arc's committed grid, and the middle point the "
        "middle entry. The load is the capacitance placed on the output.",
        "",
        "| cell | arc | point | slew [ps] | load [fF] | output edge | spacing [ps] | quantity | from DC [ps] | "
        "after the opposite edge [ps] | difference [ps] | difference |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in history.rows:
        arc = f"{row.related_pin}->{row.output}" + (f" ({row.side})" if row.side else "")
        for quantity in ("delay", "transition"):
            lines.append(f"| {row.cell} | {arc} | {row.point} | {row.slew / PS:.1f} | {row.load / FF:.2f} | "
                         f"{row.output_edge} | {row.spacing / PS:.0f} | {quantity} | "
                         f"{getattr(row.from_dc, quantity) / PS:.2f} | "
                         f"{getattr(row.after, quantity) / PS:.2f} | {row.difference(quantity) / PS:+.2f} | "
                         f"{100 * row.relative(quantity):+.2f}% |")
    lines += ["", f"ngspice took {history.core_seconds:.1f} core-s for these runs (0 for a deck found in the cache).",
              ""]
    replace_file(path, "\n".join(lines))
