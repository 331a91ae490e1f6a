import math
import tomllib
from pathlib import Path

import pytest

import client_gm
import measure
import simrun

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
NAMES = [corner.name for corner in client_gm.grid()]
EXPECTED = [(client_gm.BENCH, name) for name in NAMES]


def sample(name):
    return (CASES / name).read_text()


def points_of(text, returncode=0):
    printed = simrun.read_run(returncode, text, "", EXPECTED)
    return [client_gm.point(corner, printed[client_gm.BENCH, corner.name]) for corner in client_gm.grid()]


def by_name(points):
    return {item.corner.name: item for item in points}


# configuration and testbench

def test_config_adds_the_nine_corners_to_the_project_configuration():
    table = tomllib.loads(client_gm.config_text(client_gm.grid()))
    assert table["include"] == "signoff/wavmir.toml"
    assert table["bench"] == [{"name": "client_gm", "deck": "benches/records/client_gm.sp"}]
    corners = table["corner"]
    assert [corner["name"] for corner in corners] == NAMES
    assert {(corner["temp"], corner.get("res", "typ")) for corner in corners} == {
        (temp, res) for temp in (-40, 27, 85) for res in ("typ", "wcs", "bcs")}
    for corner in corners:
        assert corner["process"] == "tt" and corner["vdd"] == 1.2
        if "res" in corner:
            assert corner["cap"] == corner["hbt"] == corner["res"]


def test_corner_names_carry_temperature_and_resistor():
    assert NAMES[:3] == ["tt_m40_1v20_typ", "tt_27_1v20_typ", "tt_85_1v20_typ"]
    assert NAMES[-1] == "tt_85_1v20_bcs"


def test_drain_voltage_is_read_from_the_testbench():
    assert client_gm.deck_drain((ROOT / client_gm.DECK).read_text()) == 0.6
    with pytest.raises(simrun.ParseError):
        client_gm.deck_drain("* deck\n.param vdd=1.2\n")


def statements(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower().split() for line in lines]


def test_testbench_runs_the_probed_macro_on_its_loads():
    words = statements((ROOT / client_gm.DECK).read_text())
    assert [".include", "benches/wavmir_probed.spice"] in words
    dut = [line for line in words if line[0] == "xdut"]
    assert dut == [["xdut", "vdd", "0", "en", *(f"isnk{index}" for index in range(8)),
                    *(f"isrc{index}" for index in range(4)), "wavmir_probed"]]
    loaded = {line[1] for line in words if line[-1] in ("sink_load", "source_load")}
    assert loaded == {f"isnk{index}" for index in range(8)} | {f"isrc{index}" for index in (1, 2, 3)}


def test_gate_line_clients_follow_ngate():
    words = statements((ROOT / client_gm.DECK).read_text())
    copies = {line[0]: line[1:] for line in words if line[0] in ("egate", "edrain1")}
    assert copies["egate"] == ["bias", "0", "xdut.xcore.ngate", "0", "1"]
    assert copies["edrain1"] == ["supply1", "0", "xdut.xcore.ngate", "0", "1"]


def test_clients_are_copies_of_mn1():
    devices = [line for line in statements((ROOT / client_gm.DECK).read_text()) if line[0].startswith(("xclient", "xreplica"))]
    assert [line[0] for line in devices] == ["xclient1", "xclient2", "xclient3a", "xclient3b", "xreplica3"]
    for line in devices:
        assert line[3:] == ["0", "0", "sg13_lv_nmos", "w=24u", "l=4u", "ng=2"]
    schematic = (ROOT / "xschem/wavmir_core.sch").read_text()
    assert "{name=MN1 l=4u w=24u ng=2 m=1 model=sg13_lv_nmos" in schematic


# figures of a run

def test_captured_output_is_read():
    points = by_name(points_of(sample("client_gm_sim_met.txt")))
    assert not any(item.failure for item in points.values())
    typical = points["tt_27_1v20_typ"].figures
    assert typical["core_ua"] == 10.011
    assert typical["client1_gm_us"] == 157.41
    assert typical["client1_ua"] == 9.9859
    assert typical["client2_gm_us"] == 171.54
    assert typical["client3_gm_us"] == 157.72
    assert points["tt_m40_1v20_wcs"].figures["client3_ua"] == 6.2869


def result(**changes):
    figures = {"core_ua": "10.0", "client1_ua": "10.0", "client2_ua": "11.3", "client3_ua": "10.0",
               "client1_gm_us": "157.4", "client2_gm_us": "171.5", "client3_gm_us": "157.7",
               "client1_op_gm_us": "157.4", "client2_op_gm_us": "171.5", "client3_op_gm_us": "157.7"} | changes
    return simrun.Result(figures={name: value for name, value in figures.items() if value is not None})


def test_a_missing_or_unread_figure_fails_the_run():
    corner = client_gm.grid()[1]
    assert not client_gm.point(corner, result()).failure
    assert "client3_gm_us" in client_gm.point(corner, result(client3_gm_us=None)).failure
    assert "client2_gm_us" in client_gm.point(corner, result(client2_gm_us="nan")).failure


def test_a_dead_core_fails_the_run():
    failed = client_gm.point(client_gm.grid()[1], result(core_ua="0.2"))
    assert "not running" in failed.failure and failed.figures == {}


def test_ac_and_operating_point_gm_must_agree():
    corner = client_gm.grid()[1]
    assert not client_gm.point(corner, result(client2_op_gm_us="171.0")).failure
    assert "+0.59%" in client_gm.point(corner, result(client2_op_gm_us="170.5")).failure
    assert "-0.59%" in client_gm.point(corner, result(client3_gm_us="156.77")).failure
    assert "client3" in client_gm.point(corner, result(client3_gm_us="-157.7", client3_op_gm_us="-157.7")).failure


# spread over temperature

def test_spread_of_a_known_set():
    assert client_gm.spread({-40: 174.6, 27: 171.5, 85: 168.0}) == pytest.approx(100 * 6.6 / 171.5)
    assert client_gm.spread({-40: 100.0, 27: 100.0, 85: 102.0}) == pytest.approx(2.0)


def test_spread_is_over_the_value_at_27_c_in_either_order():
    rising = {-40: 150.0, 27: 160.0, 85: 165.0}
    falling = {-40: 165.0, 27: 160.0, 85: 150.0}
    assert client_gm.spread(rising) == client_gm.spread(falling) == pytest.approx(100 * 15 / 160)
    assert client_gm.spread({85: 150.0, -40: 165.0, 27: 160.0}) == pytest.approx(100 * 15 / 160)
    assert client_gm.spread({-40: 150.0, 27: 165.0, 85: 160.0}) == pytest.approx(100 * 15 / 165)


def test_spread_refuses_missing_or_bad_values():
    with pytest.raises(measure.MeasureError):
        client_gm.spread({-40: 150.0, 85: 160.0})
    with pytest.raises(measure.MeasureError):
        client_gm.spread({27: 150.0})
    with pytest.raises(measure.MeasureError, match="not finite"):
        client_gm.spread({-40: math.nan, 27: 150.0, 85: 160.0})
    with pytest.raises(measure.MeasureError, match="not positive"):
        client_gm.spread({-40: 1.0, 27: 0.0, 85: 2.0})


def test_spreads_of_the_captured_output():
    found = client_gm.spreads(points_of(sample("client_gm_sim_met.txt")))
    assert found["typ", "client1"] == pytest.approx(100 * (157.41 - 156.47) / 157.41)
    assert found["typ", "client2"] == pytest.approx(100 * (174.64 - 167.98) / 171.54)
    assert found["typ", "client3"] == pytest.approx(100 * (157.72 - 156.72) / 157.72)
    assert found["bcs", "client3"] == pytest.approx(100 * (174.11 - 172.99) / 174.11)


def test_a_failed_run_leaves_its_resistor_corner_without_a_spread():
    points = points_of(sample("client_gm_sim_failed.txt"))
    failed = by_name(points)["tt_85_1v20_wcs"]
    assert failed.failure.startswith("ngspice: Error") and failed.figures == {}
    found = client_gm.spreads(points)
    assert all(isinstance(found["wcs", client], str) for client in client_gm.CLIENTS)
    assert isinstance(found["typ", "client1"], float) and isinstance(found["bcs", "client3"], float)
    assert client_gm.misses(points, found) == [("tt_85_1v20_wcs", failed.failure)]


def test_garbled_output_fails_every_run():
    points = points_of(sample("client_gm_sim_garbled.txt"))
    assert all(item.failure.startswith("output not read (unread line") for item in points)
    assert len(client_gm.misses(points, client_gm.spreads(points))) == 9


# the writer

@pytest.fixture
def record(tmp_path, monkeypatch):
    """Runs main() on a captured output in place of signoff sim, and returns its exit code and page."""

    def run(case, returncode=0):
        def simulate(config, benches, corners, out, options=(), label=""):
            assert Path(config).is_file() and benches == [client_gm.BENCH] and corners == NAMES
            Path(out).mkdir(parents=True, exist_ok=True)
            text = sample(case)
            (Path(out) / "stdout.txt").write_text(text)
            return simrun.read_run(returncode, text, "", [(client_gm.BENCH, corner) for corner in corners])

        monkeypatch.setattr(client_gm, "simulate", simulate)
        monkeypatch.setattr(client_gm, "commit", lambda: "0123abc")
        monkeypatch.setattr(client_gm, "tree_changes", lambda output: [])
        monkeypatch.setattr(client_gm, "signoff_version", lambda: "signoff 1.6c")
        page = tmp_path / "client_gm.rst"
        code = client_gm.main(["--folder", str(tmp_path / "run"), "--output", str(page)])
        return code, page.read_text()

    return run


def test_writer_passes_on_a_full_record(record):
    code, page = record("client_gm_sim_met.txt")
    assert code == 0
    assert page.startswith(".. generated by scripts/client_gm.py")
    assert "at commit 0123abc" in page and "was clean" in page
    assert "signoff described the netlists as 'Configured netlists'. This page" in page
    assert "typ             27              10.011            9.986                 157.4            11.281" in page
    assert "typ             0.60                3.88                0.63" in page
    assert "Every one of the 9 runs gave its figures." in page


def test_page_says_which_blocks_ran_as_schematics():
    points = points_of(sample("client_gm_sim_met.txt"))
    facts = {"changes": [], "drain": 0.6, "netlists": "Schematic of wavmir_core", "command": "scripts/client_gm.py",
             "signoff": "signoff 1.6c", "commit": "0123abc"}
    page = client_gm.page(points, client_gm.spreads(points), facts)
    assert "'Schematic of wavmir_core', which names the blocks that were simulated as schematics." in page


def test_writer_lists_a_failed_run_and_exits_nonzero(record):
    code, page = record("client_gm_sim_failed.txt")
    assert code == 1
    assert "wcs             85              failed            failed" in page
    assert "11.363" not in page
    assert "wcs             not known           not known           not known" in page
    assert "1 of 9 runs failed or were not read" in page
    assert "tt_85_1v20_wcs ngspice: Error" in page


def test_writer_lists_unread_output_and_exits_nonzero(record):
    code, page = record("client_gm_sim_garbled.txt")
    assert code == 1
    assert "9 of 9 runs failed or were not read" in page
    assert page.count("output not read (unread line: client_gm tt_27_1v20_bcs core_ua") == 9
    assert "171.5" not in page


def test_writer_fails_where_signoff_cannot_run(record):
    code, page = record("client_gm_sim_met.txt", returncode=2)
    assert code == 1
    assert "signoff sim exited 2" in page
