import io
import subprocess
import sys
from pathlib import Path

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
    assert "5 devices of bank agree" in out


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


def test_shorted_dummies_and_passives_are_left_out():
    layout = fingers.groups(fingers.flatten(fingers.parse(CASES / "fingers_extracted_good.spice"), "bank")[0])
    assert sum(group["fingers"] for group in layout.values()) == 5 + 2 + 5 + 2 + 1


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
