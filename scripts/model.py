"""Verilog-A model of wavmir fitted from block runs at one corner, and held to the whole macro on transistors."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import modelfit  # noqa: E402
import ngraw  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model/wavmir.va"
COMPILED = ROOT / "build/model/wavmir.osdi"
MACRO = ROOT / "spice/wavmir.spice"

SINKS = 8
SOURCES = 4
STEP = 0.01
SINK_PIN = 0.7
SOURCE_PIN = 0.5
FLAT_FROM = 0.4
WINDOW = (0.4, 1.0)
TEMPERATURES = (-40, -15, 10, 35, 60, 85)
SUPPLY_SPAN = 0.06

SINK_NAMES = [f"i(vsnk{k})" for k in range(SINKS)]
SOURCE_NAMES = [f"i(vsrc{k})" for k in range(SOURCES)]

SWEEP = """\
vsweep sweep 0 0
vsnk0 sweep isnk0 0
vsnk1 sweep isnk1 0
vsnk2 sweep isnk2 0
vsnk3 sweep isnk3 0
vsnk4 sweep isnk4 0
vsnk5 sweep isnk5 0
vsnk6 sweep isnk6 0
vsnk7 sweep isnk7 0
epin pins 0 vdd sweep 1
vsrc0 isrc0 pins 0
vsrc1 isrc1 pins 0
vsrc2 isrc2 pins 0
vsrc3 isrc3 pins 0
"""

CORE = """\
* core alone over temperature and supply
.include {header}
.include {cells}

vsupply vdd 0 {vdd}
vref ion_ref 0 {ref_v}
vvb ion_vb 0 {vb_v}
xcore vdd 0 vdd pd pd_b ion_ref ion_vb wavmir_core

.control
set num_threads=1
op
write {name}.raw i(vref) i(vvb) i(vsupply)
set appendwrite
dc temp {temperatures}
write {name}.raw i(vref)
dc vsupply {supplies}
write {name}.raw i(vref)
.endc
.end
"""

BANK = """\
* bank on ideal core currents, every sink pin swept
.include {header}
.include {cells}

vsupply vdd 0 {vdd}
vcore core_supply 0 {vdd}
vpd pd 0 0
iref core_supply ion_ref {ref_i}
ivb core_supply ion_vb {vb_i}
vfeed iop_ref 0 {feed_v}
vfeed_vb iop_vb 0 {feed_vb_v}
xbank vdd 0 pd ion_ref ion_vb vgn vgn vbn vbn isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7
+ iop_ref iop_vb wavmir_nbank
{sweep}
.control
set num_threads=1
option temp={temp}
dc vsweep 0 {top} {step}
write {name}.raw v(sweep) {sinks} i(vfeed) i(vfeed_vb) v(ion_ref) v(ion_vb) i(vsupply)
.endc
.end
"""

PSRC = """\
* source mirror on ideal feeds, every source pin swept
.include {header}
.include {cells}

vsupply vdd 0 {vdd}
vpd_b pd_b 0 {vdd}
ifeed iop_ref 0 {feed_i}
ifeed_vb iop_vb 0 {feed_vb_i}
xpsrc vdd 0 pd_b iop_ref iop_vb vgp vgp vbp vbp isrc0 isrc1 isrc2 isrc3 wavmir_psrc
{sweep}
.control
set num_threads=1
option temp={temp}
dc vsweep 0 {top} {step}
write {name}.raw v(sweep) {sources} v(iop_ref) v(iop_vb) i(vsupply)
.endc
.end
"""

WHOLE = """\
* {what}, every output pin swept
{includes}

vsupply vdd 0 {vdd}
venable en 0 {vdd}
{instance}
{sweep}
.control
set num_threads=1
{load}
dc vsweep 0 {top} {step}
write {name}.raw v(sweep) {sinks} {sources} i(vsupply)
.endc
.end
"""


class ModelError(Exception):
    pass


def run(folder, name, template, values):
    """Run one deck in folder and return the plots of the raw file it writes."""
    try:
        return ngraw.batch(folder, name, template.format(name=name, **values))
    except ngraw.RawError as error:
        raise ModelError(str(error)) from None


def read_runs(raw):
    if not raw.exists():
        raise ModelError(f"{raw} was not written")
    try:
        return ngraw.read(raw)
    except ngraw.RawError as error:
        raise ModelError(str(error)) from None


def vector(plot, name):
    try:
        return np.real(ngraw.vector(plot["vectors"], name))
    except ngraw.RawError as error:
        raise ModelError(str(error)) from None


def last(plots, count=1):
    if len(plots) < count:
        raise ModelError(f"expected {count} runs in one raw file, found {len(plots)}")
    return plots[-count:]


def span(low, high, step):
    return f"{low:g} {high:g} {step:g}"


def fit_outputs(plot, names, pin):
    voltage = vector(plot, "v(sweep)")
    return [modelfit.fit_output(voltage, np.abs(vector(plot, name)), pin, FLAT_FROM) for name in names]


def at(plot, name, voltage):
    """Value of a swept vector at the sweep voltage nearest to voltage."""
    sweep = vector(plot, "v(sweep)")
    index = int(np.argmin(np.abs(sweep - voltage)))
    if abs(sweep[index] - voltage) > STEP / 2:
        raise ModelError(f"the sweep does not reach {voltage} V")
    return float(vector(plot, name)[index])


def other_temperature(temp):
    return -40.0 if temp > 22.5 else 85.0


def block_runs(folder, header, cells, vdd, temp):
    """The fitted model card's parameters from runs of the three blocks at this corner."""
    common = {"header": header, "cells": cells, "vdd": vdd, "top": vdd, "step": STEP, "sweep": SWEEP}
    sinks = " ".join(SINK_NAMES)
    sources = " ".join(SOURCE_NAMES)

    # core, first on loads at half the supply
    first = {"ref_v": vdd / 2, "vb_v": vdd / 2, "temperatures": span(temp, temp, 1), "supplies": span(vdd, vdd, 1)}
    operating = last(run(folder, "core_first", CORE, dict(**common, **first)), 3)[0]
    ref_i = float(vector(operating, "i(vref)")[0])
    vb_i = float(vector(operating, "i(vvb)")[0])
    if not (ref_i > 1e-6 and vb_i > 1e-6):
        raise ModelError(f"core current {ref_i * 1e6:.3g} uA alone: the core is not running")

    # bank on that core current, feeds held at half the supply
    bank = {}
    feeds = {"feed_v": vdd / 2, "feed_vb_v": vdd / 2}
    bank[temp] = last(run(folder, "bank", BANK, dict(**common, **feeds, ref_i=ref_i, vb_i=vb_i, temp=temp,
                                                        sinks=sinks)))[0]
    feed_i = abs(at(bank[temp], "i(vfeed)", SINK_PIN))
    feed_vb_i = abs(at(bank[temp], "i(vfeed_vb)", SINK_PIN))
    ref_v = at(bank[temp], "v(ion_ref)", SINK_PIN)
    vb_v = at(bank[temp], "v(ion_vb)", SINK_PIN)

    # core again, on the bank's input voltages
    loads = {"ref_v": ref_v, "vb_v": vb_v}
    sweeps = {"temperatures": span(TEMPERATURES[0], TEMPERATURES[-1], TEMPERATURES[1] - TEMPERATURES[0]),
              "supplies": span(vdd - SUPPLY_SPAN, vdd + SUPPLY_SPAN, SUPPLY_SPAN / 2)}
    operating, over_temperature, over_supply = last(run(folder, "core", CORE, dict(**common, **loads, **sweeps)), 3)
    core_temperatures = vector(over_temperature, "temp-sweep")
    core_currents = vector(over_temperature, "i(vref)")
    if not np.any(np.isclose(core_temperatures, temp)):
        core_temperatures = np.append(core_temperatures, temp)
        core_currents = np.append(core_currents, vector(operating, "i(vref)")[0])
    order = np.argsort(core_temperatures)
    core = modelfit.fit_core(core_temperatures[order], core_currents[order], temp,
                             vector(over_supply, "v(v-sweep)"), vector(over_supply, "i(vref)"), vdd)
    core_supply = abs(float(vector(operating, "i(vsupply)")[0]))

    # source mirror on the bank's feeds
    psrc = {}
    psrc[temp] = last(run(folder, "psrc", PSRC, dict(**common, feed_i=feed_i, feed_vb_i=feed_vb_i, temp=temp,
                                                        sources=sources)))[0]

    # the same at the far end of the temperature range, for the knees' drift
    other = other_temperature(temp)
    scale = 1 + core.tc1 * (other - temp) + core.tc2 * (other - temp) ** 2
    bank[other] = last(run(folder, "bank_other", BANK, dict(**common, **feeds, ref_i=ref_i * scale,
                                                               vb_i=vb_i * scale, temp=other, sinks=sinks)))[0]
    psrc[other] = last(run(folder, "psrc_other", PSRC, dict(
        **common, feed_i=abs(at(bank[other], "i(vfeed)", SINK_PIN)),
        feed_vb_i=abs(at(bank[other], "i(vfeed_vb)", SINK_PIN)), temp=other, sources=sources)))[0]

    sink_fits = {t: fit_outputs(bank[t], SINK_NAMES, SINK_PIN) for t in bank}
    source_fits = {t: fit_outputs(psrc[t], SOURCE_NAMES, SOURCE_PIN) for t in psrc}

    # ratios to the core current that fed the bank, the sources' through the feed
    quiescent = (core_supply + abs(at(psrc[temp], "i(vsupply)", SOURCE_PIN))
                 - sum(abs(at(psrc[temp], name, SOURCE_PIN)) for name in SOURCE_NAMES)
                 + abs(at(bank[temp], "i(vsupply)", SINK_PIN)))
    parameters = {
        "core_current": core.current, "tnom": temp, "vnom": vdd, "core_tc1": core.tc1, "core_tc2": core.tc2,
        "core_supply": core.supply, "quiescent_ratio": quiescent / core.current,
        "sink_pin": SINK_PIN, "source_pin": SOURCE_PIN,
        "sink_knee_tc": modelfit.knee_drift(sink_fits[temp], sink_fits[other], temp, other),
        "source_knee_tc": modelfit.knee_drift(source_fits[temp], source_fits[other], temp, other),
    }
    for kind, fits in (("sink", sink_fits[temp]), ("source", source_fits[temp])):
        for index, output in enumerate(fits):
            parameters[f"{kind}{index}_ratio"] = output.saturated / ref_i
            parameters[f"{kind}{index}_knee"] = output.knee
            parameters[f"{kind}{index}_sharpness"] = output.sharpness
            parameters[f"{kind}{index}_ro"] = output.ro * ref_i / core.current
    return parameters


def card(parameters):
    lines = [".model wavmir_fitted wavmir"]
    lines += [f"+ {name}={value:.9g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def compiled_model():
    if not COMPILED.exists():
        raise ModelError(f"{COMPILED.relative_to(ROOT)} does not exist; make model builds it")
    if COMPILED.stat().st_mtime < SOURCE.stat().st_mtime:
        raise ModelError(f"{COMPILED.relative_to(ROOT)} is older than {SOURCE.relative_to(ROOT)}; make model builds it")
    return COMPILED


def whole_runs(folder, header, cells, vdd, model_card):
    common = {"vdd": vdd, "top": vdd, "step": STEP, "sweep": SWEEP, "sinks": " ".join(SINK_NAMES),
              "sources": " ".join(SOURCE_NAMES)}
    ports = "vdd 0 en isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3"
    transistors = last(run(folder, "macro", WHOLE, dict(
        **common, what="whole macro on transistors", load="",
        includes=f".include {header}\n.include {cells}\n.include {MACRO}", instance=f"xdut {ports} wavmir")))[0]
    (folder / "wavmir_fitted.mod").write_text(model_card)
    model = last(run(folder, "model", WHOLE, dict(
        **common, what="fitted model", load=f"pre_osdi {compiled_model()}",
        includes=f".include {header}\n{model_card}", instance=f"nwavmir {ports} wavmir_fitted")))[0]
    return transistors, model


def worst_error(transistors, model, names, window):
    """Largest error in % of the model against the transistors over the window of the sweep."""
    sweep = vector(transistors, "v(sweep)")
    if not np.array_equal(sweep, vector(model, "v(sweep)")):
        raise ModelError("the model and the transistors were not run on the same sweep")
    inside = (sweep >= window[0] - STEP / 4) & (sweep <= window[1] + STEP / 4)
    if np.count_nonzero(inside) < 2 or sweep[inside][-1] < window[1] - STEP / 4:
        raise ModelError(f"the sweep does not cover {window[0]} to {window[1]} V")
    worst = 0.0
    for name in names:
        reference = np.abs(vector(transistors, name)[inside])
        if np.any(reference < 1e-6):
            raise ModelError(f"{name} on transistors carries under 1 uA in the window, so the macro is not running")
        error = 100 * np.abs(np.abs(vector(model, name)[inside]) - reference) / reference
        worst = max(worst, float(np.max(error)))
    return worst


def quiescent(plot, voltage):
    return abs(at(plot, "i(vsupply)", voltage)) - sum(abs(at(plot, name, voltage)) for name in SOURCE_NAMES)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    parameters = block_runs(folder, header, cells, vdd, temp)
    transistors, model = whole_runs(folder, header, cells, vdd, card(parameters))

    print(f"sink_error_pct = {worst_error(transistors, model, SINK_NAMES, WINDOW):.4g}")
    source_window = (WINDOW[0], min(WINDOW[1], vdd))
    print(f"source_error_pct = {worst_error(transistors, model, SOURCE_NAMES, source_window):.4g}")
    measured = quiescent(transistors, SINK_PIN)
    print(f"quiescent_error_pct = {100 * abs(quiescent(model, SINK_PIN) - measured) / measured:.4g}")
    print(f"core_ua = {parameters['core_current'] * 1e6:.4g}")
    print(f"core_tc_ppm = {parameters['core_tc1'] * 1e6:.4g}")
    print(f"core_supply_pct = {parameters['core_supply'] * 100:.4g}")
    print(f"sink_knee_mv = {max(parameters[f'sink{k}_knee'] for k in range(SINKS)) * 1e3:.4g}")
    print(f"source_knee_mv = {max(parameters[f'source{k}_knee'] for k in range(SOURCES)) * 1e3:.4g}")
    print(f"sink_ro_mohm = {min(parameters[f'sink{k}_ro'] for k in range(SINKS)) / 1e6:.4g}")
    print(f"source_ro_mohm = {min(parameters[f'source{k}_ro'] for k in range(SOURCES)) / 1e6:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, modelfit.FitError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
