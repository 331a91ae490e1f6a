"""Figures of the wavmir benches, read from the raw file that each deck writes."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngraw  # noqa: E402

SINKS = [f"i(v.xload.vsnk{index})" for index in range(8)]
SOURCES = [f"i(v.xload.vsrc{index})" for index in range(4)]
REF_N = "i(v.xdut.vion_ref)"
REF_P = "i(v.xdut.viop_ref)"
NOMINAL = 20e-6
ALIVE = 1e-6

# replica devices of benches/replicas.spice
MARGINS = ["ref_n", "feed", "ref_p", "core_ref", "core_vb", "core_vbn", "shift_n", "shift_sink", "shift_bias",
           "bottom_n", "bottom_p"]


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def load(name, plot=None):
    return ngraw.plot(run_folder() / name, plot)


def say(name, value, digits=4):
    if not np.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}")


def output_names():
    return SINKS + SOURCES


def means(vectors, names, begin, end):
    time = ngraw.vector(vectors, "time")
    return {name: measure.window_mean(time, ngraw.vector(vectors, name), begin, end) for name in names}


def alive(core):
    """Refuse figures of a core that is not running, which would pass a bound from below or above."""
    if not core > ALIVE:
        raise measure.MeasureError(f"core current {core * 1e6:.3g} uA: the core is not running")


def relative(value, reference):
    """value against reference, in %."""
    if reference == 0:
        raise measure.MeasureError("a reference current is zero, so the circuit is not running")
    return 100 * (value / reference - 1)


def ratio_errors(currents):
    """Error of each output against twice its own reference branch, in %."""
    errors = {}
    for name in SINKS:
        errors[name] = relative(currents[name], 2 * currents[REF_N])
    for name in SOURCES:
        errors[name] = relative(currents[name], 2 * currents[REF_P])
    return errors


def output_error(currents):
    """Worst output error against 20 uA, in %, unsigned."""
    _, error = measure.worst({name: 100 * (currents[name] / NOMINAL - 1) for name in output_names()})
    return abs(error)


def function():
    vectors = load("function.raw")
    currents = means(vectors, output_names() + [REF_N, REF_P, "v(vdd)"], 55e-6, 60e-6)
    _, ratio_error = measure.worst(ratio_errors(currents))
    say("output_error_pct", output_error(currents))
    say("ratio_error_pct", abs(ratio_error))
    say("core_ua", currents[REF_N] * 1e6)
    say("ref_p_ua", currents[REF_P] * 1e6)
    for index, name in enumerate(SINKS):
        say(f"isnk{index}_ua", currents[name] * 1e6, 6)
    for index, name in enumerate(SOURCES):
        say(f"isrc{index}_ua", currents[name] * 1e6, 6)

    # headroom: the supply falls slowly after 60 us until the core current drops by 1%
    time = ngraw.vector(vectors, "time")
    core = ngraw.vector(vectors, REF_N)
    supply = ngraw.vector(vectors, "v(vdd)")
    after = time > 60e-6
    low = np.nonzero(after & (core < 0.99 * currents[REF_N]))[0]
    if low.size == 0:
        raise measure.MeasureError("core current never fell by 1% on the supply ramp, so the spare is unknown")
    say("core_spare_mv", 1000 * (currents["v(vdd)"] - supply[low[0]]))

    margins = {}
    for name in MARGINS:
        vector = vectors.get(f"margin_{name}", vectors.get(f"v(margin_{name})"))
        if vector is None:
            raise measure.MeasureError(f"margin_{name} was not saved")
        margins[name] = measure.window_mean(time, vector, 55e-6, 60e-6)
        say(f"{name}_margin_mv", 1000 * margins[name])
    say("ref_margin_mv", 1000 * measure.least({name: margins[name] for name in ("ref_n", "ref_p")})[1])


def sweep_errors(vectors, pins, reference, bottom=None, top=None):
    sweep = np.real(ngraw.vector(vectors, "v(sweep)"))
    keep = np.ones(sweep.size, dtype=bool)
    if bottom is not None:
        keep &= sweep >= bottom - 1e-6
    if top is not None:
        keep &= sweep <= top + 1e-6
    if np.count_nonzero(keep) < 2:
        raise measure.MeasureError("fewer than two sweep points lie in the range")
    reference_current = np.real(ngraw.vector(vectors, reference))[keep]
    errors = {}
    for name in pins:
        current = np.real(ngraw.vector(vectors, name))[keep]
        errors[name] = 100 * (current / (2 * reference_current) - 1)
    return sweep[keep], errors


def compliance():
    vectors = load("compliance.raw")
    core = float(np.mean(np.real(ngraw.vector(vectors, REF_N))))
    alive(core)
    pins = [f"i(vsnk{index})" for index in range(8)]
    _, errors = sweep_errors(vectors, pins, REF_N, bottom=0.4, top=1.0)
    _, worst_error = measure.worst({name: measure.worst(list(enumerate(error)))[1]
                                    for name, error in errors.items()})
    say("sink_error_pct", abs(worst_error))

    # the edge is sought over the whole sweep, which starts below the row's 0.4 V
    say("core_ua", core * 1e6)
    sweep, errors = sweep_errors(vectors, pins, REF_N)
    try:
        edges = {name: measure.compliance_edge(sweep, error) for name, error in errors.items()}
    except measure.MeasureError as error:
        # printed as nan, so the edge row is left unmeasured while the error row still stands
        print("sink_edge_v = nan")
        print(f"no compliance edge: {error}", file=sys.stderr)
        return
    say("sink_edge_v", measure.worst(edges, key=lambda value: value)[1])


def source_compliance():
    vectors = load("source_compliance.raw")
    core = float(np.mean(np.real(ngraw.vector(vectors, REF_N))))
    alive(core)
    supply = float(np.mean(np.real(ngraw.vector(vectors, "v(vdd)"))))
    sweep, errors = sweep_errors(vectors, [f"i(vsrc{index})" for index in range(4)], REF_P, top=supply - 0.4)
    _, worst_error = measure.worst({name: measure.worst(list(enumerate(error)))[1]
                                    for name, error in errors.items()})
    say("source_error_pct", abs(worst_error))
    say("core_ua", core * 1e6)


STEPS = [(50e-6, 100e-6), (150e-6, 200e-6), (250e-6, 300e-6), (350e-6, 400e-6)]


def step():
    vectors = load("step.raw")
    time = ngraw.vector(vectors, "time")
    core = measure.window_mean(time, ngraw.vector(vectors, REF_N), 45e-6, 50e-6)
    alive(core)
    shifts = {}
    core_shifts = {}
    for index, (edge, end) in enumerate(STEPS):
        before = means(vectors, output_names() + [REF_N], edge - 5e-6, edge)
        after = means(vectors, output_names() + [REF_N], end - 5e-6, end)
        for name in output_names():
            shifts[f"{name} step {index}"] = relative(after[name], before[name])
        core_shifts[index] = relative(after[REF_N], before[REF_N])
    say("shift_pct", abs(measure.worst(shifts)[1]))
    say("core_shift_pct", abs(measure.worst(core_shifts)[1]))
    say("core_ua", core * 1e6)


RIPPLE_START = 25e-6
RIPPLE_FREQUENCY = 20e6
# five time constants of the pmos gate filter at slow_cold (1.7 us in an ac run of the filter on its gates)
RIPPLE_SETTLE = 9e-6
RIPPLE_END = 40e-6


def source_ripple(vectors):
    """Peak source current against its settled value before the ripple, so a rectified shift counts."""
    time = ngraw.vector(vectors, "time")
    begin = RIPPLE_START + RIPPLE_SETTLE
    if time[-1] < RIPPLE_END * (1 - 1e-9):
        raise measure.MeasureError(f"the run stops at {time[-1] * 1e6:.4g} us, before the ripple window ends")
    window = (time >= begin) & (time <= RIPPLE_END)
    if np.count_nonzero(window) < 15 * (RIPPLE_END - begin) * RIPPLE_FREQUENCY:
        raise measure.MeasureError("too few points in the ripple window")
    ripples = {}
    settled = {}
    for name in SOURCES:
        current = ngraw.vector(vectors, name)
        settled[name] = measure.window_mean(time, current, RIPPLE_START - 5e-6, RIPPLE_START)
        ripples[name] = 100 * np.max(np.abs(current[window] - settled[name])) / settled[name]
    return measure.worst(ripples)[1], settled


def ripple():
    vectors = load("ripple.raw")
    worst, _ = source_ripple(vectors)
    say("source_ripple_pct", worst)
    time = ngraw.vector(vectors, "time")
    say("core_ua", measure.window_mean(time, ngraw.vector(vectors, REF_N), RIPPLE_START + RIPPLE_SETTLE,
                                       RIPPLE_END) * 1e6)


def macro_ripple():
    """The ripple testbench on the macro's own ports, where no reference ammeter exists, so the least settled
    source current stands in for the core current to show a dead core."""
    vectors = load("ripple.raw")
    worst, settled = source_ripple(vectors)
    _, least = measure.least(settled)
    if not least > ALIVE:
        raise measure.MeasureError(f"least source current {least * 1e6:.3g} uA: the core is not running")
    say("source_ripple_pct", worst)
    say("source_ua", least * 1e6)


def settle_and_least(vectors, start):
    time = ngraw.vector(vectors, "time")
    signals = np.array([ngraw.vector(vectors, name) for name in output_names()])
    if np.any(signals[:, -1] <= 0):
        say("settle_us", (time[-1] - start) * 1e6)
    else:
        say("settle_us", measure.settling_time(time, signals, start) * 1e6)
    say("least_ua", measure.least({name: signals[index, -1] for index, name in enumerate(output_names())})[1] * 1e6)
    say("core_ua", ngraw.vector(vectors, REF_N)[-1] * 1e6)


def startup():
    ramp = float(os.environ["SIGNOFF_RAMP_US"]) * 1e-6 if "SIGNOFF_RAMP_US" in os.environ else None
    vectors = load("startup.raw")
    if ramp is None:
        raise measure.MeasureError("SIGNOFF_RAMP_US is not set, so the end of the ramp is unknown")
    settle_and_least(vectors, ramp)


ENABLE_FALL = 40e-6
ENABLE_RISE = 70e-6


def enable():
    vectors = load("enable.raw")
    time = ngraw.vector(vectors, "time")
    supply = ngraw.vector(vectors, "v(vdd)")
    read = np.searchsorted(time, ENABLE_RISE)
    if time[read] - ENABLE_RISE > 1e-9:
        read -= 1
    distance = {}
    for name in vectors:
        if name.startswith("v(off_n_"):
            distance[name] = abs(vectors[name][read])
        elif name.startswith("v(off_p_"):
            distance[name] = abs(supply[read] - vectors[name][read])
    if len(distance) < 12:
        raise measure.MeasureError(f"only {len(distance)} gate lines were saved")
    say("off_rail_mv", 1000 * measure.worst(distance)[1])
    say("off_supply_ua", measure.window_mean(time, ngraw.vector(vectors, "i(supply_current)"),
                                             ENABLE_RISE - 5e-6, ENABLE_RISE - 1e-9) * 1e6)
    settle_and_least(vectors, ENABLE_RISE)


def mismatch():
    vectors = load("mismatch.raw")
    currents = means(vectors, [SINKS[0], SINKS[7], REF_N], 35e-6, 40e-6)
    pair = relative(currents[SINKS[0]], 0.5 * (currents[SINKS[0]] + currents[SINKS[7]])) * 2
    say("sink_pair_pct", pair)
    say("isnk0_ua", currents[SINKS[0]] * 1e6, 6)
    say("core_ua", currents[REF_N] * 1e6, 6)


def quiescent():
    vectors = load("quiescent.raw")
    currents = means(vectors, SOURCES + ["i(supply_current)", REF_N], 35e-6, 40e-6)
    alive(currents[REF_N])
    delivered = sum(currents[name] for name in SOURCES)
    say("iq_ua", (currents["i(supply_current)"] - delivered) * 1e6)
    say("core_ua", currents[REF_N] * 1e6)


def zout():
    operating = load("zout.raw", "Operating")
    core = float(np.real(ngraw.vector(operating, REF_N))[0])
    alive(core)
    plots = [plot["vectors"] for plot in ngraw.read(run_folder() / "zout.raw") if plot["name"].lower().startswith("ac")]
    if len(plots) != 8:
        raise measure.MeasureError(f"expected one ac run for each of the 8 sinks, found {len(plots)}")
    impedances = {}
    for index, vectors in enumerate(plots):
        frequency = np.real(ngraw.vector(vectors, "frequency"))
        point = int(np.argmin(np.abs(frequency - 10e6)))
        if abs(frequency[point] / 10e6 - 1) > 1e-3:
            raise measure.MeasureError("an ac run has no point at 10 MHz")
        impedances[f"isnk{index}"] = 1 / abs(ngraw.vector(vectors, f"i(vpin{index})")[point]) / 1e3
        say(f"isnk{index}_zout_kohm", impedances[f"isnk{index}"])
    say("sink_zout_kohm", measure.least(impedances)[1])
    say("core_ua", core * 1e6)


BENCHES = {function.__name__: function for function in
           (function, compliance, source_compliance, step, ripple, macro_ripple, startup, enable, mismatch,
            quiescent, zout)}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]]()
    except (ngraw.RawError, measure.MeasureError, OSError, KeyError) as error:
        print(f"post {argv[1]} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
