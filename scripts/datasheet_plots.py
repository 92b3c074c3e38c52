#!/usr/bin/env python3
# ==============================================================================
# datasheet_plots.py : datasheet curves from a sign-off run
# ==============================================================================
"""Usage: datasheet_plots.py --commit HASH [--run build/signoff] [--out doc/plots]"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet_tables import Configuration, RunError, check_inputs, printed, resolve_commit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
THRESHOLDS = [("err_low_mv", "-1/4 FS"), ("err_mid_mv", "0"), ("err_high_mv", "+1/4 FS")]
TYPICAL = "tt_1v80_27c"
LIMIT_MV = 45
SIZE, DPI = (8, 5), 80


# ---- Threshold errors over the mismatch samples --------------------------------------

def threshold_samples(run, corners):
    """{corner: {figure: array over samples}} from the tcc_threshold sample runs, in the
    order of the corners given, each of which must have samples."""
    base = Path(run) / "sugtar" / "spec" / "tcc_threshold"
    if not base.is_dir():
        raise RunError(f"{base}: no such folder")
    samples = {}
    for folder in sorted(base.iterdir()):
        match = re.fullmatch(r"(\w+?)_sample_(\d+)", folder.name)
        if not match:
            continue
        corner = match[1]
        for figure, _ in THRESHOLDS:
            samples.setdefault(corner, {}).setdefault(figure, []).append(printed(folder, figure))
    missing = [corner for corner in corners if corner not in samples]
    if missing:
        raise RunError(f"{base}: no sample runs at {', '.join(missing)}")
    counts = {corner: len(values["err_low_mv"]) for corner, values in samples.items()}
    if len(set(counts.values())) != 1:
        raise RunError(f"{base}: unequal sample counts {counts}")
    return {corner: {figure: np.array(values) for figure, values in samples[corner].items()}
            for corner in corners}


def plot_thresholds(samples, label, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=SIZE)
    corners = list(samples)
    count = len(next(iter(samples.values()))["err_low_mv"])
    spread = np.linspace(-0.12, 0.12, count)
    for offset, (name, title) in enumerate(THRESHOLDS):
        positions = np.arange(len(corners)) * 4 + offset
        for position, corner in zip(positions, corners):
            values = samples[corner][name]
            axis.plot(position + spread, values, "o", ms=3, color=f"C{offset}",
                      label=title if corner == corners[0] else None)
            mean, sigma = values.mean(), values.std(ddof=1)
            axis.errorbar(position + 0.3, mean, yerr=3 * sigma, fmt="_", color="k", capsize=3)
    axis.axhline(LIMIT_MV, ls="--", color="grey")
    axis.axhline(-LIMIT_MV, ls="--", color="grey")
    axis.set_xticks(np.arange(len(corners)) * 4 + 1)
    axis.set_xticklabels(corners)
    axis.set_ylabel("threshold error before calibration (mV)")
    axis.set_ylim(-LIMIT_MV * 1.2, LIMIT_MV * 1.2)
    axis.grid(alpha=0.3)
    axis.legend(loc="lower right", fontsize=8, title="threshold", title_fontsize=8)
    axis.set_title(f"tcc_threshold, extracted stage and latch, {count} samples a corner "
                   f"(bars: mean -/+ 3 sigma)\n{label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


# ---- Analog power by block at tt ------------------------------------------------------------

def power_by_block(run):
    """(name, run, microwatts) bars at tt and the converter's total."""
    spec = Path(run) / "sugtar" / "spec"

    def figure(bench, name):
        folder = spec / bench / TYPICAL
        if not folder.is_dir():
            raise RunError(f"{folder}: no such folder")
        return printed(folder, name)

    comparator = figure("tcc_noise", "power_uw")
    sampler = figure("sampler_sfdr", "power_uw")
    dac_and_sampler = figure("cdac_lsb", "power_uw")
    total = figure("power", "analog_uw")
    for name, value in [("tcc_noise", comparator), ("sampler_sfdr", sampler),
                        ("cdac_lsb", dac_and_sampler), ("power", total)]:
        if value <= 0:
            raise RunError(f"{name} at {TYPICAL} prints a power of {value} uW")
    dac = dac_and_sampler - sampler
    bars = [
        ("comparator", "tcc_noise power_uw", comparator),
        ("sampler", "sampler_sfdr power_uw", sampler),
        ("DAC", "cdac_lsb power_uw less sampler_sfdr", dac),
        ("remainder", "power analog_uw less the bars above", total - comparator - sampler - dac),
    ]
    return bars, total


def plot_power(bars, total, label, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=SIZE)
    names = [f"{name}\n({source})" for name, source, _ in bars]
    values = [value for _, _, value in bars]
    positions = np.arange(len(bars))[::-1]
    axis.barh(positions, values, color=[f"C{index}" for index in range(len(bars))])
    for position, value in zip(positions, values):
        axis.text(value + total * 0.01, position, f"{value:.1f} uW", va="center", fontsize=8)
    axis.set_yticks(positions)
    axis.set_yticklabels(names, fontsize=8)
    axis.set_xlabel("power at 2 MS/s (uW)")
    axis.set_xlim(min(0, min(values)) * 1.1, max(values) * 1.25)
    axis.grid(axis="x", alpha=0.3)
    axis.set_title(f"Analog power by block at {TYPICAL}, total {total:.1f} uW (power analog_uw)\n"
                   f"{label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from a sign-off run")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff"))
    parser.add_argument("--commit", default="")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    arguments = parser.parse_args(argv)
    try:
        commit = resolve_commit(arguments.commit)
        config = Configuration(arguments.run, "sugtar", commit)
        check_inputs(config.report, "sugtar", commit)
        label = f"sign-off run of commit {commit[:7]}"
        samples = threshold_samples(arguments.run, config.corners)
        bars, total = power_by_block(arguments.run)
    except RunError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    plot_thresholds(samples, label, out / "datasheet_thresholds.png")
    plot_power(bars, total, label, out / "datasheet_power_tt.png")
    print(f"datasheet_plots: wrote {out / 'datasheet_thresholds.png'} and {out / 'datasheet_power_tt.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
