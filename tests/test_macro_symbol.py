import re
import subprocess
from pathlib import Path

import pytest

import measure
import ngraw
import post
import simrun

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCHEMATIC = CASES / "macro_symbol_loads.sch"

# percentage points between the placed symbol and the function testbench
AGREEMENT = 0.01


def macro_ports():
    text = (ROOT / "spice/wavmir.spice").read_text()
    return re.search(r"(?m)^\.subckt wavmir (.*)$", text).group(1).split()


def test_symbol_pins_follow_the_macro_ports():
    text = (ROOT / "xschem/wavmir.sym").read_text()
    pins = re.findall(r"(?m)^B 5 .*\{name=(\w+) dir=\w+\}$", text)
    assert pins == macro_ports()
    assert 'format="@name @pinlist wavmir"' in text and "type=primitive" in text


@pytest.fixture(scope="module")
def netlists():
    subprocess.run(["make", "-s", "netlists"], cwd=ROOT, check=True, capture_output=True, timeout=300)


def netlisted(folder):
    """The test schematic's netlist, written by xschem into folder."""
    # xschem can exit 1 with no netlist where HOME has no .xschem folder
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschem/xschemrc",
               "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{CASES}", "-o", str(folder), str(SCHEMATIC)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    netlist = folder / "macro_symbol_loads.spice"
    assert done.returncode == 0, done.stdout + done.stderr
    assert netlist.is_file(), "xschem wrote no netlist"
    assert "IS MISSING" not in netlist.read_text()
    return netlist


def output_currents(raw):
    return post.means(ngraw.plot(raw), post.output_names(), 55e-6, 60e-6)


def test_placed_symbol_gives_the_function_testbench_output_error(netlists, tmp_path):
    netlist = netlisted(tmp_path)
    placed = [line.split() for line in netlist.read_text().splitlines() if line.startswith("xdut ")]
    assert placed == [["xdut", "vdd", "0", "en"] + macro_ports()[3:] + ["wavmir"]]

    config = tmp_path / "symbol.toml"
    config.write_text(f'include = "signoff/wavmir.toml"\nname = "wavmir-symbol"\n\n'
                      f'[[bench]]\nname = "symbol"\ndeck = "{netlist}"\n')
    out = tmp_path / "sim"
    results = simrun.simulate(str(config), ["function", "symbol"], ["tt"], str(out), options=("--schematic",))
    for result in results.values():
        assert not result.failure, result.failure
    function = simrun.printed_number(results["function", "tt"], "output_error_pct")
    currents = output_currents(out / "spec" / "symbol" / "tt" / "symbol.raw")
    _, least = measure.least({name: abs(value) for name, value in currents.items()})
    assert least > 10e-6, f"an output of the placed symbol carries {least * 1e6:.3g} uA, so the macro is not running"
    symbol = post.output_error(currents)
    assert abs(symbol - function) <= AGREEMENT, f"symbol {symbol:.4f}%, function testbench {function:.4f}%"
