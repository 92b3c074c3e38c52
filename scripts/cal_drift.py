#!/usr/bin/env python3
# ==============================================================================
# cal_drift.py : kept-threshold drift over temperature and supply
# ==============================================================================
"""Usage: cal_drift.py --commit HASH [--run build/cal_drift] [--out doc/datasheet_drift.rst]"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet_tables import RunError, list_table, block, number, printed  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_1v80_27c"
THRESHOLDS = ("err_low_mv", "err_mid_mv", "err_high_mv")
KEPT = {"err_low_mv": "-1/4 FS", "err_high_mv": "+1/4 FS"}

# ---- Sweeps ------------------------------------------------------------------------
# name, folder under the run, setting read from run.sp, its unit, reference point, grid step
SWEEPS = [
    ("temp", "temp", r"^\.temp\s+(\S+)", "C", 27.0, 0.1),
    ("vdd", "vdd", r"^\.param\s+vdd\s*=\s*([^\s}]+)", "V", 1.8, 0.0005),
]


def setting(deck, pattern):
    """The value that the pattern finds last in a run's deck, the one in force."""
    if not deck.is_file():
        raise RunError(f"{deck}: no such file")
    found = [re.match(pattern, line.strip(), re.IGNORECASE)
             for line in deck.read_text(errors="replace").splitlines()]
    found = [match[1] for match in found if match]
    if not found:
        raise RunError(f"{deck}: no line matches {pattern!r}")
    try:
        return float(found[-1])
    except ValueError:
        raise RunError(f"{deck}: unreadable setting {found[-1]!r}") from None


def read_sweep(run, name, folder, pattern):
    """{setting: {threshold: error in mV}} of one sweep, sorted by setting."""
    base = Path(run) / folder / "spec" / "tcc_threshold"
    if not base.is_dir():
        raise RunError(f"{base}: no such folder (run make cal_drift)")
    points = {}
    for run_folder in sorted(base.iterdir()):
        match = re.fullmatch(rf"{CORNER}_{name}_(\S+)", run_folder.name)
        if not match:
            continue
        value = setting(run_folder / "run.sp", pattern)
        if not np.isclose(value, float(match[1])):
            raise RunError(f"{run_folder}: the deck says {name} {value}, the folder {match[1]}")
        points[value] = {threshold: printed(run_folder, threshold) for threshold in THRESHOLDS}
    if len(points) < 2:
        raise RunError(f"{base}: {len(points)} runs of {name}; a drift needs two or more")
    return dict(sorted(points.items()))


def smallest_step(settings, errors, limit, grid):
    """Smallest change of the setting, anywhere in the swept range, that moves the
    threshold (linear between the swept points) by the limit; None if none does."""
    settings = np.asarray(settings, dtype=float)
    axis = np.arange(settings[0], settings[-1] + grid / 2, grid)
    curve = np.interp(axis, settings, np.asarray(errors, dtype=float))
    for shift in range(1, len(axis)):
        moved = np.abs(curve[shift:] - curve[:-shift])
        if moved.max() >= limit - 1e-12:
            where = int(np.argmax(moved >= limit - 1e-12))
            return shift * grid, axis[where], axis[where + shift]
    return None


def half_lsb_mv(run, folder, pattern_name):
    """VREF / 2048 in mV, from the first run's deck."""
    base = Path(run) / folder / "spec" / "tcc_threshold"
    decks = sorted(base.glob(f"{CORNER}_{pattern_name}_*/run.sp"))
    if not decks:
        raise RunError(f"{base}: no run deck")
    return setting(decks[0], r"^\.param\s+vref\s*=\s*(\S+)") / 2048 * 1e3


def analyse(run):
    results = {}
    for name, folder, pattern, unit, reference, grid in SWEEPS:
        points = read_sweep(run, name, folder, pattern)
        if reference not in points:
            raise RunError(f"{name} sweep has no run at its reference {reference} {unit}")
        limit = half_lsb_mv(run, folder, name)
        steps = {}
        for threshold in KEPT:
            errors = [point[threshold] for point in points.values()]
            steps[threshold] = smallest_step(list(points), errors, limit, grid)
        results[name] = {"points": points, "unit": unit, "reference": reference,
                         "limit": limit, "steps": steps}
    return results


# ---- Document ---------------------------------------------------------------------------

def sweep_table(name, result):
    unit = result["unit"]
    reference = result["points"][result["reference"]]
    title = "Temperature (C)" if name == "temp" else "VDDA (V)"
    rows = []
    for value, point in result["points"].items():
        rows.append([number(value, 0 if name == "temp" else 2)]
                    + [number(point[threshold], 2, True) for threshold in THRESHOLDS]
                    + [number(point[threshold] - reference[threshold], 2, True) for threshold in KEPT])
    what = "temperature" if name == "temp" else "supply"
    intro = (f"The table lists the threshold errors of the {what} sweep and the move of each "
             f"kept threshold from its value at {number(result['reference'], None)} {unit}.")
    header = [title, "-1/4 FS (mV)", "0 (mV)", "+1/4 FS (mV)", "Move at -1/4 FS (mV)",
              "Move at +1/4 FS (mV)"]
    return list_table(intro, header, rows)


def step_text(name, result):
    unit = result["unit"]
    found = [(step, threshold) for threshold, step in result["steps"].items() if step]
    quantity = "temperature" if name == "temp" else "VDDA"
    if not found:
        return (f"No {quantity} change within the swept range moves a kept threshold by "
                f"{result['limit']:.3f} mV.")
    (width, start, end), threshold = min(found, key=lambda item: item[0][0])
    scale, shown = (1, "C") if name == "temp" else (1e3, "mV")
    return (f"The smallest {quantity} change that moves a kept threshold by "
            f"{result['limit']:.3f} mV (linear between the swept points) is "
            f"{math.floor(width * scale + 1e-9)} {shown}, at {KEPT[threshold]} "
            f"between {start:.4g} and {end:.4g} {unit}.")


def render(results, commit, run):
    lines = [
        ".. Generated file: do not edit.",
        f".. Typed out by scripts/cal_drift.py from the runs in {run} that make cal_drift made",
        f".. on commit {commit}.",
        "",
    ]
    source = [
        f"These figures come from ``make cal_drift`` on commit {commit}, which runs the "
        f"``tcc_threshold`` bench at {CORNER} with nominal devices (extracted stage and latch), "
        "once over temperature at 1.8 V and once over VDDA at 27 C. The bench resolves each "
        "threshold to 0.1 mV. VRL was held at 0.8 VREF by an ideal source, so the move of the "
        "reference generator's VRL with temperature and supply is not included, and the "
        "converter's thresholds move more than these tables show.",
        "",
    ]
    lines += block("drift-source", source)
    for name, result in results.items():
        lines += block(f"drift-{name}", sweep_table(name, result))
    lines += block("drift-rule", [" ".join(step_text(name, result) for name, result in results.items()), ""])
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Kept-threshold drift for the calibration rule")
    parser.add_argument("--run", default=str(ROOT / "build" / "cal_drift"))
    parser.add_argument("--commit", default="")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet_drift.rst"))
    arguments = parser.parse_args(argv)
    try:
        if not arguments.commit:
            raise RunError("the runs do not record their commit: give it with --commit")
        text = render(analyse(arguments.run), arguments.commit, arguments.run)
    except RunError as error:
        print(f"cal_drift: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(f"cal_drift: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
