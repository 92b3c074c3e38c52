# =============================================================================
# cal_input_post.py : offsets stored with and without input
# =============================================================================

import sys

from . import MeasureError
from .adc_dc_post import calibration_offsets, thresholds_mv
from .bench import logic_level, main
from .waves import read_table


def offset_shift(quiet, touched):
    """Largest change of a stored offset between two calibrations, in LSB."""
    if len(quiet) != 3 or len(touched) != 3:
        raise MeasureError(f"{len(quiet)} and {len(touched)} calibration conversions, 3 and 3 expected")
    thresholds_mv(quiet), thresholds_mv(touched)
    return max(abs(second - first) for (_, first), (_, second) in zip(quiet, touched))


def measure(folder):
    names = ["time", "vin", "trk", "done", "cals", "cmp"]
    names += [f"{prefix}{k}" for prefix, width in (("thr", 3), ("dup", 9), ("ddn", 9)) for k in range(width)]
    table = read_table(folder / "cal_input_wave.txt", names)
    level = logic_level(table["trk"], "TRK")

    offsets = calibration_offsets(table, level)
    if len(offsets) != 6:
        raise MeasureError(f"{len(offsets)} calibration conversions, 6 expected")
    quiet, touched = offsets[:3], offsets[3:]
    shift = offset_shift(quiet, touched)
    quiet_mv, touched_mv = thresholds_mv(quiet), thresholds_mv(touched)
    notes = [f"threshold {name}: {quiet_mv[name]:+.2f} mV with zero input, {touched_mv[name]:+.2f} mV with the touch edge"
             for name in quiet_mv]
    return {"offset_shift_lsb": shift}, notes


if __name__ == "__main__":
    sys.exit(main(measure))
