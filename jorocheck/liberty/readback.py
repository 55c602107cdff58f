from __future__ import annotations

import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from jorocheck.errors import JorocheckError

_COMPLAINT = re.compile(r"warning|error", re.IGNORECASE)

# Each tool reads a copy under this name in a folder of its own, so a file or folder name that
# holds "error" or "warning" cannot look like a complaint.
COPY_NAME = "liberty.lib"

# `get_lib_cells */*` counts the cells OpenSTA took from the file. A read that stopped early
# leaves the marker line out.
OPENSTA_SCRIPT = f"""\
read_liberty {COPY_NAME}
puts "jorocheck: [llength [get_lib_cells */*]] cells read"
"""


class ReaderToolError(JorocheckError, RuntimeError):
    """A reader tool that is not on PATH."""


def _tool(name: str) -> str:
    found = shutil.which(name)
    if found is None:
        raise ReaderToolError(f"{name} is not on PATH; expected the machine image's {name} "
                              f"to read the Liberty file")
    return found


def _run(command: list[str], path: Path, script: str | None = None):
    """Run command in a fresh folder holding a copy of path as liberty.lib (and read.tcl)."""
    if not path.is_file():
        return 1, [f"Error: no such file {path}"]
    with tempfile.TemporaryDirectory(prefix="jorocheck-read-") as folder:
        shutil.copyfile(path, Path(folder) / COPY_NAME)
        if script is not None:
            (Path(folder) / "read.tcl").write_text(script)
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    return result.returncode, (result.stdout + "\n" + result.stderr).splitlines()


def _complaints(tool: str, path: Path, code: int, lines: list[str]) -> list[str]:
    found = [f"{tool}: {path}: {line.strip()}" for line in lines if _COMPLAINT.search(line)]
    if code != 0:
        found.append(f"{tool}: {path}: exited with status {code}")
    return found


def opensta_read(path: str | Path) -> list[str]:
    """OpenSTA's warnings and errors on reading path, and any failure to read a cell, one line
    each. An empty list is the only pass."""
    path = Path(path).resolve()
    sta = _tool("sta")
    code, lines = _run([sta, "-no_init", "-no_splash", "-exit", "read.tcl"], path, OPENSTA_SCRIPT)
    found = _complaints("sta", path, code, lines)
    counts = [int(match.group(1)) for line in lines
              if (match := re.fullmatch(r"jorocheck: (\d+) cells read", line.strip()))]
    if len(counts) != 1:
        found.append(f"sta: {path}: no 'jorocheck: N cells read' line; the read did not finish")
    elif counts[0] == 0:
        found.append(f"sta: {path}: read 0 cells; expected at least one")
    return found


def yosys_read(path: str | Path) -> list[str]:
    """Yosys's warnings and errors on `read_liberty -lib` of path, and a read of no cells, one
    line each. An empty list is the only pass."""
    path = Path(path).resolve()
    yosys = _tool("yosys")
    code, lines = _run([yosys, "-Q", "-p", f"read_liberty -lib {COPY_NAME}"], path)
    found = _complaints("yosys", path, code, lines)
    counts = [int(match.group(1)) for line in lines
              if (match := re.fullmatch(r"Imported (\d+) cell types from liberty file\.",
                                        line.strip()))]
    if len(counts) != 1:
        found.append(f"yosys: {path}: no 'Imported N cell types' line; the read did not finish")
    elif counts[0] == 0:
        found.append(f"yosys: {path}: imported 0 cell types; expected at least one")
    return found
