# =============================================================================
# model_enob.py : ENOB of the model from this corner's block runs
# =============================================================================
"""Command bench model_enob: python3 -m sugtar.model_enob

noise_uv is the comparator's input-referred noise estimated from .noise, since
ngspice has no periodic noise analysis. It is not a transient figure."""

import json
import sys

import numpy as np

from . import blocks, model, spice
from .measure import MeasureError

RESULT_FILE = "model.json"


def evaluate(converter):
    """Sine test, DC raw codes and linearity of one converter.

    Linearity takes the offsets of the sine test's calibration. Without noise
    the eight conversions of a calibration agree, so the offsets fall on whole
    LSB and would leave up to one LSB of DNL where the kept threshold changes."""
    sine = model.sine_test(converter)
    raw = converter.quiet().raw_codes(np.array(model.DC_INPUTS), sequence=True)
    linearity = model.linearity(converter, sine.offsets)
    return sine, raw, linearity


def printed(figures, sine, linearity):
    """The bench's figures, in the order printed."""
    dac = blocks.dac_from(blocks.checked(figures), 1.0)
    lines = {
        "enob_bits": sine.enob_bits,
        "sinad_db": sine.sinad_db,
        "sfdr_db": sine.sfdr_db,
        "dnl_lsb": linearity.dnl_lsb,
        "inl_lsb": linearity.inl_lsb,
        "cal_err": float(sine.cal_err),
        "lsb_err_pct": 100 * (dac.down(7)[0] / (128 * dac.lsb()) - 1),
        "top_p_pf": 1e-3 * figures["top_p_ff"],
        "top_n_pf": 1e-3 * figures["top_n_ff"],
    }
    for name in ("thr_low_mv", "thr_mid_mv", "thr_high_mv", "thr_first_mv",
                 "cm_shift_low", "cm_shift_mid", "cm_shift_high", "thr_cm_mv",
                 "noise_uv", "sampler_gain", "sampler_memory", "sampler_hd2_db",
                 "sampler_hd3_db", "sampler_offset_mv", "held_cm_mv", "join_cm_mv"):
        lines[name] = figures[name]
    return lines


def save(folder, figures, sine, raw, linearity):
    record = {
        "figures": figures,
        "offsets_quarter_lsb": [int(value) for value in sine.offsets],
        "enob_bits": sine.enob_bits,
        "sinad_db": sine.sinad_db,
        "sfdr_db": sine.sfdr_db,
        "codes": [int(code) for code in sine.codes],
        "spectrum_db": [round(float(value), 3) for value in sine.spectrum_db],
        "dc_inputs": list(model.DC_INPUTS),
        "dc_raw_codes": [float(value) for value in raw],
        "dnl_lsb": [round(float(value), 5) for value in linearity.dnl],
        "inl_lsb": [round(float(value), 5) for value in linearity.inl],
    }
    (folder / RESULT_FILE).write_text(json.dumps(record, indent=1))


def main():
    try:
        setup = spice.Setup()
        start = spice.cpu_seconds()
        times = {}
        figures = blocks.run_all(setup, times)
        converter = blocks.converter_from(figures, setup.temp_c, setup.vref)
        sine, raw, linearity = evaluate(converter)
        save(setup.folder, figures, sine, raw, linearity)
        lines = printed(figures, sine, linearity)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("note: noise_uv is the comparator noise estimated from .noise, not a transient figure")
    print("note: CPU of the block runs: " + ", ".join(f"{name} {value:.1f} s" for name, value in times.items()))
    print("note: raw codes of " + ", ".join(f"{vin:+.3f} V" for vin in model.DC_INPUTS) + ": "
          + " ".join(f"{value:g}" for value in raw))
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {spice.cpu_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
