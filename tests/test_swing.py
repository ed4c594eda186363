import numpy as np
import pytest

import make_cases
from aucro import MeasurementError
from aucro.swing import RING, node_swing, node_swing_file

VDD = 1.98
FREQUENCY = 650e6
START = 5e-9


def ring(stop=40e-9, amplitudes=None, stop_node=None):
    """Eight sine nodes 45 degrees apart about mid-rail, with the given amplitudes (V)."""
    time = make_cases.time_grid(stop, 5e-12, seed=3)
    amplitudes = [VDD / 2] * 8 if amplitudes is None else amplitudes
    columns = {}
    for k, name in enumerate(RING):
        values = VDD / 2 + amplitudes[k] * np.sin(2 * np.pi * FREQUENCY * time - k * np.pi / 4)
        if stop_node == k:
            values = np.where(time > 20e-9, VDD, values)
        columns[name] = values
    return time, columns


def measure(time, columns):
    return node_swing(time, [columns[name] for name in RING], VDD, START)


def test_full_swing():
    result = measure(*ring())
    assert result.f_mhz == pytest.approx(650.0, abs=0.5)
    assert result.low_v == pytest.approx(0.0, abs=0.01)
    assert result.high_v == pytest.approx(VDD, abs=0.01)
    assert result.cycles >= 20


def test_narrow_node_sets_both_figures():
    amplitudes = [VDD / 2] * 8
    amplitudes[5] = 0.5
    amplitudes[2] = 0.7
    result = measure(*ring(amplitudes=amplitudes))
    assert result.low_v == pytest.approx(VDD / 2 - 0.5, abs=0.01)
    assert result.high_v == pytest.approx(VDD / 2 + 0.5, abs=0.01)
    assert (result.low_node, result.high_node) == (5, 5)


def test_one_short_cycle_counts():
    time, columns = ring()
    # node 3 turns back at 1.5 V in a single cycle near 20 ns
    window = (time > 19.5e-9) & (time < 21.5e-9)
    columns[RING[3]] = np.where(window, np.minimum(columns[RING[3]], 1.5), columns[RING[3]])
    result = measure(time, columns)
    assert result.high_v == pytest.approx(1.5, abs=1e-9)
    assert result.high_node == 3
    assert result.low_v == pytest.approx(0.0, abs=0.01)


def test_stopped_node_fails():
    with pytest.raises(MeasurementError, match="xdut.n6"):
        measure(*ring(stop_node=6))


def test_missing_node_fails(tmp_path):
    time, columns = ring()
    del columns[RING[7]]
    path = tmp_path / "swing.txt"
    make_cases.write_wrdata(path, time, columns)
    with pytest.raises(MeasurementError, match="missing vector v\\(xdut.n7\\)"):
        node_swing_file(path, VDD, START)


def test_garbled_file_fails(tmp_path):
    time, columns = ring()
    lines = make_cases.wrdata_text(time, columns).split("\n")
    lines[100] = lines[100][:30] + "garbage" + lines[100][37:]
    path = tmp_path / "swing.txt"
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError, match="line 101"):
        node_swing_file(path, VDD, START)


def test_file_round_trip(tmp_path):
    time, columns = ring()
    path = tmp_path / "swing.txt"
    make_cases.write_wrdata(path, time, columns)
    assert node_swing_file(path, VDD, START).f_mhz == pytest.approx(650.0, abs=0.5)
