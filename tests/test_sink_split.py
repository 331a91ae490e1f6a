import math
import tomllib

import numpy as np
import pytest

import measure
import post
import sink_split
from rawfile import write_raw

SWEEP = np.round(np.arange(0.2, 1.0 + 1e-9, 0.01), 6)
CURRENT = 40e-6


def sink_error(slope=0.5, offset=0.1, knee=2.0, reference_v=0.6):
    """Error in % with a known offset at reference_v, a known slope and a knee that dies out within 0.2 V of 0.2 V."""
    return offset + slope * (SWEEP - reference_v) - knee * np.exp(-(SWEEP - 0.2) / 0.05)


def test_a_known_sink_splits_into_its_parts():
    found = sink_split.split(SWEEP, sink_error(), 0.6, CURRENT)
    assert found.span_pct == pytest.approx(0.5 * 0.6, rel=1e-3)
    assert found.knee_pct == pytest.approx(-2.0 * math.exp(-4), rel=1e-2)
    assert found.offset_pct == pytest.approx(0.1 - 2.0 * math.exp(-8), rel=1e-4)
    assert found.rout_mohm == pytest.approx(1 / (0.005 * CURRENT) / 1e6, rel=1e-3)
    assert found.residual_pct < 1e-3
    assert found.row_pct == pytest.approx(abs(0.1 + 0.5 * 0.4), rel=1e-4)


def test_signs_follow_the_sink():
    found = sink_split.split(SWEEP, sink_error(slope=-0.5, offset=-0.1, knee=-2.0), 0.6, CURRENT)
    assert found.span_pct == pytest.approx(-0.3, rel=1e-3)
    assert found.knee_pct > 0 and found.offset_pct < 0 and found.rout_mohm < 0


def test_the_offset_is_read_at_the_reference_drain_voltage():
    error = sink_error(knee=0)
    assert sink_split.split(SWEEP, error, 0.8, CURRENT).offset_pct == pytest.approx(0.2, rel=1e-6)
    assert sink_split.split(SWEEP, error, 0.555, CURRENT).offset_pct == pytest.approx(0.1 - 0.5 * 0.045, rel=1e-6)


@pytest.mark.parametrize("case", ["nan", "outside", "short", "backwards", "few", "flat", "dead"])
def test_a_garbled_sink_is_refused(case):
    sweep, error, reference_v, current, fit_from = SWEEP, sink_error(), 0.6, CURRENT, sink_split.FIT_FROM
    if case == "nan":
        error = error.copy()
        error[40] = math.nan
    elif case == "outside":
        reference_v = 1.2
    elif case == "short":
        sweep, error = sweep[:60], error[:60]
    elif case == "backwards":
        sweep = sweep[::-1]
    elif case == "few":
        fit_from = 0.98
    elif case == "flat":
        error = np.full_like(sweep, 0.1)
    else:
        current = 0.0
    with pytest.raises(measure.MeasureError):
        sink_split.split(sweep, error, reference_v, current, fit_from=fit_from)


def splits(spans):
    return {name: sink_split.Split(row_pct=0.3, span_pct=span, knee_pct=-0.01 * index, offset_pct=0.05,
                                   residual_pct=1e-4, rout_mohm=10 - index)
            for index, (name, span) in enumerate(spans)}


def test_worst_parts_are_picked_in_either_order():
    for order in ([("isnk0", 0.2), ("isnk1", -0.4)], [("isnk1", -0.4), ("isnk0", 0.2)]):
        parts = sink_split.worst_parts(splits(order))
        assert parts["span_pct"] == ("isnk1", -0.4)
    forward = sink_split.worst_parts(splits([("isnk0", 0.2), ("isnk1", 0.3)]))
    backward = sink_split.worst_parts(splits([("isnk1", 0.3), ("isnk0", 0.2)]))
    assert forward["knee_pct"] == ("isnk1", -0.01) and backward["knee_pct"] == ("isnk0", -0.01)
    assert forward["rout_mohm"] == ("isnk1", 9) and backward["rout_mohm"] == ("isnk0", 9)


def compliance_raw(path, reference=20e-6, slopes=(0.5,) * 8):
    rows = []
    for voltage in SWEEP:
        row = [voltage, reference]
        for slope in slopes:
            row.append(2 * reference * (1 + (0.1 + slope * (voltage - 0.6)) / 100))
        rows.append(row)
    write_raw(path, ["v(sweep)", post.REF_N] + sink_split.PINS, rows, plotname="DC transfer characteristic")


def test_a_compliance_run_is_split_sink_by_sink(tmp_path):
    slopes = (0.5, 0.5, 0.5, 0.9, 0.5, 0.5, 0.5, 0.5)
    compliance_raw(tmp_path / "compliance.raw", slopes=slopes)
    found = sink_split.corner_splits(tmp_path / "compliance.raw", 0.6)
    assert list(found) == [f"isnk{index}" for index in range(8)]
    assert found["isnk3"].span_pct == pytest.approx(0.9 * 0.6, rel=1e-6)
    assert found["isnk0"].offset_pct == pytest.approx(0.1, rel=1e-6)
    assert found["isnk0"].rout_mohm == pytest.approx(1 / (0.005 * 40e-6) / 1e6, rel=1e-6)
    assert sink_split.worst_parts(found)["span_pct"][0] == "isnk3"


def test_a_dead_core_or_missing_run_is_refused(tmp_path):
    compliance_raw(tmp_path / "compliance.raw", reference=0.5e-6)
    with pytest.raises(measure.MeasureError, match="not running"):
        sink_split.corner_splits(tmp_path / "compliance.raw", 0.6)
    with pytest.raises(OSError):
        sink_split.corner_splits(tmp_path / "missing.raw", 0.6)


def test_config_adds_the_reference_testbench():
    table = tomllib.loads(sink_split.config_text())
    assert table["include"] == "signoff/wavmir.toml"
    assert table["bench"] == [{"name": "reference_drain", "deck": "benches/records/reference_drain.sp"}]
