from __future__ import annotations

import os
import re
from pathlib import Path

from jorocheck.corners import kit_root
from jorocheck.errors import JorocheckError
from jorocheck.files import replace_file

SPICE_IN_KIT = Path("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

_ENDS = re.compile(rb"\.ends\b", re.IGNORECASE)
_SUBCKT = re.compile(rb"\.subckt\s", re.IGNORECASE)


class NetlistError(JorocheckError):
    pass


def kit_spice_path(pdk_root: str | os.PathLike | None = None) -> Path:
    """The kit's sg13g2_stdcell.spice."""
    path = kit_root(pdk_root) / SPICE_IN_KIT
    if not path.is_file():
        raise NetlistError(f"{path}: no such file; expected the kit's standard-cell SPICE netlist")
    return path


def _lines(data: bytes) -> list[tuple[int, bytes]]:
    """(offset, line with its own line ending) for each line of data."""
    lines = []
    pos = 0
    for line in data.splitlines(keepends=True):
        lines.append((pos, line))
        pos += len(line)
    return lines


def _subckt_name(line: bytes) -> bytes | None:
    if not _SUBCKT.match(line):
        return None
    words = line.split()
    return words[1] if len(words) > 1 else None


def cell_subckt(cell: str, spice_path: str | os.PathLike | None = None) -> str:
    """The cell's `.subckt CELL ...` line through its `.ends` line (with that line's newline),
    exactly as in the kit's file."""
    # Copied byte for byte, line endings and whitespace included, so the characterisation
    # simulates the very text that signoff simulates.
    path = Path(spice_path) if spice_path is not None else kit_spice_path()
    try:
        data = path.read_bytes()
    except OSError as error:
        message = f"cannot read ({error.strerror}); expected a SPICE netlist"
        raise NetlistError(f"{path}: {message}") from None

    # The one .subckt line of the cell
    wanted = cell.encode()
    lines = _lines(data)
    starts = [i for i, (_, line) in enumerate(lines) if _subckt_name(line) == wanted]
    if not starts:
        raise NetlistError(f"{path}: no `.subckt {cell}` line; expected the cell's subcircuit")
    if len(starts) > 1:
        where = ", ".join(str(i + 1) for i in starts)
        raise NetlistError(f"{path}: `.subckt {cell}` is defined {len(starts)} times "
                           f"(lines {where}); expected one definition")

    # Through its .ends line
    first = starts[0]
    for i in range(first + 1, len(lines)):
        line = lines[i][1]
        if _SUBCKT.match(line):
            raise NetlistError(f"{path}: line {i + 1}: a `.subckt` inside `.subckt {cell}` "
                               f"(line {first + 1}); expected its `.ends` first")
        if _ENDS.match(line):
            begin = lines[first][0]
            end = lines[i][0] + len(line)
            try:
                return data[begin:end].decode("utf-8")
            except UnicodeDecodeError as error:
                raise NetlistError(f"{path}: `.subckt {cell}` is not UTF-8 text "
                                   f"({error.reason}); expected a SPICE netlist") from None
    raise NetlistError(f"{path}: `.subckt {cell}` (line {first + 1}) has no `.ends` line")


def subckt_ports(text: str) -> list[str]:
    """The ports of the first `.subckt` line in text, in its order (`+` continuation lines
    included; parameters, `params:` and after, are not ports)."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if _SUBCKT.match(line.encode()):
            words = line.split()[1:]
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            if not words:
                raise NetlistError(f"`.subckt` line without a name: {line!r}")
            ports = []
            for word in words[1:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            return ports
    raise NetlistError("no `.subckt` line in the text; expected a subcircuit")


def prepare_cell_netlist(cell: str, out_dir: str | os.PathLike, spice_path: str | os.PathLike | None = None) -> str:
    """Write the cell's subckt, unchanged, to out_dir/CELL.sp (out_dir is build/netlists) and return
    the text written, which the decks place inline."""
    text = cell_subckt(cell, spice_path)
    replace_file(Path(out_dir) / f"{cell}.sp", text)
    return text


def write_cell_netlist(cell: str, out_dir: str | os.PathLike, spice_path: str | os.PathLike | None = None) -> Path:
    prepare_cell_netlist(cell, out_dir, spice_path)
    return Path(out_dir) / f"{cell}.sp"
