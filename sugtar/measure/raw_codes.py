# =============================================================================
# raw_codes.py : raw codes of the whole converter from its decisions
# =============================================================================

import numpy as np

from . import MeasureError
from .adc_dc_post import PERIOD, dac_move, finished, kept_threshold
from .bench import logic_level
from .waves import read_table, value_at

NAMES = (["time", "vin", "trk", "done", "cmp"]
         + [f"{prefix}{k}" for prefix, width in (("thr", 3), ("dup", 9), ("ddn", 9), ("code", 10))
            for k in range(width)])


def code_word(table, when, level):
    return sum(1 << k for k in range(10) if value_at(table["time"], table[f"code{k}"], when) > level)


def raw_codes(table):
    """Sampled input and raw code of every conversion that raised DONE.

    raw = 512 + T + 128 s2 + sum(s_k w_k) + d9/2, read from THR and DUP/DDN
    late in the conversion and from CMP just before the clock edge that stores
    F9. With the offsets cleared the controller's CODE is raw rounded down and
    clipped, which is checked for every conversion."""
    level = logic_level(table["trk"], "TRK")
    time = table["time"]
    found = []
    for sample, done in finished(table, level, within=13 * PERIOD):
        late = done - 0.3 * PERIOD
        kept = kept_threshold(table, late, level)
        if kept == 0:
            raise MeasureError(f"THR kept the mid threshold in a code conversion at {done * 1e9:.1f} ns")
        move, _ = dac_move(table, late, level)
        last = 0.5 if value_at(time, table["cmp"], done - 1.1 * PERIOD) > level else -0.5
        raw = 512 + kept + move + last
        code = code_word(table, done + 0.3 * PERIOD, level)
        if code != int(np.clip(np.floor(raw), 0, 1023)):
            raise MeasureError(f"CODE {code} at {done * 1e9:.1f} ns disagrees with the decisions (raw {raw})")
        found.append({"input": value_at(time, table["vin"], sample), "raw": raw, "code": code})
    return found


def read(path, count):
    found = raw_codes(read_table(path, NAMES))
    if len(found) != count:
        raise MeasureError(f"{path}: {len(found)} conversions, {count} expected")
    return found
