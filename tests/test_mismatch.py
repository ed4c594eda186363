import math

import pytest

from aucro.mismatch import nfet_geometry_factor, spacing_sigma_deg, threshold_sigma_mv, total_deg


def test_geometry_factor_of_small_nfets():
    # the factors that the design review quotes
    assert nfet_geometry_factor(1.0, 0.15) == pytest.approx(2.36, abs=0.01)
    assert nfet_geometry_factor(0.5, 0.15) == pytest.approx(3.6, abs=0.02)
    assert nfet_geometry_factor(1000.0, 1000.0) == pytest.approx(0.992 * 0.965 * 0.999, rel=1e-3)


def test_threshold_sigma_by_type_and_area():
    assert threshold_sigma_mv("sky130_fd_pr__pfet_01v8", 4.0, 1.0) == pytest.approx(5.86 / 2)
    assert threshold_sigma_mv("sky130_fd_pr__pfet_01v8", 1.0, 1.0, mult=4) == pytest.approx(5.86 / 2)
    nfet = threshold_sigma_mv("sky130_fd_pr__nfet_01v8", 0.5, 0.15)
    assert nfet == pytest.approx(3.36 * 3.6 / math.sqrt(0.075), rel=0.01)
    with pytest.raises(ValueError, match="neither"):
        threshold_sigma_mv("sky130_fd_pr__res_high_po", 1.0, 1.0)
    with pytest.raises(ValueError, match="positive"):
        threshold_sigma_mv("sky130_fd_pr__nfet_01v8", 0.0, 1.0)


def test_spacing_sigma_and_sum():
    assert spacing_sigma_deg(2.5, 10.0, 1.0) == pytest.approx(0.25)
    assert total_deg([0.3, 0.4]) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        spacing_sigma_deg(2.5, 0.0, 1.0)
