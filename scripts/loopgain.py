"""Loop gain of the core and of the two reference loops, by Middlebrook's double injection.

The probe goes in at one gate of the cell netlist that signoff prepared, so the
whole macro runs on its loads at the corner. The two AC runs combine into the
return ratio T = (Tv Ti - 1) / (Tv + Ti + 2), positive for negative feedback.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngraw  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# name, then the places where the loop may be broken: subcircuit, instance path from the top,
# gate net and drain net of the device whose gate is moved onto the probe. The drawn blocks
# come back from extraction flat and one device per finger, so each is found by its nets.
LOOPS = [
    ("core", [("wavmir_core", "xdut.xcore", "pgate", "p1")]),
    ("ref_n", [("wavmir_sinks", "xdut.xnbank.xsinks", "vgn_raw", "mid_ref"),
               ("wavmir_nbank", "xdut.xnbank", "vgn_raw", "xsinks_mid_ref")]),
    ("ref_p", [("wavmir_psrc", "xdut.xpsrc", "vgp_raw", "ref_mid")]),
]

BENCH = """\
.include {header}
.include {cells}
.include {probed}
.include {root}/benches/loads.spice
.include {root}/benches/steady_setup.sp

xdut vdd 0 en isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 wavmir_probed

.param loop_current=0
.control
set num_threads=1
save v({path}.loop_a) v({path}.loop_b) i(v.{path}.vloop) i(v.xdut.vion_ref)
op
write loop.raw
set appendwrite
ac dec 20 100 10g
write loop.raw
alterparam loop_current=1
reset
ac dec 20 100 10g
write loop.raw
.endc
.end
"""


class LoopError(Exception):
    pass


def logical_lines(text):
    """Lines of a netlist with continuation lines joined, each with the index of its first line."""
    joined = []
    for index, line in enumerate(text.split("\n")):
        if line.startswith("+") and joined:
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([index, line])
    return joined


def broken_netlist(text, subckt, gate, drain):
    """The netlist with the gate of every MOS in subckt on (gate, drain) moved to loop_b, fed from gate through the probe.

    A drain is matched on either channel terminal, because extraction may swap drain and source.
    """
    lines = text.split("\n")
    inside = False
    found = []
    for index, line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() == "x" and len(words) > 5 and "mos" in words[5].lower():
            if words[2] == gate and drain in (words[1], words[3]):
                if lines[index].split()[2] != gate:
                    raise LoopError(f"the gate of {words[0]} in {subckt} is on a continuation line")
                found.append(index)
    if not found:
        raise LoopError(f"{subckt} has no device with gate {gate} on {drain}")
    for index in found:
        words = lines[index].split()
        words[2] = "loop_b"
        lines[index] = " ".join(words)
    probe = ["vloop loop_b loop_a dc 0 ac {1-loop_current}",
             "iloop 0 loop_b dc 0 ac {loop_current}",
             f"vloop_join loop_a {gate} 0"]
    # the zero-volt join gives the driving side a local name whether or not the net is a port
    lines[found[-1] + 1:found[-1] + 1] = probe
    return "\n".join(lines)


def broken_anywhere(text, places):
    """The first place of places that the netlist holds, broken, and its instance path."""
    for subckt, path, gate, drain in places:
        if re.search(rf"(?im)^\.subckt\s+{subckt}\s", text):
            return broken_netlist(text, subckt, gate, drain), path
    raise LoopError(f"the netlist holds none of {', '.join(place[0] for place in places)}")


def return_ratio(plots, path):
    ac = [plot["vectors"] for plot in plots if plot["name"].lower().startswith("ac")]
    if len(ac) != 2:
        raise LoopError(f"expected two AC runs, found {len(ac)}")
    voltage_run, current_run = ac
    a = ngraw.vector(voltage_run, f"v({path}.loop_a)")
    b = ngraw.vector(voltage_run, f"v({path}.loop_b)")
    through = ngraw.vector(current_run, f"i(v.{path}.vloop)")
    tv = -a / b
    ti = through / (1 - through)
    frequency = np.real(ngraw.vector(voltage_run, "frequency"))
    return frequency, (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, ratio):
    magnitude = np.abs(ratio)
    if np.real(ratio[0]) <= 0:
        raise LoopError("the return ratio is not positive at the lowest frequency, so this is no negative-feedback loop")
    if magnitude[0] <= 1:
        raise LoopError("loop gain is under 1 at the lowest frequency, so there is no crossover")
    crossing = np.nonzero(magnitude < 1)[0]
    if crossing.size == 0:
        raise LoopError("loop gain never falls under 1 in the AC range")
    index = crossing[0]
    phase = np.unwrap(np.angle(ratio))
    share = (np.log(magnitude[index - 1])) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
    at_crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return 180 + np.degrees(at_crossing), frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share


def run_loop(name, places, folder, header, cells_text):
    work = folder / f"loop_{name}"
    work.mkdir(parents=True, exist_ok=True)
    broken, path = broken_anywhere(cells_text, places)
    (work / "cells.spice").write_text(broken)
    # the replicas name inner nets of the bank, which this deck, made outside signoff, cannot
    # follow into an extracted bank, and the loops need none of them
    probed = [line for line in (ROOT / "benches/wavmir_probed.spice").read_text().split("\n")
              if not line.startswith(("brep_", "xrep_"))]
    (work / "probed.spice").write_text("\n".join(probed))
    deck = f"* loop gain {name}\n" + BENCH.format(header=header, cells=work / "cells.spice", root=ROOT,
                                                  probed=work / "probed.spice", path=path)
    plots = ngraw.batch(work, "loop", deck, timeout=600)
    operating = plots[0]["vectors"]
    core = float(np.real(ngraw.vector(operating, "i(v.xdut.vion_ref)"))[0])
    if not core > 1e-6:
        raise LoopError(f"core current {core * 1e6:.3g} uA on loop {name}: the core is not running")
    frequency, ratio = return_ratio(plots, path)
    return core, frequency, ratio


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ["SIGNOFF_HEADER"]
    cells_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    results = {}
    for name, places in LOOPS:
        results[name] = run_loop(name, places, folder, header, cells_text)
    core, frequency, ratio = results["core"]
    print(f"core_loop_db = {20 * np.log10(np.max(np.abs(ratio))):.4g}")
    margins = {}
    for name in ("ref_n", "ref_p"):
        margin, crossover = phase_margin(*results[name][1:])
        margins[name] = margin
        print(f"{name}_pm_deg = {margin:.4g}")
        print(f"{name}_crossover_mhz = {crossover / 1e6:.4g}")
    print(f"ref_pm_deg = {measure.least(margins)[1]:.4g}")
    print(f"core_ua = {core * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LoopError, ngraw.RawError, measure.MeasureError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"loopgain failed: {error}", file=sys.stderr)
        sys.exit(1)
