"""Parameters of the Verilog-A model (model/wavmir.va) from block runs of one corner."""

import dataclasses

import numpy as np
from scipy.optimize import curve_fit


class FitError(Exception):
    pass


def knee(voltage, corner, sharpness):
    """tanh(|x|^s)^(1/s) with the sign of x = v / corner, as the model's knee function."""
    x = np.asarray(voltage, dtype=float) / max(corner, 1e-3)
    magnitude = np.abs(x)
    with np.errstate(divide="ignore", invalid="ignore"):
        shaped = np.tanh(magnitude ** sharpness) ** (1 / sharpness)
    return np.sign(x) * np.where(magnitude < 1e-6, magnitude, shaped)


def mirror(voltage, saturated, conductance, pin, corner, sharpness):
    """Output current of one mirror against its pin voltage, as the model's mirror function."""
    voltage = np.asarray(voltage, dtype=float)
    return (saturated + conductance * (voltage - pin)) * knee(voltage, corner, sharpness)


@dataclasses.dataclass(frozen=True)
class Output:
    saturated: float
    ro: float
    knee: float
    sharpness: float


def _checked(voltage, current, count=8):
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape or voltage.size < count:
        raise FitError(f"a fit needs two equal sweeps of at least {count} points")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise FitError("the sweep holds values that are not finite")
    if not np.all(np.diff(voltage) > 0):
        raise FitError("the sweep voltage must rise monotonically")
    return voltage, current


def fit_output(voltage, current, pin, flat_from, rounds=50):
    """Saturated current at pin, output resistance, knee and sharpness of one output's I-V sweep.

    voltage is the output's own drop (sink pin to vss, or vdd to source pin) and
    current flows in the output's direction. The line comes from the sweep above
    flat_from, with the knee's share divided out, and the knee from the sweep below
    it on that line, in turns until both settle. A joint fit would let the knee take
    up the slight bend of a real output's flat part and turn its slope negative.
    """
    voltage, current = _checked(voltage, current)
    flat = voltage >= flat_from
    if np.count_nonzero(flat) < 4 or np.count_nonzero(~flat) < 4:
        raise FitError(f"the sweep needs four points on each side of {flat_from} V")
    conductance, saturated = np.polyfit(voltage[flat] - pin, current[flat], 1)
    if not saturated > 0:
        raise FitError(f"the output carries {saturated:.3g} A above {flat_from} V, so it is not running")

    # knee start: where the current has fallen 30% under the line
    line = saturated + conductance * (voltage - pin)
    low = np.nonzero(current < 0.7 * line)[0]
    corner = max(voltage[low[-1]] if low.size else 0.1 * flat_from, 1e-2)
    sharpness = 3.0

    # relative weights, so the flat part and the knee count alike
    sigma = np.maximum(np.abs(current[~flat]), 0.05 * saturated)
    for _ in range(rounds):
        try:
            (corner_next, sharpness_next), _ = curve_fit(
                lambda v, c, s: mirror(v, saturated, conductance, pin, c, s), voltage[~flat], current[~flat],
                p0=[corner, sharpness], sigma=sigma, bounds=([1e-3, 0.2], [voltage[-1], 20.0]), maxfev=20000)
        except (RuntimeError, ValueError) as error:
            raise FitError(f"the knee fit did not converge: {error}") from None
        share = knee(voltage[flat], corner_next, sharpness_next)
        conductance_next, saturated_next = np.polyfit(voltage[flat] - pin, current[flat] / share, 1)
        settled = (abs(saturated_next - saturated) <= 1e-9 * saturated and abs(corner_next - corner) <= 1e-7 * corner)
        corner, sharpness, conductance, saturated = corner_next, sharpness_next, conductance_next, saturated_next
        if settled:
            break
    else:
        raise FitError(f"the line and the knee did not settle in {rounds} rounds")
    if not conductance > 0:
        raise FitError(f"the fitted output conductance is {conductance:.3g} S, so it has no output resistance")
    return Output(float(saturated), float(1 / conductance), float(corner), float(sharpness))


@dataclasses.dataclass(frozen=True)
class Core:
    current: float
    tc1: float
    tc2: float
    supply: float


def fit_core(temperature, current, tnom, supply, supply_current, vnom):
    """Core current at (tnom, vnom), its first and second temperature coefficients and its supply coefficient.

    The temperature runs are taken at vnom and the supply runs at tnom. Both
    coefficients are relative to the core current at (tnom, vnom).
    """
    temperature, current = _checked(temperature, current, count=3)
    supply, supply_current = _checked(supply, supply_current, count=2)
    if not np.any(np.isclose(temperature, tnom)) or not np.any(np.isclose(supply, vnom)):
        raise FitError("the runs must include the nominal temperature and supply")
    if np.any(current <= 0) or np.any(supply_current <= 0):
        raise FitError("a run has no core current, so the core is not running")
    nominal = float(current[np.isclose(temperature, tnom)][0])
    tc2, tc1, offset = np.polyfit(temperature - tnom, current / nominal - 1, 2)
    at_vnom = float(supply_current[np.isclose(supply, vnom)][0])
    coefficient, _ = np.polyfit(supply - vnom, supply_current / at_vnom - 1, 1)
    if abs(offset) > 1e-2 or abs(at_vnom / nominal - 1) > 1e-3:
        raise FitError("the temperature and supply runs disagree at the nominal point")
    return Core(nominal, float(tc1), float(tc2), float(coefficient))


def knee_drift(first, second, temperature_first, temperature_second):
    """Mean knee shift per kelvin between two sets of fitted outputs."""
    if len(first) != len(second) or not first:
        raise FitError("knee drift needs the same outputs at both temperatures")
    if temperature_first == temperature_second:
        raise FitError("knee drift needs two temperatures")
    shifts = [(b.knee - a.knee) / (temperature_second - temperature_first) for a, b in zip(first, second)]
    return float(np.mean(shifts))
