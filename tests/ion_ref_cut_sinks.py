"""Sink currents of the whole macro on its loads, from signoff's netlist as given and with vion_ref cut in."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import ion_ref_cut  # noqa: E402
import measure  # noqa: E402
import ngraw  # noqa: E402
import post  # noqa: E402

PORTS = " ".join([f"isnk{index}" for index in range(8)] + [f"isrc{index}" for index in range(4)])

DECK = """* wavmir sinks on their loads, {label} netlist
.include {header}
.include {cells}
.include {root}/benches/loads.spice
.include {root}/benches/steady_setup.sp

xdut vdd 0 en {ports} wavmir

.control
set num_threads=1
save {saved}
op
write {label}.raw
.endc
.end
"""


def sinks(folder, label, header, cells, saved):
    deck = DECK.format(label=label, header=header, cells=cells, root=ROOT, ports=PORTS, saved=" ".join(saved))
    vectors = ngraw.batch(folder, label, deck, timeout=600)[-1]["vectors"]
    return {name: float(np.real(ngraw.vector(vectors, name))[0]) for name in saved}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    cut = folder / "cut.spice"
    cut.write_text(ion_ref_cut.cut(netlist.read_text()))

    uncut_currents = sinks(folder, "uncut", header, netlist, post.SINKS)
    cut_currents = sinks(folder, "cut", header, cut, post.SINKS + [post.REF_N])
    post.alive(cut_currents[post.REF_N])
    _, least = measure.least({name: abs(uncut_currents[name]) for name in post.SINKS})
    difference = max(abs(cut_currents[name] / uncut_currents[name] - 1) for name in post.SINKS)
    post.say("least_sink_ua", least * 1e6)
    post.say("core_ua", cut_currents[post.REF_N] * 1e6)
    print(f"sink_difference_ppm = {difference * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ion_ref_cut.CutError, ngraw.RawError, measure.MeasureError, KeyError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"ion_ref_cut_sinks failed: {error}", file=sys.stderr)
        sys.exit(1)
