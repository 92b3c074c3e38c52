# =============================================================================
# test_measure.py : known answers for the bench measurements
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from sugtar.measure import MeasureError
from sugtar.measure import adc_dc_post, sfdr_post, wake_post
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
    """Logic-level waveforms with 100 ps edges on a 0.1 ns grid."""

    def __init__(self, end):
        self.time = np.arange(0, end, 0.1e-9)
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


def converter_record(inputs, codes, kept, s2):
    """Conversions of 16 clocks: TRK high 3 clocks, 11 comparator clocks, DONE in clock 15."""
    record = Record(len(inputs) * 16 * PERIOD + 2e-6)
    start = 1e-6
    trk, done, ckc, vin, thr, dup8, ddn8, code = [], [], [], [], [], [], [], []
    for number, value in enumerate(inputs):
        begin = start + number * 16 * PERIOD
        vin += [(begin - 50e-9, value)]
        trk += [(begin, 1.8), (begin + 3 * PERIOD, 0.0)]
        for phase in range(3, 14):
            ckc += [(begin + (phase + 0.5) * PERIOD, 1.8), (begin + (phase + 1) * PERIOD, 0.0)]
        thr += [(begin + 4 * PERIOD, 7 if kept[number] > 0 else 0), (begin + 16 * PERIOD, 4)]
        dup8 += [(begin + 5 * PERIOD, 0.0 if s2[number] > 0 else 1.8), (begin + 16 * PERIOD, 0.0)]
        ddn8 += [(begin + 5 * PERIOD, 1.8 if s2[number] > 0 else 0.0), (begin + 16 * PERIOD, 0.0)]
        done += [(begin + 15 * PERIOD, 1.8), (begin + 16 * PERIOD, 0.0)]
        code += [(begin + 15 * PERIOD, codes[number])]
    record.level("vin", vin)
    record.level("trk", trk)
    record.level("done", done)
    record.level("ckc", ckc)
    record.word("thr", 3, thr)
    record.level("dup8", dup8)
    record.level("ddn8", ddn8)
    for k in range(8):
        record.level(f"dup{k}", [])
        record.level(f"ddn{k}", [])
    record.word("code", 10, code)
    record.level("topp", [], 0.9)
    record.level("topn", [], 0.9)
    return record


ADC_ORDER = ["vin", "trk", "done", "ckc", "topp", "topn"] + [f"{p}{k}" for p, w in (("thr", 3), ("dup", 9), ("ddn", 9), ("code", 10)) for k in range(w)]
INPUTS = [-0.45, -0.255, -0.245, -0.005, 0.005, 0.245, 0.255, 0.45]


def ideal(value):
    return int(np.floor(value * 1024 + 512))


def test_adc_dc_known_codes(tmp_path):
    codes = [ideal(value) for value in INPUTS]
    codes[2] += 3
    kept = [-256 if value < 0 else 256 for value in INPUTS]
    s2 = [1 if value * 1024 > k else -1 for value, k in zip(INPUTS, kept)]
    s2[3] = -s2[3]  # a coarse decision that the redundancy corrects
    converter_record(INPUTS, codes, kept, s2).write(tmp_path / "adc_dc_wave.txt", ADC_ORDER)
    figures, notes = adc_dc_post.measure(tmp_path)
    fit = fit_error_lsb(INPUTS, codes)
    assert 2.0 < fit < 3.0
    assert figures["fit_err_lsb"] == pytest.approx(fit)
    assert figures["neighbour_quarters"] == 1
    assert figures["cm_spread_mv"] == pytest.approx(0.0)
    assert "neighbouring" in notes[3]


def test_adc_dc_refuses_a_missing_code(tmp_path):
    codes = [ideal(value) for value in INPUTS[:7]]
    kept = [-256 if value < 0 else 256 for value in INPUTS[:7]]
    converter_record(INPUTS[:7], codes, kept, [1] * 7).write(tmp_path / "adc_dc_wave.txt", ADC_ORDER)
    with pytest.raises(MeasureError):
        adc_dc_post.measure(tmp_path)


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
