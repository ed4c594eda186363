"""Threshold mismatch of the kit's devices and the spacing sigma it predicts."""

import math

# Pelgrom coefficients (mV um) of the kit, and the geometry factor of the
# nfet_01v8 mismatch model, with W and L in um
NFET_MV_UM = 3.36
PFET_MV_UM = 5.86


def nfet_geometry_factor(width, length):
    return (0.064 / length + 0.992) * (0.245 / width + 0.965) * (0.056 / (width * length) + 0.999)


def threshold_sigma_mv(model, width, length, mult=1):
    """Threshold sigma (mV) of one kit device of width and length (um), mult copies in parallel."""
    if not (width > 0 and length > 0 and mult >= 1):
        raise ValueError(f"width, length and mult must be positive, got {width}, {length}, {mult}")
    area = width * length * mult
    if "nfet" in model:
        return NFET_MV_UM * nfet_geometry_factor(width, length) / math.sqrt(area)
    if "pfet" in model:
        return PFET_MV_UM / math.sqrt(area)
    raise ValueError(f"{model} is neither an nfet nor a pfet")


def spacing_sigma_deg(rss_deg, step_mv, sigma_mv):
    """Spacing sigma (deg) of one device class in every stage.

    rss_deg is the root sum of squares of the eight spacing changes for a
    threshold step of step_mv in one device. By rotational symmetry each
    spacing then collects the same sum from the eight independent devices
    of the class, so its sigma is rss_deg sigma_mv / step_mv.
    """
    if not step_mv > 0:
        raise ValueError("step_mv must be positive")
    return rss_deg * sigma_mv / step_mv


def total_deg(sigmas):
    """Root sum of squares of independent spacing sigmas (deg)."""
    return math.sqrt(sum(sigma ** 2 for sigma in sigmas))
