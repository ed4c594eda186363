import pathlib

import numpy as np
import pytest

import make_cases
from aucro import MeasurementError
from aucro.phases import phase_vectors
from aucro.wrdata import read_wrdata

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_short_case_reads_back():
    time, vectors = read_wrdata(CASES / "short.txt", phase_vectors() + ["i(vdd)"])
    expected_time, expected = make_cases.short_case()

    assert list(vectors) == phase_vectors() + ["i(vdd)"]
    assert len(time) == 12
    np.testing.assert_allclose(time, expected_time, rtol=1e-7, atol=0)
    for name, values in expected.items():
        np.testing.assert_allclose(vectors[name], values, rtol=1e-7, atol=1e-15)
    assert vectors["i(vdd)"][0] == pytest.approx(-1.5e-3, rel=1e-7)


@pytest.mark.parametrize("name, message", [
    ("truncated.txt", "truncated"),
    ("truncated_number.txt", "truncated"),
    ("garbled.txt", "line 7, column v(ph2): '1.23x4567e-01' is not a number"),
    ("nan_value.txt", "line 9, column v(ph4): value is nan"),
    ("missing_column.txt", "line 6 has 9 values, the header names 10"),
    ("missing_vector.txt", "missing vector v(ph5)"),
    ("time_order.txt", "line 6: time"),
    ("no_header.txt", "no header line"),
    ("two_scales.txt", "column time appears twice"),
    ("few_rows.txt", "3 data rows, at least 10 needed"),
    ("empty.txt", "file is empty"),
])
def test_bad_case_fails(name, message):
    with pytest.raises(MeasurementError) as caught:
        read_wrdata(CASES / name, phase_vectors())
    assert message in str(caught.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


def test_missing_vectors_are_all_named():
    with pytest.raises(MeasurementError, match=r"missing vector i\(vmeas\), v\(en\)"):
        read_wrdata(CASES / "short.txt", ["v(ph0)", "i(vmeas)", "v(en)"])


def test_binary_file_fails(tmp_path):
    path = tmp_path / "binary.txt"
    path.write_bytes(bytes(range(256)) + b"\n")
    with pytest.raises(MeasurementError, match="not a text file"):
        read_wrdata(path)


def test_blank_line_fails(tmp_path):
    lines = (CASES / "short.txt").read_text().splitlines(keepends=True)
    path = tmp_path / "blank.txt"
    path.write_text("".join(lines[:5] + ["\n"] + lines[5:]))
    with pytest.raises(MeasurementError, match="line 6 is blank"):
        read_wrdata(path)


def test_first_column_must_be_time(tmp_path):
    text = (CASES / "short.txt").read_text().replace(" time ", " freq ", 1)
    path = tmp_path / "frequency.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match="expected time"):
        read_wrdata(path)


def test_case_files_match_generator(tmp_path):
    make_cases.write_cases(tmp_path)
    for path in tmp_path.iterdir():
        assert path.read_bytes() == (CASES / path.name).read_bytes(), path.name
        assert path.stat().st_size < 4096


def test_a_dc_sweep_is_read_with_its_scale(tmp_path):
    path = tmp_path / "sweep.txt"
    rows = "".join(f" {0.1 * k:.7e}  {k * 1e-6:.7e}\n" for k in range(12))
    path.write_text(" v-sweep  i(vmid)\n" + rows)
    sweep, columns = read_wrdata(path, ["i(vmid)"], scale="v-sweep")
    assert sweep[3] == pytest.approx(0.3)
    assert columns["i(vmid)"][11] == pytest.approx(11e-6)
    with pytest.raises(MeasurementError, match="expected time"):
        read_wrdata(path)
