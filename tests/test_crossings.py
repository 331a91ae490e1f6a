from pathlib import Path

import pytest

import crossings

CASES = Path(__file__).resolve().parent / "cases"


def sample(name):
    return (CASES / name).read_text()


def test_grid_is_sixty_crossings_with_names_of_their_own():
    grid = crossings.grid()
    assert len(grid) == 60
    assert len({crossing.name for crossing in grid}) == 60
    assert len(set(grid)) == 60
    assert {crossing.process for crossing in grid} == {"tt", "ss", "ff", "sf", "fs"}
    assert {crossing.temp for crossing in grid} == {-40, 85}
    assert {crossing.vdd for crossing in grid} == {1.08, 1.32}
    assert {crossing.res for crossing in grid} == {"typ", "wcs", "bcs"}


def test_grid_holds_the_named_cases():
    names = {crossing.name for crossing in crossings.grid()}
    assert {"ss_m40_1v32_wcs", "ff_85_1v08_bcs"} <= names
    assert {f"{process}_{temp}_{vdd}_typ" for process in ("sf", "fs") for temp in ("m40", "85") for vdd in ("1v08", "1v32")} <= names
    assert {"ss_85_1v32_bcs", "ff_m40_1v08_wcs"} <= names


def test_corner_tables_move_cap_and_hbt_with_the_resistor():
    text = crossings.config_text(crossings.grid())
    assert text.count("[[corner]]") == 60
    assert 'include = "signoff/wavmir.toml"' in text
    typical = crossings.Crossing("sf", 85, 1.08, "typ").corner()
    assert "res" not in typical and "cap" not in typical and "hbt" not in typical
    worst = crossings.Crossing("fs", -40, 1.32, "wcs").corner()
    assert 'name = "fs_m40_1v32_wcs"' in worst
    assert all(f'{part} = "wcs"' in worst for part in ("res", "cap", "hbt"))


def test_locked_corners_found_among_the_crossings():
    corners = [{"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27},
               {"name": "slow_cold", "process": "ss", "vdd": 1.08, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
               {"name": "odd", "process": "ss", "vdd": 1.08, "temp": -40, "res": "wcs", "cap": "bcs", "hbt": "wcs"}]
    assert crossings.repeated_corners(crossings.grid(), corners) == {"ss_m40_1v08_wcs": "slow_cold"}


def test_parser_reads_a_missed_and_a_met_row():
    run = crossings.parse(sample("crossings_function_missed.txt"), "function", "ss_m40_1v32_wcs")
    assert not run.failure
    assert len(run.figures) == 20
    assert run.figures["output_error_pct"] == "37.98"
    assert run.figures["isrc3_ua"] == "12.414"
    missed, met = run.rows["function_typ"], run.rows["function_corners"]
    assert (missed.status, missed.value, missed.unit, missed.limits) == ("missed on the schematic", "37.98", "%", "at most 2")
    assert (met.status, met.value, met.limits) == ("met on the schematic", "0.1038", "at most 1")
    assert run.rows["core_current"].status == "measured on the schematic"
    assert run.netlists.startswith("Schematic of wavmir_core")


def test_a_row_not_measured_is_a_miss():
    text = sample("crossings_enable_not_measured.txt")
    run = crossings.read_run("ss_m40_1v08_wcs", "enable", 1, text, "")
    assert not run.failure
    assert run.rows["powerdown_supply"].status == "not measured"
    assert "as_printed" in run.rows["powerdown_supply"].reason
    rows = [{"name": "powerdown_supply", "figure": "enable.off_supply_ua", "max": 1, "unit": "uA"}]
    found = crossings.misses([run], crossings.grid(), rows)
    assert [miss[:5] for miss in found] == [("ss_m40_1v08_wcs", "powerdown_supply", "not measured", "0.0007595 uA", "at most 1 uA")]


@pytest.mark.parametrize("text", ["", "\n\n", sample("crossings_function_garbled.txt")])
def test_garbled_or_empty_output_fails(text):
    with pytest.raises(crossings.ParseError):
        crossings.parse(text, "function", "ss_m40_1v32_wcs")
    assert crossings.read_run("ss_m40_1v32_wcs", "function", 0, text, "").failure


def test_output_of_another_crossing_fails():
    with pytest.raises(crossings.ParseError):
        crossings.parse(sample("crossings_function_missed.txt"), "function", "ss_m40_1v08_wcs")


def test_signoff_error_and_crash_are_failures():
    assert crossings.read_run("ss_m40_1v32_xcs", "step", 2, sample("crossings_step_error.txt"), "").failure.startswith("SIGNOFF ERROR")
    assert "exited -9" in crossings.read_run("ss_m40_1v32_wcs", "function", -9, sample("crossings_function_missed.txt"), "").failure
    assert crossings.read_run("ss_m40_1v32_wcs", "function", 1, "", "Traceback").failure


def test_failed_and_missing_runs_show_in_the_summary_and_the_tables():
    chosen = [crossing for crossing in crossings.grid() if crossing.name in ("ss_m40_1v08_wcs", "ss_m40_1v32_wcs")]
    good = crossings.parse(sample("crossings_function_missed.txt"), "function", "ss_m40_1v32_wcs")
    broken = crossings.Run("ss_m40_1v08_wcs", "function", failure="signoff sim exited -9")
    rows = [{"name": "function_typ", "figure": "function.output_error_pct", "max": 2, "unit": "%", "corners": ["tt"], "reason": "it is untrimmed"},
            {"name": "function_corners", "figure": "function.ratio_error_pct", "max": 1, "unit": "%"}]
    facts = {"commit": "0000000", "changes": [], "moved": [], "minutes": 0.1, "jobs": 2, "signoff": "signoff 0.0", "digest": "0" * 12}
    text = crossings.page([good, broken], chosen, rows, facts)
    words = " ".join(text.split())
    assert text.startswith(".. generated by scripts/crossings.py")
    assert "at commit 0000000" in words and "was clean" in words
    assert "ss_m40_1v08_wcs every row of function run failed" in words
    assert words.count("run failed none") == 1 + 2 * (len(crossings.BENCHES) - 1)
    assert "ss_m40_1v32_wcs function_typ missed 37.98 % at most 2 %" in words
    assert "37.98 missed" in text and "0.1038 met" in text
    assert "signoff sim exited -9" in text and "it was never started" in text


def test_figure_line_cut_short_is_a_failure():
    text = sample("crossings_function_missed.txt").replace(", ref_margin_mv=297\n", " and 1 more\n")
    run = crossings.read_run("ss_m40_1v32_wcs", "function", 1, text, "")
    assert "left 1 figures" in run.failure


def test_tree_and_inputs_changed_during_the_run_are_named():
    chosen = [crossing for crossing in crossings.grid() if crossing.name == "ss_m40_1v32_wcs"]
    runs = [crossings.parse(sample("crossings_function_missed.txt"), "function", "ss_m40_1v32_wcs")]
    facts = {"commit": "0000000", "changes": ["benches/function.sp"], "moved": ["build/netlists/wavmir_core.spice"],
             "minutes": 0.1, "jobs": 2, "signoff": "signoff 0.0", "digest": "0" * 12}
    words = " ".join(crossings.page(runs, chosen, [], facts).split())
    assert "was not clean (benches/function.sp differed from it)" in words
    assert "changed during the run: build/netlists/wavmir_core.spice." in words
    assert "build/netlists/\\*.spice" in words


def test_runs_on_different_views_are_named():
    chosen = [crossing for crossing in crossings.grid() if crossing.name in ("ss_m40_1v08_wcs", "ss_m40_1v32_wcs")]
    first = crossings.parse(sample("crossings_function_missed.txt"), "function", "ss_m40_1v32_wcs")
    second = crossings.read_run("ss_m40_1v08_wcs", "enable", 1, sample("crossings_enable_not_measured.txt"), "")
    second.netlists = "Schematic of wavmir_core"
    facts = {"commit": "0000000", "changes": [], "moved": [], "minutes": 0.1, "jobs": 2, "signoff": "signoff 0.0", "digest": "0" * 12}
    words = " ".join(crossings.page([first, second], chosen, [], facts).split())
    assert "in 2 ways" in words and "'Schematic of wavmir_core' in enable ss_m40_1v08_wcs" in words
