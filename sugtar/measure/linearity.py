# =============================================================================
# linearity.py : DC codes against their best-fit line
# =============================================================================

import numpy as np

from . import MeasureError


def fit_error_lsb(inputs, codes):
    """Largest distance of a code from the least-squares line through all codes."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.shape != codes.shape or inputs.ndim != 1:
        raise MeasureError(f"{inputs.size} inputs against {codes.size} codes")
    if len(inputs) < 3:
        raise MeasureError("a line fit needs at least three points")
    if np.ptp(inputs) == 0:
        raise MeasureError("every input is the same, so no line fits")
    slope, intercept = np.polyfit(inputs, codes, 1)
    return float(np.max(np.abs(codes - (slope * inputs + intercept))))


def quarter(value_lsb):
    """Quarter of full scale, 0 to 3, of an input in LSB about mid-scale."""
    return int(np.clip(np.floor(value_lsb / 256.0) + 2, 0, 3))
