#!/usr/bin/env python3
# =============================================================================
# plot_adc_dc.py : one conversion of the adc_dc transient
# =============================================================================
"""Usage: plot_adc_dc.py RUN_FOLDER OUTPUT.png [CONVERSION]

Plots the top plates, their common mode, the comparator clock and the decisions
of one code conversion (0 is the first of the eight DC inputs). Dots mark the
values 0.5 ns before each comparator clock edge."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from sugtar.measure.bench import logic_level
from sugtar.measure.waves import crossings, read_table

PERIOD = 31.25e-9


def main(folder, output, number=0):
    table = read_table(Path(folder) / "adc_dc_wave.txt", ["time", "trk", "done", "ckc", "cmp", "topp", "topn"])
    level = logic_level(table["trk"], "TRK")
    done = crossings(table["time"], table["done"], level)[number]
    begin, end = done - 15.5 * PERIOD, done + 0.5 * PERIOD
    keep = (table["time"] > begin) & (table["time"] < end)
    time = (table["time"][keep] - begin) * 1e9
    top_p, top_n = table["topp"][keep], table["topn"][keep]
    mode = (top_p + top_n) / 2
    difference = top_p - top_n

    # Values 0.5 ns before each comparator clock rises, where the decision is taken
    fires = crossings(table["time"], table["ckc"], level)
    fires = fires[(fires > begin) & (fires < end)] - 0.5e-9
    instants = (fires - begin) * 1e9
    at_fire = lambda signal: np.interp(fires, table["time"][keep], signal)
    reference = at_fire(mode)[0]

    figure, axes = plt.subplots(4, 1, figsize=(7, 7), sharex=True)
    axes[0].plot(time, difference * 1e3)
    axes[0].plot(instants, at_fire(difference) * 1e3, "o", markersize=3, label="at each decision")
    axes[0].legend(loc="lower right", fontsize=7)
    axes[0].set_ylabel("TOPP-TOPN (mV)")
    axes[1].plot(time, (mode - reference) * 1e3)
    axes[1].plot(instants, (at_fire(mode) - reference) * 1e3, "o", markersize=3)
    axes[1].set_ylabel("common mode (mV)")
    axes[1].set_ylim(-8, 4)
    axes[2].plot(time, table["ckc"][keep], label="CKC")
    axes[2].plot(time, table["trk"][keep], label="TRK")
    axes[2].legend(loc="upper right", fontsize=7)
    axes[2].set_ylabel("V")
    axes[3].plot(time, table["cmp"][keep])
    axes[3].set_ylabel("CMP (V)")
    axes[3].set_xlabel("time from conversion start (ns)")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle("adc_dc, schematic, tt_1v80_27c: one conversion")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 0)
