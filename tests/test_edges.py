import numpy as np
import pytest

from aucro.edges import crossings, falling_edges, rising_edges


def test_rising_edge_is_interpolated():
    time = [0.0, 1.0, 4.0, 5.0]
    values = [0.0, 0.0, 3.0, 3.0]
    assert rising_edges(time, values, 1.0) == pytest.approx([2.0])
    assert len(falling_edges(time, values, 1.0)) == 0


def test_falling_edge_is_interpolated():
    time = [0.0, 2.0, 3.0]
    values = [2.0, 1.5, 0.5]
    assert falling_edges(time, values, 1.0) == pytest.approx([2.5])
    assert len(rising_edges(time, values, 1.0)) == 0


def test_directions_are_kept_apart():
    time = np.arange(8.0)
    values = np.array([0, 2, 2, 0, 0, 2, 0, 0], dtype=float)
    assert rising_edges(time, values, 1.0) == pytest.approx([0.5, 4.5])
    assert falling_edges(time, values, 1.0) == pytest.approx([2.5, 5.5])


def test_sample_on_threshold_counts_high():
    assert rising_edges([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 1.0) == pytest.approx([1.0])
    assert falling_edges([0.0, 1.0, 2.0], [2.0, 1.0, 0.0], 1.0) == pytest.approx([1.0])


def test_unknown_direction_fails():
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")
