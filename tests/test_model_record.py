import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import numpy as np
import pytest

import model
import model_record
import modelfit

SWEEP = np.round(np.arange(0, 1.2001, 0.01), 6)
HEADER = "* tt\n.lib models.lib mos_tt\n.option seed=1\n.temp 27\n.param vdd=1.2\n"


def outputs_plot(sink_corner, source_corner, scale=1.0):
    vectors = {"v(sweep)": SWEEP}
    for name in model.SINK_NAMES:
        vectors[name] = scale * modelfit.mirror(SWEEP, 20e-6, 1 / 6e6, 0.7, sink_corner, 1.0)
    for name in model.SOURCE_NAMES:
        vectors[name] = -scale * modelfit.mirror(SWEEP, 20e-6, 1 / 15e6, 0.5, source_corner, 1.0)
    return {"name": "DC transfer characteristic", "vectors": vectors}


def edge_of(corner):
    """Where tanh(v / corner) times the line falls 1% under the current at 0.7 V, found by bisection."""
    def short(v):
        at = modelfit.mirror(0.7, 20e-6, 1 / 6e6, 0.7, corner, 1.0)
        return (at - modelfit.mirror(v, 20e-6, 1 / 6e6, 0.7, corner, 1.0)) / at - 0.01
    low, high = 0.01, 0.7
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if short(middle) > 0 else (low, middle)
    return low


def test_grid_rows_take_ranges_and_worst_edges():
    temperatures = (-40, 85)
    plots = [outputs_plot(0.06, 0.05), outputs_plot(0.08, 0.05, 1.1),
             outputs_plot(0.09, 0.07, 0.9), outputs_plot(0.07, 0.06)]
    rows = model_record.grid_rows(plots, (1.08, 1.32), temperatures)
    assert [row["temperature"] for row in rows] == [-40, 85]
    at_pin = modelfit.mirror(0.7, 20e-6, 1 / 6e6, 0.7, 0.08, 1.0)
    assert rows[0]["sink_high"] == pytest.approx(1.1 * at_pin, rel=1e-6)
    assert rows[1]["sink_low"] == pytest.approx(0.9 * modelfit.mirror(0.7, 20e-6, 1 / 6e6, 0.7, 0.09, 1.0), rel=1e-6)
    assert rows[0]["sink_edge"] == pytest.approx(edge_of(0.08), abs=2e-3)
    assert rows[1]["sink_edge"] == pytest.approx(edge_of(0.09), abs=2e-3)
    assert rows[1]["source_edge"] > rows[0]["source_edge"]


def test_grid_rows_need_every_sweep():
    with pytest.raises(model_record.RecordError):
        model_record.grid_rows([outputs_plot(0.06, 0.05)] * 3, (1.08, 1.32), (-40, 85))


def test_header_moves_to_the_check_point():
    moved = model_record.moved(HEADER, -40, 1.08)
    assert ".temp -40\n" in moved and ".param vdd=1.08\n" in moved
    assert ".temp 27" not in moved and "mos_tt" in moved


def test_header_without_a_temperature_fails():
    with pytest.raises(model_record.RecordError):
        model_record.moved(HEADER.replace(".temp 27\n", ""), -40, 1.08)
