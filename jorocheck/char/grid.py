from __future__ import annotations

import hashlib
import math
import numbers
import re
import tomllib
from dataclasses import astuple, dataclass
from pathlib import Path

from jorocheck.errors import JorocheckError
from jorocheck.files import replace_file
from jorocheck.liberty.model import TABLE_NAMES, table_edge

GRID_DIR = Path("grids")

TIMING_TYPES = ("combinational", "three_state_enable", "three_state_disable")
EDGES = ("rise", "fall")
KEY_FIELDS = ("cell", "output", "related_pin", "timing_type", "when", "edge")
AXES = (("index_1", 1e9, "ns"), ("loads", 1e12, "pF"))   # name, file units per SI unit, file unit
ENTRY_FIELDS = KEY_FIELDS + tuple(name for name, _, _ in AXES)
TABLES = {name: table_edge(name) for name in TABLE_NAMES}
POINT_AXES = (("input_net_transition", 1e9, "ns"), ("load", 1e12, "pF"))
POINT_FIELDS = KEY_FIELDS + ("table",) + tuple(name for name, _, _ in POINT_AXES) + ("ratio",)
TOP_FIELDS = ("corner", "run", "generator", "hashes", "table", "miss")
SHA256 = re.compile(r"[0-9a-f]{64}")


class GridError(JorocheckError, ValueError):
    pass


@dataclass(frozen=True)
class TableKey:
    cell: str
    output: str
    related_pin: str
    timing_type: str
    when: str             # "" where the timing() group has no when
    edge: str             # rise or fall

    def __str__(self) -> str:
        when = f" when {self.when}" if self.when else ""
        return f"{self.cell} {self.related_pin}->{self.output} {self.timing_type}{when} {self.edge}"


@dataclass(frozen=True)
class TableGrid:
    index_1: tuple[float, ...]    # s
    loads: tuple[float, ...]      # F, as placed on the output by the deck


@dataclass(frozen=True)
class FixedPoint:
    """A G2 point that is judged on every build beside the seeded draw: a centre that refinement left
    missing (source "refine"), or a failing point of a review (source "review")."""
    key: TableKey
    table: str                    # the table seen to miss; G2 judges every table of the edge there
    input_net_transition: float   # s
    load: float                   # F, as placed on the output by the deck
    ratio: float                  # |error| over G2's bar where it was found
    source: str

    def __str__(self) -> str:
        return (f"{self.key} {self.table} at {self.input_net_transition * 1e12:.4g} ps, {self.load * 1e15:.4g} fF "
                f"({self.source}, {self.ratio:.2f} x G2's bar)")


class _Problem(Exception):
    pass


def grid_path(corner: str, root: Path = GRID_DIR) -> Path:
    if not isinstance(corner, str) or not corner or "/" in corner or "\\" in corner:
        raise GridError(f"{root}: corner {corner!r} cannot name a grid file")
    return Path(root) / f"{corner}.toml"


# CHECKS SHARED BY WRITE AND READ

def _field_problem(name: str, value) -> str | None:
    if not isinstance(value, str):
        return f"{name} must be a string, not {value!r}"
    if name in ("cell", "output", "related_pin") and not value:
        return f"{name} is empty"
    if name == "timing_type" and value not in TIMING_TYPES:
        return f"timing_type {value!r} is not one of {', '.join(TIMING_TYPES)}"
    if name == "edge" and value not in EDGES:
        return f"edge {value!r} is not rise or fall"
    return None


def _axis(name: str, values, scale: float) -> tuple[float, ...]:
    """Check one axis given in file units and return it in SI units."""
    if not isinstance(values, list) or not values:
        raise _Problem(f"{name} must be a non-empty list of numbers, not {values!r}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise _Problem(f"{name} value {value!r} is not a number")
        if not math.isfinite(value) or value <= 0:
            raise _Problem(f"{name} value {value!r} is not a finite positive number")
    if len(values) < 2:
        raise _Problem(f"{name} has 1 value; at least 2 are needed")

    # Check the order after conversion, because those are the values the decks use.
    converted = tuple(float(value) / scale for value in values)
    for i in range(1, len(converted)):
        if converted[i] <= converted[i - 1]:
            raise _Problem(f"{name} is not strictly increasing ({values[i - 1]!r} then {values[i]!r})")
    return converted


def _is_control(text: str) -> bool:
    return any((ord(c) < 0x20 and c != "\t") or ord(c) == 0x7F for c in text)


# WRITE

def _quote(text: str) -> str:
    out = []
    for c in text:
        if c in '"\\':
            out.append("\\" + c)
        elif ord(c) < 0x20 or ord(c) == 0x7F:
            out.append(f"\\u{ord(c):04x}")
        else:
            out.append(c)
    return '"' + "".join(out) + '"'


def _number(value: float) -> str:
    return f"{value:.9g}"


def point_lines(point: FixedPoint, where: str) -> list[str]:
    """The lines of one fixed point under its array header, in file units."""
    lines = []
    for name in KEY_FIELDS:
        problem = _field_problem(name, getattr(point.key, name))
        if problem:
            raise GridError(f"{where}: {point.key}: {problem}; not written")
        lines.append(f"{name} = {_quote(getattr(point.key, name))}")
    if TABLES.get(point.table) != point.key.edge:
        raise GridError(f"{where}: {point.key}: table {point.table!r} is not a {point.key.edge} table; not written")
    lines.append(f"table = {_quote(point.table)}")
    for name, scale, unit in POINT_AXES:
        value = getattr(point, name)
        if not math.isfinite(value) or value <= 0:
            raise GridError(f"{where}: {point.key}: {name} {value!r} is not a finite positive number; not written")
        lines.append(f"{name} = {_number(value * scale)}  # {unit}")
    if not math.isfinite(point.ratio) or point.ratio < 0:
        raise GridError(f"{where}: {point.key}: ratio {point.ratio!r} is not a finite number of 0 or more; not written")
    lines.append(f"ratio = {point.ratio:.4g}")
    return lines


def write_grid(path: Path, corner: str, run: str, generator: str, hashes: dict[str, str],
               grids: dict[TableKey, TableGrid], misses: list[FixedPoint] = ()) -> None:
    path = Path(path)

    # Header
    for name, value in (("corner", corner), ("run", run), ("generator", generator)):
        if not isinstance(value, str) or not value:
            raise GridError(f"{path}: {name} must be a non-empty string, not {value!r}; not written")
    if _is_control(run):
        raise GridError(f"{path}: run {run!r} holds a line break or control character; not written")
    for name, digest in hashes.items():
        if not isinstance(name, str) or not isinstance(digest, str):
            raise GridError(f"{path}: hash entry {name!r} = {digest!r} is not a pair of strings; not written")
    if not grids:
        raise GridError(f"{path}: no tables to write; a grid file must not be empty")

    lines = [
        f"# Generated by `jorocheck refine` (jorocheck/char/grid.py); run {run}. Do not edit: refine again.",
        f"corner = {_quote(corner)}",
        f"run = {_quote(run)}",
        f"generator = {_quote(generator)}",
        "",
        "[hashes]",
    ]
    lines += [f"{_quote(name)} = {_quote(hashes[name])}" for name in sorted(hashes)]

    # Tables
    for key in sorted(grids, key=astuple):
        grid = grids[key]
        lines += ["", "[[table]]"]
        for name in KEY_FIELDS:
            problem = _field_problem(name, getattr(key, name))
            if problem:
                raise GridError(f"{path}: {key}: {problem}; not written")
            lines.append(f"{name} = {_quote(getattr(key, name))}")

        # Nine digits can merge values that differ by less, so check again what will be read back.
        axis_lines = []
        for name, scale, unit in AXES:
            try:
                _axis(name, list(getattr(grid, name)), 1.0)
            except _Problem as problem:
                raise GridError(f"{path}: {key}: {problem}; not written") from None
            texts = [_number(float(value) * scale) for value in getattr(grid, name)]
            try:
                _axis(name, [float(text) for text in texts], scale)
            except _Problem as problem:
                raise GridError(f"{path}: {key}: {problem} once written in {unit} to 9 digits; "
                                f"not written") from None
            axis_lines.append((f"{name} = [{', '.join(texts)}]", unit))
        width = max(len(text) for text, _ in axis_lines)
        lines += [f"{text:<{width}}  # {unit}" for text, unit in axis_lines]

    # Centres still past G2's bar after the last round: G2 judges each on every build.
    for point in sorted(misses, key=lambda p: (astuple(p.key), p.table, p.input_net_transition, p.load)):
        if point.key not in grids:
            raise GridError(f"{path}: a miss of {point.key}, which has no [[table]] entry; not written")
        lines += ["", "[[miss]]"] + point_lines(point, str(path))

    replace_file(path, "\n".join(lines) + "\n")


# READ

_HEADER = re.compile(r"^\s*\[")
_TABLE_HEADER = re.compile(r"^\s*\[\[\s*table\s*\]\]\s*(#.*)?$")
_DECODE_PLACE = re.compile(r"\s*\(at (?:line (\d+), column (\d+)|end of document)\)\s*$")


def _where(path: Path, line: int | None) -> str:
    return f"{path}:{line}" if line else f"{path}"


def _key_line(lines: list[str], start: int, key: str) -> int | None:
    """The first line from index start, up to the next section header, that sets key."""
    pattern = re.compile(rf"^\s*{re.escape(key)}\s*=")
    for i in range(start, len(lines)):
        if _HEADER.match(lines[i]):
            return None
        if pattern.match(lines[i]):
            return i + 1
    return None


def _header_line(lines: list[str], header: str) -> int | None:
    pattern = re.compile(rf"^\s*\[\[?\s*{re.escape(header)}\s*\]")
    return next((i + 1 for i, line in enumerate(lines) if pattern.match(line)), None)


def _parse_toml(path: Path, text: str) -> dict:
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        message = str(error)
        place = _DECODE_PLACE.search(message)
        reason = message[: place.start()] if place else message
        if place and place.group(1):
            line, detail = int(place.group(1)), f"{reason} at column {place.group(2)}"
        else:
            line, detail = len(text.splitlines()) or None, f"{reason} at the end"
        raise GridError(f"{_where(path, line)}: not TOML ({detail})") from None


def _read_top(path: Path, lines: list[str], document: dict, corner: str) -> None:
    def fail(key: str, message: str):
        line = _key_line(lines, 0, key) or _header_line(lines, key)
        raise GridError(f"{_where(path, line)}: {message}")

    for key in document:
        if key not in TOP_FIELDS:
            fail(key, f"unknown key {key!r}; expected {', '.join(TOP_FIELDS)}")
    for key in ("corner", "run", "generator"):
        if key not in document:
            raise GridError(f"{path}: no {key} key")
        if not isinstance(document[key], str):
            fail(key, f"{key} must be a string, not {document[key]!r}")
    if document["corner"] != corner:
        fail("corner", f"grid file is for corner {document['corner']!r}, but corner {corner!r} was asked for")

    hashes = document.get("hashes")
    if hashes is None:
        raise GridError(f"{path}: no [hashes] table")
    if not isinstance(hashes, dict) or not all(isinstance(v, str) for v in hashes.values()):
        fail("hashes", f"[hashes] must map file names to sha256 strings, not {hashes!r}")


def _read_entry(path: Path, lines: list[str], entry, header: int | None, array: str = "table",
                fields: tuple[str, ...] = ENTRY_FIELDS) -> TableKey:
    def fail(key: str | None, message: str):
        line = _key_line(lines, header, key) if key and header else None
        raise GridError(f"{_where(path, line or header)}: {message}")

    if not isinstance(entry, dict):
        fail(None, f"{array} entry must be a [[{array}]] section, not {entry!r}")
    for key in entry:
        if key not in fields:
            fail(key, f"unknown key {key!r} in [[{array}]]; expected {', '.join(fields)}")
    for key in fields:
        if key not in entry:
            fail(None, f"[[{array}]] has no {key}")
    for key in KEY_FIELDS:
        problem = _field_problem(key, entry[key])
        if problem:
            fail(key, problem)

    return TableKey(**{key: entry[key] for key in KEY_FIELDS})


def read_points(path: Path, lines: list[str], document: dict, array: str, source: str) -> list[FixedPoint]:
    """The [[array]] entries of a parsed file as fixed points; a garbled entry names its line."""
    entries = document.get(array, [])
    if not isinstance(entries, list):
        raise GridError(f"{_where(path, _key_line(lines, 0, array))}: {array} must be [[{array}]] sections")
    header = re.compile(rf"^\s*\[\[\s*{re.escape(array)}\s*\]\]\s*(#.*)?$")
    headers = [i + 1 for i, line in enumerate(lines) if header.match(line)]
    if len(headers) != len(entries):
        headers = [None] * len(entries)

    points = []
    for entry, start in zip(entries, headers):
        def fail(key: str | None, message: str):
            line = _key_line(lines, start, key) if key and start else None
            raise GridError(f"{_where(path, line or start)}: {message}")

        key = _read_entry(path, lines, entry, start, array, POINT_FIELDS)
        if TABLES.get(entry["table"]) != entry["edge"]:
            fail("table", f"table {entry['table']!r} is not a {entry['edge']} table "
                          f"({', '.join(t for t, e in TABLES.items() if e == entry['edge'])})")
        values = {}
        for name, scale, _ in POINT_AXES + (("ratio", 1.0, ""),):
            value = entry[name]
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) \
                    or value < 0 or (value == 0 and name != "ratio"):
                fail(name, f"{name} {value!r} is not a finite positive number")
            values[name] = float(value) / scale
        points.append(FixedPoint(key, entry["table"],
                                 values["input_net_transition"], values["load"], values["ratio"], source))
    return points


def read_misses(path: Path, corner: str) -> list[FixedPoint]:
    """The centres that the grid's refinement left past G2's bar."""
    path = Path(path)
    document, lines = _read_document(path, corner)
    points = read_points(path, lines, document, "miss", "refine")
    tables = read_grid(path, corner)
    for point in points:
        if point.key not in tables:
            raise GridError(f"{path}: a miss of {point.key}, which has no [[table]] entry")
    return points


def _read_document(path: Path, corner: str) -> tuple[dict, list[str]]:
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise GridError(f"{path}: no grid file for corner {corner}; "
                        f"run `jorocheck refine --corner {corner}` to make it") from None
    except UnicodeDecodeError:
        raise GridError(f"{path}: not UTF-8 text") from None
    except OSError as error:
        raise GridError(f"{path}: cannot read ({error.strerror})") from None
    document = _parse_toml(path, text)
    lines = text.splitlines()
    _read_top(path, lines, document, corner)
    return document, lines


def check_hashes(path: Path, corner: str, current: dict[str, str]) -> None:
    """The file must hold exactly the hashes of `current` (name -> sha256 of the deck templates and
    models that the grid's decks use), each equal to the file's or models' hash now."""
    path = Path(path)
    document, lines = _read_document(path, corner)
    stored = document["hashes"]
    start = _header_line(lines, "hashes")
    again = f"refine the grid again with every cell (`jorocheck refine --corner {corner}`)"

    def where(name: str) -> str:
        return _where(path, _key_line(lines, start, _quote(name)) if start else None)

    for name, digest in stored.items():
        if not SHA256.fullmatch(digest):
            raise GridError(f"{where(name)}: the hash of {name} is {digest!r}; expected 64 hex digits (sha256)")
    for name in current:
        if name not in stored:
            raise GridError(f"{_where(path, start)}: no hash of {name}; {again}")
    for name in stored:
        if name not in current:
            raise GridError(f"{where(name)}: a hash of {name}, which no deck of the grid uses; expected "
                            f"{', '.join(current)}")
    changed = [name for name in current if stored[name] != current[name]]
    if changed:
        raise GridError(f"{where(changed[0])}: {', '.join(changed)} changed since the grid was refined "
                        f"(run {document['run']}); {again}")


def read_grid(path: Path, corner: str) -> dict[TableKey, TableGrid]:
    path = Path(path)
    document, lines = _read_document(path, corner)

    entries = document.get("table")
    if entries is None or entries == []:
        raise GridError(f"{path}: no [[table]] entry; the grid file is empty")
    if not isinstance(entries, list):
        raise GridError(f"{_where(path, _key_line(lines, 0, 'table'))}: table must be [[table]] sections")

    # Entry n is the n-th [[table]] header. Without headers (inline tables) no line is given.
    headers = [i + 1 for i, line in enumerate(lines) if _TABLE_HEADER.match(line)]
    if len(headers) != len(entries):
        headers = [None] * len(entries)

    grids: dict[TableKey, TableGrid] = {}
    seen: dict[TableKey, int | None] = {}
    for entry, header in zip(entries, headers):
        key = _read_entry(path, lines, entry, header)
        axes = {}
        for name, scale, _ in AXES:
            try:
                axes[name] = _axis(name, entry[name], scale)
            except _Problem as problem:
                line = _key_line(lines, header, name) if header else None
                raise GridError(f"{_where(path, line or header)}: {problem}") from None

        if key in seen:
            lines_named = f" (lines {seen[key]} and {header})" if header else ""
            raise GridError(f"{_where(path, header)}: table {key} appears twice{lines_named}")
        seen[key] = header
        grids[key] = TableGrid(**axes)
    return grids


def require(grids: dict[TableKey, TableGrid], key: TableKey, path: Path) -> TableGrid:
    if key not in grids:
        raise GridError(f"{path}: no entry for {key}; run `jorocheck refine` again")
    return grids[key]


def file_hashes(paths: list[Path]) -> dict[str, str]:
    hashes = {}
    for path in paths:
        try:
            data = Path(path).read_bytes()
        except FileNotFoundError:
            raise GridError(f"{path}: no such file to hash for the grid") from None
        except OSError as error:
            raise GridError(f"{path}: cannot read to hash ({error.strerror})") from None
        hashes[str(path)] = hashlib.sha256(data).hexdigest()
    return hashes
