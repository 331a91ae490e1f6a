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
