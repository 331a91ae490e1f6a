"""ngspice batch runs and the binary raw files they write, one or more plots."""

import re
import subprocess

import numpy as np


class RawError(Exception):
    pass


def _header(data, start):
    fields = {}
    names = []
    position = start
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError("raw file ends inside a header")
        line = data[position:end].decode("ascii", errors="strict").rstrip("\r")
        position = end + 1
        if line.startswith("Binary:") or line.startswith("Values:"):
            return fields, names, line.split(":")[0], position
        if line.startswith("Variables:"):
            count = int(fields.get("no. variables", "-1"))
            if count <= 0:
                raise RawError("variable count missing before the variable list")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError("raw file ends inside the variable list")
                parts = data[position:end].decode("ascii").split()
                position = end + 1
                if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                    raise RawError(f"bad variable line: {' '.join(parts)!r}")
                names.append(parts[1].lower())
            continue
        if ":" not in line:
            raise RawError(f"unparsed header line: {line!r}")
        key, value = line.split(":", 1)
        fields[key.strip().lower()] = value.strip()


def read(path):
    """Return a list of plots, each a dict with 'name', 'flags' and 'vectors' (name -> array)."""
    with open(path, "rb") as handle:
        data = handle.read()
    if not data.startswith(b"Title:"):
        raise RawError(f"{path} is not an ngspice raw file")
    plots = []
    position = 0
    while position < len(data):
        try:
            fields, names, kind, position = _header(data, position)
        except (UnicodeDecodeError, ValueError) as error:
            raise RawError(f"garbled header in {path}: {error}") from None
        for key in ("plotname", "flags", "no. variables", "no. points"):
            if key not in fields:
                raise RawError(f"header of {path} lacks {key}")
        points = int(fields["no. points"])
        complex_data = "complex" in fields["flags"].lower()
        width = len(names) * (2 if complex_data else 1)
        if kind != "Binary":
            raise RawError(f"{path} is an ascii raw file; the benches write binary ones")
        size = points * width * 8
        if position + size > len(data):
            raise RawError(f"{path} is truncated: {len(data) - position} of {size} data bytes")
        block = np.frombuffer(data, dtype="<f8", count=points * width, offset=position)
        position += size
        block = block.reshape(points, width)
        if complex_data:
            block = block[:, 0::2] + 1j * block[:, 1::2]
        if not np.all(np.isfinite(block)):
            raise RawError(f"{path} holds values that are not finite")
        vectors = {name: block[:, index].copy() for index, name in enumerate(names)}
        plots.append({"name": fields["plotname"], "flags": fields["flags"], "vectors": vectors})
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
            position += 1
    if not plots:
        raise RawError(f"{path} holds no plot")
    return plots


def plot(path, name=None):
    """The last plot of a file, or the last one whose name starts with name."""
    plots = read(path)
    if name is not None:
        plots = [item for item in plots if item["name"].lower().startswith(name.lower())]
        if not plots:
            raise RawError(f"{path} has no plot named {name}")
    return plots[-1]["vectors"]


def vector(vectors, name):
    key = name.lower()
    if key not in vectors:
        raise RawError(f"vector {name} missing; the file has {', '.join(sorted(vectors))}")
    return vectors[key]


def batch(folder, name, deck, timeout=1200):
    """Run deck as folder/name.sp and return the plots of name.raw, which the deck must write."""
    (folder / f"{name}.sp").write_text(deck)
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error", log) or "simulation interrupted" in log.lower():
        raise RawError(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    if not raw.exists():
        raise RawError(f"{raw} was not written")
    return read(raw)
