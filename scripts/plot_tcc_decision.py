#!/usr/bin/env python3
# =============================================================================
# plot_tcc_decision.py : one TCC decision from the tcc_noise run
# =============================================================================
"""Usage: plot_tcc_decision.py RUN_FOLDER OUTPUT.png

Plots X, Y, the latch outputs and CMP through the first of the three 1 LSB
decisions that tcc_noise writes to tcc_decision.txt."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from sugtar.measure.waves import read_table

BEGIN, END = 0.5e-9, 21e-9


def main(folder, output):
    table = read_table(Path(folder) / "tcc_decision.txt", ["time", "x", "y", "outx", "outy", "ckc", "cmp"])
    keep = (table["time"] > BEGIN) & (table["time"] < END)
    time = table["time"][keep] * 1e9

    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    axes[0].plot(time, table["x"][keep], label="X")
    axes[0].plot(time, table["y"][keep], "--", label="Y")
    axes[0].set_ylabel("stage (V)")
    axes[1].plot(time, table["outx"][keep], label="outx")
    axes[1].plot(time, table["outy"][keep], "--", label="outy")
    axes[1].set_ylabel("latch (V)")
    axes[2].plot(time, table["ckc"][keep], label="CKC")
    axes[2].plot(time, table["cmp"][keep], label="CMP")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (ns)")
    for axis in axes:
        axis.legend(loc="center right", fontsize=7)
        axis.grid(alpha=0.3)
    figure.suptitle("tcc_noise, schematic, tt_1v80_27c: one decision at +1 LSB")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
