import math

import numpy as np
import pytest

import measure


def knee_curve(voltage, start=0.2, width=0.02):
    """Sink error of a current that rises to its target as 1 - exp(-(v - start)/width)."""
    return -100 * np.exp(-(voltage - start) / width)


def test_edge_of_known_knee():
    voltage = np.round(np.arange(0.2, 1.0001, 0.01), 6)
    edge = measure.compliance_edge(voltage, knee_curve(voltage))
    assert edge == pytest.approx(0.2 + 0.02 * math.log(100), abs=1.5e-3)


def test_edge_moves_with_the_knee_width():
    voltage = np.round(np.arange(0.2, 1.0001, 0.01), 6)
    narrow = measure.compliance_edge(voltage, knee_curve(voltage, width=0.02))
    wide = measure.compliance_edge(voltage, knee_curve(voltage, width=0.04))
    assert wide - narrow == pytest.approx(0.02 * math.log(100), abs=3e-3)


def test_edge_does_not_depend_on_the_sign_of_the_error():
    voltage = np.round(np.arange(0.2, 1.0001, 0.01), 6)
    low = measure.compliance_edge(voltage, knee_curve(voltage))
    high = measure.compliance_edge(voltage, -knee_curve(voltage))
    assert low == pytest.approx(high)


def test_edge_at_a_tighter_limit_is_higher():
    voltage = np.round(np.arange(0.2, 1.0001, 0.01), 6)
    half = measure.compliance_edge(voltage, knee_curve(voltage), limit_pct=0.5)
    assert half == pytest.approx(0.2 + 0.02 * math.log(200), abs=1.5e-3)


def test_edge_of_a_curve_failing_at_the_top():
    voltage = np.linspace(0.4, 1.0, 61)
    error = knee_curve(voltage, start=0.3) + 5 * (voltage > 0.95)
    with pytest.raises(measure.MeasureError):
        measure.compliance_edge(voltage, error)


def test_edge_of_a_curve_passing_everywhere_is_the_sweep_start():
    voltage = np.linspace(0.4, 1.0, 61)
    assert measure.compliance_edge(voltage, 0.1 * np.ones(61)) == pytest.approx(0.4)


def test_edge_refuses_a_falling_sweep():
    voltage = np.linspace(1.0, 0.4, 61)
    with pytest.raises(measure.MeasureError):
        measure.compliance_edge(voltage, knee_curve(voltage))


def test_edge_refuses_nan():
    voltage = np.linspace(0.4, 1.0, 61)
    error = knee_curve(voltage)
    error[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.compliance_edge(voltage, error)


def test_worst_in_both_orders():
    forward = [("isnk0", 0.3), ("isnk1", -0.7), ("isnk2", 0.5)]
    assert measure.worst(forward) == ("isnk1", -0.7)
    assert measure.worst(list(reversed(forward))) == ("isnk1", -0.7)


def test_worst_by_value_in_both_orders():
    forward = {"slow": 0.36, "fast": 0.31}
    backward = {"fast": 0.31, "slow": 0.36}
    assert measure.worst(forward, key=lambda value: value) == ("slow", 0.36)
    assert measure.worst(backward, key=lambda value: value) == ("slow", 0.36)


def test_least_in_both_orders():
    assert measure.least([("a", 19.8), ("b", 0.0), ("c", 20.1)]) == ("b", 0.0)
    assert measure.least([("c", 20.1), ("b", 0.0), ("a", 19.8)]) == ("b", 0.0)


def test_worst_refuses_empty_and_nan():
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst([("a", 1.0), ("b", float("nan"))])


def exponential_run(rising=True, start=2e-6, tau=1e-6, stop=30e-6):
    time = np.linspace(0, stop, 30001)
    shape = np.where(time >= start, np.exp(-(time - start) / tau), 1.0)
    signal = 20e-6 * (1 - shape) if rising else 20e-6 * (1 + shape)
    return time, signal


def test_settling_of_a_known_exponential():
    time, signal = exponential_run()
    settle = measure.settling_time(time, [signal], 2e-6)
    assert settle == pytest.approx(1e-6 * math.log(100), rel=2e-3)


def test_settling_of_a_falling_edge():
    time, signal = exponential_run(rising=False)
    settle = measure.settling_time(time, [signal], 2e-6)
    assert settle == pytest.approx(1e-6 * math.log(100), rel=2e-3)


def test_settling_takes_the_slowest_signal():
    time, fast = exponential_run(tau=0.5e-6)
    _, slow = exponential_run(tau=2e-6)
    assert measure.settling_time(time, [fast, slow], 2e-6) == pytest.approx(2e-6 * math.log(100), rel=2e-3)
    assert measure.settling_time(time, [slow, fast], 2e-6) == pytest.approx(2e-6 * math.log(100), rel=2e-3)


def test_settling_counts_from_the_given_edge():
    time, signal = exponential_run(start=5e-6)
    assert measure.settling_time(time, [signal], 5e-6) == pytest.approx(1e-6 * math.log(100), rel=2e-3)
    assert measure.settling_time(time, [signal], 2e-6) == pytest.approx(3e-6 + 1e-6 * math.log(100), rel=2e-3)


def test_settling_refuses_a_signal_ending_at_zero():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, [np.zeros(101)], 1e-6)


def test_settling_refuses_a_start_outside_the_run():
    time, signal = exponential_run()
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, [signal], 40e-6)


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10, 11)
    assert measure.window_mean(time, 2 * time, 2.5, 7.5) == pytest.approx(10.0)


def test_window_mean_refuses_a_window_outside_the_run():
    time = np.linspace(0, 10, 11)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time, 5, 12)
