from __future__ import annotations

import contextlib
import functools
import hashlib
import itertools
import json
import math
import os
import queue
import re
import shutil
import signal
import subprocess
import tempfile
import threading
import time
from collections.abc import Callable
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from jorocheck.corners import KitError, kit_root, load_kit
from jorocheck.errors import JorocheckError
from jorocheck.files import replace_file
from jorocheck.spice.measure import MeasureError, Record, parse_records

NGSPICE_IN_KIT = Path("libs.tech/ngspice")
MODEL_DIRS = ("models", "osdi")
KEY_VERSION = b"jorocheck deck cache 3"
WORKER_FOLDER = re.compile(r"([0-9]+)-w[0-9]+")   # build/runs/PID-wN

# Output that means the run did not give a result, though ngspice may still exit with 0.
# A floating node is refused by its singular matrix line. ngspice would otherwise fall back to
# gmin and source stepping, then to a transient operating point, and carry on.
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

# Worker folders claimed by the runs of this process, so two runs in one process never share one
_CLAIM_LOCK = threading.Lock()
_CLAIMED: set[Path] = set()

# Signals that a run() in the main thread holds back while its decks run (see _signals_held)
HELD_SIGNALS = (signal.SIGINT, signal.SIGTERM)
# How often the waiting main thread looks for a held signal. The kernel may hand a signal to a
# worker thread, and the main thread then runs its handler only when it next wakes.
SIGNAL_POLL_SECONDS = 0.05


# ERRORS

class SpiceRunError(JorocheckError):
    """A deck that did not run to a complete result."""

    def __init__(self, message: str, deck: str | None = None, folder: Path | None = None,
                 log: Path | None = None, saved: Path | None = None):
        super().__init__(message)
        self.deck = deck
        self.folder = folder    # worker folder, left as the deck's run left it
        self.log = log          # the kept copy of the deck's stdout
        self.saved = saved      # build/failed/NAME/
        self.others: list[BaseException] = []


class CacheError(JorocheckError):
    pass


class Terminated(SystemExit):
    """SIGTERM, raised in the main thread."""


class _Stopped(Exception):
    """A deck abandoned because its run() was ended."""


# RESULTS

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
    log_path: Path | None   # stdout of a fresh run, removed with its worker folder; None if cached


@dataclass
class RunStats:
    fresh: int = 0          # successful ngspice runs
    cached: int = 0         # cache hits
    failed: int = 0         # ngspice runs without a complete result
    cpu_seconds: float = 0.0   # CPU of every ngspice process this runner started
    wall_seconds: float = 0.0


def raise_on_sigterm() -> None:
    """Make SIGTERM raise Terminated in the main thread, as SIGINT raises KeyboardInterrupt, so a
    run that is ended kills its ngspice children on the way out."""
    def handler(signum, frame):
        raise Terminated(128 + signum)
    signal.signal(signal.SIGTERM, handler)


@contextlib.contextmanager
def _signals_held():
    """SIGINT and SIGTERM are only noted while the worker threads of a run are alive. The run
    stops its decks, joins its threads and then delivers each noted signal again under the handler
    it had before. Raised where it lands, the exception can leave a pool lock held that a worker
    needs to finish (concurrent.futures.wait takes the futures' conditions one at a time), and the
    join never returns. Handlers can be set only in the main thread, and an ignored signal stays
    ignored."""
    noted: list[int] = []
    if threading.current_thread() is not threading.main_thread():
        yield noted
        return

    def note(signum, frame):
        noted.append(signum)

    before = {}
    for signum in HELD_SIGNALS:
        handler = signal.getsignal(signum)
        if handler is not None and handler is not signal.SIG_IGN:
            before[signum] = signal.signal(signum, note)
    try:
        yield noted
    finally:
        for signum, handler in before.items():
            signal.signal(signum, handler)
        for signum in dict.fromkeys(noted):
            signal.raise_signal(signum)   # runs the handler it had before, here


def safe_name(name: str) -> str:
    """A folder name for a deck. Side states such as A1&!A2 and !A1&A2 read alike once cleaned,
    so a cleaned name carries a short hash of the whole name to keep two decks apart."""
    clean = re.sub(r"[^A-Za-z0-9._-]+", "_", name).strip("_.") or "deck"
    if clean == name:
        return clean
    return f"{clean}-{hashlib.sha256(name.encode()).hexdigest()[:8]}"


# SETUP

@functools.lru_cache(maxsize=None)
def _kit_digest(ngspice_dir: str) -> str:
    """SHA-256 over the kit's .spiceinit and every file under models/ and osdi/ (relative
    names and contents), once per process."""
    base = Path(ngspice_dir)
    files = [base / ".spiceinit"]
    for folder in MODEL_DIRS:
        found = sorted(p for p in (base / folder).rglob("*") if p.is_file())
        if not found:
            raise SpiceRunError(f"{base / folder}: no files; expected the kit's ngspice {folder}")
        files += found
    digest = hashlib.sha256()
    for path in files:
        data = path.read_bytes()
        digest.update(path.relative_to(base).as_posix().encode() + b"\0" + str(len(data)).encode() + b"\0")
        digest.update(data)
    return digest.hexdigest()


def kit_models_digest() -> str:
    return _kit_digest(str(kit_root() / NGSPICE_IN_KIT))


@functools.lru_cache(maxsize=None)
def _ngspice_version(exe: str) -> str:
    banner = subprocess.run([exe, "-v"], stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if banner.returncode != 0 or "ngspice" not in banner.stdout:
        raise SpiceRunError(f"`{exe} -v` exited with {banner.returncode} and printed "
                            f"{banner.stdout[:200]!r}; expected the ngspice version banner")
    return banner.stdout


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
    except KitError as error:
        raise SpiceRunError(str(error)) from None
    ngspice_dir = kit / NGSPICE_IN_KIT
    spiceinit = ngspice_dir / ".spiceinit"
    if not spiceinit.is_file():
        raise SpiceRunError(f"{spiceinit}: no such file; expected the kit's ngspice .spiceinit")
    env = dict(os.environ)
    env["PDK"] = load_kit()   # the machine's default PDK is another kit
    prefix = b"\0".join([KEY_VERSION, _kit_digest(str(ngspice_dir)).encode(),
                         _ngspice_version(exe).encode(), b""])
    return _Setup(exe, spiceinit, env, prefix)


def simulator_digest() -> str:
    """SHA-256 of what a deck's result depends on besides its text: the cache format, the kit's
    models and the ngspice version."""
    return hashlib.sha256(_setup().prefix).hexdigest()


# OUTPUT CHECKS

def _problem(returncode: int, stdout: str, stderr: str) -> str | None:
    """Why a run gave no result, or None."""
    if returncode != 0:
        return f"ngspice exited with {returncode}" + _first_error(stderr)
    for stream, text in (("deck.log", stdout), ("deck.err", stderr)):
        for n, line in enumerate(text.splitlines(), start=1):
            for pattern, reason in FATAL:
                if pattern.search(line):
                    return f"{reason} ({stream} line {n}: {line.strip()!r})"
    for n, line in enumerate(stderr.splitlines(), start=1):
        if _ERROR_LINE.match(line) and not any(p.match(line) for p in MEASURE_MISS):
            return f"ngspice reported an error (deck.err line {n}: {line.strip()!r})"
    return None


def _first_error(stderr: str) -> str:
    for line in stderr.splitlines():
        if line.strip():
            return f" ({line.strip()!r})"
    return ""


def _checksum(key: str, records: list) -> str:
    canonical = json.dumps([key, records], sort_keys=True, separators=(",", ":"), allow_nan=False)
    return hashlib.sha256(canonical.encode("utf-8")).hexdigest()


# ABANDONED WORKER FOLDERS

def _alive(pid: int) -> bool:
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return True
    return stat[stat.rindex(")") + 2] != "Z"


def _ngspice_in(folders: set[Path]) -> list[int]:
    """Running ngspice processes whose working folder is one of folders."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() != "ngspice":
                continue
            cwd = Path(os.readlink(entry / "cwd"))
        except OSError:
            continue
        if cwd in folders:
            found.append(int(entry.name))
    return found


def clear_abandoned(build_dir: Path) -> None:
    """Remove the worker folders of runs whose process is gone (ended by SIGKILL, say), after
    ending any ngspice still running in them. Folders of live processes are left alone."""
    runs = Path(build_dir) / "runs"
    if not runs.is_dir():
        return
    abandoned = [folder for folder in runs.iterdir()
                 if (match := WORKER_FOLDER.fullmatch(folder.name)) and not _alive(int(match[1]))]
    if not abandoned:
        return

    # An orphaned ngspice keeps writing into its folder, so it is ended before the folder goes.
    orphans = _ngspice_in({folder.resolve() for folder in abandoned})
    for pid in orphans:
        try:
            os.kill(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
    deadline = time.monotonic() + 5.0
    while any(_alive(pid) for pid in orphans) and time.monotonic() < deadline:
        time.sleep(0.02)

    for folder in abandoned:
        shutil.rmtree(folder, ignore_errors=True)


# RUNNER

@dataclass
class _RunState:
    """What the worker threads of one run() share with its main thread."""
    lock: threading.Lock = field(default_factory=threading.Lock)
    stopping: bool = False
    live: set[int] = field(default_factory=set)          # pids of running ngspice children
    folders: list[Path] = field(default_factory=list)    # worker folders claimed
    kept: set[Path] = field(default_factory=set)         # worker folders of failed decks
    local: threading.local = field(default_factory=threading.local)


class Runner:
    def __init__(self, build_dir: Path, jobs: int | None = None, cache_dir: Path | None = None,
                 progress: Callable[[int, int, float], None] | None = None):
        self.build_dir = Path(build_dir)
        self.jobs = jobs if jobs is not None else (os.cpu_count() or 1)
        if self.jobs < 1:
            raise ValueError(f"jobs={self.jobs}; expected at least one worker")
        self.cache_named = ""
        if cache_dir is None:
            named = os.environ.get("JOROCHECK_CACHE")
            self.cache_named = " (JOROCHECK_CACHE)" if named else ""
            cache_dir = Path(named) if named else self.build_dir / "cache"
        self.cache_dir = Path(cache_dir)
        self.progress = progress   # progress(done, total, cpu_seconds) after each deck
        self.stats = RunStats()
        self._lock = threading.Lock()
        self._ready = False

    def key(self, text: str, setup: _Setup | None = None) -> str:
        setup = setup or _setup()
        return hashlib.sha256(setup.prefix + text.encode("utf-8")).hexdigest()

    def cache_path(self, key: str) -> Path:
        return self.cache_dir / key[:2] / f"{key}.json"

    def prepare(self) -> None:
        """Before the first deck: the cache must take entries, and the worker folders of ended
        processes go."""
        if self._ready:
            return
        where = f"{self.cache_dir}{self.cache_named}"
        if self.cache_dir.exists() and not self.cache_dir.is_dir():
            raise CacheError(f"{where}: not a folder; expected the deck cache folder")
        try:
            self.cache_dir.mkdir(parents=True, exist_ok=True)
            handle, probe = tempfile.mkstemp(dir=self.cache_dir, prefix=".write-check-")
            os.close(handle)
            os.unlink(probe)
        except OSError as error:
            raise CacheError(f"{where}: the deck cache cannot be written ({error.strerror or error}); "
                             f"expected a writable folder") from None
        clear_abandoned(self.build_dir)
        self._ready = True

    def run(self, decks: list[Deck]) -> list[RunResult]:
        """Run (or find in the cache) every deck; results in input order. Every deck is tried,
        then the failures are raised as one error."""
        if not decks:
            return []
        setup = _setup()
        self.prepare()
        build = str(self.build_dir.resolve())
        for deck in decks:
            if build in deck.text:
                raise SpiceRunError(f"{deck.name}: the deck names the build folder {build}; "
                                    "expected a self-contained deck without project paths", deck=deck.name)

        state = _RunState()
        finished = False
        with _signals_held() as noted:
            pool = ThreadPoolExecutor(max_workers=min(self.jobs, len(decks)))
            try:
                try:
                    futures = [pool.submit(self._run_one, deck, setup, state) for deck in decks]
                    finished = self._wait(futures, noted)
                finally:
                    if not finished:
                        # Kill the children before the pool is joined. Python joins the pool's
                        # threads at exit too, and would wait for every running ngspice to finish.
                        self._stop(state)
                    pool.shutdown(wait=True, cancel_futures=not finished)
            finally:
                self._release(state)
        if not finished:
            # A signal stopped the decks, was delivered again on the way out of _signals_held,
            # and its handler returned.
            raise SpiceRunError(f"the run was stopped by {', '.join(signal.Signals(n).name for n in noted)} "
                                f"before its {len(decks)} decks ended; the decks that finished are in the "
                                "cache")

        errors = [f.exception() for f in futures if f.exception() is not None]
        unexpected = [error for error in errors if not isinstance(error, SpiceRunError)]
        if unexpected:
            raise unexpected[0]
        if len(errors) == 1:
            raise errors[0]
        if errors:
            first = errors[0]
            combined = SpiceRunError(f"{len(errors)} of {len(decks)} decks failed; first: {first}",
                                     first.deck, first.folder, first.log, first.saved)
            combined.others = errors[1:]
            raise combined from first
        return [f.result() for f in futures]

    def _wait(self, futures: list[Future], noted: list[int]) -> bool:
        """Wait for every future, or until a signal is noted; True if every future finished."""
        ended: queue.SimpleQueue[Future] = queue.SimpleQueue()
        for future in futures:
            future.add_done_callback(ended.put)
        for done in range(1, len(futures) + 1):
            while True:
                if noted:
                    return False
                try:
                    ended.get(timeout=SIGNAL_POLL_SECONDS)
                    break
                except queue.Empty:
                    pass
            if self.progress is not None:
                with self._lock:
                    cpu = self.stats.cpu_seconds
                self.progress(done, len(futures), cpu)
        return True

    def _stop(self, state: _RunState) -> None:
        # A pid in state.live is not reaped yet (its worker waits with WNOWAIT first), so the pid
        # cannot belong to another process.
        with state.lock:
            state.stopping = True
            for pid in state.live:
                os.kill(pid, signal.SIGKILL)

    def _claim_folder(self, state: _RunState) -> Path:
        runs = self.build_dir / "runs"
        with _CLAIM_LOCK:
            for n in itertools.count():
                folder = runs / f"{os.getpid()}-w{n}"
                if folder.resolve() not in _CLAIMED:
                    break
            _CLAIMED.add(folder.resolve())
        with state.lock:
            state.folders.append(folder)
        return folder

    def _release(self, state: _RunState) -> None:
        with _CLAIM_LOCK:
            _CLAIMED.difference_update(folder.resolve() for folder in state.folders)
        for folder in state.folders:
            if folder not in state.kept:
                shutil.rmtree(folder, ignore_errors=True)

    def _run_one(self, deck: Deck, setup: _Setup, state: _RunState) -> RunResult:
        if state.stopping:
            raise _Stopped()
        key = self.key(deck.text, setup)
        records = self._cache_get(key, deck.name)
        if records is not None:
            with self._lock:
                self.stats.cached += 1
            return RunResult(deck.name, key, records, True, 0.0, 0.0, None)

        # Write the deck
        folder = getattr(state.local, "folder", None)
        if folder is None:
            folder = state.local.folder = self._claim_folder(state)
        folder.mkdir(parents=True, exist_ok=True)
        deck_path, log, err = folder / "deck.sp", folder / "deck.log", folder / "deck.err"
        for stale in (deck_path, log, err):
            stale.unlink(missing_ok=True)
        deck_path.write_bytes(deck.text.encode("utf-8"))
        shutil.copyfile(setup.spiceinit, folder / ".spiceinit")

        # Run ngspice
        # stdout and stderr go to separate files: ngspice buffers stdout, so a shared file could
        # split a JC line around an error message.
        with open(log, "wb") as out, open(err, "wb") as err_file:
            with state.lock:
                if state.stopping:
                    raise _Stopped()
                start = time.monotonic()
                process = subprocess.Popen([setup.exe, "-b", deck_path.name], cwd=folder, env=setup.env,
                                           stdin=subprocess.DEVNULL, stdout=out, stderr=err_file)
                state.live.add(process.pid)
            os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOWAIT)
            with state.lock:
                state.live.discard(process.pid)
            _, status, usage = os.wait4(process.pid, 0)
            wall = time.monotonic() - start
        process.returncode = os.waitstatus_to_exitcode(status)
        if state.stopping:
            raise _Stopped()
        cpu = usage.ru_utime + usage.ru_stime

        # Check the output
        stdout = log.read_text(encoding="utf-8", errors="replace")
        stderr = err.read_text(encoding="utf-8", errors="replace")
        problem = _problem(process.returncode, stdout, stderr)
        if problem is None:
            try:
                records = parse_records(stdout, deck.name)
            except MeasureError as error:
                problem = f"{log.name} " + str(error).removeprefix(f"{deck.name}: ")
        if problem is not None:
            # The next deck of this worker goes to a new folder, so this one keeps the failed run.
            saved = self._keep_failed(deck, folder)
            with state.lock:
                state.kept.add(folder)
            state.local.folder = None
            with self._lock:
                self.stats.failed += 1
                self.stats.cpu_seconds += cpu
                self.stats.wall_seconds += wall
            raise SpiceRunError(f"{deck.name}: {problem}; log {saved / log.name}",
                                deck.name, folder, saved / log.name, saved)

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

    # CACHE

    def _cache_get(self, key: str, deck_name: str) -> list[Record] | None:
        path = self.cache_path(key)
        try:
            text = path.read_text(encoding="utf-8")
        except FileNotFoundError:
            return None
        except OSError as error:
            raise CacheError(f"{path}: cannot read the cache entry ({error.strerror})") from None
        again = "delete it to run the deck again"
        expected = ('expected {"key": <deck key>, "records": [{"id": <name>, "fields": {<field>: <number> or '
                    'null}}], "count": <records>, "sha256": <checksum>}')
        try:
            entry = json.loads(text)
            records = []
            for record in entry["records"]:
                fields = {}
                for name, value in record["fields"].items():
                    if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                              or not math.isfinite(value)):
                        raise TypeError(f"field {name} is {value!r}")
                    fields[str(name)] = None if value is None else float(value)
                if not isinstance(record["id"], str):
                    raise TypeError(f"record id {record['id']!r}")
                records.append(Record(record["id"], fields, deck_name))
            stored_key, count, checksum = entry.get("key"), entry.get("count"), entry.get("sha256")
        except (ValueError, KeyError, TypeError, AttributeError) as error:
            raise CacheError(f"{path}: unreadable cache entry ({error}); {expected}; {again}") from None
        if stored_key is None or checksum is None or count is None:
            raise CacheError(f"{path}: no deck key, checksum or record count; {expected}; {again}")
        if stored_key != key:
            raise CacheError(f"{path}: holds the records of another deck (key {str(stored_key)[:16]}...), "
                             f"not of {deck_name}; {again}")
        if type(count) is not int or count != len(records):
            raise CacheError(f"{path}: holds {len(records)} records but its count is {count!r}; {again}")
        if checksum != _checksum(key, entry["records"]):
            raise CacheError(f"{path}: checksum does not match its records; {again}")
        return records

    def _cache_put(self, key: str, records: list[Record]) -> None:
        values = [{"id": record.id, "fields": record.fields} for record in records]
        entry = {"key": key, "records": values, "count": len(values), "sha256": _checksum(key, values)}
        path = self.cache_path(key)
        try:
            replace_file(path, json.dumps(entry, allow_nan=False))
        except OSError as error:
            raise CacheError(f"{path}: cannot write the cache entry ({error.strerror})") from None
