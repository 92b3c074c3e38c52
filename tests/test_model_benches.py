# =============================================================================
# test_model_benches.py : known answers for the model benches' measurements
# =============================================================================

import math

import numpy as np
import pytest

from sugtar import blocks, model_agree, spice
from sugtar.measure import MeasureError
from sugtar.measure import raw_codes
from test_measure import ADC_ORDER, converter_record, fine_word

FOLDER_ORDER = [name for name in ADC_ORDER if name not in ("cals", "ckc", "topp", "topn")]


# ---- Raw codes from the decisions ----------------------------------------------

def conversion(vin, kept, s2, move, last, code=None):
    raw = 512 + kept + 128 * s2 + move + 0.5 * last
    return {"input": vin, "kept": kept, "s2": s2, "fine": fine_word(move), "last": last,
            "code": int(np.clip(math.floor(raw), 0, 1023)) if code is None else code}


def test_raw_codes_known_answer(tmp_path):
    # 512 - 256 - 128 + 101 - 0.5 and 512 + 256 + 128 - 37 + 0.5
    items = [conversion(-0.16, -256, -1, 101, -1), conversion(0.35, 256, 1, -37, 1)]
    converter_record(items).write(tmp_path / "wave.txt", ADC_ORDER)
    found = raw_codes.read(tmp_path / "wave.txt", 2)
    assert [item["raw"] for item in found] == [228.5, 859.5]
    assert [item["code"] for item in found] == [228, 859]
    assert found[0]["input"] == pytest.approx(-0.16) and found[1]["input"] == pytest.approx(0.35)


def test_raw_codes_clip_like_the_controller(tmp_path):
    items = [conversion(-0.55, -256, -1, -255, -1), conversion(0.55, 256, 1, 255, 1)]
    converter_record(items).write(tmp_path / "wave.txt", ADC_ORDER)
    found = raw_codes.read(tmp_path / "wave.txt", 2)
    assert [item["raw"] for item in found] == [-127.5, 1151.5]
    assert [item["code"] for item in found] == [0, 1023]


def test_raw_codes_refuse_a_code_that_the_decisions_deny(tmp_path):
    items = [conversion(0.1, 256, -1, 11, 1, code=700)]
    converter_record(items).write(tmp_path / "wave.txt", ADC_ORDER)
    with pytest.raises(MeasureError, match="disagrees"):
        raw_codes.read(tmp_path / "wave.txt", 1)


def test_raw_codes_refuse_a_missing_conversion(tmp_path):
    items = [conversion(0.1, 256, -1, 11, 1)]
    converter_record(items).write(tmp_path / "wave.txt", ADC_ORDER)
    with pytest.raises(MeasureError, match="1 conversions, 2 expected"):
        raw_codes.read(tmp_path / "wave.txt", 2)


def test_raw_codes_refuse_a_missing_column(tmp_path):
    items = [conversion(0.1, 256, -1, 11, 1)]
    converter_record(items).write(tmp_path / "wave.txt", FOLDER_ORDER[:-1])
    with pytest.raises(MeasureError):
        raw_codes.read(tmp_path / "wave.txt", 1)


def test_raw_codes_refuse_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        raw_codes.read(tmp_path / "wave.txt", 1)


# ---- Agreement ---------------------------------------------------------------------

@pytest.mark.parametrize("transistor, modelled", [
    ([62.5, 263.5, 273.5, 503.5, 513.5, 760.5, 771.5, 971.5], [63.5, 263.5, 274.5, 503.5, 513.5, 759.5, 770.5, 972.5]),
    ([63.5, 263.5, 274.5, 503.5, 513.5, 759.5, 770.5, 972.5], [62.5, 263.5, 273.5, 503.5, 513.5, 760.5, 771.5, 971.5]),
])
def test_difference_is_the_largest_either_way(transistor, modelled):
    transistor[3] += 2.5
    assert model_agree.difference(transistor, modelled) == pytest.approx(2.5)


def test_difference_refuses_unequal_lists():
    with pytest.raises(MeasureError):
        model_agree.difference([1.5] * 8, [1.5] * 7)


# ---- Sampler fit ---------------------------------------------------------------------

def held_record(gain=0.999, tau=10e-9, offset=0.4e-3, hd2=1e-4, hd3=-3e-5, cm=-1.7e-3):
    """Held samples of a first-order track with a square and a cube law. The
    settled levels are -0.45 and +0.45 V; one 93.75 ns track after the step
    between them leaves exp(-93.75 ns / tau) of it."""
    frequency, amplitude = 968.75e3, 0.475
    instants = 10e-9 + np.arange(12) * 187.5e-9
    lag = math.atan(2 * math.pi * frequency * tau)
    tone = gain * math.cos(lag) * amplitude
    phase = 2 * np.pi * frequency * instants - lag
    held = (offset + tone * np.sin(phase) - hd2 * tone * np.cos(2 * phase)
            - hd3 * tone * np.sin(3 * phase))
    source = amplitude * np.sin(2 * np.pi * frequency * instants)
    mode = cm + 0.0 * source
    levels = (-0.45, 0.45)
    held_levels = tuple(offset + gain * value for value in levels)
    step = held_levels[1] + math.exp(-93.75e-9 / tau) * (held_levels[0] - held_levels[1])
    return dict(instants=instants, source=source, held=held, mode=mode, frequency=frequency,
                amplitude=amplitude, levels=levels, held_levels=held_levels, held_step=step,
                cm_levels=(cm, cm))


def test_sampler_fit_known_answer():
    found = blocks.fit_sampler(**held_record())
    assert found["sampler_gain"] == pytest.approx(0.999, abs=1e-9)
    assert found["sampler_offset_mv"] == pytest.approx(0.4, abs=1e-6)
    assert found["sampler_tau_ns"] == pytest.approx(10.0, rel=1e-6)
    assert found["sampler_memory"] == pytest.approx(math.exp(-9.375), rel=1e-6)
    assert found["sampler_tone_gain"] == pytest.approx(0.999 / math.hypot(1, 2 * math.pi * 968.75e3 * 10e-9))
    assert found["sampler_hd2_db"] == pytest.approx(-80.0, abs=0.01)
    assert found["sampler_hd3_db"] == pytest.approx(20 * math.log10(3e-5), abs=0.01)
    assert found["held_cm_mv"] == pytest.approx(-1.7, abs=1e-6)


def test_sampler_fit_signs_of_the_harmonics():
    plus = blocks.fit_sampler(**held_record(hd2=1e-4, hd3=-3e-5))
    minus = blocks.fit_sampler(**held_record(hd2=-1e-4, hd3=3e-5))
    assert (plus["sampler_hd2_sign"], plus["sampler_hd3_sign"]) == (1.0, -1.0)
    assert (minus["sampler_hd2_sign"], minus["sampler_hd3_sign"]) == (-1.0, 1.0)


def test_sampler_fit_refuses_too_few_samples():
    record = held_record()
    for name in ("instants", "source", "held", "mode"):
        record[name] = record[name][:6]
    with pytest.raises(MeasureError):
        blocks.fit_sampler(**record)


def test_sampler_fit_refuses_a_step_that_never_settles():
    record = held_record()
    record["held_step"] = record["held_levels"][0]
    with pytest.raises(MeasureError, match="leaves"):
        blocks.fit_sampler(**record)


def test_sampler_fit_refuses_a_dead_tone():
    record = held_record()
    record["held"] = np.full(12, 0.4e-3)
    with pytest.raises(MeasureError):
        blocks.fit_sampler(**record)


# ---- ngspice output and run set-up ------------------------------------------------------

def test_figures_from_ngspice_output():
    text = "note\nthr_low_mv = -1.2e+01\nnoise_uv           =  3.32e+02\n@c.x1[c] = 1\n"
    found = spice.figures(text)
    assert found == {"thr_low_mv": -12.0, "noise_uv": 332.0}
    assert spice.need(found, ["noise_uv"], "deck") == {"noise_uv": 332.0}
    with pytest.raises(MeasureError, match="printed no thr_high_mv"):
        spice.need(found, ["thr_high_mv"], "deck")


def test_need_refuses_nan():
    with pytest.raises(MeasureError):
        spice.need(spice.figures("noise_uv = nan\n"), ["noise_uv"], "deck")


def test_setup_refuses_a_run_outside_signoff(tmp_path):
    with pytest.raises(MeasureError, match="not run by signoff"):
        spice.Setup({"SIGNOFF_DIR": str(tmp_path)})


def test_converter_deck_drops_the_netlist_blocks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} A B\n.ends\n" for cell in
                               ("sampler", "cdac", "tcc_stage", "tcc_latch", "refgen", "clkgen")))
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    setup = spice.Setup({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                         "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "tt_1v80_27c",
                         "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8"})
    line = spice.converter(setup)
    text = (tmp_path / "converter.sp").read_text()
    assert line == f".include {tmp_path / 'converter.sp'}"
    assert "sampler.sp" not in text and "cdac.sp" not in text
    assert "analog/sugtar_core.sp" in text and "$ROOT" not in text


# ---- DAC units --------------------------------------------------------------------

def unit_netlist(path, drop=None):
    lines = [".subckt other A B", "XCPA8_0 A B cap", ".ends", ".subckt cdac TOPP TOPN"]
    for half in ("PA", "PB", "NA", "NB"):
        for bit, weight in zip(range(8, -1, -1), (128, 128, 64, 32, 16, 8, 4, 2, 1)):
            if f"{half}{bit}" != drop:
                lines += [f"XC{half}{bit}_{index} TOPP bot cap" for index in range(weight)]
    lines += [f"XCF{side}_{index} TOP{side} VSSA cap" for side in "PN" for index in range(3)]
    lines += ["XMPDUPB8 a b c d pfet", ".ends cdac"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_dac_units_are_counted_by_half(tmp_path):
    units = blocks.dac_units(unit_netlist(tmp_path / "cells.spice"))
    assert len(units["pa8"]) == 128 and len(units["nb0"]) == 1 and len(units["fp"]) == 3
    assert "xcpa8_0" in units["pa8"]
    lines = blocks.half_sums(units)
    assert lines[0] == ".control" and lines[-1] == ".endc"
    assert sum(line.startswith("let c_pa8_ff = c_pa8_ff + ") for line in lines) == 128


def test_dac_units_refuse_a_missing_half(tmp_path):
    with pytest.raises(MeasureError):
        blocks.dac_units(unit_netlist(tmp_path / "cells.spice", drop="NA3"))
