from pathlib import Path


def _stat(pid: int) -> tuple[str, str, int] | None:
    """Name, state and parent pid of a process, or None once it is gone."""
    try:
        text = (Path("/proc") / str(pid) / "stat").read_text()
    except OSError:
        return None
    name = text[text.index("(") + 1:text.rindex(")")]
    state, parent = text[text.rindex(")") + 2:].split()[:2]
    return name, state, int(parent)


def deck_children(parent: int) -> list[int]:
    """The ngspice children of parent that run a deck (`ngspice -b deck.sp`). A run first reads
    the version banner (`ngspice -v`), which has no worker folder and ends at once, so it is
    not one of them."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        info = _stat(int(entry.name))
        if info is None or info[0] != "ngspice" or info[2] != parent:
            continue
        try:
            args = (entry / "cmdline").read_bytes().split(b"\0")
        except OSError:
            continue
        if b"-b" in args[1:]:
            found.append(int(entry.name))
    return found


def is_ngspice(pid: int) -> bool:
    """True while pid is an ngspice that has not ended (a zombie has ended)."""
    info = _stat(pid)
    return info is not None and info[0] == "ngspice" and info[1] != "Z"
