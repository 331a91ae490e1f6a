import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import ngraw
from rawfile import write_raw

CASES = Path(__file__).resolve().parent / "cases"


def test_reads_a_written_file(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(out)"], [[0, 1.0], [1, 2.0], [2, 4.0]])
    vectors = ngraw.plot(path)
    assert np.allclose(vectors["v(out)"], [1, 2, 4])
    assert np.allclose(vectors["time"], [0, 1, 2])


def test_reads_complex_data(tmp_path):
    path = tmp_path / "ac.raw"
    write_raw(path, ["frequency", "i(vpin)"], [[1e6, 0, 2e-6, -1e-6]], plotname="AC Analysis", flags="complex")
    vectors = ngraw.plot(path, "AC")
    assert vectors["i(vpin)"][0] == pytest.approx(2e-6 - 1e-6j)


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(out)"], [[0, 1.0], [1, 2.0], [2, 4.0]])
    path.write_bytes(path.read_bytes()[:-9])
    with pytest.raises(ngraw.RawError, match="truncated"):
        ngraw.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        ngraw.read(tmp_path / "none.raw")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(b"Title: x\nPlotname: y\nthis line is noise\nBinary:\n" + bytes(16))
    with pytest.raises(ngraw.RawError):
        ngraw.read(path)


def test_garbled_variable_list_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(out)"], [[0, 1.0]])
    path.write_bytes(path.read_bytes().replace(b"\t1\tv(out)", b"\t7\tv(out)"))
    with pytest.raises(ngraw.RawError):
        ngraw.read(path)


def test_not_a_raw_file_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("output_error_pct = 0.5\n")
    with pytest.raises(ngraw.RawError):
        ngraw.read(path)


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(out)"], [[0, 1.0]])
    with pytest.raises(ngraw.RawError):
        ngraw.vector(ngraw.plot(path), "v(in)")


@pytest.fixture(scope="module")
def ngspice_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc_step.sp", folder)
    subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=folder, check=True, capture_output=True, timeout=120)
    return folder / "rc_step.raw"


def test_ngspice_rc_step_has_the_known_time_constant(ngspice_raw):
    vectors = ngraw.plot(ngspice_raw)
    time = vectors["time"]
    index = np.searchsorted(time, 1e-6 + 1e-9)
    expected = 1 - np.exp(-(time[index] - 1e-9) / 1e-6)
    assert vectors["v(out)"][index] == pytest.approx(expected, abs=2e-3)


def test_ngspice_file_cut_short_fails(ngspice_raw, tmp_path):
    data = ngspice_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(ngraw.RawError, match="truncated"):
        ngraw.read(cut)
