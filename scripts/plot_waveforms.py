"""Start-up and enable waveforms at slow_cold and fast_hot, from the raw files of the last signoff run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngraw  # noqa: E402

RUNS = Path("build/signoff/wavmir/spec")
CORNERS = ["slow_cold", "fast_hot"]
SINK = "i(v.xload.vsnk0)"
SOURCE = "i(v.xload.vsrc0)"
CORE = "i(v.xdut.vion_ref)"


def panel(axis, path, title):
    vectors = ngraw.plot(path)
    time = vectors["time"] * 1e6
    for name, label in ((SINK, "isnk0"), (SOURCE, "isrc0"), (CORE, "core")):
        axis.plot(time, vectors[name] * 1e6, label=label, linewidth=1)
    axis.set_title(title, fontsize=9)
    axis.set_xlabel("time (us)", fontsize=8)
    axis.set_ylabel("current (uA)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)


def main(out):
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.5), constrained_layout=True)
    for column, corner in enumerate(CORNERS):
        panel(axes[0][column], RUNS / "startup" / f"{corner}_ramp_us_1" / "startup.raw", f"1 us supply ramp, {corner}")
        panel(axes[1][column], RUNS / "enable" / corner / "enable.raw", f"en falls at 40 us and rises at 70 us, {corner}")
    axes[0][0].legend(fontsize=7)
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "doc/startup_enable.png")
