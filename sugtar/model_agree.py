# =============================================================================
# model_agree.py : raw codes of the model against the transistors
# =============================================================================
"""Command bench model_agree: python3 -m sugtar.model_agree

The whole converter runs right after wake with CAL low, so its offsets stay
cleared and every CODE is the raw code rounded down and clipped."""

import json
import sys

import numpy as np

from . import blocks, model, spice
from .measure import MeasureError
from .measure import raw_codes

RESULT_FILE = "agree.json"
WAVE_FILE = "converter_dc_wave.txt"


def transistor_codes(setup):
    """Sampled inputs and raw codes of the eight conversions on transistors."""
    values = {f"in{index + 1}": vin for index, vin in enumerate(model.DC_INPUTS)}
    deck = spice.write_deck(setup, "converter_dc", "Sugtar model_agree: eight DC inputs on transistors",
                            [*spice.parameters(values), spice.converter(setup),
                             spice.fixture("converter_dc")])
    spice.run(deck)
    found = raw_codes.read(setup.folder / WAVE_FILE, len(model.DC_INPUTS))
    inputs = np.array([item["input"] for item in found])
    if np.max(np.abs(inputs - np.array(model.DC_INPUTS))) > 1e-3:
        raise MeasureError(f"sampled inputs {inputs} differ from {model.DC_INPUTS}")
    return np.array([item["raw"] for item in found])


def difference(transistor, modelled):
    transistor, modelled = np.asarray(transistor, dtype=float), np.asarray(modelled, dtype=float)
    if transistor.shape != modelled.shape or transistor.size != len(model.DC_INPUTS):
        raise MeasureError(f"{transistor.size} transistor codes against {modelled.size} model codes")
    return float(np.max(np.abs(transistor - modelled)))


def main():
    try:
        setup = spice.Setup()
        start = spice.cpu_seconds()
        transistor = transistor_codes(setup)
        converter_cpu = spice.cpu_seconds() - start
        times = {}
        figures = blocks.run_all(setup, times)
        converter = blocks.converter_from(figures, setup.temp_c, setup.vref)
        modelled = converter.quiet().raw_codes(np.array(model.DC_INPUTS), sequence=True)
        diff = difference(transistor, modelled)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    record = {"inputs": list(model.DC_INPUTS), "transistor_raw": list(map(float, transistor)),
              "model_raw": list(map(float, modelled)), "figures": figures}
    (setup.folder / RESULT_FILE).write_text(json.dumps(record, indent=1))
    for vin, ours, theirs in zip(model.DC_INPUTS, modelled, transistor):
        print(f"note: input {vin:+.3f} V  transistors {theirs:6.1f}  model {ours:6.1f}")
    print("note: CPU of the block runs: " + ", ".join(f"{name} {value:.1f} s" for name, value in times.items()))
    print(f"raw_code_diff_lsb = {diff:g}")
    for index, value in enumerate(transistor, 1):
        print(f"raw_transistor_{index} = {value:g}")
    for index, value in enumerate(modelled, 1):
        print(f"raw_model_{index} = {value:g}")
    print(f"converter_cpu_s = {converter_cpu:.1f}")
    print(f"cpu_s = {spice.cpu_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
