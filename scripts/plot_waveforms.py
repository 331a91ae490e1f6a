"""Datasheet and review plots, drawn from the raw files of the last signoff run of signoff/wavmir.toml."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngraw  # noqa: E402
import post  # noqa: E402

RUNS = Path("build/signoff/wavmir/spec")
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
SINK = "i(v.xload.vsnk0)"
SOURCE = "i(v.xload.vsrc0)"
CORE = "i(v.xdut.vion_ref)"
SWEEP_SINKS = [f"i(vsnk{index})" for index in range(8)]
SINK_WINDOW = (0.4, 1.0)
LIMIT_PCT = 1.0
RIPPLE_PERIODS = 4
DPI = 90


class PlotError(Exception):
    pass


def style(axis, title, xlabel, ylabel):
    axis.set_title(title, fontsize=9)
    axis.set_xlabel(xlabel, fontsize=8)
    axis.set_ylabel(ylabel, fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)


# start-up and enable

def load_startup(runs):
    panels = []
    for corner in ["slow_cold", "fast_hot"]:
        panels.append((runs / "startup" / f"{corner}_ramp_us_1" / "startup.raw", f"1 us supply ramp, {corner}"))
        panels.append((runs / "enable" / corner / "enable.raw", f"en falls at 40 us and rises at 70 us, {corner}"))
    loaded = []
    for path, title in panels:
        vectors = ngraw.plot(path)
        traces = [(label, ngraw.vector(vectors, name)) for name, label in ((SINK, "isnk0"), (SOURCE, "isrc0"), (CORE, "core"))]
        loaded.append((title, ngraw.vector(vectors, "time"), traces))
    return loaded


def draw_startup(loaded, out):
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.5), constrained_layout=True)
    order = [axes[0][0], axes[1][0], axes[0][1], axes[1][1]]
    for axis, (title, time, traces) in zip(order, loaded):
        for label, current in traces:
            axis.plot(time * 1e6, current * 1e6, label=label, linewidth=1)
        style(axis, title, "time (us)", "current (uA)")
    axes[0][0].legend(fontsize=7)
    figure.suptitle("Start-up and enable, drawn blocks extracted", fontsize=9)
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


# sink current against output voltage

def load_sinks(runs):
    loaded = []
    for corner in CORNERS:
        path = runs / "compliance" / corner / "compliance.raw"
        vectors = ngraw.plot(path)
        sweep = np.real(ngraw.vector(vectors, "v(sweep)"))
        core = np.real(ngraw.vector(vectors, CORE))
        sinks = np.array([np.real(ngraw.vector(vectors, name)) for name in SWEEP_SINKS])
        if sweep.min() > SINK_WINDOW[0] + 1e-6 or sweep.max() < SINK_WINDOW[1] - 1e-6:
            raise PlotError(f"{path} sweeps {sweep.min():.3g} to {sweep.max():.3g} V, short of 0.4 to 1.0 V")
        if not np.all(core > post.ALIVE):
            raise PlotError(f"{path}: the core current falls to {core.min() * 1e6:.3g} uA, so the core is not running")
        loaded.append((corner, sweep, core, sinks))
    return loaded


def draw_sinks(loaded, out):
    figure, axes = plt.subplots(2, len(loaded), figsize=(8, 4.8), sharex=True, constrained_layout=True)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(SWEEP_SINKS)))
    for column, (corner, sweep, core, sinks) in enumerate(loaded):
        top, bottom = axes[0][column], axes[1][column]
        errors = 100 * (sinks / (2 * core) - 1)
        for index in range(len(SWEEP_SINKS)):
            top.plot(sweep, sinks[index] * 1e6, color=colours[index], linewidth=1)
            bottom.plot(sweep, errors[index], color=colours[index], linewidth=1)
        top.plot(sweep, 2 * core * 1e6, color="black", linestyle="--", linewidth=0.8)
        for axis in (top, bottom):
            axis.axvspan(*SINK_WINDOW, color="tab:green", alpha=0.08, linewidth=0)
        for level in (-LIMIT_PCT, LIMIT_PCT):
            bottom.axhline(level, color="tab:red", linestyle="--", linewidth=0.8)
        bottom.set_ylim(-2.5, 1.5)
        style(top, corner, "", "sink current (uA)" if column == 0 else "")
        style(bottom, "", "output voltage (V)", "error against 2 x core (%)" if column == 0 else "")
    figure.suptitle("Sinks isnk0 .. isnk7 (overlapping) against output voltage, drawn blocks extracted\n"
                    "Twice the core current and the 1% limit are dashed, the 0.4 to 1.0 V window is shaded", fontsize=9)
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


# source currents under supply ripple

def ripple_figure(folder):
    """The source ripple figure of post.py, run the way the bench's post step runs it."""
    result = subprocess.run([sys.executable, str(Path(post.__file__)), "ripple"], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)})
    if result.returncode != 0:
        raise PlotError(f"post.py ripple failed in {folder}: {result.stderr.strip()}")
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name == "source_ripple_pct":
            return float(value)
    raise PlotError(f"post.py ripple printed no source_ripple_pct in {folder}")


def load_ripple(runs):
    figures = {}
    for corner in CORNERS:
        folder = runs / "ripple" / corner
        if not (folder / "ripple.raw").is_file():
            raise PlotError(f"{folder / 'ripple.raw'} does not exist")
        figures[corner] = ripple_figure(folder)
    corner = max(figures, key=figures.get)
    vectors = ngraw.plot(runs / "ripple" / corner / "ripple.raw")
    time = ngraw.vector(vectors, "time")
    sources = np.array([ngraw.vector(vectors, name) for name in post.SOURCES])
    supply = ngraw.vector(vectors, "v(vdd)")
    settled = np.array([measure.window_mean(time, current, post.RIPPLE_START - 5e-6, post.RIPPLE_START)
                        for current in sources])

    window = (time >= post.RIPPLE_START + post.RIPPLE_SETTLE) & (time <= post.RIPPLE_END)
    deviation = np.abs(sources[:, window] / settled[:, None] - 1)
    peak = time[window][np.unravel_index(np.argmax(deviation), deviation.shape)[1]]
    span = RIPPLE_PERIODS / post.RIPPLE_FREQUENCY
    zoom_end = min(peak + span / 2, time[-1])
    zoom = (time >= zoom_end - span) & (time <= zoom_end)
    return corner, figures, time, sources, supply, settled, zoom


def draw_ripple(loaded, out):
    corner, figures, time, sources, supply, settled, zoom = loaded
    begin = post.RIPPLE_START + post.RIPPLE_SETTLE
    coarse = time >= post.RIPPLE_START - 7e-6

    figure, (whole, close) = plt.subplots(1, 2, figsize=(8, 3.4), constrained_layout=True,
                                          gridspec_kw={"width_ratios": [3, 2]})
    for current in sources:
        whole.plot(time[coarse] * 1e6, current[coarse] * 1e6, linewidth=0.6)
        close.plot(time[zoom] * 1e6, current[zoom] * 1e6, linewidth=1)
    reference = settled.mean()
    for axis in (whole, close):
        for level in (1 - LIMIT_PCT / 100, 1 + LIMIT_PCT / 100):
            axis.axhline(level * reference * 1e6, color="tab:red", linestyle="--", linewidth=0.8)
        axis.axhline(reference * 1e6, color="black", linewidth=0.5)
    whole.axvline(post.RIPPLE_START * 1e6, color="grey", linewidth=0.8)
    whole.axvspan(begin * 1e6, post.RIPPLE_END * 1e6, color="tab:green", alpha=0.08, linewidth=0)
    rail = close.twinx()
    rail.plot(time[zoom] * 1e6, supply[zoom], color="grey", linestyle=":", linewidth=1)
    rail.set_ylabel("VDD (V)", fontsize=8)
    rail.tick_params(labelsize=7)

    style(whole, "ripple from 25 us, measured over the shaded span", "time (us)", "source current (uA)")
    style(close, f"{RIPPLE_PERIODS} periods around the peak, VDD dotted", "time (us)", "")
    others = ", ".join(f"{name} {value:.3f}%" for name, value in figures.items() if name != corner)
    figure.suptitle(f"Sources isrc0 .. isrc3 (overlapping) under 50 mV at 20 MHz on VDD, {corner}, drawn blocks extracted\n"
                    f"Peak ripple {figures[corner]:.3f}% at this worst corner ({others}), 1% limit dashed", fontsize=9)
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


PLOTS = {
    "startup_enable": (load_startup, draw_startup),
    "sink_iv": (load_sinks, draw_sinks),
    "source_ripple": (load_ripple, draw_ripple),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw plots from the raw files of the last signoff run.")
    parser.add_argument("--runs", type=Path, default=RUNS, help=f"the run's spec folder (default {RUNS})")
    parser.add_argument("png", nargs="*", type=Path, help=f"output files, each named after a plot: {', '.join(PLOTS)}")
    arguments = parser.parse_args(argv)
    outputs = arguments.png or [Path("doc") / f"{name}.png" for name in PLOTS]
    unknown = [str(path) for path in outputs if path.stem not in PLOTS or path.suffix != ".png"]
    if unknown:
        print(f"plot_waveforms: no plot is named after {', '.join(unknown)}; the names are "
              f"{', '.join(name + '.png' for name in PLOTS)}", file=sys.stderr)
        return 2

    # every raw file is read before anything is drawn, so a failure leaves no plot half made
    loaded = []
    for path in outputs:
        load, draw = PLOTS[path.stem]
        try:
            loaded.append((path, draw, load(arguments.runs)))
        except (OSError, ngraw.RawError, measure.MeasureError, PlotError) as error:
            print(f"plot_waveforms: cannot draw {path}: {error}", file=sys.stderr)
            return 1

    for path, draw, data in loaded:
        draw(data, path)
        print(f"wrote {path} ({path.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
