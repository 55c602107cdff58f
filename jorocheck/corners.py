from __future__ import annotations

import functools
import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from jorocheck.errors import JorocheckError
from jorocheck.liberty.model import Library

CORNERS_TOML = Path(__file__).resolve().parent.parent / "corners.toml"
REL_TOL = 1e-9


class CornerError(JorocheckError, ValueError):
    """corners.toml is unreadable, or a corner disagrees with its Liberty header."""


class KitError(JorocheckError):
    """The kit named by corners.toml is not where PDK_ROOT says."""


@dataclass(frozen=True)
class Corner:
    name: str
    liberty: str
    section: str
    vdd: float
    temp: float


def _read(path: Path) -> dict:
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except FileNotFoundError:
        raise CornerError(f"{path}: no such file; expected the corners table") from None
    except tomllib.TOMLDecodeError as e:
        raise CornerError(f"{path}: not valid TOML ({e}); expected kit = \"...\" and "
                          f"[corner.NAME] tables") from None


def load_kit(path: Path | str | None = None) -> str:
    """The kit named by corners.toml (`kit = "..."`)."""
    return _load_kit(Path(path) if path is not None else CORNERS_TOML)


@functools.lru_cache(maxsize=None)
def _load_kit(path: Path) -> str:
    kit = _read(path).get("kit")
    if not isinstance(kit, str) or not kit:
        raise CornerError(f"{path}: expected a top-level kit = \"NAME\"")
    return kit


def kit_root(pdk_root: str | os.PathLike | None = None, path: Path | str | None = None) -> Path:
    """$PDK_ROOT/KIT for the kit of corners.toml; the folder must exist."""
    kit = load_kit(path)
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError(f"PDK_ROOT is not set; expected the folder that holds {kit}")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError(f"{root}: no such folder; expected the {kit} kit under PDK_ROOT")
    return root


def load_corners(path: Path | str | None = None) -> dict[str, Corner]:
    """Corner name -> Corner, in the file's order."""
    path = Path(path) if path is not None else CORNERS_TOML
    table = _read(path).get("corner")
    if not isinstance(table, dict) or not table:
        raise CornerError(f"{path}: expected [corner.NAME] tables with liberty, section, "
                          f"vdd and temp")
    corners = {}
    for name, entry in table.items():
        where = f"{path}: [corner.{name}]"
        if not isinstance(entry, dict):
            raise CornerError(f"{where}: expected a table")
        for key, kind in (("liberty", str), ("section", str)):
            if not isinstance(entry.get(key), kind) or not entry[key]:
                raise CornerError(f"{where}: expected {key} = \"...\"")
        numbers = {}
        for key in ("vdd", "temp"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise CornerError(f"{where}: expected {key} = a number, got {value!r}")
            numbers[key] = float(value)
        unknown = sorted(set(entry) - {"liberty", "section", "vdd", "temp"})
        if unknown:
            raise CornerError(f"{where}: unknown keys {', '.join(unknown)}; expected liberty, "
                              f"section, vdd, temp")
        corners[name] = Corner(name, entry["liberty"], entry["section"],
                               numbers["vdd"], numbers["temp"])
    return corners


def load_corner(name: str, path: Path | str | None = None) -> Corner:
    path = Path(path) if path is not None else CORNERS_TOML
    corners = load_corners(path)
    if name not in corners:
        raise CornerError(f"{path}: unknown corner {name!r}; expected one of "
                          f"{', '.join(corners)}")
    return corners[name]


def _agrees(a: float, b: float) -> bool:
    return math.isclose(a, b, rel_tol=REL_TOL, abs_tol=0.0)


def check_corner_header(corner: Corner, library: Library) -> None:
    """Raise CornerError where corners.toml's vdd or temp disagree with the Liberty header.

    Compared: nom_voltage and nom_temperature, and the default operating_conditions (every
    operating_conditions group where the header names no default).
    """
    default = library.default_operating_conditions
    if default is not None:
        if default not in library.operating_conditions:
            raise CornerError(f"{library.path}: default_operating_conditions {default!r} names "
                              f"no operating_conditions group; expected one of "
                              f"{', '.join(library.operating_conditions) or '(none)'}")
        conditions = [library.operating_conditions[default]]
    else:
        conditions = list(library.operating_conditions.values())
    checks = [("nom_voltage", library.nom_voltage, "vdd", corner.vdd),
              ("nom_temperature", library.nom_temperature, "temp", corner.temp)]
    for oc in conditions:
        checks.append((f"operating_conditions ({oc.name}) voltage", oc.voltage, "vdd",
                       corner.vdd))
        checks.append((f"operating_conditions ({oc.name}) temperature", oc.temperature, "temp",
                       corner.temp))
    wrong = [f"{what} = {found!r} but corners.toml {key} = {expected!r}"
             for what, found, key, expected in checks if not _agrees(found, expected)]
    if wrong:
        raise CornerError(f"{library.path}: corner {corner.name} disagrees with the Liberty "
                          f"header (relative tolerance {REL_TOL:g}): " + "; ".join(wrong))
