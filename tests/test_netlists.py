import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["wavmir_core", "wavmir_nbank", "wavmir_psrc", "wavmir_filter_n", "wavmir_filter_p"]
OWN = {"wavmir_core", "wavmir_nbank", "wavmir_vbgen", "wavmir_sinks", "wavmir_psrc", "wavmir_filter_n", "wavmir_filter_p"}
KIT = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}


@pytest.fixture(scope="module")
def netlists():
    subprocess.run(["make", "-s", "netlists"], cwd=ROOT, check=True, capture_output=True, timeout=300)
    return {cell: (ROOT / "build/netlists" / f"{cell}.spice").read_text() for cell in CELLS}


def elements(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return [line.split() for line in lines if not line.startswith(".")]


def value(word):
    scale = {"f": 1e-15, "p": 1e-12}
    return float(word[:-1]) * scale[word[-1]]


@pytest.mark.parametrize("cell", CELLS)
def test_cells_hold_kit_devices_and_wire_loads_only(netlists, cell):
    for words in elements(netlists[cell]):
        kind = words[0][0].lower()
        if kind == "x":
            models = [word for word in words[1:] if "=" not in word]
            assert models[-1] in KIT | OWN, " ".join(words)
        else:
            # estimated wire loads are the only ideal elements
            assert kind == "c", " ".join(words)
            assert value(words[3]) <= 50e-15, " ".join(words)


@pytest.mark.parametrize("cell", CELLS)
def test_no_multiplier_on_any_instance(netlists, cell):
    for words in elements(netlists[cell]):
        assert all(word in ("m=1",) or not word.startswith("m=") for word in words), " ".join(words)


def test_every_unit_is_its_own_instance(netlists):
    names = [words[0] for words in elements(netlists["wavmir_nbank"]) if words[0].startswith("XMbottom_")]
    assert len(names) == len(set(names)) == 8 * 2 + 4
