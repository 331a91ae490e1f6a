"""Area of the drawn blocks from their sign-off reports, beside their device areas, the cells' sum, and the whole
macro's bounding box against that sum."""

import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build/netlists"
MACRO = ROOT / "spice/wavmir.spice"
BANK = "wavmir_nbank"
DRAWN = (BANK, "wavmir_psrc", "wavmir_core")
REPORTS = ROOT / "build/signoff"
MACRO_REPORT = REPORTS / "wavmir_macro" / "report.json"

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


class AreaError(Exception):
    pass


def number(text, params):
    text = params.get(text.lower(), text)
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise AreaError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def subcircuits(text):
    """{name: (ports, default params, device lines)} with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {}
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = ([], {}, [])
        elif keyword == ".ends":
            current = None
        elif current and keyword == ".param":
            for word in words[1:]:
                name, _, value = word.partition("=")
                found[current][1][name.lower()] = value
        elif current and not keyword.startswith("."):
            found[current][2].append(words)
    return found


def areas(cells, name, params=None):
    """(device area, capacitor plate area) of one subcircuit in m2, its children included."""
    if name not in cells:
        raise AreaError(f"no subcircuit {name}")
    _, defaults, devices = cells[name]
    scope = {**defaults, **(params or {})}
    device_area = plate_area = 0.0
    for words in devices:
        assignments = dict(word.lower().split("=", 1) for word in words if "=" in word)
        plain = [word.lower() for word in words if "=" not in word]
        model = plain[-1]
        if words[0][0].lower() != "x":
            continue
        if model in MOS or model == "rppd":
            device_area += number(assignments["w"], scope) * number(assignments["l"], scope)
        elif model == "cap_cmim":
            plate_area += number(assignments["w"], scope) * number(assignments["l"], scope)
        elif model in cells:
            child = {key: str(number(value, scope)) for key, value in assignments.items()}
            child_device, child_plate = areas(cells, model, child)
            device_area += child_device
            plate_area += child_plate
        else:
            raise AreaError(f"{words[0]} in {name} is a {model}, which has no area rule here")
    return device_area, plate_area


def filters(macro_text):
    """(instance, cell) of every filter in the macro."""
    found = []
    for line in macro_text.splitlines():
        words = [word.lower() for word in line.split()]
        if words and words[0].startswith("x") and words[-1].startswith("wavmir_filter"):
            found.append((words[0], words[-1]))
    if not found:
        raise AreaError("the macro holds no gate-line filter")
    return found


def drawn_area(report, cell=BANK):
    """Area of a drawn cell in m2, as the last signoff run of its configuration measured it."""
    try:
        figures = json.loads(report.read_text())["figures"]
        return float(figures[f"{cell}.area_um2"]) * 1e-12
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise AreaError(f"{report} gives no area of {cell} ({error}); make signoff writes it") from None


def rows(cells, macro_text, drawn):
    """(block, device area, drawn area, how) of every block, drawn maps each drawn cell to its area in m2."""
    found = [(name, areas(cells, name)[0], drawn[name], "drawn, measured by signoff") for name in DRAWN]
    for instance, cell in filters(macro_text):
        device, _ = areas(cells, cell)
        if cell not in drawn:
            raise AreaError(f"no drawn area of {cell}")
        found.append((f"{cell} {instance}", device, drawn[cell], "drawn, measured by signoff"))
    return found


def over_sum(macro, cells_sum):
    """How far the macro's bounding box exceeds the cells' sum, in %."""
    if cells_sum <= 0:
        raise AreaError("the cells' sum is not positive")
    return 100 * (macro / cells_sum - 1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    macro = MACRO.read_text()
    drawn_cells = [*DRAWN, *sorted({cell for _, cell in filters(macro)})]
    text = "\n".join((NETLISTS / f"{name}.spice").read_text() for name in drawn_cells)
    drawn = {cell: drawn_area(REPORTS / cell / "report.json", cell) for cell in drawn_cells}
    found = rows(subcircuits(text), macro, drawn)
    print(f"{'block':28} {'device um2':>11} {'area um2':>10}")
    for name, device, area, how in found:
        print(f"{name:28} {device * 1e12:11.0f} {area * 1e12:10.0f}  {how}")
    cells_sum = sum(row[2] for row in found)
    print(f"{'sum of the cells':28} {'':11} {cells_sum * 1e12:10.0f}")
    macro = drawn_area(MACRO_REPORT, "wavmir")
    print(f"{'wavmir, bounding box':28} {'':11} {macro * 1e12:10.0f}  {over_sum(macro, cells_sum):.1f}% over the cells' sum")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (AreaError, OSError, KeyError) as error:
        print(f"area failed: {error}", file=sys.stderr)
        sys.exit(1)
