# =============================================================================
# cal_input_post.py : codes after calibrations with and without input
# =============================================================================

import sys

from . import MeasureError
from .adc_dc_post import calibration_offsets, conversions, thresholds_mv
from .bench import logic_level, main
from .waves import read_table

PASS_INPUTS = 6
INPUT_MATCH = 1e-3


def passes(found):
    """The codes of the two passes, paired by input."""
    if len(found) != 2 * PASS_INPUTS:
        raise MeasureError(f"{len(found)} codes, {2 * PASS_INPUTS} expected")
    pairs = list(zip(found[:PASS_INPUTS], found[PASS_INPUTS:]))
    for first, second in pairs:
        if abs(first["input"] - second["input"]) > INPUT_MATCH:
            raise MeasureError(f"pass inputs differ: {first['input']:+.4f} V against {second['input']:+.4f} V")
    return pairs


def measure(folder):
    names = ["time", "vin", "trk", "done", "cals", "cmp"]
    names += [f"{prefix}{k}" for prefix, width in (("thr", 3), ("dup", 9), ("ddn", 9), ("code", 10)) for k in range(width)]
    table = read_table(folder / "cal_input_wave.txt", names)
    level = logic_level(table["trk"], "TRK")

    offsets = calibration_offsets(table, level)
    if len(offsets) != 6:
        raise MeasureError(f"{len(offsets)} calibration conversions, 6 expected")
    quiet, touched = thresholds_mv(offsets[:3]), thresholds_mv(offsets[3:])
    notes = [f"threshold {name}: {quiet[name]:+.2f} mV with zero input, {touched[name]:+.2f} mV with the touch edge"
             for name in quiet]

    shift = 0
    for first, second in passes(conversions(table, level)):
        shift = max(shift, abs(second["code"] - first["code"]))
        notes.append(f"input {first['input']:+.4f} V  codes {first['code']:4d} {second['code']:4d}")
    figures = {
        "code_shift_lsb": shift,
        "offset_shift_lsb": max(abs(b - a) for (_, a), (_, b) in zip(offsets[:3], offsets[3:])),
    }
    return figures, notes


if __name__ == "__main__":
    sys.exit(main(measure))
