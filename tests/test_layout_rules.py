import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import layout_rules

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METALN = [(10, 0), (30, 0), (50, 0), (67, 0)]
TOPMETAL2 = (134, 0)

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "layout_rules.py"


def draw(path, shapes, dbu=0.001, cell="top"):
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def measure(path, capsys, cell="top"):
    code = layout_rules.main([str(path), cell])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines() if " = " in line)
    return code, figures, captured.out + captured.err


def places(text):
    return [(float(x), float(y)) for x, y in re.findall(r"at \(([-\d.]+), ([-\d.]+)\)", text)]


def tie(x, y, width=1.0, height=1.0):
    return [(ACTIV, (x, y, x + width, y + height)), (PSD, (x - 0.3, y - 0.3, x + width + 0.3, y + height + 0.3))]


def n_area(x, y, width=1.0, height=1.0):
    return [(ACTIV, (x, y, x + width, y + height)), (GATPOLY, (x + 0.4, y - 0.2, x + 0.6, y + height + 0.2))]


def lines(layer, width, space, run, other_width=None):
    other_width = width if other_width is None else other_width
    return [
        (layer, (0, 0, width, run)),
        (layer, (width + space, 0, width + space + other_width, run)),
    ]


# LU.b

@pytest.mark.parametrize("dbu", [0.001, 0.0005])
def test_n_area_15um_from_a_tie_passes(tmp_path, capsys, dbu):
    path = draw(tmp_path / "near.gds", tie(0, 0) + n_area(15, 0) + [(METAL1, (0, 0, 1, 1))], dbu=dbu)
    code, figures, _ = measure(path, capsys)
    assert code == 0
    assert float(figures["lu_b_worst_um"]) == pytest.approx(15.0, abs=0.002)


def test_n_area_25um_from_a_tie_fails_and_says_where(tmp_path, capsys):
    path = draw(tmp_path / "far.gds", tie(0, 0) + n_area(25, 0) + [(METAL1, (0, 0, 1, 1))])
    code, figures, text = measure(path, capsys)
    assert code == 1
    assert float(figures["lu_b_worst_um"]) == pytest.approx(25.0, abs=0.002)
    x, y = places(text)[0]
    assert x == pytest.approx(26.0, abs=0.01)
    assert 0 <= y <= 1


def test_every_part_of_an_n_area_counts(tmp_path, capsys):
    shapes = tie(0, 0) + [(ACTIV, (10, 0, 26, 1)), (METAL1, (0, 0, 1, 1))]
    code, figures, _ = measure(draw(tmp_path / "long.gds", shapes), capsys)
    assert code == 1
    assert float(figures["lu_b_worst_um"]) == pytest.approx(25.0, abs=0.002)


def test_tie_distance_is_euclidean(tmp_path, capsys):
    shapes = tie(0, 0) + n_area(15, 15) + [(METAL1, (0, 0, 1, 1))]
    code, figures, _ = measure(draw(tmp_path / "diagonal.gds", shapes), capsys)
    assert code == 1
    assert float(figures["lu_b_worst_um"]) == pytest.approx(15 * math.sqrt(2), abs=0.005)


def test_worst_point_inside_a_tie_ring(tmp_path, capsys):
    ring = tie(0, 0, 40, 1) + tie(0, 39, 40, 1) + tie(0, 1, 1, 38) + tie(39, 1, 1, 38)
    shapes = ring + [(ACTIV, (19.5, 19.5, 20.5, 20.5)), (METAL1, (0, 0, 1, 1))]
    code, figures, _ = measure(draw(tmp_path / "ring.gds", shapes), capsys)
    assert code == 0
    assert float(figures["lu_b_worst_um"]) == pytest.approx(19.0, abs=0.005)


def test_well_areas_are_neither_n_areas_nor_ties(tmp_path, capsys):
    pmos = [(NWELL, (8, -2, 12, 3)), (ACTIV, (9, 0, 10, 1)), (PSD, (8.7, -0.3, 10.3, 1.3))]
    ntap = [(NWELL, (50, -2, 54, 3)), (ACTIV, (51, 0, 52, 1))]
    shapes = tie(0, 0) + n_area(25, 0) + pmos + ntap + [(METAL1, (0, 0, 1, 1))]
    code, figures, _ = measure(draw(tmp_path / "wells.gds", shapes), capsys)
    assert code == 1
    assert float(figures["lu_b_worst_um"]) == pytest.approx(25.0, abs=0.002)


def test_n_area_without_any_tie_fails(tmp_path, capsys):
    path = draw(tmp_path / "untied.gds", n_area(0, 0) + [(METAL1, (0, 0, 1, 1))])
    code, figures, text = measure(path, capsys)
    assert code == 1
    assert figures["lu_b_worst_um"] == "inf"
    assert "no substrate tie" in text


# wide-metal spacing

@pytest.mark.parametrize("space, code", [(0.20, 1), (0.22, 0)])
def test_metal1_wide_lines(tmp_path, capsys, space, code):
    result, figures, text = measure(draw(tmp_path / "m1.gds", lines(METAL1, 0.5, space, 2.0)), capsys)
    assert result == code
    assert figures["wide_space_violations"] == str(code)
    if code:
        assert "M1.e" in text
        x, y = places(text)[0]
        assert x == pytest.approx(0.5 + space / 2, abs=0.001)
        assert y == pytest.approx(1.0, abs=0.001)


@pytest.mark.parametrize("layer", METALN)
@pytest.mark.parametrize("space, code", [(0.22, 1), (0.24, 0)])
def test_upper_metal_wide_lines(tmp_path, capsys, layer, space, code):
    result, figures, _ = measure(draw(tmp_path / "mn.gds", lines(layer, 0.5, space, 2.0)), capsys)
    assert result == code
    assert figures["wide_space_violations"] == str(code)


@pytest.mark.parametrize("layer, rule", [(METAL1, "M1.f"), (METALN[1], "M3.f")])
@pytest.mark.parametrize("space, code", [(0.5, 1), (0.6, 0)])
def test_ten_micron_lines(tmp_path, capsys, layer, rule, space, code):
    result, _, text = measure(draw(tmp_path / "ten.gds", lines(layer, 12.0, space, 12.0)), capsys)
    assert result == code
    assert (rule in text) == bool(code)


@pytest.mark.parametrize("space, code", [(4.5, 1), (5.0, 0)])
def test_topmetal2_wide_lines(tmp_path, capsys, space, code):
    result, _, text = measure(draw(tmp_path / "tm2.gds", lines(TOPMETAL2, 6.0, space, 60.0)), capsys)
    assert result == code
    assert ("TM2.bR" in text) == bool(code)


@pytest.mark.parametrize(
    "width, space, run, code",
    [
        (0.2, 0.18, 2.0, 0),   # both narrow
        (0.3, 0.20, 2.0, 0),   # exactly 0.3 is not wider
        (0.31, 0.20, 2.0, 1),  # wide by 10 nm, which an opening by the full width would miss
        (0.5, 0.20, 1.0, 0),   # run not above 1 um
        (0.5, 0.20, 1.01, 1),
    ],
)
def test_metal1_width_and_run_limits(tmp_path, capsys, width, space, run, code):
    shapes = lines(METAL1, width, space, run, other_width=0.2)
    result, figures, _ = measure(draw(tmp_path / "limits.gds", shapes), capsys)
    assert result == code
    assert figures["wide_space_violations"] == str(code)


def test_run_counts_only_beside_the_wide_part(tmp_path, capsys):
    # the narrow line widens away from its neighbour over 0.6 um only
    shapes = [
        (METAL1, (0, 0, 0.2, 5)),
        (METAL1, (-0.3, 2, 0, 2.6)),
        (METAL1, (0.4, 0, 0.6, 5)),
    ]
    code, figures, _ = measure(draw(tmp_path / "bulge.gds", shapes), capsys)
    assert code == 0
    assert figures["wide_space_violations"] == "0"


def test_notch_beside_a_wide_plate_fails(tmp_path, capsys):
    shapes = [
        (METAL1, (0, 0, 1, 3)),
        (METAL1, (1, 2.8, 1.4, 3)),
        (METAL1, (1.2, 0, 1.4, 3)),
    ]
    code, _, text = measure(draw(tmp_path / "notch.gds", shapes), capsys)
    assert code == 1
    assert "M1.e: space 0.200 um" in text


# unreadable input

def test_missing_gds_fails(tmp_path, capsys):
    code, _, text = measure(tmp_path / "absent.gds", capsys)
    assert code == 2
    assert "does not exist" in text


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    code, _, text = measure(path, capsys)
    assert code == 2
    assert "cannot be read" in text


def test_truncated_gds_fails(tmp_path, capsys):
    whole = draw(tmp_path / "whole.gds", lines(METAL1, 0.5, 0.3, 2.0)).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    code, _, _ = measure(path, capsys)
    assert code == 2


def test_missing_top_cell_fails(tmp_path, capsys):
    path = draw(tmp_path / "other.gds", lines(METAL1, 0.5, 0.3, 2.0), cell="other")
    code, _, text = measure(path, capsys)
    assert code == 2
    assert "no cell top" in text


def test_empty_cell_fails(tmp_path, capsys):
    code, _, _ = measure(draw(tmp_path / "empty.gds", []), capsys)
    assert code == 2


def test_layout_on_other_layers_fails(tmp_path, capsys):
    code, _, text = measure(draw(tmp_path / "foreign.gds", [((200, 0), (0, 0, 5, 5))]), capsys)
    assert code == 2
    assert "no shape" in text


@pytest.mark.parametrize("missing", [ACTIV, METAL1])
def test_devices_without_a_needed_layer_fail(tmp_path, capsys, missing):
    shapes = [shape for shape in tie(0, 0) + n_area(5, 0) + [(METAL1, (0, 0, 1, 1))] if shape[0] != missing]
    code, _, text = measure(draw(tmp_path / "layers.gds", shapes), capsys)
    assert code == 2
    assert "but no" in text


def test_script_exit_status(tmp_path):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(tmp_path / "absent.gds"), "top"],
        capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 2
    assert result.stdout == ""
