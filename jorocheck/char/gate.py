"""Gate G2 (jorocheck architecture, section 1): a table of our Liberty, interpolated at a point never used to
build it, lies within arc_error_pct or arc_error_ps of a fresh ngspice run, whichever is looser.
The bars are the specification's, read from the locked limits file."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS_FILE = Path("signoff/jorocheck.limits.toml")


class GateError(ValueError):
    pass


@dataclass(frozen=True)
class Limits:
    arc_error_pct: float
    arc_error_ps: float


def load_limits(path: Path = LIMITS_FILE) -> Limits:
    try:
        data = tomllib.loads(Path(path).read_text())
        lim = data["limits"]
        return Limits(float(lim["arc_error_pct"]), float(lim["arc_error_ps"]))
    except FileNotFoundError:
        raise GateError(f"{path}: no limits file; expected the locked specification limits") from None
    except (KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as e:
        raise GateError(f"{path}: expected [limits] arc_error_pct and arc_error_ps ({e})") from None


def allowed(reference: float, limits: Limits) -> float:
    """The allowed |ours - reference| in s."""
    return max(limits.arc_error_pct / 100.0 * abs(reference), limits.arc_error_ps * 1e-12)


# An error exactly at the bar passes; the difference of two binary floats near 1e-10 s carries rounding
# of about 1e-15 relative, so the comparison allows 1e-9 of the bar for it.
ROUNDING = 1e-9


def within(ours: float, reference: float, limits: Limits) -> bool:
    return abs(ours - reference) <= allowed(reference, limits) * (1 + ROUNDING)


def miss_ratio(ours: float, reference: float, limits: Limits) -> float:
    """|error| over the allowed error: above 1 misses."""
    return abs(ours - reference) / allowed(reference, limits)
