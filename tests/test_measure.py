# =============================================================================
# test_measure.py : known answers for the bench measurements
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from sugtar.measure import MeasureError
from sugtar.measure import adc_dc_post, cal_input_post, power_post, sfdr_post, wake_post
from sugtar.measure.linearity import fit_error_lsb, quarter
from sugtar.measure.spectrum import enob_bits, sfdr_db
from sugtar.measure.waves import crossings, read_column, read_table

CASES = Path(__file__).parent / "cases"
PERIOD = 31.25e-9


def tone(spurs, count=64, bin_=31):
    index = np.arange(count)
    signal = np.sin(2 * np.pi * bin_ * index / count)
    for where, amplitude in spurs:
        signal += amplitude * np.sin(2 * np.pi * where * index / count + 0.3)
    return signal


# ---- SFDR ------------------------------------------------------------------------

def test_sfdr_known_spur():
    assert sfdr_db(tone([(3, 1e-3)]), 31) == pytest.approx(60.0, abs=0.01)


def test_sfdr_spur_twice_as_large():
    assert sfdr_db(tone([(3, 2e-3)]), 31) == pytest.approx(60.0 - 6.02, abs=0.01)


@pytest.mark.parametrize("spurs", [[(5, 1e-3), (9, 3e-4)], [(5, 3e-4), (9, 1e-3)]])
def test_sfdr_takes_the_largest_spur_in_either_order(spurs):
    assert sfdr_db(tone(spurs), 31) == pytest.approx(60.0, abs=0.01)


def test_sfdr_refuses_a_missing_tone():
    with pytest.raises(MeasureError):
        sfdr_db(tone([(3, 1e-3)], bin_=7), 31)


def test_enob_of_ideal_quantiser():
    index = np.arange(4096)
    signal = np.round(511.5 * np.sin(2 * np.pi * 1983 * index / 4096))
    assert enob_bits(signal, 1983) == pytest.approx(10.0, abs=0.1)


def test_sfdr_post_reads_the_held_samples(tmp_path):
    np.savetxt(tmp_path / "sampler_samples.txt", np.column_stack([np.arange(64), tone([(3, 1e-3)])]))
    figures, _ = sfdr_post.measure(tmp_path)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.01)


def test_sfdr_post_fails_without_its_file(tmp_path):
    with pytest.raises(MeasureError):
        sfdr_post.measure(tmp_path)


def test_sfdr_post_fails_on_a_short_record(tmp_path):
    np.savetxt(tmp_path / "sampler_samples.txt", tone([])[:63])
    with pytest.raises(MeasureError):
        sfdr_post.measure(tmp_path)


def test_column_refuses_nan():
    with pytest.raises(MeasureError):
        read_column(CASES / "samples_nan.txt")


# ---- Fit error -------------------------------------------------------------------

def test_fit_error_known_bow():
    inputs = np.array([-3.0, -1.0, 1.0, 3.0])
    assert fit_error_lsb(inputs, 2 * inputs + 5 + np.array([1, -1, -1, 1])) == pytest.approx(1.0)
    assert fit_error_lsb(inputs, 2 * inputs + 5 + np.array([2, -2, -2, 2])) == pytest.approx(2.0)


def test_fit_error_ignores_gain_and_offset():
    inputs = np.linspace(-0.45, 0.45, 8)
    assert fit_error_lsb(inputs, 987 * inputs + 511) == pytest.approx(0.0, abs=1e-9)


def test_fit_error_refuses_mismatched_lists():
    with pytest.raises(MeasureError):
        fit_error_lsb([0.1, 0.2, 0.3], [1, 2])


def test_quarters():
    assert [quarter(value) for value in (-500, -256.5, -255.5, -0.5, 0.5, 255.5, 256.5, 511)] == [0, 0, 1, 1, 2, 2, 3, 3]


# ---- Edges -----------------------------------------------------------------------

def test_crossings_of_a_ramp_both_ways():
    time = np.linspace(0, 4e-9, 401)
    signal = np.interp(time, [0, 1e-9, 2e-9, 3e-9, 4e-9], [0, 0, 1.8, 1.8, 0])
    assert crossings(time, signal, 0.9) == pytest.approx([1.5e-9])
    assert crossings(time, signal, 0.9, rising=False) == pytest.approx([3.5e-9])


def test_table_refuses_garbled_lines():
    with pytest.raises(MeasureError):
        read_table(CASES / "garbled_wave.txt")


def test_table_refuses_a_missing_column(tmp_path):
    (tmp_path / "wave.txt").write_text(" time v(a)\n 0 1\n 1 2\n")
    with pytest.raises(MeasureError):
        read_table(tmp_path / "wave.txt", ["time", "done"])


# ---- Synthetic converter records -------------------------------------------------

class Record:
    """Logic-level waveforms with edges one grid step long (0.1 ns unless given)."""

    def __init__(self, end, step=0.1e-9):
        self.time = np.arange(0, end, step)
        self.columns = {}

    def level(self, name, changes, start=0.0):
        value = np.full(self.time.shape, start)
        for when, new in sorted(changes):
            value = np.where(self.time >= when, new, value)
        self.columns[name] = value

    def word(self, prefix, width, changes):
        for k in range(width):
            self.level(prefix + str(k), [(when, 1.8 * ((code >> k) & 1)) for when, code in changes])

    def write(self, path, order):
        data = np.column_stack([self.time] + [self.columns[name] for name in order])
        np.savetxt(path, data, header=" ".join(["time"] + order), comments="")


def converter_record(conversions, end=None, idle=False):
    """Conversions of 16 clocks: TRK high 3 clocks, 11 comparator clocks, DONE in
    clock 15. Each conversion is a dict with input, kept, s2, fine (DDN[7:0]),
    last (F9) and either code or calibrate; mode is the top plates' common mode
    at each decision, 0.9 V unless given."""
    count = len(conversions)
    record = Record(end or count * 16 * PERIOD + 2e-6, 0.5e-9)
    start = 1e-6
    changes = {name: [] for name in ("vin", "trk", "done", "cals", "cmp", "ckc", "thr", "dup", "ddn", "code", "topp", "topn")}
    if idle:
        changes["trk"] += [(start - 4 * PERIOD, 1.8), (start - 3 * PERIOD, 0.0)]
        changes["ckc"] += [(start - 2.5 * PERIOD, 1.8), (start - 2 * PERIOD, 0.0)]
    for number, item in enumerate(conversions):
        begin = start + number * 16 * PERIOD
        changes["vin"] += [(begin - 50e-9, item["input"])]
        changes["trk"] += [(begin, 1.8), (begin + 3 * PERIOD, 0.0)]
        if item.get("calibrate"):
            changes["cals"] += [(begin + 3 * PERIOD, 1.8), (begin + 4 * PERIOD, 0.0)]
        modes = item.get("mode", [0.9] * 11)
        for phase in range(3, 14):
            changes["ckc"] += [(begin + (phase + 0.5) * PERIOD, 1.8), (begin + (phase + 1) * PERIOD, 0.0)]
            changes["topp"] += [(begin + (phase + 0.2) * PERIOD, modes[phase - 3] + 0.01)]
            changes["topn"] += [(begin + (phase + 0.2) * PERIOD, modes[phase - 3] - 0.01)]
        changes["cmp"] += [(begin + 13.6 * PERIOD, 1.8 if item.get("last", 1) > 0 else 0.0), (begin + 14.2 * PERIOD, 0.0)]
        thr = {-256: 0, 0: 4, 256: 7}[item["kept"]]
        changes["thr"] += [(begin + 4 * PERIOD, thr), (begin + 16 * PERIOD, 4)]
        fine = item.get("fine", 0)
        down = fine | (256 if item["s2"] > 0 else 0)
        changes["ddn"] += [(begin + 5 * PERIOD, down), (begin + 16 * PERIOD, 0)]
        changes["dup"] += [(begin + 5 * PERIOD, 511 & ~down), (begin + 16 * PERIOD, 0)]
        if not item.get("calibrate"):
            changes["done"] += [(begin + 15 * PERIOD, 1.8), (begin + 16 * PERIOD, 0.0)]
            changes["code"] += [(begin + 15 * PERIOD, item["code"])]
    for name in ("vin", "trk", "done", "cals", "cmp", "ckc"):
        record.level(name, changes[name])
    record.level("topp", changes["topp"], 0.91)
    record.level("topn", changes["topn"], 0.89)
    record.word("thr", 3, changes["thr"])
    record.word("dup", 9, changes["dup"])
    record.word("ddn", 9, changes["ddn"])
    record.word("code", 10, changes["code"])
    return record


def fine_word(move):
    """DDN[7:0] of a fine search that moves the DAC by an odd number of LSB, -255 to 255."""
    assert move % 2 == 1 and abs(move) <= 255
    return (move + 255) // 2


def calibration(offsets):
    """Three calibration conversions that find these offsets, odd multiples of 1/2 LSB."""
    items = []
    for kept, offset in zip((-256, 0, 256), offsets):
        s2 = -1 if kept == 256 else 1
        move = offset - kept - 128 * s2
        whole = int(move - 0.5) if int(move - 0.5) % 2 else int(move + 0.5)
        items.append({"input": 0.0, "kept": kept, "s2": s2, "fine": fine_word(whole),
                      "last": 1 if move > whole else -1, "calibrate": True})
    return items


def coded(inputs, codes):
    kept = [-256 if value < 0 else 256 for value in inputs]
    s2 = [1 if value * 1024 > k else -1 for value, k in zip(inputs, kept)]
    return [{"input": value, "code": code, "kept": k, "s2": s} for value, code, k, s in zip(inputs, codes, kept, s2)]


ADC_ORDER = ["vin", "trk", "done", "cals", "cmp", "ckc", "topp", "topn"] + [f"{p}{k}" for p, w in (("thr", 3), ("dup", 9), ("ddn", 9), ("code", 10)) for k in range(w)]
INPUTS = [-0.45, -0.255, -0.245, -0.005, 0.005, 0.245, 0.255, 0.45]
OFFSETS = [-10.5, 2.5, 8.5]


def ideal(value):
    return int(np.floor(value * 1024 + 512))


def test_adc_dc_known_codes(tmp_path):
    codes = [ideal(value) for value in INPUTS]
    codes[2] += 3
    items = calibration(OFFSETS) + coded(INPUTS, codes)
    items[3 + 3]["s2"] = -items[3 + 3]["s2"]  # a coarse decision that the redundancy corrects
    converter_record(items).write(tmp_path / "adc_dc_wave.txt", ADC_ORDER)
    figures, notes = adc_dc_post.measure(tmp_path)
    fit = fit_error_lsb(INPUTS, codes)
    assert 2.0 < fit < 3.0
    assert figures["fit_err_lsb"] == pytest.approx(fit)
    assert figures["neighbour_quarters"] == 1
    assert figures["cm_spread_mv"] == pytest.approx(0.0)
    assert figures["first_cm_step_mv"] == pytest.approx(0.0)
    assert "neighbouring" in notes[3 + 3]


def test_adc_dc_thresholds_from_calibration(tmp_path):
    items = calibration(OFFSETS) + coded(INPUTS, [ideal(value) for value in INPUTS])
    converter_record(items).write(tmp_path / "adc_dc_wave.txt", ADC_ORDER)
    figures, _ = adc_dc_post.measure(tmp_path)
    assert figures["thr_low_mv"] == pytest.approx((-256 + 10.5) / 1.024)
    assert figures["thr_mid_mv"] == pytest.approx(-2.5 / 1.024)
    assert figures["thr_high_mv"] == pytest.approx((256 - 8.5) / 1.024)


@pytest.mark.parametrize("first", [0.8997, 0.9003])
def test_adc_dc_first_common_mode_step(tmp_path, first):
    items = calibration(OFFSETS) + coded(INPUTS, [ideal(value) for value in INPUTS])
    items[0]["mode"] = [0.9] * 2 + [first] * 9
    items[5]["mode"] = [0.9] * 5 + [0.9001] + [0.9] * 5
    converter_record(items).write(tmp_path / "adc_dc_wave.txt", ADC_ORDER)
    figures, _ = adc_dc_post.measure(tmp_path)
    later = 0.9 + 0.0001 / 9 / 10
    assert figures["first_cm_step_mv"] == pytest.approx((first - later) * 1e3, abs=1e-6)
    assert figures["cm_spread_mv"] == pytest.approx(0.1, abs=1e-6)


def test_adc_dc_skips_the_idle_track_of_the_wake(tmp_path):
    items = calibration(OFFSETS) + coded(INPUTS, [ideal(value) for value in INPUTS])
    items[0]["mode"] = [0.9] * 2 + [0.8996] * 9
    converter_record(items, idle=True).write(tmp_path / "adc_dc_wave.txt", ADC_ORDER)
    figures, _ = adc_dc_post.measure(tmp_path)
    assert figures["first_cm_step_mv"] == pytest.approx(-0.4, abs=1e-6)


def test_adc_dc_refuses_a_missing_code(tmp_path):
    items = calibration(OFFSETS) + coded(INPUTS[:7], [ideal(value) for value in INPUTS[:7]])
    converter_record(items).write(tmp_path / "adc_dc_wave.txt", ADC_ORDER)
    with pytest.raises(MeasureError):
        adc_dc_post.measure(tmp_path)


def test_adc_dc_refuses_a_missing_calibration(tmp_path):
    items = calibration(OFFSETS)[:2] + coded(INPUTS, [ideal(value) for value in INPUTS])
    converter_record(items).write(tmp_path / "adc_dc_wave.txt", ADC_ORDER)
    with pytest.raises(MeasureError):
        adc_dc_post.measure(tmp_path)


# ---- Calibration with an input ---------------------------------------------------

CAL_ORDER = ["vin", "trk", "done", "cals", "cmp"] + [f"{p}{k}" for p, w in (("thr", 3), ("dup", 9), ("ddn", 9)) for k in range(w)]


def cal_input_items(touched_offsets):
    return calibration(OFFSETS) + coded([0.0], [512]) + calibration(touched_offsets)


@pytest.mark.parametrize("touched,worst", [([-12.5, 3.5, 8.5], 2.0), ([-10.5, 3.5, 10.5], 2.0), (OFFSETS, 0.0)])
def test_cal_input_takes_the_largest_offset_shift_in_either_order(tmp_path, touched, worst):
    converter_record(cal_input_items(touched)).write(tmp_path / "cal_input_wave.txt", CAL_ORDER)
    figures, notes = cal_input_post.measure(tmp_path)
    assert figures["offset_shift_lsb"] == pytest.approx(worst)
    assert "touch" in notes[2]


def test_cal_input_known_shift(tmp_path):
    converter_record(cal_input_items([-10.5, 2.5, 13.5])).write(tmp_path / "cal_input_wave.txt", CAL_ORDER)
    figures, _ = cal_input_post.measure(tmp_path)
    assert figures["offset_shift_lsb"] == pytest.approx(5.0)


def test_cal_input_refuses_a_lost_calibration(tmp_path):
    items = cal_input_items(OFFSETS)
    del items[4:7]
    converter_record(items).write(tmp_path / "cal_input_wave.txt", CAL_ORDER)
    with pytest.raises(MeasureError):
        cal_input_post.measure(tmp_path)


def test_cal_input_refuses_a_garbled_record(tmp_path):
    (tmp_path / "cal_input_wave.txt").write_text("time vin trk\n0 0 x\n")
    with pytest.raises(MeasureError):
        cal_input_post.measure(tmp_path)


# ---- Sine ------------------------------------------------------------------------

SINE_COUNT, SINE_BIN = 16, 7


def sine_samples(delay, error):
    """Inputs and slopes at the falls of TRK and the codes of a delayed sine."""
    times = np.arange(SINE_COUNT) * 500e-9
    omega = 2 * np.pi * 875e3
    inputs = 0.475 * np.sin(omega * times)
    slopes = 0.475 * omega * np.cos(omega * times)
    codes = 512 + 1000 * 0.475 * np.sin(omega * (times - delay)) + error
    return inputs, slopes, codes


def test_sine_line_error_known_answer():
    pattern = 0.5 * (-1.0) ** np.arange(SINE_COUNT)  # Nyquist, orthogonal to the line and the sine
    rms, delay = power_post.line_error(*sine_samples(12e-9, pattern))
    assert rms == pytest.approx(0.5, abs=0.01)
    assert delay == pytest.approx(12.0, abs=0.1)
    rms, _ = power_post.line_error(*sine_samples(12e-9, 2 * pattern))
    assert rms == pytest.approx(1.0, abs=0.01)


def test_sine_delay_sign():
    _, delay = power_post.line_error(*sine_samples(-5e-9, np.zeros(SINE_COUNT)))
    assert delay == pytest.approx(-5.0, abs=0.05)


def test_sine_ideal_quantiser():
    inputs, slopes, codes = sine_samples(12e-9, np.zeros(SINE_COUNT))
    rms, _ = power_post.line_error(inputs, slopes, np.floor(codes + 0.37))
    assert 0.2 < rms < 0.35


def test_sine_refuses_a_flat_input():
    with pytest.raises(MeasureError):
        power_post.line_error(np.zeros(8), np.zeros(8), np.arange(8))


def sine_record(count):
    inputs, _, codes = sine_samples(0.0, np.zeros(SINE_COUNT))
    times = 1e-6 + np.arange(count) * 16 * PERIOD + 3 * PERIOD
    record = Record(count * 16 * PERIOD + 2e-6, 0.5e-9)
    record.columns["vin"] = 0.475 * np.sin(2 * np.pi * 875e3 * (record.time - times[0]))
    begin = times - 3 * PERIOD
    record.level("trk", [(b, 1.8) for b in begin] + [(b + 3 * PERIOD, 0.0) for b in begin])
    record.level("done", [(b + 15 * PERIOD, 1.8) for b in begin] + [(b + 16 * PERIOD, 0.0) for b in begin])
    record.word("code", 10, [(b + 15 * PERIOD, int(np.round(code))) for b, code in zip(begin, codes)])
    return record


SINE_ORDER = ["vin", "trk", "done"] + [f"code{k}" for k in range(10)]


def test_power_post_reads_the_record(tmp_path):
    sine_record(SINE_COUNT).write(tmp_path / "power_wave.txt", SINE_ORDER)
    figures, _ = power_post.measure(tmp_path)
    assert figures["sine_err_lsb"] < 0.35
    assert abs(figures["sine_delay_ns"]) < 1.0


def test_power_post_refuses_a_short_record(tmp_path):
    sine_record(SINE_COUNT - 1).write(tmp_path / "power_wave.txt", SINE_ORDER)
    with pytest.raises(MeasureError):
        power_post.measure(tmp_path)


def test_power_post_refuses_garbled_record(tmp_path):
    (tmp_path / "power_wave.txt").write_text((CASES / "garbled_wave.txt").read_text())
    with pytest.raises(MeasureError):
        power_post.measure(tmp_path)


def wake_record(delays, codes, reference):
    """EN high with a settled code, then one wake for each delay."""
    record = Record(6e-6)
    en, done, code = [(0.2e-6, 1.8), (1.0e-6, 0.0)], [(0.8e-6, 1.8), (0.82e-6, 0.0)], [(0.8e-6, reference)]
    for number, (delay, value) in enumerate(zip(delays, codes)):
        rise = 1.5e-6 + number * 1.5e-6
        en += [(rise, 1.8), (rise + 1.0e-6, 0.0)]
        done += [(rise + delay, 1.8), (rise + delay + PERIOD, 0.0)]
        code += [(rise + delay, value)]
    record.level("en", en)
    record.level("done", done)
    record.word("code", 10, code)
    return record


WAKE_ORDER = ["en", "done"] + [f"code{k}" for k in range(10)]


@pytest.mark.parametrize("delays,codes", [((700e-9, 650e-9), (514, 511)), ((650e-9, 700e-9), (511, 514))])
def test_wake_takes_the_worst_in_either_order(tmp_path, delays, codes):
    wake_record(delays, codes, 512).write(tmp_path / "wake_wave.txt", WAKE_ORDER)
    figures, _ = wake_post.measure(tmp_path)
    assert figures["first_code_ns"] == pytest.approx(700.0, abs=0.2)
    assert figures["first_code_err_lsb"] == 2


def test_wake_refuses_a_wake_without_code(tmp_path):
    wake_record((700e-9, 1.2e-6), (512, 512), 512).write(tmp_path / "wake_wave.txt", WAKE_ORDER)
    with pytest.raises(MeasureError):
        wake_post.measure(tmp_path)


def test_wake_refuses_garbled_record():
    with pytest.raises(MeasureError):
        wake_post.measure(CASES.parent / "cases_missing")
