import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

import measure
import post
import psrr
import simrun
from rawfile import write_raw

CASES = Path(__file__).resolve().parent / "cases"
EXPECTED = [(bench, corner) for bench in ("psrr", "ripple") for corner in ("tt", "slow_cold", "slow_hot", "fast_hot")]
POLE = 5e6
GAIN = 0.03
DC = 20e-6


def sample(name):
    return (CASES / name).read_text()


def one_pole(frequency, gain):
    return gain / (1 + 1j * frequency / POLE)


def ac_raw(path, core=10e-6, gains=(GAIN, GAIN, 2 * GAIN, GAIN), points=20):
    """An operating point, a sweep and a 20 MHz point of four one-pole sources carrying DC each."""
    names = ["v(xdut.ion_ref)", "v(xdut.ion_vb)", post.REF_N] + post.SOURCES
    write_raw(path, names, [[0.555, 0.520, core] + [DC] * 4], plotname="Operating Point")
    names = ["frequency"] + post.SOURCES

    def rows(frequencies):
        found = []
        for frequency in frequencies:
            row = [frequency, 0.0]
            for gain in gains:
                value = DC * one_pole(frequency, gain)
                row += [value.real, value.imag]
            found.append(row)
        return found

    sweep = np.logspace(3, 8, 5 * points + 1)
    write_raw(path, names, rows(sweep), plotname="AC Analysis", flags="complex", append=True)
    write_raw(path, names, rows([20e6]), plotname="AC Analysis", flags="complex", append=True)


def ripple_raw(path, amplitude=0.003, shift=-0.001):
    time = np.arange(0, 40e-6 + 1e-12, 2.5e-9)
    current = np.full_like(time, DC)
    on = time >= post.RIPPLE_START
    current[on] *= 1 + shift + amplitude * np.sin(2 * np.pi * 20e6 * time[on])
    write_raw(path, ["time"] + post.SOURCES, np.column_stack([time] + [current] * 4))


def run_folder(root, corner="tt", ac=True, ripple=True):
    for bench in ("psrr", "ripple"):
        folder = root / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n* wavmir_nbank, extracted by Magic\n")
    if ac:
        ac_raw(root / "spec" / "psrr" / corner / "psrr.raw")
    if ripple:
        ripple_raw(root / "spec" / "ripple" / corner / "ripple.raw")


def printed(corner="tt", ripple_pct="0.4", core="10.0"):
    return {("psrr", corner): simrun.Result(figures={"core_ua": core}),
            ("ripple", corner): simrun.Result(figures={"source_ripple_pct": ripple_pct, "core_ua": core})}


def test_config_adds_the_ac_testbench_to_the_project_configuration():
    table = tomllib.loads(psrr.config_text())
    assert table["include"] == "signoff/wavmir.toml"
    assert table["bench"] == [{"name": "psrr", "deck": "benches/records/psrr.sp"}]
    assert "spec" not in table and table["name"] != "wavmir"


def test_ripple_amplitude_and_limit_come_from_the_project():
    assert psrr.ripple_amplitude((psrr.ROOT / psrr.RIPPLE_DECK).read_text()) == (pytest.approx(0.05), pytest.approx(20e6))
    assert psrr.ripple_limit() == 1.0
    with pytest.raises(simrun.ParseError):
        psrr.ripple_amplitude("vsupply supply ramp pwl(0 0 1u 1.2)\n")


def test_one_pole_response_at_20_mhz_picks_the_worst_source(tmp_path):
    ac_raw(tmp_path / "psrr.raw")
    corner = psrr.Corner("tt", 1.2, ripple_amplitude=0.05)
    psrr.read_ac(corner, tmp_path / "psrr.raw")
    expected = 2 * GAIN / math.sqrt(1 + (20e6 / POLE) ** 2)
    assert corner.source == "isrc2"
    assert corner.at_ripple == pytest.approx(expected, rel=1e-9)
    assert corner.prediction_pct == pytest.approx(100 * 0.05 * expected, rel=1e-9)
    assert psrr.decibels(corner.at_low) == pytest.approx(20 * math.log10(2 * GAIN), abs=1e-3)
    assert psrr.decibels(corner.at_ripple) < 0
    assert corner.core_ua == pytest.approx(10)
    assert (corner.ion_ref_v, corner.ion_vb_v) == (pytest.approx(0.555), pytest.approx(0.520))
    assert corner.spread_pct == pytest.approx(100)


def test_a_dead_core_is_refused(tmp_path):
    ac_raw(tmp_path / "psrr.raw", core=0.4e-6)
    with pytest.raises(measure.MeasureError, match="not running"):
        psrr.read_ac(psrr.Corner("tt", 1.2), tmp_path / "psrr.raw")


def test_a_sweep_of_too_few_points_is_refused(tmp_path):
    ac_raw(tmp_path / "psrr.raw", points=10)
    with pytest.raises(measure.MeasureError, match="points over"):
        psrr.read_ac(psrr.Corner("tt", 1.2), tmp_path / "psrr.raw")


def test_ripple_splits_into_amplitude_and_shift():
    time = np.arange(0, 40e-6 + 1e-12, 2.5e-9)
    current = np.full_like(time, DC)
    on = time >= post.RIPPLE_START
    current[on] *= 1 - 0.001 + 0.003 * np.sin(2 * np.pi * 20e6 * time[on])
    peak, amplitude, shift = psrr.ripple_parts(time, current, 20e6)
    assert amplitude == pytest.approx(0.3, rel=1e-3)
    assert shift == pytest.approx(-0.1, rel=1e-3)
    assert peak == pytest.approx(0.4, rel=1e-3)


def test_a_met_corner_agrees(tmp_path):
    run_folder(tmp_path)
    corner = psrr.gather("tt", 1.2, 0.05, printed(), tmp_path)
    assert corner.failures == []
    assert corner.ripple_pct == 0.4
    assert corner.ripple_source == "isrc0"
    assert corner.amplitude_pct == pytest.approx(0.3, rel=1e-3)
    assert not psrr.agrees(corner)
    corner.amplitude_pct = 1.05 * corner.prediction_pct
    assert psrr.agrees(corner)


def test_a_missing_raw_file_fails_the_corner(tmp_path):
    run_folder(tmp_path, ripple=False)
    corner = psrr.gather("tt", 1.2, 0.05, printed(), tmp_path)
    assert len(corner.failures) == 1 and corner.failures[0].startswith("ripple run:")
    assert np.isfinite(corner.at_ripple)


def test_a_truncated_raw_file_fails_the_corner(tmp_path):
    run_folder(tmp_path)
    raw = tmp_path / "spec" / "psrr" / "tt" / "psrr.raw"
    raw.write_bytes(raw.read_bytes()[:-8])
    corner = psrr.gather("tt", 1.2, 0.05, printed(), tmp_path)
    assert len(corner.failures) == 1 and "truncated" in corner.failures[0]
    assert not psrr.agrees(corner)


def test_a_schematic_bank_fails_the_corner(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "spec" / "psrr" / "tt" / "cells.spice").write_text("* The cells of bench psrr\n")
    corner = psrr.gather("tt", 1.2, 0.05, printed(), tmp_path)
    assert "extracted layout" in corner.failures[0]


def test_parser_reads_every_corner_of_both_testbenches():
    results = simrun.parse(sample("psrr_sim_met.txt"), EXPECTED)
    assert list(results) == EXPECTED
    assert simrun.printed_number(results["ripple", "slow_cold"], "source_ripple_pct") == 0.4952
    assert simrun.printed_number(results["psrr", "fast_hot"], "core_ua") == 15.177
    assert not any(result.failure for result in results.values())


def test_an_unread_line_fails_every_corner():
    text = sample("psrr_sim_met.txt").replace("psrr tt: core_ua=10.011", "psrr tt core_ua 10.011")
    with pytest.raises(simrun.ParseError, match="unread line"):
        simrun.parse(text, EXPECTED)
    results = simrun.read_run(0, text, "", EXPECTED)
    assert all(result.failure.startswith("output not read") for result in results.values())


def test_missing_corners_and_closing_line_fail():
    lines = sample("psrr_sim_met.txt").splitlines()
    with pytest.raises(simrun.ParseError, match="psrr at fast_hot"):
        simrun.parse("\n".join(line for line in lines if not line.startswith("psrr fast_hot")), EXPECTED)
    with pytest.raises(simrun.ParseError, match="closing"):
        simrun.parse("\n".join(lines[:-1]), EXPECTED)
    with pytest.raises(simrun.ParseError, match="nothing"):
        simrun.parse("", EXPECTED)


def test_a_failed_corner_keeps_its_reason_and_a_word_is_no_number():
    text = sample("psrr_sim_met.txt").replace("psrr slow_hot: core_ua=15.137", "psrr slow_hot: ngspice: Error: no convergence")
    results = simrun.read_run(1, text, "", EXPECTED)
    assert results["psrr", "slow_hot"].failure == "ngspice: Error: no convergence"
    assert not results["psrr", "tt"].failure
    with pytest.raises(simrun.ParseError, match="no number"):
        simrun.printed_number(simrun.Result(figures={"core_ua": "none"}), "core_ua")


def facts(**changes):
    return {"commit": "0123abc", "changes": [], "signoff": "signoff 1.6c", "limit": 1.0,
            "netlists": "Schematic of wavmir_core, wavmir_psrc, wavmir_filter"} | changes


def test_page_of_a_met_and_a_failed_corner(tmp_path):
    run_folder(tmp_path)
    good = psrr.gather("tt", 1.2, 0.05, printed(ripple_pct="0.04"), tmp_path)
    good.amplitude_pct = good.prediction_pct
    bad = psrr.gather("slow_cold", 1.08, 0.05, {("psrr", "slow_cold"): simrun.Result(failure="ngspice: Error: x"),
                                                ("ripple", "slow_cold"): simrun.Result(failure="no raw file")}, tmp_path)
    text = psrr.page([good, bad], facts(changes=["scripts/psrr.py"]))
    assert text.startswith(".. generated by scripts/psrr.py")
    assert "commit 0123abc" in text and "not clean (scripts/psrr.py differed from it)" in text
    assert "agrees with the ripple testbench at tt" in text
    assert "the runs at slow_cold failed" in text
    assert "The AC run at slow_cold failed: ngspice: Error: x" in text
    row = next(line for line in text.splitlines() if line.startswith("tt ") and "isrc2" in line)
    assert f"{psrr.decibels(good.at_ripple):.1f}" in row


def test_plot_is_written_and_small(tmp_path):
    run_folder(tmp_path)
    corner = psrr.gather("tt", 1.2, 0.05, printed(), tmp_path)
    psrr.draw([corner], tmp_path / "psrr.png", facts())
    assert 0 < (tmp_path / "psrr.png").stat().st_size < 80_000
