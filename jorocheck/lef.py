from __future__ import annotations

import re
from pathlib import Path

from jorocheck.corners import kit_root
from jorocheck.errors import JorocheckError

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_SIZE = re.compile(rf"^SIZE\s+({_NUMBER})\s+BY\s+({_NUMBER})\s*;$")


class LefError(JorocheckError, ValueError):
    """A LEF file that does not hold what was expected, with the file and line."""


LEF_IN_KIT = Path("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")


def kit_lef() -> Path:
    return kit_root() / LEF_IN_KIT


def macro_sizes(lef_path: str | Path) -> dict[str, tuple[float, float]]:
    """MACRO name -> (W, H) in um from each MACRO's SIZE statement.

    Every MACRO must carry exactly one well-formed SIZE with positive W and H.
    """
    path = Path(lef_path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LefError(f"{path}: cannot read the LEF file ({error.strerror})") from None

    # MACRO blocks, one line at a time
    sizes: dict[str, tuple[float, float]] = {}
    macro: str | None = None
    macro_line = 0
    size: tuple[float, float] | None = None
    in_properties = False
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        tokens = line.split()
        where = f"{path}:{number}"
        if in_properties:
            # PROPERTYDEFINITIONS holds lines such as "MACRO NAME STRING ;" that are no macro.
            if tokens == ["END", "PROPERTYDEFINITIONS"]:
                in_properties = False
            continue
        if macro is None:
            if tokens[0] == "PROPERTYDEFINITIONS":
                in_properties = True
            elif tokens[0] == "MACRO":
                if len(tokens) != 2:
                    raise LefError(f"{where}: expected 'MACRO NAME', got {line!r}")
                macro, macro_line, size = tokens[1], number, None
                if macro in sizes:
                    raise LefError(f"{where}: MACRO {macro} is defined a second time")
            continue
        if tokens[0] == "SIZE":
            match = _SIZE.match(line)
            if match is None:
                raise LefError(f"{where}: in MACRO {macro}, expected 'SIZE W BY H ;', got {line!r}")
            if size is not None:
                raise LefError(f"{where}: MACRO {macro} has a second SIZE")
            width, height = float(match.group(1)), float(match.group(2))
            if not (width > 0 and height > 0):
                raise LefError(f"{where}: in MACRO {macro}, expected a positive SIZE W BY H, "
                               f"got {line!r}")
            size = (width, height)
        elif tokens == ["END", macro]:
            if size is None:
                raise LefError(f"{path}:{macro_line}: MACRO {macro} has no SIZE; "
                               f"expected 'SIZE W BY H ;' before 'END {macro}'")
            sizes[macro] = size
            macro = None

    # Blocks left open
    if macro is not None:
        raise LefError(f"{path}:{macro_line}: MACRO {macro} has no 'END {macro}' before the "
                       f"end of the file")
    if in_properties:
        raise LefError(f"{path}: PROPERTYDEFINITIONS has no 'END PROPERTYDEFINITIONS'")
    return sizes


def cell_area(cell: str, lef_path: str | Path | None = None) -> float:
    """W x H of the cell's MACRO in um^2, rounded to 1e-6 (the kit's LEF by default).

    Liberty's area has no unit of its own, and the kit's Liberty areas are this LEF outline, so
    our Liberty takes each cell's area from here.
    """
    path = Path(lef_path) if lef_path is not None else kit_lef()
    sizes = macro_sizes(path)
    if cell not in sizes:
        raise LefError(f"{path}: no MACRO {cell}; expected one with 'SIZE W BY H ;' "
                       f"({len(sizes)} macros in the file)")
    width, height = sizes[cell]
    return round(width * height, 6)
