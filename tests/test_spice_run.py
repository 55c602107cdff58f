import contextlib
import json
import os
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from jorocheck.corners import kit_root
from jorocheck.errors import JorocheckError
from jorocheck.netlist import cell_subckt
from jorocheck.spice import run as run_module
from jorocheck.spice.run import CacheError, Deck, Runner, SpiceRunError, safe_name
from ngspice_procs import deck_children, is_ngspice
from project_copy import ROOT


def nor3_deck(loads, *, threads=True, title="nor3_1 A fall", window=1e-9, max_step=None, netlist_extra="",
              measure_node="y", end=True, declared=None):
    """A delay deck of the kit's nor3_1: input A rises, one transient per load (by `alter`)."""
    control = ["set num_threads=1"] if threads else []
    tran = f"tran {window / 1000:.6g} {window:.6g}"
    if max_step is not None:
        tran += f" 0 {max_step:.6g}"
    for i, load in enumerate(loads):
        control += [f"alter cl {load:.6g}",
                    tran,
                    f"meas tran d trig v(a) val=0.6 rise=1 targ v({measure_node}) val=0.6 fall=1",
                    f'echo "JC p{i} d=$&d"',
                    "destroy all"]
    if end:
        control.append(f'echo "JC_END {len(loads) if declared is None else declared}"')
    return "\n".join([
        f"* {title}",
        ".lib cornerMOSlv.lib mos_tt",
        cell_subckt("sg13g2_nor3_1").rstrip("\n"),
        ".temp 25",
        "vdd vdd 0 1.2",
        "vb b 0 0",
        "vc c 0 0",
        "va a 0 pwl(0 0 1e-10 0 1.31e-10 1.2)",
        "x1 y a b c vdd 0 sg13g2_nor3_1",
        "cl y 0 1e-15",
        netlist_extra,
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


LOADS_20 = [1e-15 * (1 + 2 * i) for i in range(20)]


def cache_entries(cache_dir):
    return sorted(cache_dir.rglob("*.json")) if cache_dir.exists() else []


def forbid_subprocess(monkeypatch):
    def popen(*args, **kwargs):
        raise AssertionError("a cached deck started a subprocess")
    monkeypatch.setattr(run_module.subprocess, "Popen", popen)


def worker_folders(build):
    runs = build / "runs"
    return sorted(p.name for p in runs.iterdir()) if runs.exists() else []


@pytest.mark.spice
def test_dr5_two_runs_at_once_each_use_one_core(tmp_path):
    decks = [Deck(f"delay/sg13g2_nor3_1/A/s{i}", nor3_deck(LOADS_20, title=f"nor3_1 A fall {i}"))
             for i in range(2)]
    runner = Runner(tmp_path / "build", jobs=2, cache_dir=tmp_path / "cache")
    start = time.monotonic()
    results = runner.run(decks)
    elapsed = time.monotonic() - start
    assert [result.deck for result in results] == [deck.name for deck in decks]
    for result in results:
        assert not result.cached
        assert result.wall_seconds > 0.5
        assert abs(result.cpu_seconds - result.wall_seconds) <= 0.25 * result.wall_seconds, \
            (result.cpu_seconds, result.wall_seconds)
        assert result.cpu_seconds <= 1.3 * result.wall_seconds
        delays = [record.require("d") for record in result.records]
        assert len(delays) == 20
        assert delays == sorted(delays)

    # the two ran at the same time, each in its own worker folder
    assert elapsed < 0.75 * sum(result.wall_seconds for result in results)
    pid = os.getpid()
    assert {result.log_path.parent.name for result in results} == {f"{pid}-w0", f"{pid}-w1"}
    assert runner.stats.fresh == 2
    assert runner.stats.cpu_seconds == pytest.approx(sum(result.cpu_seconds for result in results))


@pytest.mark.spice
def test_dr5_without_num_threads_ngspice_uses_two_threads(tmp_path, monkeypatch):
    # The reason for `set num_threads=1` in every deck: ngspice starts two OpenMP threads by
    # default and does not read OMP_NUM_THREADS.
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    deck = Deck("delay/sg13g2_nor3_1/A/default_threads", nor3_deck(LOADS_20, threads=False))
    (result,) = Runner(tmp_path / "build", jobs=1, cache_dir=tmp_path / "cache").run([deck])
    assert result.cpu_seconds > 1.3 * result.wall_seconds, (result.cpu_seconds, result.wall_seconds)


@pytest.mark.spice
def test_fresh_run_folder_and_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")   # the machine's default; the runner must set ihp-sg13g2
    deck = Deck("delay/sg13g2_nor3_1/A/env", nor3_deck([1e-15, 1e-14]))
    folder = tmp_path / "build" / "runs" / f"{os.getpid()}-w0"
    seen = {}

    def look(done, total, cpu_seconds):
        # the worker folder is removed when run() ends, after the last progress call
        seen.update({name: (folder / name).read_bytes() for name in ("deck.sp", ".spiceinit", "deck.log")})

    (result,) = Runner(tmp_path / "build", jobs=1, cache_dir=tmp_path / "cache", progress=look).run([deck])
    assert result.log_path == folder / "deck.log"
    assert seen["deck.sp"].decode() == deck.text
    spiceinit = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    assert seen[".spiceinit"] == spiceinit.read_bytes()
    assert "JC_END 2" in seen["deck.log"].decode()
    assert result.records[0].require("d") < result.records[1].require("d")
    assert worker_folders(tmp_path / "build") == []


@pytest.mark.spice
def test_cache_hits_without_subprocess_in_any_build_dir(tmp_path, monkeypatch):
    cache = tmp_path / "cache"
    deck = Deck("delay/sg13g2_nor3_1/A/cache", nor3_deck([1e-15, 3e-15]))
    (first,) = Runner(tmp_path / "build", jobs=1, cache_dir=cache).run([deck])
    assert not first.cached
    assert cache_entries(cache) == [cache / first.key[:2] / f"{first.key}.json"]

    forbid_subprocess(monkeypatch)
    again = Runner(tmp_path / "build", jobs=1, cache_dir=cache)
    (second,) = again.run([deck])
    assert second.cached and second.key == first.key
    assert second.records == first.records
    assert second.log_path is None and second.cpu_seconds == 0.0
    assert (again.stats.fresh, again.stats.cached, again.stats.failed) == (0, 1, 0)

    elsewhere = Runner(tmp_path / "other" / "build", jobs=1, cache_dir=cache)
    (third,) = elsewhere.run([deck])
    assert third.cached and third.key == first.key and third.records == first.records
    assert not (tmp_path / "other" / "build" / "runs").exists()


@pytest.mark.spice
def test_dr11_one_key_from_two_project_paths(tmp_path, monkeypatch):
    deck = Deck("delay/sg13g2_nor3_1/A/dr11", nor3_deck([2e-15]))
    # each copy with its own cache: both run, one key
    a = Runner(tmp_path / "project" / "build", jobs=1, cache_dir=tmp_path / "project" / "build" / "cache").run([deck])
    b = Runner(tmp_path / "copy" / "x" / "build", jobs=1,
               cache_dir=tmp_path / "copy" / "x" / "build" / "cache").run([deck])
    assert not a[0].cached and not b[0].cached
    assert a[0].key == b[0].key
    assert a[0].records == b[0].records
    # one cache for both copies, as $JOROCHECK_CACHE gives: the copy hits
    monkeypatch.setenv("JOROCHECK_CACHE", str(tmp_path / "project" / "build" / "cache"))
    forbid_subprocess(monkeypatch)
    c = Runner(tmp_path / "third" / "build", jobs=1).run([deck])
    assert c[0].cached and c[0].key == a[0].key


BAD_DECKS = {
    "syntax": (nor3_deck([1e-15], netlist_extra="c2 y 0 1e-15 bogus"), "exited with 1"),
    "ignored_line": (nor3_deck([1e-15], netlist_extra="r1 y"), "ngspice ignored a line"),
    "floating_node": (nor3_deck([1e-15], netlist_extra="c2 y q 1e-15\nc3 q 0 1e-15"), "singular matrix"),
    "missing_vector": (nor3_deck([1e-15], measure_node="zz"), "vector the deck needs"),
    "no_jc_end": (nor3_deck([1e-15], end=False), "without 'JC_END"),
    "count_mismatch": (nor3_deck([1e-15], declared=2), "JC_END declares 2 records"),
}


@pytest.mark.spice
@pytest.mark.parametrize("case", sorted(BAD_DECKS))
def test_failing_deck_raises_and_writes_no_cache_entry(case, tmp_path):
    text, reason = BAD_DECKS[case]
    build, cache = tmp_path / "build", tmp_path / "cache"
    runner = Runner(build, jobs=1, cache_dir=cache)
    name = f"bad/sg13g2_nor3_1/{case}"
    with pytest.raises(SpiceRunError) as e:
        runner.run([Deck(name, text)])
    message = str(e.value)
    saved = build / "failed" / safe_name(name)
    assert name in message and reason in message and "\n" not in message
    assert str(saved / "deck.log") in message and e.value.log == saved / "deck.log"
    assert e.value.saved == saved
    # the failed deck's worker folder stays, as the run left it
    folder = build / "runs" / f"{os.getpid()}-w0"
    assert e.value.folder == folder and (folder / "deck.sp").read_text() == text
    assert (saved / "deck.sp").read_text() == text
    assert (saved / "deck.log").exists() and (saved / "deck.err").exists()
    assert cache_entries(cache) == []
    assert (runner.stats.fresh, runner.stats.failed) == (0, 1)


@pytest.mark.spice
def test_good_deck_beside_a_failing_one_is_kept(tmp_path):
    cache = tmp_path / "cache"
    good = Deck("good", nor3_deck([1e-15]))
    bad = Deck("bad", nor3_deck([1e-15], end=False))
    runner = Runner(tmp_path / "build", jobs=2, cache_dir=cache)
    with pytest.raises(SpiceRunError, match="bad: .*without 'JC_END") as e:
        runner.run([bad, good])
    assert e.value.deck == "bad"
    assert len(cache_entries(cache)) == 1
    assert (runner.stats.fresh, runner.stats.failed) == (1, 1)


@pytest.mark.spice
def test_two_failures_raise_one_line(tmp_path):
    decks = [Deck("bad1", nor3_deck([1e-15], end=False)), Deck("bad2", nor3_deck([2e-15], end=False))]
    with pytest.raises(SpiceRunError) as e:
        Runner(tmp_path / "build", jobs=2, cache_dir=tmp_path / "cache").run(decks)
    message = str(e.value)
    assert message.startswith("2 of 2 decks failed; first: bad1: ") and "\n" not in message
    assert isinstance(e.value, JorocheckError)
    assert e.value.deck == "bad1" and [other.deck for other in e.value.others] == ["bad2"]
    assert worker_folders(tmp_path / "build") != []
    for name in ("bad1", "bad2"):
        assert (tmp_path / "build" / "failed" / name / "deck.log").is_file()


@pytest.mark.spice
def test_failure_messages_cite_their_own_copy(tmp_path):
    build = tmp_path / "build"
    decks = [Deck("first/bad", nor3_deck([1e-15], end=False)),
             Deck("second/bad", nor3_deck([2e-15], declared=2))]
    with pytest.raises(SpiceRunError) as e:
        Runner(build, jobs=1, cache_dir=tmp_path / "cache").run(decks)
    first, (second,) = e.value, e.value.others
    for error, deck in ((first, decks[0]), (second, decks[1])):
        log = build / "failed" / safe_name(deck.name) / "deck.log"
        assert error.log == log and str(log) in str(error)
        assert str(build / "runs") not in str(error)
        assert (log.parent / "deck.sp").read_text() == deck.text
    assert "JC_END" not in first.log.read_text()
    assert "JC_END 2" in second.log.read_text()


@pytest.mark.spice
def test_failed_measure_is_none_not_a_failure(tmp_path):
    text = nor3_deck([1e-15]).replace('echo "JC p0 d=$&d"', 'meas tran m when v(y)=5\necho "JC p0 d=$&d m=$&m"')
    (result,) = Runner(tmp_path / "build", jobs=1, cache_dir=tmp_path / "cache").run([Deck("miss", text)])
    assert result.records[0].fields["m"] is None
    assert result.records[0].require("d") > 0


@pytest.mark.spice
def test_corrupt_cache_entry_fails_naming_it(tmp_path):
    runner = Runner(tmp_path / "build", jobs=1, cache_dir=tmp_path / "cache")
    deck = Deck("corrupt", nor3_deck([1e-15]))
    path = runner.cache_path(runner.key(deck.text))
    path.parent.mkdir(parents=True)
    path.write_text('{"records": [{"id": "p0", "fields": {"d": "fast"}}]}')
    with pytest.raises(CacheError, match=f"{path}.*field d"):
        runner.run([deck])


def edit_value(entry):
    entry["records"][0]["fields"]["d"] *= 1.01


def drop_record(entry):
    del entry["records"][-1]


def drop_checksum(entry):
    del entry["sha256"]


@pytest.mark.spice
@pytest.mark.parametrize("damage", [edit_value, drop_record, drop_checksum])
def test_damaged_cache_entry_is_refused_naming_it(tmp_path, monkeypatch, damage):
    cache = tmp_path / "cache"
    deck = Deck("damaged", nor3_deck([1e-15, 3e-15]))
    (first,) = Runner(tmp_path / "build", jobs=1, cache_dir=cache).run([deck])
    path = cache / first.key[:2] / f"{first.key}.json"
    entry = json.loads(path.read_text())
    damage(entry)
    path.write_text(json.dumps(entry))

    forbid_subprocess(monkeypatch)
    with pytest.raises(CacheError) as e:
        Runner(tmp_path / "build", jobs=1, cache_dir=cache).run([deck])
    assert str(e.value).startswith(f"{path}: ") and "delete it to run the deck again" in str(e.value)
    assert isinstance(e.value, JorocheckError)


@pytest.mark.spice
def test_deck_with_a_project_path_fails(tmp_path):
    build = tmp_path / "build"
    build.mkdir()
    text = nor3_deck([1e-15]).replace("* nor3_1 A fall", f".include {build.resolve()}/netlists/x.sp")
    with pytest.raises(SpiceRunError, match="names the build folder"):
        Runner(build, jobs=1, cache_dir=tmp_path / "cache").run([Deck("path", text)])


def test_cache_dir_default_and_environment(tmp_path, monkeypatch):
    monkeypatch.delenv("JOROCHECK_CACHE", raising=False)
    assert Runner(tmp_path / "b").cache_dir == tmp_path / "b" / "cache"
    assert Runner(tmp_path / "b").jobs == os.cpu_count()
    monkeypatch.setenv("JOROCHECK_CACHE", str(tmp_path / "shared"))
    assert Runner(tmp_path / "b").cache_dir == tmp_path / "shared"
    assert Runner(tmp_path / "b", cache_dir=tmp_path / "c").cache_dir == tmp_path / "c"


def test_zero_jobs_fails(tmp_path):
    with pytest.raises(ValueError, match="jobs=0"):
        Runner(tmp_path, jobs=0)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceRunError, match="ngspice not found on PATH"):
        Runner(tmp_path / "build", jobs=1).run([Deck("x", "* x\n.end\n")])


def test_wrong_pdk_root_fails(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SpiceRunError, match="nokit.*ihp-sg13g2"):
        Runner(tmp_path / "build", jobs=1).run([Deck("x", "* x\n.end\n")])


def test_no_decks_no_work(tmp_path):
    assert Runner(tmp_path / "build", jobs=1).run([]) == []


def test_safe_name():
    assert safe_name("delay_sg13g2_nor3_1_A_s0") == "delay_sg13g2_nor3_1_A_s0"
    assert safe_name("delay/sg13g2_nor3_1/A/s0").startswith("delay_sg13g2_nor3_1_A_s0-")
    assert safe_name("../..").startswith("deck-")
    # two side states of one arc that read alike once cleaned keep their own folders
    first, second = (f"delay/sg13g2_a21oi_1/B1-Y/{state}/grid0/x1/0" for state in ("A1&!A2", "!A1&A2"))
    assert safe_name(first) != safe_name(second)
    assert "/" not in safe_name(first) and "&" not in safe_name(first)


def a21oi_all_high_op(options: str) -> str:
    """sg13g2_a21oi_1 with A1 and A2 high, then B1 raised too (the leakage deck's last two states): at
    abstol=gmin=1e-18 the second operating point fails gmin and source stepping, and ngspice prints the
    last iterate (about 59 nW of 'leakage')."""
    return "\n".join([
        "* a21oi_1 leakage, all inputs high",
        ".lib cornerMOSlv.lib mos_tt",
        cell_subckt("sg13g2_a21oi_1").rstrip("\n"),
        ".temp 25",
        f".option {options}",
        "vdd vdd 0 1.2",
        "va1 a1 0 1.2",
        "va2 a2 0 1.2",
        "vb1 b1 0 0",
        "x1 y a1 a2 b1 vdd 0 sg13g2_a21oi_1",
        ".control",
        "set num_threads=1",
        "op",
        "destroy all",
        "alter @vb1[dc] = 1.2",
        "op",
        "let p = -1.2*i(vdd) - 1.2*i(va1) - 1.2*i(va2) - 1.2*i(vb1)",
        'echo "JC s7 p=$&p"',
        'echo "JC_END 1"',
        ".endc",
        ".end",
        "",
    ])


@pytest.mark.spice
def test_unconverged_operating_point_fails(tmp_path):
    runner = Runner(tmp_path / "build", jobs=1, cache_dir=tmp_path / "cache")
    with pytest.raises(SpiceRunError, match="did not converge"):
        runner.run([Deck("op/unconverged", a21oi_all_high_op("abstol=1e-18 gmin=1e-18 reltol=1e-6"))])
    assert cache_entries(tmp_path / "cache") == []
    # the leakage deck's own settings converge, to tens of pW
    (result,) = runner.run([Deck("op/converged", a21oi_all_high_op("abstol=1e-16 gmin=1e-15 reltol=1e-6"))])
    assert 10e-12 < result.records[0].require("p") < 1e-9


@pytest.mark.spice
def test_progress_after_each_deck(tmp_path):
    cache = tmp_path / "cache"
    done = Deck("progress/cached", nor3_deck([1e-15]))
    Runner(tmp_path / "build", jobs=1, cache_dir=cache).run([done])
    calls = []
    busy = threading.Lock()

    def progress(count, total, cpu_seconds):
        assert busy.acquire(blocking=False), "two progress calls at once"
        calls.append((count, total, cpu_seconds))
        busy.release()

    runner = Runner(tmp_path / "build", jobs=2, cache_dir=cache, progress=progress)
    decks = [done, Deck("progress/fresh", nor3_deck([2e-15])), Deck("progress/bad", nor3_deck([3e-15], end=False))]
    with pytest.raises(SpiceRunError, match="progress/bad"):
        runner.run(decks)
    assert [(count, total) for count, total, _ in calls] == [(1, 3), (2, 3), (3, 3)]
    seconds = [cpu_seconds for _, _, cpu_seconds in calls]
    assert seconds == sorted(seconds)
    assert seconds[-1] == runner.stats.cpu_seconds > 0


# SEVERAL PROCESSES

TWO_PROCESSES = """
import json, os, sys
from pathlib import Path
from jorocheck.spice.run import Deck, Runner
build, decks, cache = Path(sys.argv[1]), json.loads(Path(sys.argv[2]).read_text()), Path(sys.argv[3])
results = Runner(build, jobs=2, cache_dir=cache).run([Deck(*deck) for deck in decks])
folders = sorted({result.log_path.parent.name for result in results})
records = [[result.deck, [[record.id, record.fields] for record in result.records]] for result in results]
print(json.dumps({"pid": os.getpid(), "folders": folders, "records": records}))
"""


@pytest.mark.spice
def test_two_processes_in_one_build_folder(tmp_path):
    build, cache = tmp_path / "build", tmp_path / "cache"
    groups = [[(f"two/p{k}/s{i}", nor3_deck(LOADS_20[:8], title=f"nor3_1 A fall {k} {i}")) for i in range(2)]
              for k in range(2)]
    processes = []
    for k, decks in enumerate(groups):
        listing = tmp_path / f"decks{k}.json"
        listing.write_text(json.dumps(decks))
        processes.append(subprocess.Popen([sys.executable, "-c", TWO_PROCESSES, str(build), str(listing),
                                           str(cache)], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                          text=True))
    outputs = [process.communicate() for process in processes]

    reference = Runner(tmp_path / "reference", jobs=2, cache_dir=tmp_path / "reference" / "cache")
    for process, (stdout, stderr), decks in zip(processes, outputs, groups):
        assert process.returncode == 0, stderr
        report = json.loads(stdout)
        assert report["pid"] == process.pid
        assert report["folders"] and all(name.startswith(f"{process.pid}-w") for name in report["folders"])
        expected = [[result.deck, [[record.id, record.fields] for record in result.records]]
                    for result in reference.run([Deck(*deck) for deck in decks])]
        assert report["records"] == expected
    assert (build / "runs").is_dir() and worker_folders(build) == []


SIGTERM_RUN = """
import sys
from pathlib import Path
from jorocheck.spice.run import Deck, Runner, raise_on_sigterm
raise_on_sigterm()
build = Path(sys.argv[1])
Runner(build, jobs=1, cache_dir=build / "cache").run([Deck("long", Path(sys.argv[2]).read_text())])
"""


@contextlib.contextmanager
def long_run(script, build, tmp_path):
    """A run of one long deck in a child Python, yielded once the ngspice of its deck has
    started; whatever is left of both is killed afterwards."""
    deck = tmp_path / "long.sp"
    deck.write_text(nor3_deck([1e-15], window=2e-7, max_step=1e-12))   # about half a minute of ngspice
    process = subprocess.Popen([sys.executable, "-c", script, str(build), str(deck)], cwd=ROOT,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    children = []
    try:
        for _ in range(3000):
            children = deck_children(process.pid)
            if children or process.poll() is not None:
                break
            time.sleep(0.01)
        assert children, f"no ngspice deck run started (exit status {process.poll()})"
        runs = (build / "runs").resolve()
        assert all(Path(os.readlink(f"/proc/{pid}/cwd")).parent == runs for pid in children), children
        yield process, children
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
        for pid in children:
            if is_ngspice(pid):
                os.kill(pid, signal.SIGKILL)


@pytest.mark.spice
def test_sigterm_ends_the_ngspice_children_first(tmp_path):
    build = tmp_path / "build"
    with long_run(SIGTERM_RUN, build, tmp_path) as (process, children):
        process.send_signal(signal.SIGTERM)
        for _ in range(1000):
            if process.poll() is not None:
                break
            time.sleep(0.01)
        assert process.returncode == 128 + signal.SIGTERM, process.returncode
        for _ in range(100):
            if not any(is_ngspice(pid) for pid in children):
                break
            time.sleep(0.01)
        assert not any(is_ngspice(pid) for pid in children), f"ngspice {children} outlived its parent"
        assert not (build / "failed").exists()


# SIGNALS HELD WHILE DECKS RUN

def held_until_stopped(self, deck, setup, state):
    """A deck without ngspice that ends only when its run is stopped."""
    for _ in range(60000):
        if state.stopping:
            raise run_module._Stopped()
        time.sleep(0.001)
    raise AssertionError(f"{deck.name}: its run was never stopped")


def signalled_deck(signum, to_thread):
    """A held deck whose first run sends signum, to its own worker thread or to the process."""
    sent = []

    def run_one(self, deck, setup, state):
        if not sent:
            sent.append(deck.name)
            if to_thread:
                signal.pthread_kill(threading.get_ident(), signum)
            else:
                os.kill(os.getpid(), signum)
        return held_until_stopped(self, deck, setup, state)
    return run_one


@pytest.fixture
def handlers():
    before = {signum: signal.getsignal(signum) for signum in run_module.HELD_SIGNALS}
    yield before
    for signum, handler in before.items():
        signal.signal(signum, handler)


HELD_DECKS = [Deck("held/a", "* a\n"), Deck("held/b", "* b\n"), Deck("held/c", "* c\n")]


@pytest.mark.parametrize("to_thread", [True, False])
def test_sigint_in_a_run_raises_once_its_workers_have_ended(tmp_path, monkeypatch, handlers, to_thread):
    monkeypatch.setattr(Runner, "_run_one", signalled_deck(signal.SIGINT, to_thread))
    threads = threading.active_count()
    with pytest.raises(KeyboardInterrupt):
        Runner(tmp_path / "build", jobs=2).run(HELD_DECKS)
    assert threading.active_count() == threads
    assert signal.getsignal(signal.SIGINT) is handlers[signal.SIGINT]


@pytest.mark.parametrize("to_thread", [True, False])
def test_sigterm_in_a_run_reaches_the_handler_it_had_before(tmp_path, monkeypatch, handlers, to_thread):
    run_module.raise_on_sigterm()
    cli_handler = signal.getsignal(signal.SIGTERM)
    monkeypatch.setattr(Runner, "_run_one", signalled_deck(signal.SIGTERM, to_thread))
    with pytest.raises(run_module.Terminated) as e:
        Runner(tmp_path / "build", jobs=2).run(HELD_DECKS)
    assert e.value.code == 128 + signal.SIGTERM
    assert signal.getsignal(signal.SIGTERM) is cli_handler


def test_a_handler_that_returns_leaves_the_stopped_run_an_error(tmp_path, monkeypatch, handlers):
    calls = []
    signal.signal(signal.SIGTERM, lambda signum, frame: calls.append(signum))
    monkeypatch.setattr(Runner, "_run_one", signalled_deck(signal.SIGTERM, True))
    with pytest.raises(SpiceRunError) as e:
        Runner(tmp_path / "build", jobs=2).run(HELD_DECKS)
    assert str(e.value) == ("the run was stopped by SIGTERM before its 3 decks ended; the decks that "
                            "finished are in the cache")
    assert calls == [signal.SIGTERM]


def test_an_ignored_signal_stays_ignored_and_the_handlers_come_back(tmp_path, monkeypatch, handlers):
    signal.signal(signal.SIGTERM, signal.SIG_IGN)
    seen = []

    def run_one(self, deck, setup, state):
        seen.append((signal.getsignal(signal.SIGINT), signal.getsignal(signal.SIGTERM)))
        return run_module.RunResult(deck.name, "", [], True, 0.0, 0.0, None)
    monkeypatch.setattr(Runner, "_run_one", run_one)
    results = Runner(tmp_path / "build", jobs=2).run(HELD_DECKS)
    assert [result.deck for result in results] == [deck.name for deck in HELD_DECKS]
    assert all(sigint not in (handlers[signal.SIGINT], None) and sigterm is signal.SIG_IGN
               for sigint, sigterm in seen), seen
    assert signal.getsignal(signal.SIGINT) is handlers[signal.SIGINT]
    assert signal.getsignal(signal.SIGTERM) is signal.SIG_IGN


def test_a_run_outside_the_main_thread_leaves_the_handlers_alone(tmp_path, monkeypatch, handlers):
    seen, failures = [], []

    def run_one(self, deck, setup, state):
        seen.append(signal.getsignal(signal.SIGINT))
        return run_module.RunResult(deck.name, "", [], True, 0.0, 0.0, None)

    def run():
        try:
            Runner(tmp_path / "build", jobs=2).run(HELD_DECKS)
        except BaseException as error:
            failures.append(error)
    monkeypatch.setattr(Runner, "_run_one", run_one)
    thread = threading.Thread(target=run)
    thread.start()
    thread.join()
    assert not failures and seen == [handlers[signal.SIGINT]] * len(HELD_DECKS)


# A run in a child Python, sent SIGTERM at each line its main thread runs from the making of the
# thread pool on, one line a run, until 20 signals have landed in the wait for its decks.
SIGTERM_SWEEP = """
import signal, sys, threading
from pathlib import Path
sys.path.insert(0, "tests")
from jorocheck.spice.run import Deck, Runner, Terminated, raise_on_sigterm
from test_spice_run import held_until_stopped

raise_on_sigterm()
Runner._run_one = held_until_stopped

build, in_wait = Path(sys.argv[1]), 0
for line in range(1, 5001):
    count, place, counting = 0, None, False
    def tracer(frame, event, arg):
        global count, place, counting
        code = frame.f_code
        if event == "call" and code.co_name == "__init__" and code.co_filename.endswith("futures/thread.py"):
            counting = True
        if event == "line" and counting:
            count += 1
            if count == line:
                place = Path(code.co_filename).name + ":" + code.co_name
                signal.raise_signal(signal.SIGTERM)
        return tracer
    sys.settrace(tracer)
    try:
        Runner(build, jobs=2).run([Deck("held/a", "* a\\n"), Deck("held/b", "* b\\n")])
        outcome = "returned"
    except Terminated as stop:
        outcome = stop.code
    finally:
        sys.settrace(None)
    print(line, place.replace(" ", "_") if place else None, outcome, threading.active_count(), flush=True)
    in_wait += place == "run.py:_wait"
    if in_wait == 20:
        break
"""


def test_sigterm_at_each_line_of_a_run_ends_it(tmp_path):
    out, err = tmp_path / "sweep.out", tmp_path / "sweep.err"
    with open(out, "w") as stdout, open(err, "w") as stderr:
        process = subprocess.Popen([sys.executable, "-c", SIGTERM_SWEEP, str(tmp_path / "build")], cwd=ROOT,
                                   stdout=stdout, stderr=stderr)
        try:
            for _ in range(12000):
                if process.poll() is not None:
                    break
                time.sleep(0.01)
        finally:
            if process.poll() is None:
                process.kill()
            process.wait()
    stdout = out.read_text()
    assert process.returncode == 0, f"the sweep did not end (exit {process.returncode}); last lines " \
                                    f"{stdout.splitlines()[-3:]}, stderr {err.read_text()[-500:]!r}"
    rows = [row.split() for row in stdout.splitlines()]
    assert [int(row[0]) for row in rows] == list(range(1, len(rows) + 1))
    wrong = [row for row in rows if row[2:] != [str(128 + signal.SIGTERM), "1"]]
    assert not wrong, wrong[:5]
    places = {row[1] for row in rows}
    assert {"thread.py:submit", "_base.py:add_done_callback", "run.py:_wait"} <= places, places


# ENTRIES BOUND TO THEIR DECK

@pytest.mark.spice
def test_an_entry_copied_over_another_decks_entry_is_refused(tmp_path, monkeypatch):
    cache = tmp_path / "cache"
    first, second = Deck("copied/a", nor3_deck([1e-15])), Deck("copied/b", nor3_deck([4e-15]))
    results = Runner(tmp_path / "build", jobs=2, cache_dir=cache).run([first, second])
    assert results[0].records[0].require("d") != results[1].records[0].require("d")
    target = cache / results[1].key[:2] / f"{results[1].key}.json"
    shutil.copyfile(cache / results[0].key[:2] / f"{results[0].key}.json", target)

    forbid_subprocess(monkeypatch)
    with pytest.raises(CacheError) as e:
        Runner(tmp_path / "build", jobs=1, cache_dir=cache).run([second])
    assert str(e.value).startswith(f"{target}: holds the records of another deck")
    assert "copied/b" in str(e.value) and "delete it to run the deck again" in str(e.value)


# A CACHE THAT CANNOT BE WRITTEN

def test_a_cache_named_by_a_file_fails_before_the_first_deck(tmp_path, monkeypatch):
    named = tmp_path / "cache.txt"
    named.write_text("")
    monkeypatch.setenv("JOROCHECK_CACHE", str(named))
    forbid_subprocess(monkeypatch)
    with pytest.raises(CacheError) as e:
        Runner(tmp_path / "build", jobs=1).run([Deck("unwritable", nor3_deck([1e-15]))])
    assert str(e.value) == f"{named} (JOROCHECK_CACHE): not a folder; expected the deck cache folder"


def test_a_cache_folder_that_refuses_files_fails_before_the_first_deck(tmp_path, monkeypatch):
    import tempfile

    def denied(*args, **kwargs):
        raise PermissionError(13, "Permission denied")
    forbid_subprocess(monkeypatch)
    monkeypatch.setattr(tempfile, "mkstemp", denied)
    cache = tmp_path / "read-only"
    with pytest.raises(CacheError) as e:
        Runner(tmp_path / "build", jobs=1, cache_dir=cache).run([Deck("unwritable", nor3_deck([1e-15]))])
    assert str(e.value).startswith(f"{cache}: the deck cache cannot be written (Permission denied)")


# WORKER FOLDERS OF KILLED RUNS

SIGKILL_RUN = """
import sys
from pathlib import Path
from jorocheck.spice.run import Deck, Runner
build = Path(sys.argv[1])
Runner(build, jobs=1, cache_dir=build / "cache").run([Deck("long", Path(sys.argv[2]).read_text())])
"""


@pytest.mark.spice
def test_a_later_run_removes_the_worker_folders_of_killed_runs_and_their_ngspice(tmp_path):
    build = tmp_path / "build"
    with long_run(SIGKILL_RUN, build, tmp_path) as (process, children):
        process.kill()
        process.wait()
        killed = build / "runs" / f"{process.pid}-w0"
        assert killed.is_dir() and all(is_ngspice(pid) for pid in children)

        # pid 1 is alive, so its folder stays
        living = build / "runs" / "1-w0"
        living.mkdir()
        Runner(build, jobs=1, cache_dir=build / "cache").run([Deck("later", nor3_deck([1e-15]))])
        assert not killed.exists() and living.is_dir()
        assert not any(is_ngspice(pid) for pid in children), f"ngspice {children} outlived the later run"
