import math

import numpy as np
import pytest

import measure
import ngraw
import post
from rawfile import write_raw


def figures(text):
    found = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def run(bench, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    post.BENCHES[bench]()
    return figures(capsys.readouterr().out)


def compliance_raw(folder, knee_start, width, reference=10e-6):
    sweep = np.round(np.arange(0.2, 1.0001, 0.01), 6)
    names = ["v(sweep)", post.REF_N] + [f"i(vsnk{index})" for index in range(8)]
    rows = []
    for voltage in sweep:
        row = [voltage, reference]
        for index in range(8):
            start = knee_start + 0.01 * index
            row.append(2 * reference * (1 - math.exp(-(voltage - start) / width)) if voltage > start else 0.0)
        rows.append(row)
    write_raw(folder / "compliance.raw", names, rows, plotname="DC transfer characteristic")


def test_compliance_edge_is_the_latest_sink(tmp_path, monkeypatch, capsys):
    compliance_raw(tmp_path, 0.15, 0.02)
    found = run("compliance", tmp_path, monkeypatch, capsys)
    assert found["sink_edge_v"] == pytest.approx(0.22 + 0.02 * math.log(100), abs=1.5e-3)
    assert found["sink_error_pct"] == pytest.approx(100 * math.exp(-(0.4 - 0.22) / 0.02), rel=1e-3)
    assert found["core_ua"] == pytest.approx(10)


def test_compliance_without_an_edge_still_gives_the_error(tmp_path, monkeypatch, capsys):
    compliance_raw(tmp_path, 0.9, 0.02)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.compliance()
    out = capsys.readouterr().out
    assert "sink_edge_v = nan" in out
    assert figures(out.replace("sink_edge_v = nan\n", ""))["sink_error_pct"] == pytest.approx(100)


def step_raw(folder, levels):
    """Every current at levels[k] times its start after the k-th edge."""
    time = np.linspace(0, 400e-6, 4001)
    names = ["time", "v(vdd)", post.REF_N] + post.output_names()
    rows = []
    for moment in time:
        scale = levels[0]
        for index, (edge, _) in enumerate(post.STEPS):
            if moment >= edge + 1e-6:
                scale = levels[index + 1]
        rows.append([moment, 1.2, 10e-6 * scale] + [20e-6 * scale] * 12)
    write_raw(folder / "step.raw", names, rows)


@pytest.mark.parametrize("levels", [[1.0, 1.002, 1.004, 1.006, 1.0], [1.0, 0.994, 0.996, 0.998, 1.0]])
def test_step_takes_the_largest_shift_in_either_direction(levels, tmp_path, monkeypatch, capsys):
    step_raw(tmp_path, levels)
    found = run("step", tmp_path, monkeypatch, capsys)
    expected = max(abs(100 * (after / before - 1)) for before, after in zip(levels, levels[1:]))
    assert found["shift_pct"] == pytest.approx(expected, rel=1e-3)
    assert found["core_shift_pct"] == pytest.approx(expected, rel=1e-3)


def test_step_of_a_dead_circuit_fails(tmp_path, monkeypatch):
    time = np.linspace(0, 400e-6, 401)
    names = ["time", "v(vdd)", post.REF_N] + post.output_names()
    write_raw(tmp_path / "step.raw", names, [[moment, 1.2] + [0.0] * 13 for moment in time])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        post.step()


def test_step_of_a_core_at_leakage_fails(tmp_path, monkeypatch):
    step_raw(tmp_path, [1e-4, 1e-4, 1e-4, 1e-4, 1e-4])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="not running"):
        post.step()


def test_compliance_of_a_core_at_leakage_fails(tmp_path, monkeypatch):
    compliance_raw(tmp_path, 0.15, 0.02, reference=1e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="not running"):
        post.compliance()


def test_ratio_errors_take_each_side_against_its_own_reference():
    currents = {name: 20e-6 for name in post.output_names()}
    currents[post.REF_N] = 10e-6
    currents[post.REF_P] = 10.1e-6
    errors = post.ratio_errors(currents)
    assert errors[post.SINKS[3]] == pytest.approx(0)
    assert errors[post.SOURCES[2]] == pytest.approx(100 * (20 / 20.2 - 1))


def test_missing_raw_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        post.function()


def test_main_reports_failure_with_exit_code(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "quiescent"]) == 1
    assert post.main(["post.py", "nobench"]) == 2


def test_quiescent_of_a_dead_core_fails(tmp_path, monkeypatch):
    time = np.linspace(0, 40e-6, 401)
    names = ["time", "i(supply_current)", post.REF_N] + post.SOURCES
    write_raw(tmp_path / "quiescent.raw", names, [[moment, 1e-9, 0.0, 0.0, 0.0, 0.0, 0.0] for moment in time])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="not running"):
        post.quiescent()


def test_quiescent_subtracts_the_delivered_sources(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 40e-6, 401)
    names = ["time", "i(supply_current)", post.REF_N] + post.SOURCES
    write_raw(tmp_path / "quiescent.raw", names, [[moment, 184e-6, 10e-6] + [20e-6] * 4 for moment in time])
    found = run("quiescent", tmp_path, monkeypatch, capsys)
    assert found["iq_ua"] == pytest.approx(104)


def ripple_raw(folder, amplitude, shift, end=None, levels=(20e-6,) * 4, reference=True):
    """Sources ripple by amplitude and settle to a shifted mean after the onset; source 2 ripples twice as much."""
    end = post.RIPPLE_END if end is None else end
    time = np.arange(0, end + 0.5e-9, 1e-9)
    names = ["time", "v(vdd)"] + ([post.REF_N] if reference else []) + post.SOURCES
    rippled = time >= post.RIPPLE_START
    wave = np.where(rippled, np.sin(2 * np.pi * post.RIPPLE_FREQUENCY * (time - post.RIPPLE_START)), 0.0)
    drift = np.where(rippled, 1 - np.exp(-(time - post.RIPPLE_START) / 1.7e-6), 0.0)
    columns = [time, np.full(time.size, 1.2)] + ([np.full(time.size, 10e-6)] if reference else [])
    for index, level in enumerate(levels):
        scale = 2 if index == 2 else 1
        columns.append(level * (1 + shift * drift + scale * amplitude * wave))
    write_raw(folder / "ripple.raw", names, np.column_stack(columns))


def test_ripple_counts_the_rectified_shift_against_the_settled_current(tmp_path, monkeypatch, capsys):
    ripple_raw(tmp_path, 0.002, -0.003)
    found = run("ripple", tmp_path, monkeypatch, capsys)
    assert found["source_ripple_pct"] == pytest.approx(100 * (0.003 + 2 * 0.002), rel=2e-2)


def test_ripple_run_that_stops_early_fails(tmp_path, monkeypatch):
    ripple_raw(tmp_path, 0.002, 0.0, end=post.RIPPLE_END - 3e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        post.ripple()


def test_macro_ripple_needs_no_reference_ammeter(tmp_path, monkeypatch, capsys):
    ripple_raw(tmp_path, 0.002, -0.003, reference=False)
    found = run("macro_ripple", tmp_path, monkeypatch, capsys)
    assert found["source_ripple_pct"] == pytest.approx(100 * (0.003 + 2 * 0.002), rel=2e-2)
    assert found["source_ua"] == pytest.approx(20, rel=1e-3)


def test_macro_ripple_equals_the_probed_figure(tmp_path, monkeypatch, capsys):
    ripple_raw(tmp_path, 0.003, 0.001)
    probed = run("ripple", tmp_path, monkeypatch, capsys)
    macro = run("macro_ripple", tmp_path, monkeypatch, capsys)
    assert macro["source_ripple_pct"] == probed["source_ripple_pct"]


@pytest.mark.parametrize("levels", [(19e-6, 20e-6, 21e-6, 22e-6), (22e-6, 21e-6, 20e-6, 19e-6)])
def test_macro_ripple_shows_the_least_source(levels, tmp_path, monkeypatch, capsys):
    ripple_raw(tmp_path, 0.002, 0.0, levels=levels, reference=False)
    found = run("macro_ripple", tmp_path, monkeypatch, capsys)
    assert found["source_ua"] == pytest.approx(19, rel=1e-3)


def test_macro_ripple_of_a_dead_core_fails(tmp_path, monkeypatch):
    ripple_raw(tmp_path, 0.002, 0.0, levels=(0.5e-6,) * 4, reference=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="not running"):
        post.macro_ripple()


def test_macro_ripple_run_that_stops_early_fails(tmp_path, monkeypatch):
    ripple_raw(tmp_path, 0.002, 0.0, end=post.RIPPLE_END - 3e-6, reference=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        post.macro_ripple()


def function_raw(folder, margins):
    time = np.linspace(0, 160e-6, 1601)
    supply = np.where(time < 60e-6, 1.2, 1.2 - 0.7 * (time - 60e-6) / 100e-6)
    core = np.where(supply > 1.0, 10e-6, 10e-6 * supply / 1.0)
    names = ["time", "v(vdd)", post.REF_N, post.REF_P] + post.output_names() + [f"margin_{name}" for name in margins]
    rows = np.column_stack([time, supply, core, core] + [2 * core] * 12 + [np.full(time.size, value) for value in margins.values()])
    write_raw(folder / "function.raw", names, rows)


def test_function_prints_every_replica_margin_and_the_least_reference(tmp_path, monkeypatch, capsys):
    margins = {name: 0.1 + 0.01 * index for index, name in enumerate(post.MARGINS)}
    margins["ref_p"] = 0.055
    function_raw(tmp_path, margins)
    found = run("function", tmp_path, monkeypatch, capsys)
    for name, value in margins.items():
        assert found[f"{name}_margin_mv"] == pytest.approx(1000 * value)
    assert found["ref_margin_mv"] == pytest.approx(55)
    assert found["core_spare_mv"] == pytest.approx(210, abs=2)


def test_function_without_a_replica_fails(tmp_path, monkeypatch):
    margins = {name: 0.1 for name in post.MARGINS[1:]}
    function_raw(tmp_path, margins)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="margin_ref_n"):
        post.function()


def zout_raw(folder, impedances, runs=8):
    frequency = np.logspace(6, 8, 21)
    pins = [f"i(vpin{index})" for index in range(8)]
    write_raw(folder / "zout.raw", pins + [post.REF_N], [[0.0] * 8 + [10e-6]], plotname="Operating Point")
    for index in range(runs):
        rows = []
        for point in frequency:
            row = [point, 0.0]
            for pin in range(8):
                row += [1 / impedances[index], 0.0] if pin == index else [0.0, 0.0]
            row += [0.0, 0.0]
            rows.append(row)
        write_raw(folder / "zout.raw", ["frequency"] + pins + [post.REF_N], rows,
                  plotname="AC Analysis", flags="complex", append=True)


def test_zout_takes_the_least_sink(tmp_path, monkeypatch, capsys):
    impedances = [300e3, 280e3, 260e3, 150e3, 290e3, 310e3, 270e3, 250e3]
    zout_raw(tmp_path, impedances)
    found = run("zout", tmp_path, monkeypatch, capsys)
    assert found["sink_zout_kohm"] == pytest.approx(150)
    assert found["isnk5_zout_kohm"] == pytest.approx(310)


def test_zout_with_a_missing_run_fails(tmp_path, monkeypatch):
    zout_raw(tmp_path, [300e3] * 8, runs=7)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="8 sinks"):
        post.zout()


def test_source_compliance_of_a_core_at_leakage_fails(tmp_path, monkeypatch):
    names = ["v(sweep)", "v(vdd)", post.REF_N, post.REF_P] + [f"i(vsrc{index})" for index in range(4)]
    rows = [[voltage, 1.2, 1e-9, 1e-9] + [2e-9] * 4 for voltage in np.arange(0.2, 1.0001, 0.01)]
    write_raw(tmp_path / "source_compliance.raw", names, rows, plotname="DC transfer characteristic")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="not running"):
        post.source_compliance()
