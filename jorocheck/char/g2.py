from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from jorocheck.char import grid
from jorocheck.errors import JorocheckError
from jorocheck.liberty.model import Table
from jorocheck.table import lookup

LIMITS_FILE = Path("signoff/jorocheck.limits.toml")

# An error exactly at the bar passes. The difference of two binary floats near 1e-10 s carries
# rounding of about 1e-15 relative, so the comparison allows 1e-9 of the bar for it.
ROUNDING = 1e-9


class G2Error(JorocheckError, ValueError):
    pass


@dataclass(frozen=True)
class Limits:
    arc_error_pct: float
    arc_error_ps: float


@dataclass
class UnseenPoint:
    table: str
    input_net_transition: float       # s
    load: float                       # F, on the output, without its own pin capacitance
    ours: float                       # s, our table interpolated
    ngspice: float                    # s, a fresh run at the point
    allowed: float                    # s
    source: str = "seeded"            # seeded, or a fixed point's source (review, refine)

    @property
    def error(self) -> float:
        return self.ours - self.ngspice

    @property
    def ratio(self) -> float:
        return abs(self.error) / self.allowed

    @property
    def passed(self) -> bool:
        return abs(self.error) <= self.allowed * (1 + ROUNDING)


@dataclass
class GroupVerdict:
    points: list[UnseenPoint]

    @property
    def passed(self) -> bool:
        return all(p.passed for p in self.points)

    @property
    def worst(self) -> UnseenPoint:
        # the first of equal ratios, so the choice does not depend on float noise in the order
        return max(self.points, key=lambda p: p.ratio)


def load_limits(path: Path = LIMITS_FILE) -> Limits:
    try:
        data = tomllib.loads(Path(path).read_text())
        limits = data["limits"]
        return Limits(float(limits["arc_error_pct"]), float(limits["arc_error_ps"]))
    except FileNotFoundError:
        raise G2Error(f"{path}: no limits file; expected the locked specification limits") from None
    except (KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as e:
        raise G2Error(f"{path}: expected [limits] arc_error_pct and arc_error_ps ({e})") from None


def allowed(reference: float, limits: Limits) -> float:
    """The allowed |ours - reference| in s: arc_error_pct or arc_error_ps, whichever is looser."""
    return max(limits.arc_error_pct / 100.0 * abs(reference), limits.arc_error_ps * 1e-12)


def within(ours: float, reference: float, limits: Limits) -> bool:
    return abs(ours - reference) <= allowed(reference, limits) * (1 + ROUNDING)


def miss_ratio(ours: float, reference: float, limits: Limits) -> float:
    """|error| over the allowed error: above 1 misses."""
    return abs(ours - reference) / allowed(reference, limits)


def judge_group(tables: dict[str, Table], points: list[tuple[float, float]],
                simulated: Callable[[str, float, float], float], limits: Limits,
                sources: list[str] | None = None) -> GroupVerdict:
    """Every table of one timing() group at every unseen point, against a fresh run there."""
    if not points or not tables:
        raise G2Error("no unseen point or no table to judge")
    sources = ["seeded"] * len(points) if sources is None else sources
    if len(sources) != len(points):
        raise G2Error(f"{len(points)} unseen points with {len(sources)} sources")
    judged = []
    for (slew, load), source in zip(points, sources):
        for name, table in tables.items():
            reference = simulated(name, slew, load)
            judged.append(UnseenPoint(name, slew, load, lookup(table, slew, load), reference,
                                      allowed(reference, limits), source))
    return GroupVerdict(judged)


# FIXED POINTS OF A REVIEW

REVIEW_DIR = Path("tests/cases/g2")
REVIEW_FIELDS = ("corner", "point")


def review_path(corner: str, root: Path = REVIEW_DIR) -> Path:
    return grid.grid_path(corner, root)


def read_review_points(path: Path, corner: str) -> list[grid.FixedPoint]:
    """The failing points of reviews, which G2 judges on every build beside the seeded draw."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise G2Error(f"{path}: no file of G2's fixed points for corner {corner}; expected one, with no "
                      f"[[point]] where no review has found one") from None
    except (OSError, UnicodeDecodeError) as error:
        raise G2Error(f"{path}: cannot read G2's fixed points ({error})") from None
    document = grid._parse_toml(path, text)
    lines = text.splitlines()
    for key in document:
        if key not in REVIEW_FIELDS:
            line = grid._key_line(lines, 0, key) or grid._header_line(lines, key)
            raise G2Error(f"{grid._where(path, line)}: unknown key {key!r}; expected {', '.join(REVIEW_FIELDS)}")
    if document.get("corner") != corner:
        raise G2Error(f"{grid._where(path, grid._key_line(lines, 0, 'corner'))}: corner "
                      f"{document.get('corner')!r}; expected {corner!r}")
    return grid.read_points(path, lines, document, "point", "review")
