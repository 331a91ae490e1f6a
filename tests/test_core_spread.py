import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

import core_spread
import measure
import simrun
from rawfile import write_raw

CASES = Path(__file__).resolve().parent / "cases"
SAMPLES = [("core_spread", "tt mismatch")]
NOMINAL = [("core_spread", "tt")]


def sample(name):
    return (CASES / name).read_text()


def settling_raw(path, final=10e-6, drift_per_us=0.0):
    time = np.linspace(0, 20e-6, 2001)
    current = final * (1 - np.exp(-time / 1e-6)) * (1 + drift_per_us * time * 1e6)
    write_raw(path, ["time", "i(vref)", "i(vvb)"], np.column_stack([time, current, current]))


def sample_folders(root, finals):
    for index, final in enumerate(finals, start=1):
        run = root / f"tt_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.sp").write_text(sample("core_spread_run_head.sp").replace("seed=1", f"seed={index}"))
        settling_raw(run / "core_spread.raw", final)


def test_config_samples_the_core_spread_row_at_tt():
    table = tomllib.loads(core_spread.config_text())
    assert table["include"] == "signoff/wavmir.toml"
    assert table["bench"] == [{"name": "core_spread", "deck": "benches/records/core_spread.sp",
                               "post": "python3 scripts/core_spread.py --post"}]
    (row,) = table["spec"]
    assert row["figure"] == "core_spread.core_ua"
    assert row["samples"] == 200 and row["corners"] == ["tt"] and row["stretch"] is True


def test_deck_voltages_are_those_of_the_bank_inputs():
    assert core_spread.deck_voltages((core_spread.ROOT / core_spread.DECK).read_text()) == (0.555, 0.520)
    with pytest.raises(simrun.ParseError):
        core_spread.deck_voltages(".param vdd=1.2\n")


def test_settled_current_after_a_start_up():
    time = np.linspace(0, 20e-6, 2001)
    current = 10e-6 * (1 - np.exp(-time / 1e-6))
    assert core_spread.settled_current(time, current) == pytest.approx(10e-6, rel=1e-6)


def test_a_drifting_or_dead_core_is_refused():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(measure.MeasureError, match="not settled"):
        core_spread.settled_current(time, 10e-6 * (1 + 0.001 * time * 1e6))
    with pytest.raises(measure.MeasureError, match="not running"):
        core_spread.settled_current(time, np.full_like(time, 0.5e-6))


def test_statistics_of_a_known_set():
    found = core_spread.statistics([9.8, 10.0, 10.2])
    assert found["mean"][0] == pytest.approx(10)
    assert found["sigma"] == (pytest.approx(0.2), pytest.approx(2))
    assert found["low"] == (pytest.approx(9.4), pytest.approx(-6))
    assert found["high"] == (pytest.approx(10.6), pytest.approx(6))
    assert found["minimum"] == (pytest.approx(9.8), pytest.approx(-2))
    assert found["maximum"] == (pytest.approx(10.2), pytest.approx(2))


def test_statistics_of_a_large_normal_set():
    draws = np.random.default_rng(7).normal(10, 0.15, 20000)
    found = core_spread.statistics(draws)
    assert found["mean"][0] == pytest.approx(10, abs=0.005)
    assert found["sigma"][0] == pytest.approx(0.15, rel=0.02)


def test_statistics_refuse_equal_samples_and_too_few():
    with pytest.raises(measure.MeasureError, match="no mismatch"):
        core_spread.statistics([10.0] * 5)
    with pytest.raises(measure.MeasureError, match="too few"):
        core_spread.statistics([10.0])
    with pytest.raises(measure.MeasureError, match="not finite"):
        core_spread.statistics([10.0, math.nan])


def test_samples_are_read_from_their_raw_files(tmp_path):
    sample_folders(tmp_path, [9.8e-6, 10e-6, 10.2e-6])
    samples = core_spread.read_samples(tmp_path, 3)
    assert [item.seed for item in samples] == [1, 2, 3]
    assert [item.core_ua for item in samples] == [pytest.approx(9.8), pytest.approx(10), pytest.approx(10.2)]
    assert core_spread.spread(samples)["sigma"][0] == pytest.approx(0.2)


def test_missing_and_truncated_samples_fail(tmp_path):
    sample_folders(tmp_path, [9.8e-6, 10e-6, 10.2e-6])
    (tmp_path / "tt_sample_2" / "core_spread.raw").unlink()
    raw = tmp_path / "tt_sample_3" / "core_spread.raw"
    raw.write_bytes(raw.read_bytes()[:-64])
    samples = core_spread.read_samples(tmp_path, 4)
    assert not samples[0].failure
    assert "No such file" in samples[1].failure
    assert "truncated" in samples[2].failure
    assert "No such file" in samples[3].failure
    assert "too few" in core_spread.spread(samples)


def test_repeated_seeds_are_named():
    assert core_spread.repeats([1, 2, 3]) == ""
    assert "seeds 2 repeated" in core_spread.repeats([1, 2, 2])


def test_seed_and_model_sections_of_a_run_deck():
    deck = sample("core_spread_run_head.sp")
    assert core_spread.seed_of(deck) == 1
    assert core_spread.model_sections(deck) == ["mos_tt_mismatch", "res_typ_mismatch"]
    with pytest.raises(simrun.ParseError):
        core_spread.seed_of("* deck\n.temp 27\n")


def test_post_prints_the_settled_current(tmp_path, monkeypatch, capsys):
    settling_raw(tmp_path / "core_spread.raw", 10.1e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert core_spread.main(["--post"]) == 0
    assert capsys.readouterr().out == "core_ua = 10.1\n"
    (tmp_path / "core_spread.raw").unlink()
    assert core_spread.main(["--post"]) == 1


def test_sampled_and_nominal_lines_are_read():
    results = simrun.parse(sample("core_spread_sim_samples.txt"), SAMPLES)
    assert results[SAMPLES[0]].figures == {"core_ua": "9.8836..10.234(sigma 0.139)"}
    results = simrun.parse(sample("core_spread_sim_nominal.txt"), NOMINAL)
    assert simrun.printed_number(results[NOMINAL[0]], "core_ua") == 10.011


def test_a_garbled_sample_line_fails():
    text = sample("core_spread_sim_samples.txt").replace("tt mismatch:", "tt mismatch")
    results = simrun.read_run(0, text, "", SAMPLES)
    assert results[SAMPLES[0]].failure.startswith("output not read (unread line")


def facts(**changes):
    return {"commit": "0123abc", "changes": [], "signoff": "signoff 1.6c", "voltages": (0.555, 0.520),
            "sample_models": ["mos_tt_mismatch", "res_typ_mismatch"], "nominal_models": ["mos_tt", "res_typ"]} | changes


def test_page_gives_statistics_and_failures(tmp_path):
    sample_folders(tmp_path, [9.8e-6, 10e-6, 10.2e-6])
    samples = core_spread.read_samples(tmp_path, 4)
    nominal = core_spread.Sample(seed=0, core_ua=10.1)
    text = core_spread.page(nominal, samples, core_spread.spread(samples), facts())
    assert text.startswith(".. generated by scripts/core_spread.py")
    assert "commit 0123abc" in text and "was clean." in text
    assert "Mean plus 3 sigma    10.600" in text
    assert "Nominal, no mismatch 10.100            +1.00" in text
    assert "(plus and minus 6.00%)" in text
    assert "1 of 4 samples failed" in text and "seed 4" in text


def test_page_without_a_spread_says_why():
    samples = [core_spread.Sample(seed=1, failure="no raw file")]
    nominal = core_spread.Sample(seed=0, failure="ngspice: Error: x")
    text = core_spread.page(nominal, samples, core_spread.spread(samples), facts())
    assert "The spread is not known, because there are 0 values" in text
    assert "The nominal run failed: ngspice: Error: x" in text
    assert "Mean" not in text
