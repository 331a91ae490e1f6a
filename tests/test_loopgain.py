import numpy as np
import pytest
from scipy.optimize import brentq

import loopgain

PATH = "xdut.xcore"


def two_port_runs(frequency, ya, yb, g):
    """Probe readings of a loop whose driving node a has admittance ya and transconductance g from b."""
    total = ya + g + yb
    voltage_run = {"frequency": frequency.astype(complex), f"v({PATH}.loop_a)": -(g + yb) / total,
                   f"v({PATH}.loop_b)": ya / total}
    current_run = {"frequency": frequency.astype(complex), f"i(v.{PATH}.vloop)": (ya + g) / total}
    return [{"name": "Operating Point", "vectors": {}}, {"name": "AC Analysis", "vectors": voltage_run},
            {"name": "AC Analysis", "vectors": current_run}]


def test_return_ratio_of_a_known_two_port():
    frequency = np.logspace(2, 9, 71)
    omega = 2j * np.pi * frequency
    ya, yb, g = 1e-5 + omega * 1e-12, omega * 2e-12, 1e-3
    _, ratio = loopgain.return_ratio(two_port_runs(frequency, ya, yb, g), PATH)
    assert np.allclose(ratio, g / (ya + yb), rtol=1e-9)


def test_return_ratio_keeps_the_sign_of_the_feedback():
    frequency = np.logspace(2, 6, 5)
    ya, yb = 1e-5 + 0j * frequency, 1e-6 + 0j * frequency
    _, negative = loopgain.return_ratio(two_port_runs(frequency, ya, yb, 1e-4), PATH)
    _, positive = loopgain.return_ratio(two_port_runs(frequency, ya, yb, -1e-4), PATH)
    assert np.all(np.real(negative) > 0) and np.all(np.real(positive) < 0)


def test_return_ratio_needs_two_ac_runs():
    frequency = np.logspace(2, 6, 5)
    runs = two_port_runs(frequency, 1e-5 + 0j * frequency, 1e-6 + 0j * frequency, 1e-4)[:2]
    with pytest.raises(loopgain.LoopError):
        loopgain.return_ratio(runs, PATH)


def two_pole(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


@pytest.mark.parametrize("second", [3e6, 30e6])
def test_phase_margin_of_a_two_pole_loop(second):
    frequency = np.logspace(1, 10, 181)
    gain, first = 1000.0, 1e3
    crossover = brentq(lambda f: abs(two_pole(f, gain, first, second)) - 1, 1e3, 1e10)
    expected = 180 + np.degrees(np.angle(two_pole(crossover, gain, first, second)))
    margin, found = loopgain.phase_margin(frequency, two_pole(frequency, gain, first, second))
    assert margin == pytest.approx(expected, abs=0.5)
    assert found == pytest.approx(crossover, rel=0.02)


def test_phase_margin_refuses_a_loop_under_unity():
    frequency = np.logspace(1, 10, 91)
    with pytest.raises(loopgain.LoopError):
        loopgain.phase_margin(frequency, two_pole(frequency, 0.5, 1e3, 1e6))


def test_phase_margin_refuses_positive_feedback():
    frequency = np.logspace(1, 10, 91)
    with pytest.raises(loopgain.LoopError):
        loopgain.phase_margin(frequency, -two_pole(frequency, 100, 1e3, 1e6))


NETLIST = """.subckt wavmir_core vdd vss en
XMP1 p1 pgate vdd vdd sg13_lv_pmos w=64u l=2u ng=8 m=1
XMPK pk pgate vdd vdd sg13_lv_pmos w=64u l=2u ng=8 m=1
.ends
.subckt wavmir_psrc vdd
XMP1 a b vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
.ends"""

EXTRACTED = """.subckt wavmir_nbank vdd vss vgn_raw ion_ref
X0 xsinks_mid_ref vgn_raw vss vss sg13_lv_nmos w=12.5u l=5u
X1 ion_ref vbn_feed xsinks_mid_ref vss sg13_lv_nmos w=4u l=4u
X2 vss vgn_raw xsinks_mid_ref vss sg13_lv_nmos w=12.5u l=5u
X3 vgn_raw vgn_raw vss vss sg13_lv_nmos w=12.5u l=5u
.ends"""


def test_broken_netlist_moves_one_gate_onto_the_probe():
    text = loopgain.broken_netlist(NETLIST, "wavmir_core", "pgate", "p1")
    lines = text.split("\n")
    assert lines[1].split()[2] == "loop_b"
    assert "vloop loop_b loop_a dc 0 ac {1-loop_current}" in lines
    assert "vloop_join loop_a pgate 0" in lines
    assert lines[5].split()[2] == "pgate"
    assert "XMP1 a b vdd" in text.split(".subckt wavmir_psrc")[1]


def test_broken_netlist_takes_every_finger_whichever_way_extraction_turned_it():
    text = loopgain.broken_netlist(EXTRACTED, "wavmir_nbank", "vgn_raw", "xsinks_mid_ref")
    gates = {line.split()[0]: line.split()[2] for line in text.split("\n") if line.startswith("X")}
    assert gates == {"X0": "loop_b", "X1": "vbn_feed", "X2": "loop_b", "X3": "vgn_raw"}


def test_broken_anywhere_falls_back_to_the_extracted_bank():
    places = [("wavmir_sinks", "xdut.xnbank.xsinks", "vgn_raw", "mid_ref"),
              ("wavmir_nbank", "xdut.xnbank", "vgn_raw", "xsinks_mid_ref")]
    text, path = loopgain.broken_anywhere(EXTRACTED, places)
    assert path == "xdut.xnbank"
    assert "vloop_join loop_a vgn_raw 0" in text


def test_broken_netlist_refuses_a_missing_device():
    with pytest.raises(loopgain.LoopError):
        loopgain.broken_netlist(NETLIST, "wavmir_core", "pgate", "pref")


def test_broken_anywhere_refuses_a_netlist_without_the_cell():
    with pytest.raises(loopgain.LoopError):
        loopgain.broken_anywhere(NETLIST, [("wavmir_sinks", "xdut.xnbank.xsinks", "vgn_raw", "mid_ref")])
