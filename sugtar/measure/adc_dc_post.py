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
CAL_THRESHOLDS = 3
PERIOD = 31.25e-9
LSB_PER_VOLT = 1024.0  # 1 LSB = VREF / 1024 with VREF = 1.0 V
THRESHOLD_NAMES = ("low", "mid", "high")


def bits(table, prefix, width, when, level):
    return [value_at(table["time"], table[f"{prefix}{k}"], when) > level for k in range(width)]


def word(flags):
    return sum(1 << k for k, flag in enumerate(flags) if flag)


def kept_threshold(table, when, level):
    """Kept threshold in LSB from THR during the fine search."""
    threshold = word(bits(table, "thr", 3, when, level))
    if threshold not in (0b000, 0b100, 0b111):
        raise MeasureError(f"THR was {threshold:03b} during the fine search at {when * 1e9:.1f} ns")
    return {0b000: -256, 0b100: 0, 0b111: 256}[threshold]


def dac_move(table, when, level):
    """Fine search up to F8 in LSB from DUP/DDN, the redundant bit included."""
    up, down = bits(table, "dup", 9, when, level), bits(table, "ddn", 9, when, level)
    if any(u == d for u, d in zip(up, down)):
        raise MeasureError(f"a DAC bit moved both ways or not at all at {when * 1e9:.1f} ns")
    weights = [1 << k for k in range(8)] + [128]
    return sum(weight if d else -weight for weight, d in zip(weights, down)), down[8]


def finished(table, level, within=np.inf):
    """Each rise of DONE with the fall of TRK that sampled its input, at most
    `within` before it."""
    time = table["time"]
    sampled = crossings(time, table["trk"], level, rising=False)
    pairs = []
    for done in crossings(time, table["done"], level):
        before = sampled[sampled < done]
        if not len(before) or done - before[-1] > within:
            raise MeasureError(f"DONE at {done * 1e9:.1f} ns follows no sampling edge of its conversion")
        pairs.append((before[-1], done))
    return pairs


def conversions(table, level):
    """Each DONE with its code, sampled input and coarse choice."""
    time = table["time"]
    found = []
    for sample, done in finished(table, level):
        late = done - 0.3 * PERIOD
        kept = kept_threshold(table, late, level)
        if kept == 0:
            raise MeasureError(f"THR kept the mid threshold in a code conversion at {done * 1e9:.1f} ns")
        _, s2 = dac_move(table, late, level)
        found.append({
            "input": value_at(time, table["vin"], sample),
            "code": word(bits(table, "code", 10, done + 0.3 * PERIOD, level)),
            "kept": kept,
            "s2": 1 if s2 else -1,
        })
    return found


def calibration_offsets(table, level):
    """Kept threshold and offset (raw code - 512, in LSB) of each calibration conversion.

    A calibration conversion is marked by its CALS pulse. DUP/DDN are read where
    a code conversion reads them, and the last decision (F9, half an LSB) from
    CMP just before the clock edge that stores it."""
    time = table["time"]
    found = []
    for release in crossings(time, table["cals"], level, rising=False):
        late = release + 10.7 * PERIOD
        kept = kept_threshold(table, late, level)
        move, _ = dac_move(table, late, level)
        last = 0.5 if value_at(time, table["cmp"], release + 9.9 * PERIOD) > level else -0.5
        found.append((kept, kept + move + last))
    return found


def thresholds_mv(offsets):
    """Threshold positions of one calibration (T minus the offset) in mV."""
    if [kept for kept, _ in offsets] != [-256, 0, 256]:
        raise MeasureError(f"calibration kept thresholds {[kept for kept, _ in offsets]}, -256 0 256 expected")
    return {name: (kept - offset) / LSB_PER_VOLT * 1e3 for name, (kept, offset) in zip(THRESHOLD_NAMES, offsets)}


def common_modes(table, level):
    """Top-plate common mode 0.5 ns before each of the eleven decisions, a row
    per conversion, and whether the conversion gave a code. A TRK fall that
    another follows within 12 clocks starts no conversion."""
    time = table["time"]
    mode = (table["topp"] + table["topn"]) / 2
    fires = crossings(time, table["ckc"], level)
    dones = crossings(time, table["done"], level)
    samples = crossings(time, table["trk"], level, rising=False)
    rows, coded = [], []
    for sample, following in zip(samples, np.append(samples[1:], np.inf)):
        if following < sample + 12 * PERIOD:
            continue  # the idle track of the wake
        window = fires[(fires > sample) & (fires < sample + 12 * PERIOD)]
        if len(window) != 11:
            raise MeasureError(f"{len(window)} comparator clocks after TRK fell at {sample * 1e9:.1f} ns, 11 expected")
        rows.append([value_at(time, mode, fire - 0.5e-9) for fire in window])
        coded.append(bool(np.any((dones > sample) & (dones < sample + 13 * PERIOD))))
    if not rows:
        raise MeasureError("TRK never fell")
    return np.array(rows), np.array(coded)


def first_step_mv(modes):
    """Fine-decision common mode of the first conversion minus the mean of the later ones."""
    if len(modes) < 2:
        raise MeasureError("the first conversion needs later ones to compare with")
    fine = modes[:, 2:].mean(axis=1)
    return (fine[0] - fine[1:].mean()) * 1e3


def measure(folder):
    names = ["time", "vin", "trk", "done", "cals", "cmp", "ckc", "topp", "topn"]
    names += [f"{prefix}{k}" for prefix, width in (("thr", 3), ("dup", 9), ("ddn", 9), ("code", 10)) for k in range(width)]
    table = read_table(folder / "adc_dc_wave.txt", names)
    level = logic_level(table["trk"], "TRK")

    offsets = calibration_offsets(table, level)
    if len(offsets) != CAL_THRESHOLDS:
        raise MeasureError(f"{len(offsets)} calibration conversions, {CAL_THRESHOLDS} expected")
    thresholds = thresholds_mv(offsets)
    notes = [f"calibration: threshold {name} at {value:+.1f} mV (offset {offset:+.1f} LSB)"
             for (name, value), (_, offset) in zip(thresholds.items(), offsets)]

    found = conversions(table, level)
    if len(found) != CODE_INPUTS:
        raise MeasureError(f"{len(found)} codes, {CODE_INPUTS} expected")
    neighbour = 0
    for item in found:
        taken = quarter(item["kept"] + 128 * item["s2"])
        own = quarter(item["input"] * LSB_PER_VOLT)
        neighbour += taken != own
        notes.append(f"input {item['input']:+.4f} V  code {item['code']:4d}  quarter {own}  searched in {taken}"
                     + ("  (neighbouring quarter)" if taken != own else ""))

    modes, coded = common_modes(table, level)
    figures = {
        "fit_err_lsb": fit_error_lsb([item["input"] for item in found], [item["code"] for item in found]),
        "cm_spread_mv": float(np.ptp(modes[coded], axis=1).max() * 1e3),
        "first_cm_step_mv": first_step_mv(modes),
        "neighbour_quarters": neighbour,
    }
    figures.update({f"thr_{name}_mv": value for name, value in thresholds.items()})
    return figures, notes


if __name__ == "__main__":
    sys.exit(main(measure))
