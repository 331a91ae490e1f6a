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


def ac_raw(path, core=10e-6, gains=(GAIN, GAIN, 2 * GAIN, GAIN), sink_gains=(GAIN,) * 8, points=20, zero=None):
    """An operating point, a sweep and a 20 MHz point of four sources and eight sinks carrying DC each.

    Each output has one pole, or with zero given one zero, so its response rises above it.
    """
    outputs = post.SOURCES + post.SINKS
    names = ["v(xdut.ion_ref)", "v(xdut.ion_vb)", post.REF_N] + outputs
    write_raw(path, names, [[0.555, 0.520, core] + [DC] * len(outputs)], plotname="Operating Point")
    names = ["frequency"] + outputs

    def rows(frequencies):
        found = []
        for frequency in frequencies:
            row = [frequency, 0.0]
            for gain in gains + sink_gains:
                value = DC * (gain * (1 + 1j * frequency / zero) if zero else one_pole(frequency, gain))
                row += [value.real, value.imag]
            found.append(row)
        return found

    sweep = np.logspace(3, 9, 6 * points + 1)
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
        (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n* wavmir_nbank, extracted by Magic\n* wavmir_psrc, extracted by Magic\n* wavmir_filter_n, extracted by Magic\n* wavmir_filter_p, extracted by Magic\n")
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
    assert table["bench"] == [{"name": "psrr", "deck": "benches/records/psrr.sp"},
                              {"name": "paths", "deck": "benches/records/psrr_paths.sp"}]
    assert "spec" not in table and table["name"] != "wavmir"


def test_ripple_amplitude_and_limit_come_from_the_project():
    assert psrr.ripple_amplitude(psrr.ripple_text()) == (pytest.approx(0.05), pytest.approx(20e6))
    assert psrr.ripple_amplitude(psrr.ripple_text("benches/ripple_40mhz.sp")) == (pytest.approx(0.05), pytest.approx(40e6))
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


def test_a_schematic_source_mirror_fails_the_corner(tmp_path):
    run_folder(tmp_path)
    cells = tmp_path / "spec" / "psrr" / "tt" / "cells.spice"
    cells.write_text(cells.read_text().replace("* wavmir_psrc, extracted by Magic\n", "* wavmir_psrc\n"))
    corner = psrr.gather("tt", 1.2, 0.05, printed(), tmp_path)
    assert "wavmir_psrc was not simulated from its extracted layout" in corner.failures[0]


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


PIN = 50e-15


def paths_raw(path, flat=True, points=20):
    """The operating point and one run a change of the paths testbench, sources charging their capacitance to VDD.

    Each source carries GAIN of its DC per volt and the current of 5 fF overlap and 2 fF junction, as far as the
    change leaves them; each sink GAIN and the current of PIN, which the still load supply takes away. Unless flat,
    removing both capacitances leaves the sources as built.
    """
    outputs = post.SOURCES + post.SINKS
    write_raw(path, [post.REF_N] + outputs, [[10e-6] + [DC] * len(outputs)], plotname="Operating Point")
    capacitance = {"built": 7e-15, "overlap": 2e-15, "both": 0 if flat else 7e-15, "junction": 5e-15, "bulk": 7e-15,
                   "vgp": 7e-15, "vbp": 7e-15, "load": 7e-15, "wiring": 8e-15}
    for change in psrr.CHANGES:
        rows = []
        for frequency in np.logspace(3, 9, 6 * points + 1):
            omega = 2j * math.pi * frequency
            source = DC * GAIN * (2 if change == "bulk" else 1) + omega * capacitance[change]
            sink = DC * GAIN + (0 if change == "load" else omega * PIN)
            rows.append([frequency, 0.0] + [source.real, source.imag] * 4 + [sink.real, sink.imag] * 8)
        write_raw(path, ["frequency"] + outputs, rows, plotname="AC Analysis", flags="complex", append=True)


def paths_folder(root, corner="tt", **options):
    folder = root / "spec" / "paths" / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench paths\n* wavmir_nbank, extracted by Magic\n* wavmir_filter_n, extracted by Magic\n* wavmir_filter_p, extracted by Magic\n")
    paths_raw(folder / "paths.raw", **options)
    return folder


def paths_printed(overlap="5", junction="2", core="10"):
    return simrun.Result(figures={"overlap_ff": overlap, "junction_ff": junction, "core_ua": core})


def test_a_rising_response_reaches_its_level_where_the_power_law_says():
    frequency = np.logspace(3, 9, 121)
    response = 0.01 * frequency / 1e6
    assert psrr.first_reach(frequency, response, 0.2) == pytest.approx(20e6, rel=1e-9)
    assert psrr.first_reach(frequency, response, 0.1) == pytest.approx(10e6, rel=1e-9)
    assert psrr.first_reach(frequency, response, 100) == math.inf
    assert psrr.first_reach(frequency, response, 1e-6) == 0.0


def test_the_first_of_two_crossings_counts():
    frequency = np.array([1e6, 2e6, 4e6, 8e6])
    response = np.array([0.1, 0.3, 0.1, 0.3])
    share = (math.log10(0.2) - math.log10(0.1)) / (math.log10(0.3) - math.log10(0.1))
    assert psrr.first_reach(frequency, response, 0.2) == pytest.approx(1e6 * 2 ** share, rel=1e-9)


@pytest.mark.parametrize("response", [[0.1, math.nan, 0.3], [0.1, -0.2, 0.3], [0.1, 0.2]])
def test_a_garbled_response_is_refused(response):
    with pytest.raises(measure.MeasureError):
        psrr.first_reach([1e6, 2e6, 4e6], response, 0.2)
    with pytest.raises(measure.MeasureError):
        psrr.first_reach([1e6, 4e6, 2e6], [0.1, 0.2, 0.3], 0.2)


def test_reach_picks_the_output_that_crosses_first_in_either_order():
    frequency = np.logspace(6, 9, 61)
    early, late = 0.02 * frequency / 1e6, 0.01 * frequency / 1e6
    first, second = post.SOURCES[0], post.SOURCES[1]
    for names in ([first, second], [second, first]):
        assert psrr.reach(frequency, {first: early, second: late}, names, 0.2) == ("isrc0", pytest.approx(10e6))
        assert psrr.reach(frequency, {first: late, second: early}, names, 0.2) == ("isrc1", pytest.approx(10e6))
    assert psrr.reach(frequency, {first: late / 100, second: late / 100}, [first, second], 0.2)[1] == math.inf


def test_one_zero_response_reaches_1_percent_at_the_known_frequency(tmp_path):
    ac_raw(tmp_path / "psrr.raw", gains=(0.03,) * 4, sink_gains=(0.06,) * 8, zero=10e6)
    corner = psrr.Corner("tt", 1.2, ripple_amplitude=0.05)
    psrr.read_ac(corner, tmp_path / "psrr.raw")
    assert psrr.limit_level(0.05, 1.0) == pytest.approx(0.2)
    assert psrr.reach_of(corner, False, 1.0)[1] == pytest.approx(10e6 * math.sqrt((0.2 / 0.03) ** 2 - 1), rel=0.01)
    assert psrr.reach_of(corner, True, 1.0)[1] == pytest.approx(10e6 * math.sqrt((0.2 / 0.06) ** 2 - 1), rel=0.01)
    assert psrr.at(corner.frequency, corner.response, 40e6) == pytest.approx(0.03 * math.sqrt(17), rel=1e-3)


@pytest.mark.parametrize("place", [0, 5])
def test_the_worst_sink_and_source_are_picked_in_either_order(tmp_path, place):
    sinks = [GAIN] * 8
    sinks[place] = 3 * GAIN
    sources = (2 * GAIN, GAIN, GAIN, GAIN) if place else (GAIN, GAIN, GAIN, 2 * GAIN)
    ac_raw(tmp_path / "psrr.raw", gains=sources, sink_gains=tuple(sinks))
    corner = psrr.Corner("tt", 1.2, ripple_amplitude=0.05)
    psrr.read_ac(corner, tmp_path / "psrr.raw")
    assert corner.sink == f"isnk{place}"
    assert corner.source == ("isrc0" if place else "isrc3")
    assert corner.sink_at_ripple == pytest.approx(3 * GAIN / math.sqrt(1 + (20e6 / POLE) ** 2), rel=1e-9)
    assert corner.sink_spread_pct == pytest.approx(200)


def test_a_sink_that_carries_no_current_fails(tmp_path):
    ac_raw(tmp_path / "psrr.raw")
    raw = tmp_path / "psrr.raw"
    data = raw.read_bytes()
    header_end = data.index(b"Binary:\n") + len(b"Binary:\n")
    values = np.frombuffer(data, dtype="<f8", count=15, offset=header_end).copy()
    values[-1] = 0
    raw.write_bytes(data[:header_end] + values.tobytes() + data[header_end + values.nbytes:])
    with pytest.raises(measure.MeasureError, match="isnk7 carries 0 uA"):
        psrr.read_ac(psrr.Corner("tt", 1.2), raw)


def test_output_names():
    assert psrr.output_name("i(v.xload.vsrc3)") == "isrc3"
    assert psrr.output_name("i(v.xload.vsnk7)") == "isnk7"


def test_the_ripple_frequency_is_read_from_the_deck_parameter():
    deck = ".param ripple_frequency=20meg\nvsupply supply ramp sin(0 0.05 {ripple_frequency} 25u)\n"
    assert psrr.ripple_amplitude(deck) == (pytest.approx(0.05), pytest.approx(20e6))
    with pytest.raises(simrun.ParseError, match="sets no ripple_frequency"):
        psrr.ripple_amplitude(deck.replace(".param ripple_frequency=20meg", ""))


SCHEMATIC = """** sch_path: wavmir_psrc.sch
.subckt wavmir_psrc vdd vss isrc0
*.PININFO vdd:B vss:B isrc0:B
XMbottom0a mid0a vgp vdd vdd sg13_lv_pmos w=40u l=1.75u ng=4 m=1
XMcascode0a isrc0 vbp mid0a vdd sg13_lv_pmos w=6u l=0.3u
+ ng=2 m=1
.ends
"""

COPY = """* paths
.subckt psrc_split vdd vss isrc0 well
XMbottom0a mid0a vgp vdd vdd sg13_lv_pmos w=40u  l=1.75u ng=4 m=1
XMcascode0a isrc0 vbp mid0a well sg13_lv_pmos w=6u l=0.3u ng=2 m=1
.ends psrc_split
"""


def test_the_copy_of_the_source_mirror_matches_with_its_bulk_put_back():
    assert psrr.copy_differences(COPY, SCHEMATIC) == []
    assert len(psrr.copy_differences(COPY, SCHEMATIC.replace("w=6u", "w=3u"))) == 2
    assert len(psrr.copy_differences(COPY.replace("mid0a vgp vdd vdd", "mid0a vgp vdd well"), SCHEMATIC)) == 2
    assert len(psrr.copy_differences(COPY, SCHEMATIC.replace("ng=4 m=1\n", "ng=4 m=1\nCwire0 isrc0 vss 2f\n"))) == 1
    with pytest.raises(simrun.ParseError, match="psrc_split"):
        psrr.copy_differences(SCHEMATIC, SCHEMATIC)


def test_paths_runs_are_read_with_their_capacitances(tmp_path):
    paths_folder(tmp_path)
    corner = psrr.Corner("tt", 1.2, ripple_amplitude=0.05)
    psrr.gather_paths(corner, paths_printed(), tmp_path, [])
    assert corner.failures == []
    assert list(corner.paths) == list(psrr.CHANGES)
    expected = math.hypot(DC * GAIN, 2 * math.pi * 100e6 * 7e-15) / (2 * math.pi * 100e6) * 1e15
    assert psrr.equivalent_ff(corner, 100e6) == pytest.approx(expected, rel=1e-3)
    assert psrr.path_reach(corner, "built", 1.0) < psrr.path_reach(corner, "overlap", 1.0) < math.inf
    assert psrr.path_reach(corner, "both", 1.0) == math.inf


@pytest.mark.parametrize("damage", ["missing", "truncated", "runs", "copy", "failed", "number"])
def test_a_missing_or_garbled_paths_run_fails_the_corner(tmp_path, damage):
    folder = paths_folder(tmp_path)
    raw = folder / "paths.raw"
    result, differences = paths_printed(), []
    if damage == "missing":
        raw.unlink()
    elif damage == "truncated":
        raw.write_bytes(raw.read_bytes()[:-8])
    elif damage == "runs":
        write_raw(raw, ["frequency", post.SOURCES[0]], [[1e3, 0.0, 1.0, 0.0]], plotname="AC Analysis", flags="complex", append=True)
    elif damage == "copy":
        differences = ["xmcascode0a isrc0 vbp mid0a vdd sg13_lv_pmos w=3u"]
    elif damage == "failed":
        result = simrun.Result(failure="ngspice: Error: no convergence")
    else:
        result = paths_printed(overlap="none")
    corner = psrr.Corner("tt", 1.2, ripple_amplitude=0.05)
    psrr.gather_paths(corner, result, tmp_path, differences)
    assert len(corner.failures) == 1 and corner.failures[0].startswith("paths run:")
    assert corner.paths == {}


def test_page_names_the_path_only_where_the_runs_support_it(tmp_path):
    run_folder(tmp_path)
    paths_folder(tmp_path)
    corner = psrr.gather("tt", 1.2, 0.05, printed(), tmp_path)
    corner.amplitude_pct = corner.prediction_pct
    psrr.gather_paths(corner, paths_printed(), tmp_path, [])
    text = psrr.page([corner], facts())
    assert "charging current of 7.1 fF from the supply, against 7.0 fF" in text
    assert "is therefore the capacitance of each output" in text
    assert "1% reached at (MHz)" in text and "Worst sink" in text

    other = tmp_path / "other"
    run_folder(other)
    paths_folder(other, flat=False)
    corner = psrr.gather("tt", 1.2, 0.05, printed(), other)
    psrr.gather_paths(corner, paths_printed(), other, [])
    assert "do not name one path" in psrr.page([corner], facts())
