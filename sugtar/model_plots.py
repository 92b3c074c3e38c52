# =============================================================================
# model_plots.py : spectrum and linearity pictures of a model_enob run
# =============================================================================
"""Usage: python3 -m sugtar.model_plots RUN_FOLDER OUTPUT_FOLDER [LABEL]

Reads model.json from a model_enob run folder and writes model_spectrum.png
and model_linearity.png for the datasheet. LABEL (for example tt) goes into
the titles and the file names (model_spectrum_tt.png)."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import model
from .measure import MeasureError


def load(folder):
    path = Path(folder) / "model.json"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    record = json.loads(path.read_text())
    for name in ("spectrum_db", "dnl_lsb", "inl_lsb", "enob_bits", "sfdr_db"):
        if name not in record:
            raise MeasureError(f"{path}: no {name}")
    return record


def spectrum(record, path, label):
    power = np.array(record["spectrum_db"])
    frequency = np.arange(power.size) * model.SAMPLE_RATE / model.SINE_POINTS / 1e3
    figure, axis = plt.subplots(figsize=(5, 2.8))
    axis.plot(frequency[1:], power[1:], linewidth=0.6)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dB below the tone")
    axis.set_ylim(-130, 5)
    axis.set_xlim(0, frequency[-1])
    axis.set_title(f"model {label}: ENOB {record['enob_bits']:.2f} bit, SFDR {record['sfdr_db']:.1f} dB",
                   fontsize=9)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def linearity(record, path, label):
    dnl, inl = np.array(record["dnl_lsb"]), np.array(record["inl_lsb"])
    codes = np.arange(1, dnl.size + 1)
    figure, axes = plt.subplots(2, 1, figsize=(5, 3.6), sharex=True)
    axes[0].plot(codes, dnl, linewidth=0.6)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].plot(codes, inl, linewidth=0.6)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].set_title(f"model {label}: noise-free transfer after calibration", fontsize=9)
    for axis in axes:
        axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        record = load(argv[1])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    output = Path(argv[2])
    output.mkdir(parents=True, exist_ok=True)
    label = argv[3] if len(argv) == 4 else ""
    suffix = f"_{label}" if label else ""
    spectrum(record, output / f"model_spectrum{suffix}.png", label)
    linearity(record, output / f"model_linearity{suffix}.png", label)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
