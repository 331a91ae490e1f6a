import io
import subprocess
import sys
from pathlib import Path

import pytest

import fingers

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCHEMATIC = CASES / "fingers_schematic.spice"


def run(extracted):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "fingers.py"), str(extracted), str(SCHEMATIC)],
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def test_matching_fingers_pass():
    code, out, _ = run(CASES / "fingers_extracted_good.spice")
    assert code == 0, out
    assert "6 devices of bank agree" in out


def test_a_device_in_one_wide_finger_fails():
    code, out, _ = run(CASES / "fingers_extracted_wrong.spice")
    assert code == 1, out
    assert "xunits/XMbottom_1" in out and "WRONG" in out
    assert "FAIL" in out


def test_a_garbled_line_is_no_pass():
    code, out, err = run(CASES / "fingers_extracted_garbled.spice")
    assert code == 2, out
    assert "cannot check" in err and ":12:" in err


def test_a_missing_netlist_is_no_pass(tmp_path):
    code, _, err = run(tmp_path / "absent.spice")
    assert code == 2
    assert "cannot check" in err


def test_shorted_dummies_are_left_out_and_a_resistor_is_one_piece():
    layout = fingers.groups(fingers.flatten(fingers.parse(CASES / "fingers_extracted_good.spice"), "bank")[0])
    assert sum(group["fingers"] for group in layout.values()) == 5 + 2 + 5 + 2 + 1 + 1


def test_continuation_lines_and_hierarchy_are_read():
    devices, nets = fingers.flatten(fingers.parse(SCHEMATIC), "bank")
    bottom = next(device for device in devices if device["name"] == "xunits/XMbottom_1")
    assert (bottom["ng"], bottom["m"], bottom["drain"]) == (2, 1, "xunits_mid_1")
    assert "xunits_mid_0" in nets


def test_a_missing_layout_device_fails(tmp_path):
    text = (CASES / "fingers_extracted_good.spice").read_text().splitlines()
    trimmed = tmp_path / "trimmed.spice"
    trimmed.write_text("\n".join(line for line in text if not line.startswith("X14 ")) + "\n")
    out = io.StringIO()
    assert fingers.check(trimmed, SCHEMATIC, out) == 1
    assert "XMpull" in out.getvalue() and "no drawn device" in out.getvalue()


FILTER = CASES / "fingers_filter_schematic.spice"
FILTER_DRAWN = CASES / "fingers_filter_extracted.spice"


def test_resistor_pieces_of_the_schematic_pass():
    out = io.StringIO()
    assert fingers.check(FILTER_DRAWN, FILTER, out) == 0
    assert "3 devices of filter agree" in out.getvalue()
    assert out.getvalue().count("pieces   1  drawn   1") == 3


def test_a_resistor_drawn_in_fewer_pieces_fails(tmp_path):
    text = FILTER_DRAWN.read_text().replace("X2 b net_n0_25_n16_34 vss rppd l=31.82u", "X2 b net_n1_87_15_91 vss rppd l=63.64u")
    text = "\n".join(line for line in text.splitlines() if not line.startswith("X1 ")) + "\n"
    drawn = tmp_path / "two_pieces.spice"
    drawn.write_text(text)
    out = io.StringIO()
    assert fingers.check(drawn, FILTER, out) >= 1
    assert "FAIL" in out.getvalue() and "no drawn device" in out.getvalue()


def test_a_piece_of_the_wrong_length_fails(tmp_path):
    drawn = tmp_path / "long_piece.spice"
    drawn.write_text(FILTER_DRAWN.read_text().replace("X3 net_n1_87_15_91 a vss rppd l=31.82u", "X3 net_n1_87_15_91 a vss rppd l=32.5u"))
    out = io.StringIO()
    assert fingers.check(drawn, FILTER, out) >= 1
    assert "FAIL" in out.getvalue()


def test_a_piece_with_no_length_is_no_pass(tmp_path):
    drawn = tmp_path / "no_length.spice"
    drawn.write_text(FILTER_DRAWN.read_text().replace("vss rppd l=31.82u w=0.5u", "vss rppd w=0.5u", 1))
    with pytest.raises(fingers.NetlistError):
        fingers.check(drawn, FILTER, io.StringIO())
