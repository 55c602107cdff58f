"""The ngspice batch runner: self-contained decks in, parsed measurement records out.

Each worker thread drives one `ngspice -b` at a time in its own folder build/runs/wN/, beside
an unchanged copy of the kit's .spiceinit (which loads the PSP models and points ngspice at
the kit's model files), with PDK=ihp-sg13g2 and PDK_ROOT from the environment.

A result is cached under a key over the deck text, the kit's ngspice model files and
.spiceinit, and the ngspice version; the deck carries no path of the project, so a copy of
the project at another path finds the same entries.
"""
from __future__ import annotations

import functools
import hashlib
import itertools
import json
import os
import re
import shutil
import subprocess
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from jorocheck.netlist import KIT, NetlistError, kit_root
from jorocheck.spice.measure import MeasureError, Record, parse_records

NGSPICE_IN_KIT = Path("libs.tech/ngspice")
MODEL_DIRS = ("models", "osdi")
KEY_VERSION = b"jorocheck deck cache 1"

# Output that means the run did not give a result, though ngspice may still exit with 0.
# A floating node is not refused: ngspice reports a singular matrix, falls back to gmin and
# source stepping, then to a transient operating point, and carries on.
FATAL = [
    (re.compile(r"timestep too small", re.I), "the time step collapsed"),
    (re.compile(r"doAnalyses:"), "an analysis failed"),
    (re.compile(r"simulation\(s\) aborted"), "a simulation was aborted"),
    (re.compile(r"no such vector"), "a vector the deck needs does not exist"),
    (re.compile(r"is not available or has zero length"), "a vector the deck needs does not exist"),
    (re.compile(r"is not a valid .*ignored"), "ngspice ignored a line of the deck"),
    (re.compile(r"source stepping failed"), "the DC operating point did not converge (gmin and source stepping failed)"),
    (re.compile(r"singular matrix"), "the circuit has a singular matrix (a node without a DC path)"),
]
# Error lines that only mean a `meas` failed; its field is then printed empty (a None record value).
MEASURE_MISS = [
    re.compile(r"^Error: measure\s"),
    re.compile(r"^Error: &\S+: no such variable\.$"),
]
_ERROR_LINE = re.compile(r"^\s*error\b", re.I)


class SpiceRunError(Exception):
    """A deck that did not run to a complete result."""

    def __init__(self, message: str, deck: str | None = None, folder: Path | None = None,
                 log: Path | None = None, saved: Path | None = None):
        super().__init__(message)
        self.deck = deck
        self.folder = folder
        self.log = log
        self.saved = saved
        self.others: list[BaseException] = []


class CacheError(Exception):
    pass


@dataclass(frozen=True)
class Deck:
    name: str   # a label for logs, e.g. "delay/sg13g2_nor3_1/A/s0"
    text: str   # the whole self-contained deck


@dataclass
class RunResult:
    deck: str
    key: str
    records: list[Record]
    cached: bool
    cpu_seconds: float      # of this ngspice process; 0.0 for a cache hit (no process)
    wall_seconds: float     # likewise
    log_path: Path | None   # stdout of a fresh run; None for a cache hit


@dataclass
class RunStats:
    fresh: int = 0          # successful ngspice runs
    cached: int = 0         # cache hits
    failed: int = 0         # ngspice runs without a complete result
    cpu_seconds: float = 0.0   # CPU of every ngspice process this runner started
    wall_seconds: float = 0.0


def safe_name(name: str) -> str:
    return re.sub(r"[^A-Za-z0-9._-]+", "_", name).strip("_.") or "deck"


@functools.lru_cache(maxsize=None)
def _kit_digest(ngspice_dir: str) -> str:
    """SHA-256 over the kit's .spiceinit and every file under models/ and osdi/ (relative
    names and contents), once per process."""
    base = Path(ngspice_dir)
    files = [base / ".spiceinit"]
    for d in MODEL_DIRS:
        found = sorted(p for p in (base / d).rglob("*") if p.is_file())
        if not found:
            raise SpiceRunError(f"{base / d}: no files; expected the kit's ngspice {d}")
        files += found
    h = hashlib.sha256()
    for f in files:
        data = f.read_bytes()
        h.update(f.relative_to(base).as_posix().encode() + b"\0" + str(len(data)).encode() + b"\0")
        h.update(data)
    return h.hexdigest()


@functools.lru_cache(maxsize=None)
def _ngspice_version(exe: str) -> str:
    p = subprocess.run([exe, "-v"], stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if p.returncode != 0 or "ngspice" not in p.stdout:
        raise SpiceRunError(f"`{exe} -v` exited with {p.returncode} and printed {p.stdout[:200]!r}; "
                            "expected the ngspice version banner")
    return p.stdout


@dataclass(frozen=True)
class _Setup:
    exe: str
    spiceinit: Path
    env: dict
    prefix: bytes   # key material other than the deck text


def _setup() -> _Setup:
    exe = shutil.which("ngspice")
    if exe is None:
        raise SpiceRunError("ngspice not found on PATH; expected the ngspice executable")
    try:
        kit = kit_root()
    except NetlistError as e:
        raise SpiceRunError(str(e)) from None
    ngspice_dir = kit / NGSPICE_IN_KIT
    spiceinit = ngspice_dir / ".spiceinit"
    if not spiceinit.is_file():
        raise SpiceRunError(f"{spiceinit}: no such file; expected the kit's ngspice .spiceinit")
    env = dict(os.environ)
    env["PDK"] = KIT   # the machine's default PDK is another kit
    prefix = b"\0".join([KEY_VERSION, _kit_digest(str(ngspice_dir)).encode(),
                         _ngspice_version(exe).encode(), b""])
    return _Setup(exe, spiceinit, env, prefix)


def _problem(returncode: int, stdout: str, stderr: str) -> str | None:
    """Why a run gave no result, or None."""
    if returncode != 0:
        return f"ngspice exited with {returncode}" + _first_error(stderr)
    for stream, text in (("stdout", stdout), ("stderr", stderr)):
        for n, line in enumerate(text.splitlines(), start=1):
            for pattern, reason in FATAL:
                if pattern.search(line):
                    return f"{reason} ({stream} line {n}: {line.strip()!r})"
    for n, line in enumerate(stderr.splitlines(), start=1):
        if _ERROR_LINE.match(line) and not any(p.match(line) for p in MEASURE_MISS):
            return f"ngspice reported an error (stderr line {n}: {line.strip()!r})"
    return None


def _first_error(stderr: str) -> str:
    for line in stderr.splitlines():
        if line.strip():
            return f" ({line.strip()!r})"
    return ""


class Runner:
    def __init__(self, build_dir: Path, jobs: int | None = None, cache_dir: Path | None = None):
        self.build_dir = Path(build_dir)
        self.jobs = jobs if jobs is not None else (os.cpu_count() or 1)
        if self.jobs < 1:
            raise ValueError(f"jobs={self.jobs}; expected at least one worker")
        if cache_dir is None:
            env = os.environ.get("JOROCHECK_CACHE")
            cache_dir = Path(env) if env else self.build_dir / "cache"
        self.cache_dir = Path(cache_dir)
        self.stats = RunStats()
        self._lock = threading.Lock()

    def key(self, text: str, setup: _Setup | None = None) -> str:
        setup = setup or _setup()
        return hashlib.sha256(setup.prefix + text.encode("utf-8")).hexdigest()

    def cache_path(self, key: str) -> Path:
        return self.cache_dir / key[:2] / f"{key}.json"

    def run(self, decks: list[Deck]) -> list[RunResult]:
        """Run (or find in the cache) every deck; results in input order. Every deck is tried;
        then the first failure is raised, naming the others."""
        if not decks:
            return []
        setup = _setup()
        build = str(self.build_dir.resolve())
        for d in decks:
            if build in d.text:
                raise SpiceRunError(f"{d.name}: the deck names the build folder {build}; "
                                    "expected a self-contained deck without project paths", deck=d.name)
        numbers = itertools.count()
        local = threading.local()

        def start_worker():
            local.n = next(numbers)

        def one(deck: Deck) -> RunResult:
            return self._run_one(deck, local.n, setup)

        with ThreadPoolExecutor(max_workers=min(self.jobs, len(decks)), initializer=start_worker) as pool:
            futures = [pool.submit(one, d) for d in decks]
        errors = [f.exception() for f in futures if f.exception() is not None]
        if errors:
            first = errors[0]
            if len(errors) > 1 and isinstance(first, SpiceRunError):
                lines = [str(e) for e in errors[:10]]
                more = f"\n  ... and {len(errors) - 10} more" if len(errors) > 10 else ""
                combined = SpiceRunError(f"{len(errors)} of {len(decks)} decks failed:\n  " + "\n  ".join(lines)
                                         + more, first.deck, first.folder, first.log, first.saved)
                combined.others = errors[1:]
                raise combined from first
            raise first
        return [f.result() for f in futures]

    def _run_one(self, deck: Deck, n: int, setup: _Setup) -> RunResult:
        key = self.key(deck.text, setup)
        records = self._cache_get(key, deck.name)
        if records is not None:
            with self._lock:
                self.stats.cached += 1
            return RunResult(deck.name, key, records, True, 0.0, 0.0, None)

        folder = self.build_dir / "runs" / f"w{n}"
        folder.mkdir(parents=True, exist_ok=True)
        deck_path, log, err = folder / "deck.sp", folder / "deck.log", folder / "deck.err"
        for stale in (deck_path, log, err):
            stale.unlink(missing_ok=True)
        deck_path.write_bytes(deck.text.encode("utf-8"))
        shutil.copyfile(setup.spiceinit, folder / ".spiceinit")
        # stdout and stderr go to separate files: ngspice buffers stdout, so a shared file could
        # split a JC line around an error message.
        with open(log, "wb") as out, open(err, "wb") as errf:
            t0 = time.monotonic()
            proc = subprocess.Popen([setup.exe, "-b", deck_path.name], cwd=folder, env=setup.env,
                                    stdin=subprocess.DEVNULL, stdout=out, stderr=errf)
            _, status, usage = os.wait4(proc.pid, 0)
            wall = time.monotonic() - t0
        proc.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        stdout = log.read_text(encoding="utf-8", errors="replace")
        stderr = err.read_text(encoding="utf-8", errors="replace")

        problem = _problem(proc.returncode, stdout, stderr)
        if problem is None:
            try:
                records = parse_records(stdout, deck.name)
            except MeasureError as e:
                problem = f"{log.name} " + str(e).removeprefix(f"{deck.name}: ")
        if problem is not None:
            saved = self._keep_failed(deck, folder)
            with self._lock:
                self.stats.failed += 1
                self.stats.cpu_seconds += cpu
                self.stats.wall_seconds += wall
            raise SpiceRunError(f"{deck.name}: {problem}; worker folder {folder}, log {log} and {err.name}; "
                                f"deck and logs kept in {saved}", deck.name, folder, log, saved)
        self._cache_put(key, records)
        with self._lock:
            self.stats.fresh += 1
            self.stats.cpu_seconds += cpu
            self.stats.wall_seconds += wall
        return RunResult(deck.name, key, records, False, cpu, wall, log)

    def _keep_failed(self, deck: Deck, folder: Path) -> Path:
        saved = self.build_dir / "failed" / safe_name(deck.name)
        if saved.exists():
            shutil.rmtree(saved)
        saved.mkdir(parents=True)
        for name in ("deck.sp", "deck.log", "deck.err"):
            if (folder / name).exists():
                shutil.copy2(folder / name, saved / name)
        return saved

    def _cache_get(self, key: str, deck_name: str) -> list[Record] | None:
        path = self.cache_path(key)
        try:
            text = path.read_text(encoding="utf-8")
        except FileNotFoundError:
            return None
        expected = 'expected {"records": [{"id": <name>, "fields": {<field>: <number> or null}}]}'
        try:
            doc = json.loads(text)
            records = []
            for r in doc["records"]:
                fields = {}
                for k, v in r["fields"].items():
                    if v is not None and (isinstance(v, bool) or not isinstance(v, (int, float))):
                        raise TypeError(f"field {k} is {v!r}")
                    fields[str(k)] = None if v is None else float(v)
                if not isinstance(r["id"], str):
                    raise TypeError(f"record id {r['id']!r}")
                records.append(Record(r["id"], fields, deck_name))
        except (ValueError, KeyError, TypeError, AttributeError) as e:
            raise CacheError(f"{path}: unreadable cache entry ({e}); {expected}; delete it to run the deck again") \
                from None
        return records

    def _cache_put(self, key: str, records: list[Record]) -> None:
        path = self.cache_path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        doc = {"records": [{"id": r.id, "fields": r.fields} for r in records]}
        fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{key[:12]}.", suffix=".tmp")
        try:
            with os.fdopen(fd, "w", encoding="utf-8") as f:
                json.dump(doc, f, allow_nan=False)
            os.replace(tmp, path)
        except BaseException:
            Path(tmp).unlink(missing_ok=True)
            raise
