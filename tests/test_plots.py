import numpy as np
import pytest

import plot_waveforms
import post
from rawfile import write_raw

RIPPLES = {"tt": 0.3, "slow_cold": 0.5, "slow_hot": 0.25, "fast_hot": 0.2}


def compliance_runs(runs, corners):
    sweep = np.round(np.arange(0.2, 1.0001, 0.01), 6)
    for corner in corners:
        folder = runs / "compliance" / corner
        folder.mkdir(parents=True)
        rows = [[voltage, 10e-6] + [20e-6 * (1 - np.exp(-(voltage - 0.1) / 0.03))] * 8 for voltage in sweep]
        write_raw(folder / "compliance.raw", ["v(sweep)", post.REF_N] + plot_waveforms.SWEEP_SINKS, rows,
                  plotname="DC transfer characteristic")


def ripple_runs(runs):
    time = np.concatenate([np.linspace(0, 19.5e-6, 40), np.arange(20e-6, 40e-6 + 1e-12, 2.5e-9)])
    for corner, percent in RIPPLES.items():
        folder = runs / "ripple" / corner
        folder.mkdir(parents=True)
        wave = np.where(time >= post.RIPPLE_START, np.sin(2 * np.pi * post.RIPPLE_FREQUENCY * (time - post.RIPPLE_START)), 0)
        current = 20e-6 * (1 + percent / 100 * wave)
        rows = np.column_stack([time, 1.2 + 0.05 * wave, np.full(time.size, 10e-6)] + [current] * 4)
        write_raw(folder / "ripple.raw", ["time", "v(vdd)", post.REF_N] + post.SOURCES, rows)


def test_sink_plot_from_synthetic_runs(tmp_path):
    compliance_runs(tmp_path, plot_waveforms.CORNERS)
    out = tmp_path / "sink_iv.png"
    assert plot_waveforms.main(["--runs", str(tmp_path), str(out)]) == 0
    assert out.read_bytes().startswith(b"\x89PNG")


def test_ripple_plot_takes_the_worst_corner(tmp_path):
    ripple_runs(tmp_path)
    corner, figures, *_ = plot_waveforms.load_ripple(tmp_path)
    assert corner == "slow_cold"
    assert figures["slow_cold"] == pytest.approx(0.5, rel=1e-2)
    out = tmp_path / "source_ripple.png"
    assert plot_waveforms.main(["--runs", str(tmp_path), str(out)]) == 0
    assert out.read_bytes().startswith(b"\x89PNG")


@pytest.mark.parametrize("fault", ["missing", "truncated"])
def test_bad_raw_file_draws_nothing(fault, tmp_path, capsys):
    compliance_runs(tmp_path, plot_waveforms.CORNERS)
    raw = tmp_path / "compliance" / "fast_hot" / "compliance.raw"
    if fault == "missing":
        raw.unlink()
    else:
        raw.write_bytes(raw.read_bytes()[:-100])
    out = tmp_path / "sink_iv.png"
    assert plot_waveforms.main(["--runs", str(tmp_path), str(out)]) == 1
    assert not out.exists()
    assert "fast_hot" in capsys.readouterr().err


def test_one_missing_plot_stops_every_plot(tmp_path):
    compliance_runs(tmp_path, plot_waveforms.CORNERS)
    outputs = [tmp_path / "sink_iv.png", tmp_path / "source_ripple.png"]
    assert plot_waveforms.main(["--runs", str(tmp_path)] + [str(path) for path in outputs]) == 1
    assert not any(path.exists() for path in outputs)


def test_unknown_plot_name_is_refused(tmp_path):
    assert plot_waveforms.main(["--runs", str(tmp_path), str(tmp_path / "nothing.png")]) == 2
