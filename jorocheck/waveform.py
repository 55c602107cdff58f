from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from jorocheck.errors import JorocheckError
from jorocheck.liberty.model import Thresholds

WAVEFORM_FILE = Path(__file__).resolve().parents[1] / "waveforms" / "driver.toml"
MAX_POINTS = 12
SPAN_TOLERANCE = 1e-9       # units: the 20% and 80% points are one unit apart to this
FIELDS = ("name", "cell", "corner", "section", "run", "deck_sha256", "generator", "points")


class WaveformError(JorocheckError, ValueError):
    pass


@dataclass(frozen=True)
class DriverShape:
    """The rising input edge, time in units of its time between the slew thresholds and voltage as a
    share of the swing; the falling edge is the same shape mirrored."""
    name: str
    times: tuple[float, ...]
    shares: tuple[float, ...]
    path: Path | None = None
    run: str = ""

    def __post_init__(self):
        where = f"{self.path}: " if self.path else ""
        problem = shape_problem(self.times, self.shares)
        if problem:
            raise WaveformError(f"{where}{problem}")

    @property
    def points(self) -> list[tuple[float, float]]:
        return list(zip(self.times, self.shares))

    @property
    def length(self) -> float:
        """The whole edge, in units."""
        return self.times[-1]

    def time_at(self, share: float) -> float:
        """Where the edge crosses a share of the swing, in units."""
        if not 0.0 <= share <= 1.0:
            raise WaveformError(f"share {share!r} of the swing is outside 0..1")
        for (t0, s0), (t1, s1) in zip(self.points, self.points[1:]):
            if s0 <= share <= s1:
                return t0 + (share - s0) / (s1 - s0) * (t1 - t0)
        raise WaveformError(f"share {share!r} not crossed")

    def check_thresholds(self, thresholds: Thresholds) -> None:
        """The library's slew thresholds must be points of the shape, one unit apart, on both edges;
        otherwise a table's slew would not be the edge's own."""
        for edge in ("rise", "fall"):
            lower = getattr(thresholds, f"slew_lower_threshold_pct_{edge}") / 100
            upper = getattr(thresholds, f"slew_upper_threshold_pct_{edge}") / 100
            first, second = (lower, upper) if edge == "rise" else (1 - upper, 1 - lower)
            missing = [s for s in (first, second) if not any(abs(s - x) < 1e-12 for x in self.shares)]
            if missing:
                raise WaveformError(f"{self.path or self.name}: the {edge} slew thresholds "
                                    f"({lower:g} and {upper:g} of the swing) are not both points of the "
                                    f"shape (no point at {', '.join(f'{s:g}' for s in missing)})")
            span = self.time_at(second) - self.time_at(first)
            if abs(span - 1.0) > SPAN_TOLERANCE:
                raise WaveformError(f"{self.path or self.name}: the {edge} slew thresholds are {span:.9g} "
                                    f"units apart; expected 1")

    def edge(self, v_from: float, v_to: float, start: float, unit: float) -> list[tuple[float, float]]:
        """(time, voltage) of the edge from v_from to v_to, starting at `start`, one unit long between
        the slew thresholds."""
        if not unit > 0:
            raise WaveformError(f"edge unit {unit!r} s; expected a positive time")
        return [(start + t * unit, v_from + (v_to - v_from) * s) for t, s in self.points]


def shape_problem(times, shares) -> str | None:
    times, shares = list(times), list(shares)
    if len(times) != len(shares):
        return f"{len(times)} times against {len(shares)} shares"
    if not 2 <= len(times) <= MAX_POINTS:
        return f"{len(times)} points; expected 2 to {MAX_POINTS}"
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in times + shares):
        return "a point is not a finite number"
    if times[0] != 0.0 or shares[0] != 0.0 or shares[-1] != 1.0:
        return f"the edge runs from ({times[0]:g}, {shares[0]:g}) to share {shares[-1]:g}; expected it to " \
               f"start at (0, 0) and end at share 1"
    if any(b <= a for a, b in zip(times, times[1:])):
        return "times are not strictly increasing"
    if any(b <= a for a, b in zip(shares, shares[1:])):
        return "shares are not strictly increasing"
    return None


def read_shape(path: Path = WAVEFORM_FILE) -> DriverShape:
    path = Path(path)
    try:
        document = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file; expected the driver shape that `jorocheck waveform` "
                            f"writes") from None
    except tomllib.TOMLDecodeError as error:
        raise WaveformError(f"{path}: not TOML ({error})") from None
    missing = [name for name in FIELDS if name not in document]
    if missing:
        raise WaveformError(f"{path}: no {', '.join(missing)}; expected {', '.join(FIELDS)}")
    points = document["points"]
    if not isinstance(points, list) or not all(isinstance(p, list) and len(p) == 2 for p in points):
        raise WaveformError(f"{path}: points must be a list of [time, share] pairs")
    return DriverShape(str(document["name"]), tuple(p[0] for p in points), tuple(p[1] for p in points),
                       path, str(document["run"]))


def pwl_text(points: list[tuple[float, float]]) -> str:
    """ngspice's PWL pairs, with a first point at t = 0 where the edge starts later."""
    if points[0][0] > 0:
        points = [(0.0, points[0][1])] + points
    return " ".join(f"{t:.9g} {v:.9g}" for t, v in points)
