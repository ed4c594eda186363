import numpy as np
import pytest

from aucro import MeasurementError
from benches import core_post
from tools import node_caps

VDD = 1.8
PERIOD = 1 / 300e6


def ring_file(path, lags_deg=None, swap=None):
    """wrdata file of eight ring nodes, node i lagging n0 by i * 225 deg plus lags_deg[i]."""
    time = np.arange(0, 40e-9, 5e-12)
    lags = np.arange(8) * 225.0 + (np.zeros(8) if lags_deg is None else np.asarray(lags_deg))
    columns = []
    for i in range(8):
        phase = 2 * np.pi * (time / PERIOD) - np.radians(lags[i])
        columns.append(VDD / 2 * (1 + np.tanh(4 * np.sin(phase))))
    if swap:
        a, b = swap
        columns[a], columns[b] = columns[b], columns[a]
    names = " ".join(f"v(n{i})" for i in range(8))
    rows = "\n".join(" ".join(f"{value:.7e}" for value in (t, *(c[j] for c in columns)))
                     for j, t in enumerate(time))
    path.write_text(f"time {names}\n{rows}\n")
    return path


def test_buffer_pairs():
    assert [core_post.buffer_inputs(k) for k in range(8)] == [
        (0, 4), (5, 1), (2, 6), (7, 3), (4, 0), (1, 5), (6, 2), (3, 7)]


def test_even_ring(tmp_path):
    ring_file(tmp_path / "core.txt")
    values = core_post.core(tmp_path, VDD)
    assert values["f_mhz"] == pytest.approx(300.0, rel=1e-3)
    assert values["spacing_err_deg"] < 0.05
    assert values["node_swing_min_v"] > 0.9 * VDD


@pytest.mark.parametrize("node", [0, 5])
def test_one_node_late(tmp_path, node):
    # A node late by 4 deg moves both crossings of its pair by 2 deg, so the
    # spacings around its two phases open and close by 2 deg.
    lags = np.zeros(8)
    lags[node] = 4.0
    ring_file(tmp_path / "core.txt", lags)
    values = core_post.core(tmp_path, VDD)
    assert values["spacing_err_deg"] == pytest.approx(2.0, abs=0.1)


def test_swapped_nodes_fail(tmp_path):
    ring_file(tmp_path / "core.txt", swap=(1, 2))
    with pytest.raises(MeasurementError):
        core_post.core(tmp_path, VDD)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasurementError):
        core_post.core(tmp_path, VDD)


def write_caps(path, lines):
    path.write_text("* extracted\n.subckt aucro_core n0 n1\n" + "\n".join(lines) + "\n.ends\n")
    return path


def test_node_caps_sum_ground_and_coupling(tmp_path):
    lines = [f"C{i} n{i} vss 10f" for i in range(8)] + ["Cx n0 n1 2e-15", "Cy n3 loop3 500a"]
    totals = node_caps.node_caps(write_caps(tmp_path / "c.spice", lines))
    assert totals["n0"] == pytest.approx(12e-15)
    assert totals["n1"] == pytest.approx(12e-15)
    assert totals["n3"] == pytest.approx(10.5e-15)
    assert totals["n2"] == pytest.approx(10e-15)


def test_node_caps_missing_node_fails(tmp_path):
    lines = [f"C{i} n{i} vss 10f" for i in range(7)]
    with pytest.raises(ValueError):
        node_caps.node_caps(write_caps(tmp_path / "c.spice", lines))


def test_node_caps_garbled_value_fails(tmp_path):
    lines = [f"C{i} n{i} vss 10f" for i in range(8)] + ["Cz n0 vss ten"]
    with pytest.raises(ValueError):
        node_caps.node_caps(write_caps(tmp_path / "c.spice", lines))
