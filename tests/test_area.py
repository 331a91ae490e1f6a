import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import pytest

import area

CELLS = """\
.subckt unit d g s
XM1 d g s s sg13_lv_nmos w=20u l=4u ng=5 m=1
.ends
.subckt top a b vss
x1 a b vss unit
x2 a b vss unit
XR1 a b vss rppd w=0.5e-6 l=r_len m=1 b=0
XC1 b vss cap_cmim w=c_side l=c_side m=1
.param r_len=10u c_side=20u
.ends
"""


def test_children_and_parameters_add_up():
    cells = area.subcircuits(CELLS)
    device, plate = area.areas(cells, "top")
    assert device == pytest.approx(2 * 80e-12 + 5e-12)
    assert plate == pytest.approx(400e-12)
    device, plate = area.areas(cells, "top", {"r_len": "40u", "c_side": "30u"})
    assert device == pytest.approx(2 * 80e-12 + 20e-12)
    assert plate == pytest.approx(900e-12)


def test_unknown_device_fails():
    cells = area.subcircuits(CELLS.replace("rppd", "nokit_res"))
    with pytest.raises(area.AreaError):
        area.areas(cells, "top")


def test_unresolved_size_fails():
    cells = area.subcircuits(CELLS.replace(".param r_len=10u c_side=20u\n", ""))
    with pytest.raises(area.AreaError):
        area.areas(cells, "top")


def test_macro_without_filters_fails():
    with pytest.raises(area.AreaError):
        area.filters("xcore vdd vss en pd pd_b ion_ref ion_vb wavmir_core\n")


def test_drawn_area_comes_from_the_report(tmp_path):
    report = tmp_path / "report.json"
    report.write_text('{"figures": {"wavmir_nbank.area_um2": 21423.5, "spec.sink_compliance": 0.4}}')
    assert area.drawn_area(report) == pytest.approx(21423.5e-12)


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(area.AreaError):
        area.drawn_area(tmp_path / "report.json")
    report = tmp_path / "report.json"
    report.write_text('{"figures": {"spec.sink_compliance": 0.4}}')
    with pytest.raises(area.AreaError):
        area.drawn_area(report)
    report.write_text('{"figures": ')
    with pytest.raises(area.AreaError):
        area.drawn_area(report)


def test_filters_are_found_by_their_cell():
    macro = ("xcore vdd vss en pd pd_b ion_ref ion_vb wavmir_core\n"
             "xfgn vgn_raw vgn vss vss wavmir_filter_n\n"
             "xfbp vbp_raw vbp vdd vss wavmir_filter_p\n")
    assert area.filters(macro) == [("xfgn", "wavmir_filter_n"), ("xfbp", "wavmir_filter_p")]


def test_drawn_area_is_read_for_the_cell_named(tmp_path):
    report = tmp_path / "report.json"
    report.write_text('{"figures": {"wavmir_filter_n.area_um2": 1687.5, "wavmir_nbank.area_um2": 21423.5}}')
    assert area.drawn_area(report, "wavmir_filter_n") == pytest.approx(1687.5e-12)
    with pytest.raises(area.AreaError):
        area.drawn_area(report, "wavmir_filter_p")


def test_macro_excess_over_the_cells_sum():
    assert area.over_sum(115e-12, 100e-12) == pytest.approx(15.0)
    assert area.over_sum(90e-12, 100e-12) == pytest.approx(-10.0)
    with pytest.raises(area.AreaError):
        area.over_sum(100e-12, 0.0)
