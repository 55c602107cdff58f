import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from project_copy import ROOT, copy_tracked

CORNER = "typ_1p20V_25C"


@pytest.mark.built
def test_copy_at_another_path_runs_no_deck(tmp_path):
    cache = ROOT / "build" / "cache"
    entries = list(cache.rglob("*.json")) if cache.is_dir() else []
    assert entries, f"{cache}: no cache entries; expected the results of `jorocheck characterise`"
    copy = tmp_path / "elsewhere" / "jorocheck"
    copy_tracked(copy)
    shutil.copytree(cache, copy / "build" / "cache")
    assert not (copy / "build" / "char").exists()

    env = {k: v for k, v in os.environ.items() if k != "JOROCHECK_CACHE"}
    env["PYTHONPATH"] = str(copy)
    where = subprocess.run([sys.executable, "-c", "import jorocheck.spice.run as m; print(m.__file__)"],
                           cwd=copy, env=env, capture_output=True, text=True)
    assert where.returncode == 0, where.stderr
    assert Path(where.stdout.strip()).resolve() == (copy / "jorocheck" / "spice" / "run.py").resolve()

    p = subprocess.run([sys.executable, "-m", "jorocheck.cli", "characterise", "--corner", CORNER],
                       cwd=copy, env=env, capture_output=True, text=True)
    assert p.returncode == 0, f"characterise in the copy exited with {p.returncode}:\n{p.stdout}\n{p.stderr}"
    summary_path = copy / "build" / "char" / CORNER / "summary.json"
    summary = json.loads(summary_path.read_text())
    assert summary["fresh_runs"] == 0, (summary["fresh_runs"], p.stdout)
    assert summary["cached_runs"] > 0
    assert not (copy / "build" / "runs").exists()      # no ngspice worker folder was made
    # the copy wrote its own records, not the project's
    assert (copy / "build" / "char" / CORNER / "sg13g2_nor3_1.json").is_file()
