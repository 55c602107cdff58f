import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from project_copy import copy_tracked

FAULTS = tomllib.loads(Path("signoff/jorocheck.toml").read_text())["fault"]


@pytest.mark.parametrize("fault", FAULTS, ids=lambda f: f["name"])
def test_patch_says_it_is_a_deliberate_test_bug_and_lies_under_tests_faults(fault):
    path = Path(fault["patch"])
    assert path.parent == Path("tests/faults")
    assert "deliberate test bug" in path.read_text().splitlines()[0].lower()


@pytest.mark.parametrize("fault", FAULTS, ids=lambda f: f["name"])
def test_patch_applies_to_a_copy_and_leaves_the_tree_alone(fault, tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH; .ci/run installs it")
    copy = tmp_path / "copy"
    files = copy_tracked(copy)
    before = {f: Path(f).read_bytes() for f in files if Path(f).is_file()}
    r = subprocess.run(["patch", "-p1", "--forward", "-i", str(Path(fault["patch"]).resolve())], cwd=copy,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    changed = [f for f in before if (copy / f).read_bytes() != before[f]]
    assert changed and all(f.startswith("jorocheck/") for f in changed)
    assert all(Path(f).read_bytes() == b for f, b in before.items())


def test_f4_doubles_only_the_nor3_pmos_length(tmp_path):
    """F4's patched netlist step, run in a copy: nor3_1's three PMOS at 260 nm; its NMOS and a21oi_1 as drawn."""
    copy = tmp_path / "copy"
    copy_tracked(copy)
    patch = next(f for f in FAULTS if f["name"].startswith("F4"))["patch"]
    subprocess.run(["patch", "-p1", "-i", str(Path(patch).resolve())], cwd=copy, check=True, capture_output=True)
    code = ("import sys; from jorocheck.netlist import write_cell_netlist as w; "
            "[w(c, sys.argv[1]) for c in ('sg13g2_nor3_1', 'sg13g2_a21oi_1')]")
    subprocess.run([sys.executable, "-c", code, str(tmp_path / "n")], cwd=copy, check=True,
                   env={**os.environ, "PYTHONPATH": str(copy)})
    nor3 = (tmp_path / "n" / "sg13g2_nor3_1.sp").read_text()
    a21oi = (tmp_path / "n" / "sg13g2_a21oi_1.sp").read_text()
    assert [line.split()[0] for line in nor3.splitlines() if "l=260.00n" in line] == ["XP2", "XP1", "XP0"]
    assert "l=260.00n" not in a21oi
