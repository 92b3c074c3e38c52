# =============================================================================
# power_post.py : code error of the converter over a sine
# =============================================================================

import sys

import numpy as np

from . import MeasureError
from .adc_dc_post import PERIOD, bits, finished, word
from .bench import logic_level, main
from .waves import read_table, value_at

SINE_SAMPLES = 16
SLOPE_STEP = 1e-9


def sampled_codes(table, level):
    """Input, its slope and the code of each conversion, the input taken at the fall of TRK."""
    time = table["time"]
    found = []
    for when, done in finished(table, level, within=13 * PERIOD):
        slope = (value_at(time, table["vin"], when + SLOPE_STEP)
                 - value_at(time, table["vin"], when - SLOPE_STEP)) / (2 * SLOPE_STEP)
        found.append((value_at(time, table["vin"], when), slope,
                      word(bits(table, "code", 10, done + 0.3 * PERIOD, level))))
    return found


def line_error(inputs, slopes, codes):
    """Rms code error about the best-fit line through the sampled inputs, and the delay.

    The sampler follows the source through 1 kohm and its switch, so the held
    value is the input a few ns before TRK falls. The line is fitted against
    vin(t - d), taken to first order as vin - d * dvin/dt, which is exact for a
    sine of one frequency; d is returned in ns."""
    inputs, slopes, codes = (np.asarray(values, dtype=float) for values in (inputs, slopes, codes))
    if not inputs.shape == slopes.shape == codes.shape or inputs.ndim != 1:
        raise MeasureError(f"{inputs.size} inputs against {codes.size} codes")
    if len(inputs) < 4:
        raise MeasureError("a line with a delay needs at least four points")
    basis = np.column_stack([np.ones_like(inputs), inputs, slopes])
    if np.linalg.matrix_rank(basis) < 3:
        raise MeasureError("the sampled inputs do not span a line and a delay")
    weights, _, _, _ = np.linalg.lstsq(basis, codes, rcond=None)
    error = codes - basis @ weights
    return float(np.sqrt(np.mean(error ** 2))), float(-weights[2] / weights[1] * 1e9)


def measure(folder):
    names = ["time", "vin", "trk", "done"] + [f"code{k}" for k in range(10)]
    table = read_table(folder / "power_wave.txt", names)
    level = logic_level(table["trk"], "TRK")
    found = sampled_codes(table, level)
    if len(found) != SINE_SAMPLES:
        raise MeasureError(f"{len(found)} codes, {SINE_SAMPLES} expected")
    inputs, slopes, codes = zip(*found)
    rms, delay = line_error(inputs, slopes, codes)
    notes = [f"sample {number:2d}: input {value:+.4f} V  code {code:4d}"
             for number, (value, _, code) in enumerate(found)]
    return {"sine_err_lsb": rms, "sine_delay_ns": delay}, notes


if __name__ == "__main__":
    sys.exit(main(measure))
