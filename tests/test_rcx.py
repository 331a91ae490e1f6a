import tomllib
from pathlib import Path

import pytest

import rcx
from rawfile import write_raw

CASES = Path(__file__).resolve().parent / "cases"
BANK, SOURCES, CORE, MACRO = rcx.BLOCKS

# rcx_core_sim_met.txt and rcx_core_c_sim_met.txt are what signoff sim printed in the resistance and the
# capacitance-only runs of the core in the first run of scripts/rcx.py with the core, before its nres route was
# widened; the currents below are that run's raw-file means
CORE_RC = {"slow_cold": 6.15628, "slow_hot": 15.0918, "fast_hot": 15.1327}
CORE_C = {"slow_cold": 6.16936, "slow_hot": 15.1371, "fast_hot": 15.177}


def sample(name):
    return (CASES / name).read_text()


def facts(**changes):
    return {"commit": "0123abc", "changes": [], "signoff": "signoff 1.6c"} | changes


def block_facts(**changes):
    return {"limit": 1.0, "resistors": 1843} | changes


def test_blocks_are_the_bank_the_source_mirror_the_core_and_the_whole_macro():
    assert [block.cell for block in rcx.BLOCKS] == ["wavmir_nbank", "wavmir_psrc", "wavmir_core", "wavmir"]


def test_the_core_adds_slow_cold_and_the_others_keep_their_corners():
    assert BANK.corners == SOURCES.corners == ("slow_hot", "fast_hot")
    assert CORE.corners == MACRO.corners == ("slow_cold", "slow_hot", "fast_hot")
    assert CORE.budget_pct == MACRO.budget_pct == 0.1
    assert BANK.budget_pct is None and SOURCES.budget_pct is None


@pytest.mark.parametrize("block", rcx.BLOCKS, ids=lambda block: block.cell)
def test_config_adds_resistance_to_its_block_alone(block):
    table = tomllib.loads(rcx.config_text(block, True))
    assert table["include"] == block.config
    assert table["cell"] == [{"name": block.cell, "parasitics": "rc"}]
    assert table["name"] != block.cell
    capacitance = tomllib.loads(rcx.config_text(block, False))
    assert capacitance["include"] == block.config
    assert "cell" not in capacitance
    assert capacitance["name"] != table["name"]


def test_source_configs_add_the_source_compliance_testbench():
    for resistance in (True, False):
        table = tomllib.loads(rcx.config_text(SOURCES, resistance))
        assert table["bench"] == [{"name": "source_compliance", "deck": "benches/source_compliance.sp",
                                   "post": "python3 scripts/post.py source_compliance"}]
    assert "bench" not in tomllib.loads(rcx.config_text(BANK, True))


@pytest.mark.parametrize("block, include, bench", [
    (CORE, "signoff/wavmir_core.toml",
     {"name": "compliance", "deck": "benches/compliance.sp", "post": "python3 scripts/post.py compliance"}),
    (MACRO, "signoff/wavmir_macro.toml",
     {"name": "compliance_cut", "cell": "wavmir", "command": "python3 scripts/ion_ref_cut.py --pieces --only compliance"}),
], ids=["core", "macro"])
@pytest.mark.parametrize("resistance", [True, False])
def test_core_and_macro_configs_add_their_compliance_testbench(block, include, bench, resistance):
    table = tomllib.loads(rcx.config_text(block, resistance))
    assert table["include"] == include
    assert table["bench"] == [bench]


def test_row_limits_come_from_the_locked_limits():
    assert rcx.row_limit(BANK) == 1.0
    assert rcx.row_limit(SOURCES) == 1.0
    assert rcx.row_limit(CORE) == 1.0
    assert rcx.row_limit(MACRO) == 1.0


def test_parser_reads_both_corners_of_each_block():
    results = rcx.parse(BANK, sample("rcx_sim_met.txt"))
    assert list(results) == ["slow_hot", "fast_hot"]
    assert results["slow_hot"].figures == {"sink_error_pct": "0.3777", "core_ua": "15.21", "sink_edge_v": "0.3427"}
    assert results["fast_hot"].figures["sink_error_pct"] == "0.4054"
    results = rcx.parse(SOURCES, sample("rcx_source_sim_met.txt"))
    assert results["slow_hot"].figures == {"source_error_pct": "0.4412", "core_ua": "15.14"}
    assert results["fast_hot"].figures["source_error_pct"] == "0.2635"
    assert not any(result.failure for result in results.values())


def test_the_other_blocks_testbench_is_not_read():
    with pytest.raises(rcx.ParseError, match="not asked for"):
        rcx.parse(SOURCES, sample("rcx_sim_met.txt"))


def test_a_failed_corner_keeps_its_reason():
    results = rcx.read_run(BANK, 1, sample("rcx_sim_failed.txt"), "")
    assert results["slow_hot"].failure.startswith("ngspice: Error: Transient op failed")
    assert not results["fast_hot"].failure


def test_a_missing_corner_fails_both():
    text = "compliance slow_hot: sink_error_pct=0.3777, core_ua=15.21, sink_edge_v=0.3427\n"
    with pytest.raises(rcx.ParseError, match="fast_hot"):
        rcx.parse(BANK, text)
    results = rcx.read_run(BANK, 2, text, "Traceback\nKeyError: 'x'")
    assert all("fast_hot" in result.failure and "exited 2" in result.failure for result in results.values())


def test_a_corner_printed_twice_is_not_read():
    text = sample("rcx_sim_met.txt")
    with pytest.raises(rcx.ParseError, match="twice"):
        rcx.parse(BANK, text + text.splitlines()[0] + "\n")


def test_an_error_that_is_no_number_fails():
    text = sample("rcx_sim_met.txt").replace("sink_error_pct=0.3777", "sink_error_pct=nan")
    results = rcx.read_run(BANK, 0, text, "")
    assert "no number for sink_error_pct" in results["slow_hot"].failure
    assert not results["fast_hot"].failure
    text = sample("rcx_source_sim_met.txt").replace("source_error_pct=0.2635, ", "")
    results = rcx.read_run(SOURCES, 0, text, "")
    assert "no number for source_error_pct" in results["fast_hot"].failure


def sections(source_text):
    bank = rcx.parse(BANK, sample("rcx_sim_met.txt"))
    bank_c = rcx.parse(BANK, sample("rcx_sim_met.txt").replace("0.4054", "0.3887"))
    sources = rcx.parse(SOURCES, source_text)
    sources_c = rcx.parse(SOURCES, sample("rcx_source_sim_met.txt").replace("0.4412", "0.4398"))
    return [(BANK, bank, bank_c, block_facts()), (SOURCES, sources, sources_c, block_facts(resistors=412))]


def test_page_of_a_met_run():
    text = rcx.page(sections(sample("rcx_source_sim_met.txt")), facts(changes=["Makefile", "scripts/rcx.py"]))
    assert text.startswith(".. generated by scripts/rcx.py")
    assert "commit 0123abc" in text and "not clean (2 files differed from it)" in text
    assert "vss or vgn_raw in the bank; vdd or vgp_raw in the source mirror" in text
    assert text.index("wavmir_nbank, compliance testbench") < text.index("wavmir_psrc, source_compliance testbench")
    assert "fast_hot 0.4054             0.3887" in text
    assert "slow_hot 0.4412               0.4398" in text
    assert "bank meets it, with 0.4054% at fast_hot" in text
    assert "source mirror meets it, with 0.4412% at slow_hot" in text
    assert "1843 wire resistors" in text and "412 wire resistors" in text


def test_page_picks_the_worst_corner_in_either_order():
    swapped = sample("rcx_source_sim_met.txt").replace("0.4412", "x").replace("0.2635", "0.4412").replace("x", "0.2635")
    text = rcx.page(sections(swapped), facts())
    assert "source mirror meets it, with 0.4412% at fast_hot" in text


def test_page_of_a_missed_row():
    text = rcx.page(sections(sample("rcx_source_sim_met.txt").replace("0.4412", "1.2031")), facts())
    assert "source mirror misses it, with 1.2031% at slow_hot" in text


def test_page_of_a_failed_run_gives_the_reason():
    rc = rcx.read_run(BANK, 1, sample("rcx_sim_failed.txt"), "")
    capacitance = rcx.parse(BANK, sample("rcx_sim_met.txt"))
    text = rcx.page([(BANK, rc, capacitance, block_facts(resistors=None))], facts())
    assert "was clean." in text
    assert "could not be simulated at slow_hot" in text
    assert "The resistance run at slow_hot failed: ngspice: Error: Transient op failed" in text
    assert "meets" not in text and "wire resistors" not in text


# the core

def core_results(name="rcx_core_sim_met.txt"):
    return rcx.parse(CORE, sample(name))


def core_facts(rc=None, capacitance=None, **changes):
    currents = {"rc": dict(CORE_RC if rc is None else rc), "c": dict(CORE_C if capacitance is None else capacitance)}
    return {"limit": 1.0, "resistors": 1193, "currents": currents} | changes


def test_parser_reads_the_three_corners_of_the_core():
    results = core_results()
    assert list(results) == ["slow_cold", "slow_hot", "fast_hot"]
    assert results["slow_cold"].figures == {"sink_error_pct": "0.3946", "core_ua": "6.156", "sink_edge_v": "0.2"}
    assert results["fast_hot"].figures["core_ua"] == "15.13"
    assert not any(result.failure for result in results.values())
    with pytest.raises(rcx.ParseError, match="slow_cold"):
        rcx.parse(CORE, sample("rcx_sim_met.txt"))


def write_sweep(path, currents):
    write_raw(path, ["v(sweep)", "i(v.xdut.vion_ref)"], [[0.2 + 0.01 * index, current] for index, current in
                                                          enumerate(currents)], plotname="DC transfer characteristic")


def test_core_current_is_the_mean_over_the_sweep(tmp_path):
    write_sweep(tmp_path / "compliance.raw", [10.0e-6, 10.1e-6, 10.2e-6, 10.3e-6])
    assert rcx.core_current(tmp_path / "compliance.raw") == pytest.approx(10.15, abs=1e-9)


def test_core_current_of_a_truncated_or_wrong_raw_file_fails(tmp_path):
    raw = tmp_path / "compliance.raw"
    write_sweep(raw, [10.0e-6, 10.1e-6])
    raw.write_bytes(raw.read_bytes()[:-4])
    with pytest.raises(rcx.ngraw.RawError, match="truncated"):
        rcx.core_current(raw)
    write_raw(raw, ["v(sweep)", "i(vsnk0)"], [[0.2, 2e-5]], plotname="DC transfer characteristic")
    with pytest.raises(rcx.ngraw.RawError, match="vion_ref"):
        rcx.core_current(raw)


def spec_folder(tmp_path, currents):
    for corner, current in currents.items():
        (tmp_path / corner).mkdir()
        write_sweep(tmp_path / corner / "compliance.raw", [current * 1e-6] * 3)
    return tmp_path


def test_core_currents_agree_with_what_was_printed(tmp_path):
    results = core_results()
    currents = rcx.core_currents(results, spec_folder(tmp_path, CORE_RC))
    assert currents == pytest.approx(CORE_RC)
    assert not any(result.failure for result in results.values())


def test_a_raw_file_that_disagrees_with_the_print_fails(tmp_path):
    results = core_results()
    swapped = CORE_RC | {"slow_hot": CORE_RC["fast_hot"], "fast_hot": CORE_RC["slow_hot"]}
    currents = rcx.core_currents(results, spec_folder(tmp_path, swapped))
    assert currents["slow_cold"] == pytest.approx(CORE_RC["slow_cold"])
    assert currents["slow_hot"] is None and currents["fast_hot"] is None
    assert "is not the printed 15.09 uA" in results["slow_hot"].failure


def test_a_missing_raw_file_fails_its_corner(tmp_path):
    results = core_results()
    currents = rcx.core_currents(results, spec_folder(tmp_path, {"slow_cold": 6.15628, "slow_hot": 15.0918}))
    assert currents["fast_hot"] is None
    assert results["fast_hot"].failure.startswith("core current not read")
    assert not results["slow_hot"].failure


def test_a_failed_corner_reads_no_raw_file(tmp_path):
    results = core_results()
    results["slow_cold"].failure = "ngspice: Error: Transient op failed"
    currents = rcx.core_currents(results, spec_folder(tmp_path, CORE_RC))
    assert currents["slow_cold"] is None
    assert results["slow_cold"].failure == "ngspice: Error: Transient op failed"


def test_difference_is_rc_against_capacitance_only():
    assert rcx.difference(10.05, 10.0) == pytest.approx(0.5)
    assert rcx.difference(9.95, 10.0) == pytest.approx(-0.5)
    assert rcx.difference(15.0918, 15.1371) == pytest.approx(-0.2993, abs=1e-4)


def core_page(facts_of_core, rc_name="rcx_core_sim_met.txt"):
    return rcx.page([(CORE, core_results(rc_name), core_results("rcx_core_c_sim_met.txt"), facts_of_core)], facts())


def test_core_section_of_the_recorded_run():
    text = core_page(core_facts())
    assert "compliance testbench is run at slow_cold, slow_hot and fast_hot" in text
    assert "vss or nres in the core" in text
    assert "Corner    Core, RC (uA) Core, C only (uA) Core difference (%) Sink error, RC (%) Sink error, C only (%)" in text
    assert "slow_cold 6.15628       6.16936           -0.212              0.3946             0.3904" in text
    assert "slow_hot  15.0918       15.1371           -0.299              0.3941             0.3914" in text
    assert "core meets it, with 0.3946% at slow_cold" in text and "1193 wire resistors" in text
    assert "moves by -0.299% at slow_hot" in text
    assert "3.0 times the budget, so the budget does not hold" in text


def scaled(**factors):
    return {corner: CORE_C[corner] * factors.get(corner, 1.0) for corner in CORE_C}


def test_core_section_picks_the_largest_difference_in_either_order():
    text = core_page(core_facts(rc=scaled(slow_cold=0.9985, fast_hot=1.002)))
    assert "moves by +0.200% at fast_hot" in text
    text = core_page(core_facts(rc=scaled(slow_cold=1.002, fast_hot=0.9985)))
    assert "moves by +0.200% at slow_cold" in text
    assert "2.0 times the budget" in text


def test_core_section_within_the_budget():
    rc = scaled(slow_cold=1.0001, slow_hot=0.9996, fast_hot=1.0003)
    text = core_page(core_facts(rc=rc))
    assert "moves by -0.040% at slow_hot, the largest of the corners, so the budget holds" in text
    assert "does not hold" not in text
    assert rcx.over_budget(CORE, core_facts(rc=rc)) == []


def test_core_over_budget_names_each_corner():
    assert rcx.over_budget(CORE, core_facts()) == ["slow_cold", "slow_hot", "fast_hot"]
    assert rcx.over_budget(CORE, core_facts(rc=scaled(fast_hot=0.998))) == ["fast_hot"]
    assert rcx.over_budget(CORE, core_facts(rc=scaled(fast_hot=1.0012))) == ["fast_hot"]
    assert rcx.over_budget(BANK, block_facts()) == []


def test_core_section_with_a_current_not_read():
    text = core_page(core_facts(rc=CORE_RC | {"slow_hot": None}))
    assert "slow_hot  15.0918" not in text
    assert "slow_hot  failed        15.1371           failed" in text
    assert "not known at every corner, so the 0.1% budget" in text
    assert "budget holds" not in text and "does not hold" not in text


def test_intro_names_the_corner_that_only_the_core_adds():
    bank = rcx.parse(BANK, sample("rcx_sim_met.txt"))
    core = core_results()
    text = rcx.page([(BANK, bank, bank, block_facts()), (CORE, core, core, core_facts())], facts())
    assert "run at slow_hot and fast_hot (the core at slow_cold as well) with the rest of the macro" in text
    assert text.index("wavmir_nbank, compliance testbench") < text.index("wavmir_core, compliance testbench")
