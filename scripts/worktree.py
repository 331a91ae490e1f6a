"""Where a generated page of the project was made: the commit and what differed from it."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout


def commit():
    return git("rev-parse", "--short", "HEAD").strip()


def tree_changes(output):
    """Paths that differ from the commit, tracked or not, except the page being written."""
    changes = []
    for line in git("status", "--porcelain", "--untracked-files=all").splitlines():
        path = line[3:].split(" -> ")[-1].strip('"')
        if path != output:
            changes.append(path)
    return changes
