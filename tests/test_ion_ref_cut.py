import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

import ion_ref_cut
import simrun

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# the whole macro's netlists that signoff may hand the bench
NETLISTS = ["build/netlists/wavmir.spice", "build/extracted/wavmir.spice"]

def case(name):
    return (CASES / f"ion_ref_cut_{name}.spice").read_text()


def statements(text):
    return [words for _, _, words in ion_ref_cut.statements(text.split("\n"))]


def joined(text):
    """Statements with vion_ref removed and its two nets made one again."""
    kept = [words for words in statements(text) if words[0] != "vion_ref"]
    ammeters = [words for words in statements(text) if words[0] == "vion_ref"]
    assert len(ammeters) == 1
    _, feed, net, value = ammeters[0]
    assert value == "0"
    return [[net if word == feed else word for word in words] for words in kept]


def devices(text):
    return {words[0]: words for words in statements(text) if words[0].startswith("X")}


def test_one_device_is_cut_at_its_drain():
    text = ion_ref_cut.cut(case("one_device"))
    assert "vion_ref ion_ref_feed ion_ref 0" in text.split("\n")
    assert devices(text)["X1"][1:4] == ["ion_ref_feed", "xcore_vbp_high", "xcore_pref"]
    assert devices(text)["X4"][1] == "ion_ref"
    assert joined(text) == statements(case("one_device"))


def test_every_finger_is_cut():
    text = ion_ref_cut.cut(case("fingers"))
    drains = {name: words[1] for name, words in devices(text).items()}
    assert drains == {"X0": "ion_ref_feed", "X1": "xcore_pref", "X2": "ion_ref_feed", "X3": "ion_vb",
                      "X4": "ion_ref_feed", "X5": "ion_ref", "X6": "ion_ref_feed"}
    assert joined(text) == statements(case("fingers"))


def test_fingers_turned_either_way_are_cut_on_their_ion_ref_side():
    text = ion_ref_cut.cut(case("swapped"))
    found = devices(text)
    assert found["X0"][1] == "ion_ref_feed" and found["X0"][3] == "xcore_pref"
    assert found["X1"][1] == "xcore_pref" and found["X1"][3] == "ion_ref_feed"
    assert found["X3"][1] == "xcore_pref" and found["X3"][3] == "ion_ref_feed"
    assert found["X4"][1] == "ion_ref"
    assert joined(text) == statements(case("swapped"))


def test_the_schematic_is_cut_on_a_new_port_of_the_core():
    text = ion_ref_cut.cut(case("schematic"))
    lines = text.split("\n")
    assert ".subckt wavmir_core vdd vss en pd pd_b ion_ref ion_vb ion_ref_feed" in lines
    assert "XMPREFC ion_ref_feed vbp_high pref vdd sg13_lv_pmos w=192u l=1u ng=16 m=1" in lines
    assert "xcore vdd vss en pd pd_b ion_ref ion_vb ion_ref_feed wavmir_core" in lines
    assert "vion_ref ion_ref_feed ion_ref 0" in lines
    assert lines.index("vion_ref ion_ref_feed ion_ref 0") > lines.index(".subckt wavmir vdd vss en isnk0 isrc0")
    assert "XMref ion_ref vbn_feed mid_ref vss sg13_lv_nmos w=80u l=4u ng=20 m=1" in lines


def test_a_netlist_without_the_feed_cascode_fails():
    with pytest.raises(ion_ref_cut.CutError, match="xcore_pref.*pref in .subckt wavmir_core"):
        ion_ref_cut.cut(case("no_device"))


def test_a_feed_cascode_on_two_ion_ref_nets_fails():
    with pytest.raises(ion_ref_cut.CutError, match=r"2 nets \(ion_ref, ion_ref__1\)"):
        ion_ref_cut.cut(case("split"))


def test_pieces_of_a_resistance_extraction_are_joined_at_the_ammeter():
    text = ion_ref_cut.cut(case("split"), pieces=True)
    assert "vion_ref ion_ref_feed ion_ref 0" in text.split("\n")
    found = devices(text)
    assert found["X0"][1] == "ion_ref_feed" and found["X1"][3] == "ion_ref_feed"
    assert found["X3"][1] == "ion_ref"
    assert "R0 ion_ref ion_ref__1 4.2" in text.split("\n")


def test_pieces_of_pref_count_only_when_asked():
    split = case("split").replace("X1 xcore_pref ", "X1 xcore_pref__7 ")
    with pytest.raises(ion_ref_cut.CutError, match="pieces of xcore_pref"):
        ion_ref_cut.cut(split)
    found = devices(ion_ref_cut.cut(split, pieces=True))
    assert found["X1"][1:4] == ["xcore_pref__7", "xcore_vbp_high", "ion_ref_feed"]


def bench(folder, netlist_text):
    netlist = folder / "cells.spice"
    netlist.write_text(netlist_text)
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_NETLIST": str(netlist),
                                "SIGNOFF_HEADER": str(folder / "header.spice")}
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "ion_ref_cut.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_the_bench_stops_loudly_before_simulating(tmp_path):
    done = bench(tmp_path, case("no_device"))
    assert done.returncode == 1
    assert "ion_ref_cut failed" in done.stderr and "xcore_pref" in done.stderr
    assert not list(tmp_path.glob("*.sp"))


def test_a_failed_simulation_fails_the_bench(tmp_path):
    # the header names no models, so every run stops on the kit's devices
    (tmp_path / "header.spice").write_text("* no models\n.param vdd=1.2\n")
    done = bench(tmp_path, case("one_device"))
    assert done.returncode == 1
    for name in ion_ref_cut.BENCHES:
        assert f"ion_ref_cut {name} failed" in done.stderr
    assert "_pct =" not in done.stdout and "_kohm =" not in done.stdout


@pytest.mark.parametrize("bench", ion_ref_cut.BENCHES)
def test_derived_decks_place_the_whole_macro(bench):
    deck = ion_ref_cut.derived_deck(bench, "/run/header.spice", "/run/cut.spice")
    lines = deck.split("\n")
    assert lines[0].startswith("* wavmir ") and "vion_ref cut into ion_ref" in lines[0]
    assert ".include /run/header.spice" in lines and ".include /run/cut.spice" in lines
    assert f".include {ROOT}/benches/loads.spice" in lines
    assert "wavmir_probed" not in deck
    placed = [line for line in lines if line.startswith("xdut ")]
    assert len(placed) == 1 and placed[0].split()[-1] == "wavmir"
    assert lines[lines.index(".control") + 1] == "set num_threads=1"


@pytest.fixture(scope="module")
def netlists():
    subprocess.run(["make", "-s", *NETLISTS], cwd=ROOT, check=True, capture_output=True, timeout=900)


def config_text(netlist):
    """The macro's configuration with the given netlist as its schematic and the sink check as its one new bench."""
    macro = tomllib.loads((ROOT / "signoff/wavmir_macro.toml").read_text())
    lines = [f"include = {json.dumps(macro['include'])}", 'name = "wavmir-ion-ref-cut"', "",
             "[library]", 'cells = ["wavmir"]', 'layout = ""', f"schematic = {json.dumps(netlist)}", "", "[spice]"]
    lines += [f"{key} = {json.dumps(value)}" for key, value in macro["spice"].items()] + [""]
    for bench in macro["bench"]:
        lines += ["[[bench]]"] + [f"{key} = {json.dumps(value)}" for key, value in bench.items()] + [""]
    lines += ["[[bench]]", 'name = "sinks"', 'command = "python3 tests/ion_ref_cut_sinks.py"', 'cell = "wavmir"']
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("netlist", NETLISTS)
def test_the_cut_leaves_every_sink_current_alone(netlists, netlist, tmp_path):
    assert (ROOT / netlist).is_file(), f"{netlist} does not exist"
    config = tmp_path / "ion_ref_cut.toml"
    config.write_text(config_text(netlist))
    result = simrun.simulate(str(config), ["sinks"], ["tt"], str(tmp_path / "sim"))["sinks", "tt"]
    assert not result.failure, result.failure
    assert simrun.printed_number(result, "core_ua") > 5
    assert simrun.printed_number(result, "least_sink_ua") > 10
    assert simrun.printed_number(result, "sink_difference_ppm") <= 1
