import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import numpy as np
import pytest
from rawfile import write_raw

import model
import modelfit

SWEEP = np.round(np.arange(0, 1.2001, 0.01), 6)


@pytest.mark.parametrize("saturated, ro, corner, sharpness, pin", [
    (20e-6, 6e6, 0.08, 0.87, 0.7),
    (13e-6, 18e6, 0.11, 1.6, 0.5),
])
def test_known_output_is_fitted_back(saturated, ro, corner, sharpness, pin):
    current = modelfit.mirror(SWEEP, saturated, 1 / ro, pin, corner, sharpness)
    fitted = modelfit.fit_output(SWEEP, current, pin, 0.4)
    assert fitted.saturated == pytest.approx(saturated, rel=1e-6)
    assert fitted.ro == pytest.approx(ro, rel=1e-3)
    assert fitted.knee == pytest.approx(corner, rel=1e-3)
    assert fitted.sharpness == pytest.approx(sharpness, rel=1e-3)


def test_knee_is_linear_below_and_flat_above():
    assert modelfit.knee(0.001, 0.1, 0.9) == pytest.approx(0.01, rel=1e-3)
    assert modelfit.knee(1.0, 0.1, 0.9) == pytest.approx(1.0, abs=1e-6)
    assert modelfit.knee(-0.05, 0.1, 1.0) == pytest.approx(-np.tanh(0.5))


def test_output_that_carries_nothing_fails():
    with pytest.raises(modelfit.FitError):
        modelfit.fit_output(SWEEP, np.zeros_like(SWEEP), 0.7, 0.4)


def test_garbled_sweep_fails():
    current = modelfit.mirror(SWEEP, 20e-6, 1 / 6e6, 0.7, 0.08, 0.9)
    current[50] = np.nan
    with pytest.raises(modelfit.FitError):
        modelfit.fit_output(SWEEP, current, 0.7, 0.4)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_output(SWEEP[::-1], current[::-1], 0.7, 0.4)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_output(SWEEP[:60], current, 0.7, 0.4)


def test_output_whose_slope_falls_below_zero_fails():
    current = 20e-6 - 1e-7 * SWEEP
    with pytest.raises(modelfit.FitError):
        modelfit.fit_output(SWEEP, current, 0.7, 0.4)


def test_core_coefficients_are_fitted_back():
    temperature = np.array([-40.0, -15, 10, 27, 35, 60, 85])
    supply = np.array([1.14, 1.17, 1.2, 1.23, 1.26])
    nominal, tc1, tc2, coefficient = 10e-6, 4.8e-3, 7e-6, 0.018
    current = nominal * (1 + tc1 * (temperature - 27) + tc2 * (temperature - 27) ** 2)
    supply_current = nominal * (1 + coefficient * (supply - 1.2))
    core = modelfit.fit_core(temperature, current, 27, supply, supply_current, 1.2)
    assert core.current == pytest.approx(nominal)
    assert core.tc1 == pytest.approx(tc1, rel=1e-6)
    assert core.tc2 == pytest.approx(tc2, rel=1e-6)
    assert core.supply == pytest.approx(coefficient, rel=1e-6)


def test_core_runs_without_the_nominal_point_fail():
    temperature = np.array([-40.0, 10, 60])
    supply = np.array([1.14, 1.2, 1.26])
    with pytest.raises(modelfit.FitError):
        modelfit.fit_core(temperature, 1e-5 * np.ones(3), 27, supply, 1e-5 * np.ones(3), 1.2)


def test_dead_core_fails():
    temperature = np.array([-40.0, 27, 85])
    supply = np.array([1.14, 1.2, 1.26])
    with pytest.raises(modelfit.FitError):
        modelfit.fit_core(temperature, np.zeros(3), 27, supply, np.zeros(3), 1.2)


def test_knee_drift_keeps_its_sign():
    low = [modelfit.Output(20e-6, 6e6, 0.06, 0.9)]
    high = [modelfit.Output(20e-6, 6e6, 0.10, 0.9)]
    assert modelfit.knee_drift(low, high, -40, 85) == pytest.approx(0.04 / 125)
    assert modelfit.knee_drift(high, low, -40, 85) == pytest.approx(-0.04 / 125)
    assert modelfit.knee_drift(high, low, 85, -40) == pytest.approx(0.04 / 125)


def sweep_plot(currents, sweep=SWEEP):
    return {"name": "DC transfer characteristic",
            "vectors": {"v(sweep)": sweep, **{name: np.asarray(value) for name, value in currents.items()}}}


def test_worst_error_of_a_known_offset():
    names = ["i(vsnk0)", "i(vsnk1)"]
    transistors = sweep_plot({name: 20e-6 * np.ones_like(SWEEP) for name in names})
    shifted = 20e-6 * np.ones_like(SWEEP)
    shifted[(SWEEP > 0.55) & (SWEEP < 0.65)] = 20.3e-6
    shifted[SWEEP > 1.05] = 25e-6
    fitted = sweep_plot({names[0]: 20e-6 * np.ones_like(SWEEP), names[1]: shifted})
    assert model.worst_error(transistors, fitted, names, (0.4, 1.0)) == pytest.approx(1.5)
    assert model.worst_error(fitted, transistors, names, (0.4, 1.0)) == pytest.approx(100 * 0.3 / 20.3)


def test_worst_error_needs_the_same_sweep_and_the_whole_window():
    names = ["i(vsnk0)"]
    transistors = sweep_plot({names[0]: 20e-6 * np.ones_like(SWEEP)})
    shorter = sweep_plot({names[0]: 20e-6 * np.ones(91)}, SWEEP[:91])
    with pytest.raises(model.ModelError):
        model.worst_error(transistors, shorter, names, (0.4, 1.0))
    with pytest.raises(model.ModelError):
        model.worst_error(shorter, shorter, names, (0.4, 1.0))


def test_dead_macro_fails():
    names = ["i(vsnk0)"]
    dead = sweep_plot({names[0]: 1e-9 * np.ones_like(SWEEP)})
    with pytest.raises(model.ModelError):
        model.worst_error(dead, dead, names, (0.4, 1.0))


def test_missing_run_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_runs(tmp_path / "bank.raw")


def test_truncated_run_fails(tmp_path):
    raw = tmp_path / "bank.raw"
    write_raw(raw, ["v(sweep)", "i(vsnk0)"], [[v, 20e-6] for v in SWEEP], plotname="DC transfer characteristic")
    raw.write_bytes(raw.read_bytes()[:-100])
    with pytest.raises(model.ModelError):
        model.read_runs(raw)


def test_run_without_a_needed_vector_fails(tmp_path):
    raw = tmp_path / "bank.raw"
    write_raw(raw, ["v(sweep)", "i(vsnk0)"], [[v, 20e-6] for v in SWEEP], plotname="DC transfer characteristic")
    plot = model.read_runs(raw)[0]
    with pytest.raises(model.ModelError):
        model.fit_outputs(plot, ["i(vsnk1)"], 0.7)
