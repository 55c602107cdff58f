import io
import json
import os
import shutil
import signal
import subprocess
import sys
import time

import pytest

from jorocheck.cli import BUILT_CORNERS, Progress, new_run_id

from ngspice_procs import deck_children, is_ngspice
from project_copy import ROOT, copy_tracked

CORNER = BUILT_CORNERS[0]


def jorocheck(args, cwd, env=None, **kwargs):
    env = {**os.environ, "PYTHONPATH": str(cwd), **(env or {})}
    env.pop("JOROCHECK_CACHE", None)
    return subprocess.run([sys.executable, "-m", "jorocheck.cli", *args], cwd=cwd, env=env,
                          capture_output=True, text=True, **kwargs)


def one_line(stderr: str) -> str:
    """The error: the last line on stderr, after progress lines only, and no traceback."""
    lines = [line for line in stderr.splitlines() if line.strip()]
    assert lines and "Traceback" not in stderr, stderr
    assert all(line.startswith("jorocheck: ") for line in lines), stderr
    return lines[-1]


@pytest.fixture
def project(tmp_path):
    copy = tmp_path / "project"
    copy_tracked(copy)
    return copy


# ERRORS A USER MEETS

@pytest.mark.parametrize("command", ["characterise", "lib", "findings", "run"])
def test_unknown_corner_is_one_line_naming_corners_toml(project, command):
    result = jorocheck([command, "--corner", "typ_9V_25C"], project)
    assert result.returncode != 0
    line = one_line(result.stderr)
    assert "corners.toml: unknown corner 'typ_9V_25C'; expected one of typ_1p20V_25C" in line


def test_missing_pdk_root_is_one_line_naming_pdk_root(project):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    result = subprocess.run([sys.executable, "-m", "jorocheck.cli", "characterise"], cwd=project,
                            env={**env, "PYTHONPATH": str(project)}, capture_output=True, text=True)
    assert result.returncode != 0
    line = one_line(result.stderr)
    assert "PDK_ROOT is not set" in line and "corners.toml" not in line


def test_unknown_cell_is_one_line(project):
    result = jorocheck(["characterise", "--cells", "sg13g2_nand9_1"], project)
    assert result.returncode != 0
    assert "unknown cell sg13g2_nand9_1" in one_line(result.stderr)


def test_debug_prints_the_traceback(project):
    result = jorocheck(["characterise", "--corner", "typ_9V_25C", "--debug"], project)
    assert result.returncode != 0
    assert "Traceback" in result.stderr
    assert result.stderr.rstrip().splitlines()[-1].startswith("jorocheck: ")


def test_failed_characterise_leaves_the_run_record_alone(project):
    record = project / "build" / "run.json"
    record.parent.mkdir(parents=True)
    record.write_text('{"id": "earlier run", "host": "h", "cores": 1}\n')
    # G2's bars are read inside the characterisation, after the run has an id
    (project / "signoff" / "jorocheck.limits.toml").unlink()
    result = jorocheck(["characterise"], project)
    assert result.returncode != 0
    assert "jorocheck.limits.toml" in one_line(result.stderr)
    assert record.read_text() == '{"id": "earlier run", "host": "h", "cores": 1}\n'


@pytest.mark.built
@pytest.mark.parametrize("earlier", [False, True], ids=["no earlier liberty", "earlier liberty kept"])
def test_lib_with_a_reader_missing_leaves_no_liberty(project, tmp_path, earlier):
    built = ROOT / "build"
    shutil.copytree(built / "char", project / "build" / "char")
    shutil.copy2(built / "run.json", project / "build" / "run.json")
    out = project / "build" / "lib" / CORNER / f"jorocheck_{CORNER}.lib"
    left_out = out.parent / "left_out.csv"
    if earlier:
        out.parent.mkdir(parents=True)
        out.write_text("earlier\n")
        left_out.write_text("earlier\n")

    # a PATH that holds yosys but no sta
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "yosys").symlink_to(shutil.which("yosys"))
    result = jorocheck(["lib"], project, env={"PATH": str(bin_dir)})
    assert result.returncode != 0
    assert "sta is not on PATH" in one_line(result.stderr)
    if earlier:
        assert out.read_text() == "earlier\n" and left_out.read_text() == "earlier\n"
    else:
        assert not out.exists() and not left_out.exists()
    assert [p.name for p in out.parent.iterdir()] == (["jorocheck_" + CORNER + ".lib", "left_out.csv"]
                                                      if earlier else [])


@pytest.mark.built
def test_lib_names_the_run_of_its_records_and_refuses_records_of_two_runs(project):
    shutil.copytree(ROOT / "build" / "char", project / "build" / "char")
    (project / "build" / "run.json").write_text('{"id": "a run that failed later"}\n')
    nor3 = project / "build" / "char" / CORNER / "sg13g2_nor3_1.json"
    run = json.loads(nor3.read_text())["run"]
    result = jorocheck(["lib", "-q"], project)
    assert result.returncode == 0, result.stderr
    header = (project / "build" / "lib" / CORNER / f"jorocheck_{CORNER}.lib").read_text().splitlines()[1]
    assert f"run {run}." in header and "failed" not in header

    record = json.loads(nor3.read_text())
    record["run"] = "another run"
    nor3.write_text(json.dumps(record))
    for command in ("lib", "findings"):
        result = jorocheck([command, "-q"], project)
        assert result.returncode != 0
        line = one_line(result.stderr)
        assert f"the records of {CORNER} come from more than one run" in line and "another run" in line


# SAFE RUNS

def test_a_second_run_in_one_clone_refuses_naming_the_first_and_sigterm_ends_ngspice(project):
    env = {**os.environ, "PYTHONPATH": str(project)}
    env.pop("JOROCHECK_CACHE", None)
    first = subprocess.Popen([sys.executable, "-m", "jorocheck.cli", "characterise", "--cells", "sg13g2_nor3_1",
                              "--jobs", "1", "-q"], cwd=project, env=env, stdout=subprocess.PIPE,
                             stderr=subprocess.PIPE, text=True)
    try:
        children = []
        for _ in range(600):                   # polls of 0.05 s: the first deck starts within seconds
            children = deck_children(first.pid)
            if children or first.poll() is not None:
                break
            time.sleep(0.05)
        assert children, f"no ngspice child of the first run: {first.poll()} {first.stderr.read() if first.poll() is not None else ''}"

        second = jorocheck(["characterise", "--cells", "sg13g2_nor3_1", "-q"], project, timeout=300)
        assert second.returncode != 0
        line = one_line(second.stderr)
        assert f"pid {first.pid}" in line and "jorocheck.lock" in line

        first.send_signal(signal.SIGTERM)
        first.wait(timeout=60)
        assert first.returncode == 128 + signal.SIGTERM
        assert "ended by SIGTERM; its ngspice runs were stopped" in one_line(first.stderr.read())
        for _ in range(100):
            if not any(is_ngspice(c) for c in children):
                break
            time.sleep(0.05)
        assert not any(is_ngspice(c) for c in children), "an ngspice child outlived the ended run"
    finally:
        if first.poll() is None:
            first.kill()
            first.wait()
    assert not (project / "build" / "run.json").exists()


def test_progress_prints_each_tenth_of_a_stage_and_is_silenced_by_quiet():
    stream = io.StringIO()
    progress = Progress(False, stream)
    progress.corner = CORNER
    for done in range(1, 21):
        progress("grid, round 0", done, 20, 1.5 * done)
    lines = stream.getvalue().splitlines()
    assert len(lines) == 11                     # the first deck, then each tenth
    assert lines[0] == f"jorocheck: {CORNER} grid, round 0: 1 of 20 decks, 2 core-s"
    assert lines[1] == f"jorocheck: {CORNER} grid, round 0: 2 of 20 decks, 3 core-s"
    assert lines[-1] == f"jorocheck: {CORNER} grid, round 0: 20 of 20 decks, 30 core-s"

    quiet = io.StringIO()
    silent = Progress(True, quiet)
    silent("grid, round 0", 20, 20, 1.0)
    silent.say("anything")
    assert quiet.getvalue() == ""


# BAD INPUTS

def test_run_on_a_changed_grid_hash_fails_in_one_line_before_any_deck(project):
    path = project / "grids" / f"{CORNER}.toml"
    text = path.read_text()
    line = next(line for line in text.splitlines() if line.startswith('"decks/three_state.sp.j2" = '))
    path.write_text(text.replace(line, f'"decks/three_state.sp.j2" = "{"0" * 64}"'))
    result = jorocheck(["run", "--jobs", "1"], project, timeout=120)
    assert result.returncode == 1
    line = one_line(result.stderr)
    assert f"grids/{CORNER}.toml:" in line and "decks/three_state.sp.j2 changed since the grid was refined" in line
    assert not (project / "build" / "cache").exists()


@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_jobs_below_one_is_a_usage_error_naming_the_option(project, jobs):
    result = jorocheck(["characterise", "--jobs", jobs], project, timeout=60)
    assert result.returncode == 2
    assert "argument --jobs" in result.stderr and "internal error" not in result.stderr
    assert not (project / "build").exists()


def test_a_deck_cache_that_is_a_file_fails_in_one_line_before_the_first_deck(project):
    cache = project / "not-a-folder"
    cache.write_text("")
    env = {**os.environ, "PYTHONPATH": str(project), "JOROCHECK_CACHE": str(cache)}
    result = subprocess.run([sys.executable, "-m", "jorocheck.cli", "characterise", "--cells", "sg13g2_nor3_1",
                             "--jobs", "1"], cwd=project, env=env, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    line = one_line(result.stderr)
    assert f"{cache} (JOROCHECK_CACHE): not a folder" in line and "internal error" not in line
    assert not (project / "build" / "runs").exists()


def test_run_ids_are_unique_and_read_back_from_a_liberty_header(tmp_path):
    from types import SimpleNamespace
    from jorocheck.ring.flow import liberty_run_id
    ids = [new_run_id() for _ in range(3)]
    assert len(set(ids)) == 3
    comment = f"Generated by jorocheck lib (jorocheck/liberty/write.py), run {ids[1]}. Do not edit."
    assert liberty_run_id(SimpleNamespace(comment=comment, path=tmp_path / "ours.lib")) == ids[1]


# SETUP ON A FRESH CLONE

def test_make_run_on_a_fresh_clone_first_makes_the_venv(project):
    assert not (project / ".venv").exists()
    result = subprocess.run(["make", "-n", "run"], cwd=project, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = result.stdout
    assert "-m venv .venv" in text and "pip install -q -e '.[test]'" in text
    assert text.index("pip install") < text.index("jorocheck.cli run")


def test_make_installs_again_only_when_pyproject_changes(project):
    stamp = project / ".venv" / "installed"
    (project / ".venv" / "bin").mkdir(parents=True)
    (project / ".venv" / "bin" / "python").symlink_to(sys.executable)
    shutil.copy2(project / "pyproject.toml", stamp)
    os.utime(stamp, (1, 1))      # older than pyproject.toml, as in a copy whose file times moved

    # PYTHON=false makes an install attempt fail at once; JOROCHECK=true stands in for the flow
    same = subprocess.run(["make", "run", "PYTHON=false", "JOROCHECK=true"], cwd=project,
                          capture_output=True, text=True)
    assert same.returncode == 0, same.stdout + same.stderr
    assert "pip install" not in same.stdout and stamp.stat().st_mtime > 1

    stamp.write_text("an older pyproject.toml\n")
    os.utime(stamp, (1, 1))
    changed = subprocess.run(["make", "run", "PYTHON=false", "JOROCHECK=true"], cwd=project,
                             capture_output=True, text=True)
    assert changed.returncode != 0 and "pip install" in changed.stdout


# FINDINGS AND WATCH

def test_record_of_a_subset_is_refused(project):
    record = project / "tests" / "expected" / f"findings_{CORNER}.csv"
    before = record.read_bytes()
    result = jorocheck(["findings", "--record", "--cells", "sg13g2_nor3_1"], project)
    assert result.returncode != 0
    assert "the regression record holds every cell" in one_line(result.stderr)
    assert record.read_bytes() == before


def test_watch_of_nothing_is_refused(project):
    result = jorocheck(["watch"], project)
    assert result.returncode != 0 and "name what to watch" in one_line(result.stderr)


def test_watch_without_findings_fails(project):
    (project / "build").mkdir()
    (project / "build" / "run.json").write_text(json.dumps({"id": "R"}))
    result = jorocheck(["watch", "--pins"], project)
    assert result.returncode != 0 and "run `jorocheck findings` first" in one_line(result.stderr)


def test_watch_of_findings_from_another_run_is_refused(project):
    report = project / "build" / "report" / CORNER
    report.mkdir(parents=True)
    doc = {"corner": CORNER, "run": "OLD", "bound": 0.25, "cells": ["c"], "tables": [], "pins": [], "record": [],
           "senses": []}
    (report / "findings.json").write_text(json.dumps(doc))
    (project / "build" / "run.json").write_text(json.dumps({"id": "NEW"}))
    result = jorocheck(["watch", "--pins"], project)
    assert result.returncode != 0
    assert "run OLD; expected typ_1p20V_25C, run NEW" in one_line(result.stderr)
