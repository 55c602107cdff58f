from __future__ import annotations

from functools import lru_cache
from pathlib import Path

import jinja2

DECKS = Path(__file__).resolve().parents[2] / "decks"


@lru_cache(maxsize=1)
def _env() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(DECKS)), undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def render(template: str, **values) -> str:
    return _env().get_template(template).render(**values)


def num(x: float) -> str:
    """A number as the decks write it: enough digits that two grid points never print alike."""
    return f"{x:.9g}"
