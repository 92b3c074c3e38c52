# =============================================================================
# adc_dc_post.py : DC codes of the whole converter
# =============================================================================

import sys

import numpy as np

from . import MeasureError
from .bench import logic_level, main
from .linearity import fit_error_lsb, quarter
from .waves import crossings, read_table, value_at

CODE_INPUTS = 8
PERIOD = 31.25e-9
LSB_PER_VOLT = 1024.0  # 1 LSB = VREF / 1024 with VREF = 1.0 V


def bits(table, prefix, width, when, level):
    return [value_at(table["time"], table[f"{prefix}{k}"], when) > level for k in range(width)]


def word(flags):
    return sum(1 << k for k, flag in enumerate(flags) if flag)


def conversions(table, level):
    """Each DONE with its code, sampled input and coarse choice."""
    time = table["time"]
    sampled = crossings(time, table["trk"], level, rising=False)
    found = []
    for done in crossings(time, table["done"], level):
        before = sampled[sampled < done]
        if not len(before):
            raise MeasureError(f"DONE at {done * 1e9:.1f} ns follows no sampling edge")
        late = done - 0.3 * PERIOD
        threshold = word(bits(table, "thr", 3, late, level))
        if threshold not in (0b000, 0b111):
            raise MeasureError(f"THR was {threshold:03b} during the fine search at {done * 1e9:.1f} ns")
        up, down = bits(table, "dup", 9, late, level), bits(table, "ddn", 9, late, level)
        if up[8] == down[8]:
            raise MeasureError(f"the redundant bit moved both ways or not at all at {done * 1e9:.1f} ns")
        found.append({
            "input": value_at(time, table["vin"], before[-1]),
            "code": word(bits(table, "code", 10, done + 0.3 * PERIOD, level)),
            "kept": 256 if threshold else -256,
            "s2": 1 if down[8] else -1,
        })
    return found


def common_mode_mv(table, level):
    """Spread of the top-plate common mode just before each decision of a code conversion."""
    time = table["time"]
    mode = (table["topp"] + table["topn"]) / 2
    fires = crossings(time, table["ckc"], level)
    spread = 0.0
    for done in crossings(time, table["done"], level):
        window = fires[(fires > done - 13 * PERIOD) & (fires < done)]
        if len(window) != 11:
            raise MeasureError(f"{len(window)} comparator clocks in the conversion before {done * 1e9:.1f} ns, 11 expected")
        values = [value_at(time, mode, fire - 0.5e-9) for fire in window]
        spread = max(spread, np.ptp(values))
    return spread * 1e3


def measure(folder):
    names = ["time", "vin", "trk", "done", "ckc", "topp", "topn"]
    names += [f"{prefix}{k}" for prefix, width in (("thr", 3), ("dup", 9), ("ddn", 9), ("code", 10)) for k in range(width)]
    table = read_table(folder / "adc_dc_wave.txt", names)
    level = logic_level(table["trk"], "TRK")
    found = conversions(table, level)
    if len(found) != CODE_INPUTS:
        raise MeasureError(f"{len(found)} codes, {CODE_INPUTS} expected")
    notes, neighbour = [], 0
    for item in found:
        lsb = item["input"] * LSB_PER_VOLT
        taken = quarter(item["kept"] + 128 * item["s2"])
        own = quarter(lsb)
        neighbour += taken != own
        notes.append(f"input {item['input']:+.4f} V  code {item['code']:4d}  quarter {own}  searched in {taken}"
                     + ("  (neighbouring quarter)" if taken != own else ""))
    figures = {
        "fit_err_lsb": fit_error_lsb([item["input"] for item in found], [item["code"] for item in found]),
        "cm_spread_mv": common_mode_mv(table, level),
        "neighbour_quarters": neighbour,
    }
    return figures, notes


if __name__ == "__main__":
    sys.exit(main(measure))
