import pytest

from aucro import MeasurementError
from aucro.printed import format_values, parse_values, read_values

NGSPICE = """
No. of Data Rows : 1
inoise_total = 1.234000e-12
onoise_total =  5.600000e-10
"""


def test_reads_named_values():
    values = parse_values(NGSPICE, ["inoise_total", "onoise_total"])
    assert values == {"inoise_total": 1.234e-12, "onoise_total": 5.6e-10}


def test_missing_name_fails():
    with pytest.raises(MeasurementError, match="missing value vnoise"):
        parse_values(NGSPICE, ["inoise_total", "vnoise"])


@pytest.mark.parametrize("line, message", [
    ("inoise_total = 1.2.3e-12", "not a number"),
    ("inoise_total = 1.2e-12 V^2/Hz", "not a number"),
    ("inoise_total = nan", "inoise_total is nan"),
    ("inoise_total =", "not a number"),
])
def test_garbled_value_fails(line, message):
    with pytest.raises(MeasurementError, match=message):
        parse_values(line + "\n", ["inoise_total"])


def test_repeated_name_fails():
    with pytest.raises(MeasurementError, match="printed twice"):
        parse_values("a = 1\na = 2\n", ["a"])


def test_every_assignment_must_read_without_names():
    assert parse_values("a = 1\nb = -2.5e3\n") == {"a": 1.0, "b": -2500.0}
    with pytest.raises(MeasurementError, match="line 2"):
        parse_values("a = 1\nb = two\n")
    with pytest.raises(MeasurementError, match="no name = number"):
        parse_values("nothing here\n")


def test_round_trip(tmp_path):
    text = format_values({"f_mhz": 300.1234567, "cycles": 12, "idd_ma": 1.5})
    assert text == "f_mhz = 300.123457\ncycles = 12\nidd_ma = 1.500000\n"
    path = tmp_path / "figures.txt"
    path.write_text(text)
    assert read_values(path, ["cycles", "f_mhz"]) == {"cycles": 12.0, "f_mhz": 300.123457}


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_values(tmp_path / "absent.txt", ["a"])
