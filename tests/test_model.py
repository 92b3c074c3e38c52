# =============================================================================
# test_model.py : known answers for the behavioural model
# =============================================================================

import math
from dataclasses import replace

import numpy as np
import pytest

from sugtar import blocks, model
from sugtar.measure import MeasureError
from sugtar.measure.spectrum import sinad_db

LSB = 1.0 / 1024
DC = np.array(model.DC_INPUTS)


def ideal_raw(vin):
    """Raw code of an ideal converter: the half-LSB point of the input's code."""
    return 512 + np.floor(np.asarray(vin) / LSB) + 0.5


def with_thresholds(errors=(0, 0, 0), shifts=(0, 0, 0)):
    return replace(model.Converter.ideal(), thresholds=model.Thresholds(errors, shifts))


# ---- Ideal converter -----------------------------------------------------------------

def test_ideal_raw_codes_follow_the_input():
    converter = model.Converter.ideal()
    assert np.array_equal(converter.raw_codes(DC), ideal_raw(DC))


def test_ideal_enob_at_0_95_vpp():
    # 10 bits less the 0.95 amplitude: 10 + log2(0.95) = 9.926 bits, since the
    # quantisation noise of a busy coherent tone is LSB^2/12
    result = model.sine_test(model.Converter.ideal(), noisy=False)
    assert result.enob_bits == pytest.approx(10 + math.log2(0.95), abs=0.005)
    assert not result.cal_err


def test_ideal_linearity_is_flat():
    found = model.linearity(model.Converter.ideal())
    assert found.dnl_lsb < 0.02 and found.inl_lsb < 0.02
    # Without noise, zero input sits on the edge of code 512 and calibrates to an
    # offset of -1/2 LSB, which moves every edge down one LSB
    assert found.transitions[511] == pytest.approx(-LSB, abs=LSB / 64)
    assert found.transitions[512] == pytest.approx(0.0, abs=LSB / 64)


def test_sampled_noise_of_half_an_lsb_costs_six_db():
    # SINAD of LSB^2/12 plus (LSB/2)^2 of noise: 10 log10(1 + 3) = 6.02 dB less
    kt = 1.380649e-23 * 300.15
    side = 2 * kt / (0.5 * LSB) ** 2
    noisy = replace(model.Converter.ideal(), sampled_noise=model.SampledNoise(27.0, side, side))
    offsets = noisy.quiet().calibrate()
    sine = model.sine_input()
    quiet = sinad_db(noisy.quiet().codes(sine, offsets), model.SINE_BIN)
    loud = sinad_db(noisy.codes(sine, offsets, model.Draws(7)), model.SINE_BIN)
    assert quiet - loud == pytest.approx(6.02, abs=0.3)


def test_comparator_noise_splits_the_last_decision():
    # 0.05 LSB above an edge with 0.05 LSB of noise a decision: F9 reads high with
    # probability Phi(1) = 0.841, and earlier decisions are 10 sigma clear
    converter = replace(model.Converter.ideal(), comparator=model.Comparator(0.05 * LSB))
    vin = np.full(20000, 100.05 * LSB)
    raw = converter.raw_codes(vin, model.Draws(5))
    assert set(np.unique(raw)) <= {611.5, 612.5}
    assert np.mean(raw == 612.5) == pytest.approx(0.841, abs=0.015)


def test_controller_arithmetic():
    kept = np.array([model.LOW, model.HIGH])
    fine = np.zeros((2, 9), dtype=bool)
    fine[1] = True
    raw2 = model.raw_twice(kept, np.array([False, True]), fine)
    # 512 - 256 - 128 - 255 - 0.5 and 512 + 256 + 128 + 255 + 0.5
    assert list(raw2) == [2 * (512 - 256 - 128 - 255) - 1, 2 * (512 + 256 + 128 + 255) + 1]
    # raw 511.5 eight times is -1/2 LSB; a mean raw of 512.625 rounds to 3/4 LSB
    assert model.offset_from([1023] * 8) == -2
    assert model.offset_from([1025, 1027, 1025, 1025, 1025, 1025, 1025, 1025]) == 3
    codes = model.corrected_codes(np.array([2047, 1]), np.array([1, 1]), [0, -8, 0])
    assert list(codes) == [1023, 2]


# ---- Thresholds ----------------------------------------------------------------------

def test_threshold_error_inside_the_redundancy_shifts_raw_codes_by_itself():
    # The kept threshold 40 mV high reads 41 LSB lower; the mid threshold alone
    # only picks the quarter and leaves the raw codes right.
    raised = with_thresholds(errors=(0.040, 0.0, 0.040)).raw_codes(DC)
    assert np.array_equal(raised, ideal_raw(DC - 0.040))
    moved_mid = with_thresholds(errors=(0.0, 0.060, 0.0)).raw_codes(DC)
    assert np.array_equal(moved_mid, ideal_raw(DC))


def test_calibration_removes_threshold_errors():
    converter = with_thresholds(errors=(-0.030, 0.012, 0.045))
    offsets = converter.calibrate()
    assert offsets[model.LOW] == pytest.approx(4 * 30.72, abs=3)
    assert offsets[model.HIGH] == pytest.approx(-4 * 46.08, abs=3)
    codes = converter.codes(DC, offsets)
    assert np.max(np.abs(codes - (512 + DC / LSB))) <= 1


def test_threshold_error_beyond_the_redundancy_sets_cal_err():
    converter = with_thresholds(errors=(-0.070, 0.060, 0.0))
    offsets = converter.calibrate()
    assert model.calibration_error(offsets)


# ---- DAC ---------------------------------------------------------------------------

# One unit is half an LSB of a differential move. In the search of the lower
# quarter, F1 compares at -128 LSB (code 384). A short DUP half narrows code 383
# to half an LSB; a heavy DDN half widens code 384 to one and a half. Offsets
# are left at zero, so the codes are the raw codes rounded down.

def test_dac_half_one_unit_short_narrows_the_code_below_the_step():
    dac = model.Dac.ideal(changes=[("pb", 7, -1)])
    found = model.linearity(replace(model.Converter.ideal(), dac=dac), offsets=[0, 0, 0])
    assert found.dnl[383 - 1] == pytest.approx(-0.5, abs=0.01)
    assert found.dnl_lsb == pytest.approx(0.5, abs=0.01)


def test_dac_half_one_unit_heavy_widens_the_code_above_the_step():
    dac = model.Dac.ideal(changes=[("nb", 7, +1)])
    found = model.linearity(replace(model.Converter.ideal(), dac=dac), offsets=[0, 0, 0])
    assert found.dnl[384 - 1] == pytest.approx(0.5, abs=0.01)
    assert found.dnl[383 - 1] == pytest.approx(0.0, abs=0.01)


def test_moves_change_the_differential_the_right_way():
    dac = model.Dac.ideal(changes=[("pa", 3, +1)])
    down, down_cm = dac.down(3)
    up, up_cm = dac.up(3)
    assert down == pytest.approx(8.5 * LSB) and up == pytest.approx(8 * LSB)
    # half pa falls on TOPP, heavier than nb rising on TOPN: the common mode drops
    assert down_cm == pytest.approx(-0.25 * LSB) and up_cm == pytest.approx(0.0)


@pytest.mark.parametrize("shift, moved", [(2.0, -1), (-2.0, +1)])
def test_common_mode_step_moves_the_kept_threshold(shift, moved):
    # pb6 one unit heavy and na6 one unit light keep the bit-6 move at 64 LSB but
    # lift the common mode by half an LSB at DUP6. At 2 mV/mV the low threshold
    # then sits one LSB higher for every later decision, so the input reads one
    # LSB lower (higher with the sign swapped).
    dac = model.Dac.ideal(changes=[("pb", 6, +1), ("na", 6, -1)])
    assert dac.up(6) == pytest.approx((64 * LSB, 0.5 * LSB))
    converter = replace(with_thresholds(shifts=(shift, 0.0, -shift)), dac=dac)
    vin = np.array([-262.66 * LSB])
    assert converter.raw_codes(vin)[0] == ideal_raw(vin + moved * LSB)[0]


# ---- Sampler and noise ----------------------------------------------------------------

def test_sampler_distortion_lands_at_its_harmonics():
    sampler = model.Sampler(hd2_db=-60.0, hd3_db=-70.0)
    held = sampler.held(model.sine_input(points=4096, tone=31))
    power = np.abs(np.fft.rfft(held)) ** 2
    assert 10 * np.log10(power[62] / power[31]) == pytest.approx(-60.0, abs=0.05)
    assert 10 * np.log10(power[93] / power[31]) == pytest.approx(-70.0, abs=0.05)


def test_track_time_constant_lowers_the_tone():
    sampler = model.Sampler(gain=1.0, tau=10e-9)
    expected = 1 / math.sqrt(1 + (2 * math.pi * 1e6 * 10e-9) ** 2)
    assert sampler.tone_gain(1e6) == pytest.approx(expected)
    assert sampler.tone_gain(0.0) == 1.0


def test_sampler_memory_carries_the_last_sample():
    converter = replace(model.Converter.ideal(), sampler=model.Sampler(memory=0.01))
    diff, _ = converter.sample([0.2, 0.2, -0.1], sequence=True)
    assert diff == pytest.approx([0.2, 0.2, -0.1 + 0.01 * 0.3])
    alone, _ = converter.sample([0.2, -0.1])
    assert alone == pytest.approx([0.2, -0.1])


def test_kt_over_c_of_ten_picofarad_sides():
    noise = model.SampledNoise(temp_c=27.0, top_p=10e-12, top_n=10e-12)
    differential, common = noise.sigmas()
    assert differential == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300.15 / 10e-12))
    assert common == pytest.approx(differential / 2)


# ---- Block figures ---------------------------------------------------------------------

def figures():
    """Block figures of an ideal converter at 10 fF an LSB."""
    values = {name: 0.0 for name in blocks.REQUIRED}
    values.update(sampler_gain=1.0, sampler_tone_gain=1.0, sampler_memory=0.0, sampler_hd2_db=-120.0, sampler_hd3_db=-120.0,
                  sampler_hd2_sign=1.0, sampler_hd3_sign=1.0, noise_uv=200.0,
                  top_p_ff=10240.0, top_n_ff=10240.0, c_fp_ff=10240.0 - 5.0 * 766,
                  c_fn_ff=10240.0 - 5.0 * 766)
    for bit, weight in enumerate(model.DAC_WEIGHTS):
        for half in model.HALVES:
            values[f"c_{half}{bit}_ff"] = 5.0 * weight
    return values


def test_block_figures_build_the_ideal_converter():
    converter = blocks.converter_from(figures(), temp_c=27.0)
    assert np.array_equal(converter.quiet().raw_codes(DC), ideal_raw(DC))
    assert converter.comparator.noise == pytest.approx(200e-6)


def test_block_figure_signs_reach_the_model():
    values = figures()
    values.update(thr_low_mv=-10.0, thr_high_mv=5.0, cm_shift_low=1.8, sampler_offset_mv=2.0)
    converter = blocks.converter_from(values, temp_c=27.0)
    assert converter.thresholds.errors[model.LOW] == pytest.approx(-0.010)
    assert converter.thresholds.errors[model.HIGH] == pytest.approx(0.005)
    assert converter.thresholds.cm_shifts[model.LOW] == pytest.approx(1.8)
    assert converter.sampler.held(0.0) == pytest.approx(0.002)


def test_missing_block_figure_fails():
    values = figures()
    del values["thr_mid_mv"]
    with pytest.raises(MeasureError, match="thr_mid_mv"):
        blocks.converter_from(values, temp_c=27.0)


@pytest.mark.parametrize("name, value", [("noise_uv", float("nan")), ("top_p_ff", "garbled"),
                                         ("c_pb7_ff", 5.0 * 64), ("top_n_ff", 5000.0),
                                         ("sampler_gain", 0.5)])
def test_garbled_block_figure_fails(name, value):
    values = figures()
    values[name] = value
    with pytest.raises(MeasureError):
        blocks.converter_from(values, temp_c=27.0)


# ---- Error terms --------------------------------------------------------------------

def test_switching_a_term_off_restores_the_ideal():
    noisy = replace(model.Converter.ideal(), comparator=model.Comparator(0.5 * LSB))
    restored = model.without(noisy, "comparator_noise")
    assert model.sine_test(restored).enob_bits == pytest.approx(10 + math.log2(0.95), abs=0.005)
    assert model.sine_test(noisy).enob_bits < 9.5


def test_ideal_dac_keeps_the_mean_unit():
    dac = model.Dac.ideal(changes=[("pb", 7, -2), ("na", 0, +2)])
    evened = model.ideal_dac(dac)
    assert evened.up(7)[0] == pytest.approx(128 * LSB) and evened.up(7)[1] == pytest.approx(0.0)


def test_unknown_term_fails():
    with pytest.raises(MeasureError):
        model.without(model.Converter.ideal(), "wire_noise")
