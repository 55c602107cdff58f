import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def tracked_files() -> list[str]:
    p = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    files = [f for f in p.stdout.split("\0") if f]
    assert "jorocheck/cli.py" in files and "decks/delay.sp.j2" in files
    return files


def copy_tracked(dest: Path) -> list[str]:
    files = tracked_files()
    for f in files:
        (dest / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / f, dest / f)
    return files
