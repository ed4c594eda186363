import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

import make_cases
from aucro import measure, settle
from aucro.printed import parse_values

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LINE = re.compile(r"^[a-z0-9_]+ = -?\d+(\.\d+)?$")
PERIOD_NS = 1e9 / make_cases.FREQUENCY


def write_wave(folder, name="wave.txt", swap=False, **wave):
    time, columns = make_cases.eight_phase(**wave)
    if swap:
        columns["v(ph2)"], columns["v(ph3)"] = columns["v(ph3)"], columns["v(ph2)"]
    path = folder / name
    make_cases.write_wrdata(path, time, columns)
    return path


def run_module(module, *arguments, home):
    home.mkdir(exist_ok=True)
    environment = dict(os.environ, HOME=str(home))
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, check=False)


def test_measure_prints_every_figure(tmp_path, capsys):
    path = write_wave(tmp_path, current=(1.5e-3, 0.4e-3))
    assert measure.main([str(path), "--vdd", "1.8", "--current", "i(vdd)"]) == 0
    out, err = capsys.readouterr()
    assert err == ""
    lines = out.splitlines()
    assert all(LINE.match(line) for line in lines), lines

    figures = parse_values(out)
    expected = ["f_mhz", "spacing_err_deg", "spacing_sigma_deg", "duty_err_pct", "idd_ma", "cycles"]
    expected += [f"spacing{k}_deg" for k in range(8)] + [f"duty{k}_pct" for k in range(8)]
    assert list(figures) == expected
    assert figures["f_mhz"] == pytest.approx(300.0, rel=1e-4)
    assert figures["idd_ma"] == pytest.approx(1.5, rel=1e-3)
    assert figures["cycles"] == 11
    assert figures["spacing_err_deg"] < 0.01
    for k in range(8):
        assert figures[f"spacing{k}_deg"] == pytest.approx(45.0, abs=0.01)
        assert figures[f"duty{k}_pct"] == pytest.approx(50.0, abs=0.01)


def test_measure_window_options(tmp_path, capsys):
    path = write_wave(tmp_path, offsets_deg=[0, 0, 0, 0, 0, 3.0, 0, 0])
    assert measure.main([str(path), "--vdd", "1.8", "--start-ns", "5", "--cycles", "4"]) == 0
    figures = parse_values(capsys.readouterr().out)
    assert figures["cycles"] == 4
    assert "idd_ma" not in figures
    assert figures["spacing5_deg"] == pytest.approx(48.0, abs=0.01)
    assert figures["spacing6_deg"] == pytest.approx(42.0, abs=0.01)


@pytest.mark.parametrize("arguments, message", [
    (["--current", "i(vmeas)"], "missing vector i(vmeas)"),
    (["--current", "i(vdd)", "--current-sign", "1"], "positive draw"),
    (["--start-ns", "35"], "whole periods after 35.000 ns"),
    (["--outputs", "v(out)"], "must hold one {}"),
])
def test_measure_option_errors(tmp_path, capsys, arguments, message):
    path = write_wave(tmp_path, current=(1.5e-3, 0.4e-3))
    assert measure.main([str(path), "--vdd", "1.8", *arguments]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert message in err


@pytest.mark.parametrize("case, message", [
    ("truncated.txt", "truncated"),
    ("garbled.txt", "not a number"),
    ("missing_column.txt", "line 6 has 9 values"),
    ("missing_vector.txt", "missing vector v(ph5)"),
    ("empty.txt", "empty"),
    ("absent.txt", "cannot read"),
])
def test_measure_bad_file(capsys, case, message):
    assert measure.main([str(CASES / case), "--vdd", "1.8"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("aucro.measure: error: ")
    assert message in err


def test_measure_module_runs(tmp_path):
    path = write_wave(tmp_path)
    done = run_module("aucro.measure", path, "--vdd", "1.8", home=tmp_path / "home")
    assert done.returncode == 0, done.stderr
    assert parse_values(done.stdout)["f_mhz"] == pytest.approx(300.0, rel=1e-4)


def test_measure_module_fails_without_figures(tmp_path):
    path = write_wave(tmp_path, swap=True)
    done = run_module("aucro.measure", path, "--vdd", "1.8", home=tmp_path / "home")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "v(ph3) rises before v(ph2)" in done.stderr


def test_measure_requires_vdd(tmp_path, capsys):
    with pytest.raises(SystemExit) as caught:
        measure.main([str(CASES / "short.txt")])
    assert caught.value.code != 0
    assert capsys.readouterr().out == ""


def test_settle_module_runs(tmp_path):
    path = write_wave(tmp_path, stop=50e-9, step=8e-12, offsets_deg=[0, 10, -8, 6, -10, 8, -6, 4],
                      decay=6e-9)
    done = run_module("aucro.settle", path, "--vdd", "1.8", home=tmp_path / "home")
    assert done.returncode == 0, done.stderr
    assert LINE.match(done.stdout.strip())
    settle_ns = parse_values(done.stdout, ["settle_ns"])["settle_ns"]
    assert abs(settle_ns - 6.0 * np.log(9.0)) < PERIOD_NS


def test_settle_fails_without_figures(tmp_path, capsys):
    path = write_wave(tmp_path, stop=40e-9, step=8e-12, offsets_deg=[0, 0, 0, 3.0, 0, 0, 0, 0])
    assert settle.main([str(path), "--vdd", "1.8"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "never settle" in err
    assert settle.main([str(path), "--vdd", "1.8", "--tolerance-deg", "4"]) == 0
    out = capsys.readouterr().out
    assert LINE.match(out.strip())
    assert parse_values(out)["settle_ns"] == pytest.approx(PERIOD_NS / 2, abs=1e-3)
