"""signoff sim runs of the records, and what they printed, read line by line."""

import dataclasses
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
VALUE = rf"none|nan|{NUMBER}(?:\.\.{NUMBER}(?:\(sigma {NUMBER}\))?)?"
FIGURES = re.compile(rf"\w+=(?:{VALUE})(?:, \w+=(?:{VALUE}))*")
ROW = re.compile(r"row (\w[\w.+-]*), ((?:met|missed|measured)(?: on the schematic)?|not measured): (.*)")
SUMMARY = re.compile(r"(\w+) (\w+(?: mismatch)?): (.*)")
JOBS = 2

# signoff stops a deck after its own 30 minutes, so this only catches a hung signoff
HUNG_SECONDS = 3600


class ParseError(ValueError):
    pass


@dataclasses.dataclass
class Result:
    figures: dict = dataclasses.field(default_factory=dict)
    failure: str = ""


def parse(text, expected):
    """{(bench, corner): Result} for each expected pair. A line that is not read is an error."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise ParseError("signoff sim printed nothing")
    found = {}
    closed = False
    for index, line in enumerate(lines):
        if line.startswith("SIGNOFF ERROR:"):
            raise ParseError(line)
        if match := SUMMARY.fullmatch(line):
            bench, corner, summary = match.groups()
            if (bench, corner) not in expected:
                raise ParseError(f"a line of {bench} at {corner}, which was not asked for")
            if (bench, corner) in found:
                raise ParseError(f"the line of {bench} at {corner} was printed twice")
            if FIGURES.fullmatch(summary):
                found[bench, corner] = Result(figures=dict(word.split("=", 1) for word in summary.split(", ")))
            else:
                found[bench, corner] = Result(failure=summary or "the testbench printed no figures")
        elif ROW.fullmatch(line):
            continue
        elif line.startswith("Not a sign-off. "):
            closed = index == len(lines) - 1
        else:
            raise ParseError(f"unread line: {line[:160]}")
    missing = [f"{bench} at {corner}" for bench, corner in expected if (bench, corner) not in found]
    if missing:
        raise ParseError(f"no line of {', '.join(missing)}")
    if not closed:
        raise ParseError("the closing 'Not a sign-off.' line is missing or not last")
    return {key: found[key] for key in expected}


def read_run(returncode, stdout, stderr, expected):
    last_error = (stderr.strip().splitlines() or [""])[-1]
    try:
        results = parse(stdout, expected)
    except ParseError as error:
        failure = f"output not read ({error}); signoff sim exited {returncode} {last_error}".strip()
        return {key: Result(failure=failure) for key in expected}
    if returncode not in (0, 1):
        for result in results.values():
            result.failure = result.failure or f"signoff sim exited {returncode} {last_error}".strip()
    return results


def printed_number(result, name):
    """A printed figure as a float, or ParseError."""
    text = result.figures.get(name)
    if text is None or not re.fullmatch(NUMBER, text):
        raise ParseError(f"the testbench printed no number for {name}")
    return float(text)


def simulate(config, benches, corners, out, options=(), label=""):
    """Run signoff sim once and read what it printed, keyed by (bench, corner and label)."""
    expected = [(bench, corner + label) for bench in benches for corner in corners]
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners), "-j", str(JOBS), "--out", out, *options]
    environment = os.environ | {"PDK": "ihp-sg13g2"}
    try:
        done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=HUNG_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        return {key: Result(failure=f"could not run: {error}") for key in expected}
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "stdout.txt").write_text(done.stdout)
    (ROOT / out / "stderr.txt").write_text(done.stderr)
    return read_run(done.returncode, done.stdout, done.stderr, expected)
