"""Every output of the fitted model over the supply and temperature ranges at each corner, with a few points on transistors, written to doc/model_record.rst."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model  # noqa: E402
import simrun  # noqa: E402
from worktree import commit, signoff_version, table, tree_changes  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/wavmir.toml"
LIMITS = "signoff/wavmir.limits.toml"
RUN_FOLDER = "build/records/model"
PAGE = "doc/model_record.rst"
SUPPLIES = (1.08, 1.14, 1.2, 1.26, 1.32)
TEMPERATURES = tuple(range(-40, 86, 5))
CHECKS = ((-40, 1.08), (27, 1.2), (85, 1.32))
READ_AT = 0.7
LIMIT_PCT = 1.0

GRID = """\
* fitted model over supply and temperature
.include {card}

vsupply vdd 0 1.2
venable en 0 1.2
nwavmir vdd 0 en isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 wavmir_fitted
{sweep}
.control
set num_threads=1
pre_osdi {compiled}
set appendwrite
foreach temperature {temperatures}
  option temp=$temperature
  foreach supply {supplies}
    alter vsupply dc=$supply
    alter venable dc=$supply
    dc vsweep 0 $supply {step}
    write {name}.raw v(sweep) {outputs}
  end
end
.endc
.end
"""


class RecordError(Exception):
    pass


def corners():
    text = (ROOT / LIMITS).read_text()
    return [corner["name"] for corner in tomllib.loads(text)["corner"]]


def fitted(corner, folder):
    """Card, header and cell netlist of the model testbench's run at one corner, which must have printed its figure."""
    out = folder / "fit" / corner
    result = simrun.simulate(CONFIG, ["model"], [corner], str(out.relative_to(ROOT)))["model", corner]
    if not result.failure:
        try:
            simrun.printed_number(result, "sink_error_pct")
        except simrun.ParseError as error:
            result.failure = str(error)
    if result.failure:
        raise RecordError(f"the model testbench at {corner} failed: {result.failure}; see {out / 'stdout.txt'}")
    run = out / "spec" / "model" / corner
    files = {name: run / name for name in ("wavmir_fitted.mod", "header.spice", "cells.spice")}
    files["start-up"] = out / "spice" / ".spiceinit"
    missing = [name for name, path in files.items() if not path.exists()]
    if missing:
        raise RecordError(f"the model testbench at {corner} left no {', '.join(missing)}")
    return files


def moved(header, temperature, supply):
    """The corner's header with its temperature and supply replaced."""
    text, count_temp = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temperature}", header)
    text, count_vdd = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={supply}", text)
    if count_temp != 1 or count_vdd != 1:
        raise RecordError("the header does not hold exactly one .temp and one .param vdd line")
    return text


def read(plot, names, voltage):
    return {name: float(np.abs(model.at(plot, name, voltage))) for name in names}


def edge(plot, names):
    """Lowest pin voltage above which every output stays within 1% of its current at READ_AT."""
    sweep = model.vector(plot, "v(sweep)")
    edges = []
    for name in names:
        current = np.abs(model.vector(plot, name))
        reference = float(np.abs(model.at(plot, name, READ_AT)))
        edges.append(measure.compliance_edge(sweep[1:], 100 * (current[1:] - reference) / reference, LIMIT_PCT))
    return max(edges)


def grid_rows(plots, supplies, temperatures):
    """One row a temperature: sink and source current ranges over outputs and supplies, and the worst edges."""
    if len(plots) != len(supplies) * len(temperatures):
        raise RecordError(f"expected {len(supplies) * len(temperatures)} model sweeps, found {len(plots)}")
    rows = []
    for index, temperature in enumerate(temperatures):
        group = plots[index * len(supplies):(index + 1) * len(supplies)]
        sinks = [value for plot in group for value in read(plot, model.SINK_NAMES, READ_AT).values()]
        sources = [value for plot in group for value in read(plot, model.SOURCE_NAMES, READ_AT).values()]
        rows.append({"temperature": temperature, "sink_low": min(sinks), "sink_high": max(sinks),
                     "sink_edge": max(edge(plot, model.SINK_NAMES) for plot in group),
                     "source_low": min(sources), "source_high": max(sources),
                     "source_edge": max(edge(plot, model.SOURCE_NAMES) for plot in group)})
    return rows


def run_grid(corner, files, folder):
    work = folder / "grid" / corner
    work.mkdir(parents=True, exist_ok=True)
    values = {"card": files["wavmir_fitted.mod"], "sweep": model.SWEEP, "compiled": model.compiled_model(),
              "temperatures": " ".join(str(value) for value in TEMPERATURES),
              "supplies": " ".join(f"{value:g}" for value in SUPPLIES), "step": model.STEP,
              "outputs": " ".join(model.SINK_NAMES + model.SOURCE_NAMES)}
    return grid_rows(model.run(work, "grid", GRID, values), SUPPLIES, TEMPERATURES)


def run_check(corner, files, folder, temperature, supply):
    work = folder / "check" / f"{corner}_{temperature}_{supply:g}".replace("-", "m").replace(".", "v")
    work.mkdir(parents=True, exist_ok=True)
    header = work / "header.spice"
    header.write_text(moved(files["header.spice"].read_text(), temperature, supply))
    card = files["wavmir_fitted.mod"].read_text()
    transistors, fitted_model = model.whole_runs(work, header, files["cells.spice"], supply, card)
    window = (model.WINDOW[0], min(model.WINDOW[1], supply))
    return {"sink": model.worst_error(transistors, fitted_model, model.SINK_NAMES, model.WINDOW),
            "source": model.worst_error(transistors, fitted_model, model.SOURCE_NAMES, window)}


def page(grids, checks, failures, facts):
    tree = ("clean" if not facts["changes"] else "changed in " + ", ".join(facts["changes"]))
    lines = [
        "Model record over supply and temperature",
        "========================================",
        "",
        "The Verilog-A model (model/wavmir.va) is fitted at each locked corner by the model testbench of "
        "signoff/wavmir.toml and then swept alone over VDD from 1.08 to 1.32 V in 60 mV steps and over -40 to 85 C in "
        "5 C steps, with every pin swept from 0 V to VDD (for the sources, the drop from VDD). Each row gives the "
        f"range of the sink and source currents at {READ_AT} V over every output and supply, and the highest pin "
        f"voltage (or drop) below which some output leaves 1% of its own current at {READ_AT} V. "
        "The core's fit at a corner spans -40 to 85 C, but the outputs' ratios and output resistances are fitted at the "
        "corner's own temperature and their knees at that temperature and the far end of the range, so the transistor "
        "checks below show how far the model holds away from the corner. "
        f"This page was generated by scripts/model_record.py (make model-record) with {facts['signoff']} "
        f"at commit {facts['commit']}, and the working tree, this page aside, was {tree}.",
        "",
    ]
    for corner, rows in grids.items():
        lines += [corner, "-" * len(corner), ""]
        lines.append(table(["Temp (C)", "Sinks (uA)", "Sink edge (V)", "Sources (uA)", "Source edge (V)"],
                           [[str(row["temperature"]), f"{row['sink_low'] * 1e6:.2f} .. {row['sink_high'] * 1e6:.2f}",
                             f"{row['sink_edge']:.3f}", f"{row['source_low'] * 1e6:.2f} .. {row['source_high'] * 1e6:.2f}",
                             f"{row['source_edge']:.3f}"] for row in rows]))
        lines.append("")
    lines += ["Transistor checks", "-----------------", "",
              "At three points of each corner the whole macro is run on transistors (bank extracted, the rest "
              "schematic) on the model's sweep, and the worst error of the model over pins 0.4 to 1.0 V is given, "
              "as the model testbench measures it at the corner itself. The specification's model row allows "
              "2% on the sinks at the locked corners.", ""]
    rows = [[corner, str(temperature), f"{supply:g}", f"{result['sink']:.3f}", f"{result['source']:.3f}"]
            for (corner, temperature, supply), result in checks.items()]
    lines += [table(["Corner", "Temp (C)", "VDD (V)", "Sink error (%)", "Source error (%)"], rows), ""]
    worst = max((result["sink"] for result in checks.values()), default=None)
    if worst is not None:
        verdict = "within" if worst <= 2 else "outside"
        lines += [f"The worst sink error of these checks is {worst:.3f}%, {verdict} 2%.", ""]
    for what, reason in failures:
        lines += [f"{what} failed: {reason}", ""]
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=PAGE)
    args = parser.parse_args(argv)

    folder = ROOT / RUN_FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    signoff = signoff_version()
    facts = {"commit": commit(), "changes": tree_changes(args.output), "signoff": signoff}
    os.environ["PDK"] = "ihp-sg13g2"

    grids, checks, failures = {}, {}, []
    for corner in corners():
        try:
            files = fitted(corner, folder)
            # ngspice finds the kit's device libraries through signoff's start-up file of that run
            os.environ["SPICE_USERINIT_DIR"] = str(files["start-up"].parent)
            grids[corner] = run_grid(corner, files, folder)
            for temperature, supply in CHECKS:
                checks[(corner, temperature, supply)] = run_check(corner, files, folder, temperature, supply)
        except (RecordError, model.ModelError, measure.MeasureError, subprocess.TimeoutExpired) as error:
            failures.append((corner, str(error)))
    (ROOT / args.output).write_text(page(grids, checks, failures, facts))
    for (corner, temperature, supply), result in checks.items():
        print(f"{corner} {temperature} C {supply:g} V: sink {result['sink']:.3f}%, source {result['source']:.3f}%")
    for corner, reason in failures:
        print(f"{corner} failed: {reason}")
    print(f"wrote {args.output}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
