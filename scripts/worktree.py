"""Generated pages of the project: where they were made, and their tables."""

import re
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


def signoff_version():
    done = subprocess.run(["signoff", "--version"], capture_output=True, text=True)
    return done.stdout.strip() or "signoff of unknown version"


def escape(text):
    return re.sub(r"([\\*`|]|_(?!\w))", r"\\\1", text)


def table(header, body):
    """An RST simple table of strings."""
    rows = [header, *body]
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)

    def line(cells):
        return " ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *map(line, body), rule, ""])
