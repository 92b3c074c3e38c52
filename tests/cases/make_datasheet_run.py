#!/usr/bin/env python3
# ==============================================================================
# make_datasheet_run.py : fake sign-off run for the datasheet tests
# ==============================================================================
"""Types out tests/cases/datasheet_run, a sign-off run folder with made-up figures in
the layout that signoff writes. Run it from the repository's root after a change."""

import hashlib
import json
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OUT = Path(__file__).resolve().parent / "datasheet_run"
TT, SS, FF = "tt_1v80_27c", "ss_1v62_m40c", "ff_1v98_85c"
CORNERS = (TT, SS, FF)

# ---- Rows of signoff/sugtar.toml: nominal, sample and 3 sigma figures ----------------
NOMINAL = {
    "sampler_sfdr":           ("dB", [90.5, 91.5, 92.5]),
    "sampler_sfdr_stretch":   ("dB", [90.5, 91.5, 92.5]),
    "first_code_time":        ("ns", [719.0, 719.2, 718.9]),
    "first_code_error":       ("LSB", [0, 1, 0]),
    "analog_power":           ("uW", [57.5, None, None]),
    "powerdown_current":      ("nA", [None, None, 570.0]),
    "conversion_typical":     ("LSB", [0.5, None, None]),
    "conversion":             ("LSB", [0.5, 0.9, 0.4]),
    "model_agreement":        ("LSB", [0.25, 0.5, 0.75]),
    "logic_bench":            ("", [0, None, None]),
    "logic_reset":            ("", [0, None, None]),
    "flow_violations":        ("", [0, None, None]),
    "flow_setup_slow":        ("ns", [1.25, None, None]),
    "flow_hold_slow":         ("ns", [0.125, None, None]),
    "flow_setup_fast":        ("ns", [2.5, None, None]),
    "flow_hold_fast":         ("ns", [0.0625, None, None]),
    "hold_droop":             ("LSB", [0.125, 0.115, 0.145]),
    "lsb_size":               ("%", [0.003, 0.175, -0.226]),
    "tcc_noise":              ("uV", [330.0, 340.0, 315.0]),
    "tcc_gain_typical":       ("", [6.15, None, None]),
    "tcc_gain":               ("", [6.15, 5.65, 9.95]),
    "join_resistance":        ("ohm", [205.0, 620.0, 92.0]),
    "sampler_stress":         ("mV", [40.0, 43.0, 44.5]),
    "sine_error":             ("LSB", [0.35, 0.365, 0.27]),
    "calibration_with_input": ("LSB", [0, 1, 1]),
}
SAMPLES = {
    "enob":                ("bit", {TT: [9.30, 9.10], SS: [9.05, 9.20], FF: [9.40, 9.35]}),
    "enob_stretch":        ("bit", {TT: [9.30, 9.10], SS: [9.05, 9.20], FF: [9.40, 9.35]}),
    "tcc_decision":        ("ns", {TT: [6.3, 6.4, 6.2], SS: [7.1, 8.8, 6.5], FF: [6.0, 5.9, 6.1]}),
    "conversion_mismatch": ("LSB", {TT: [0.52, 0.63, 0.35]}),
}
SIGMA = {
    "tcc_threshold_low":  ("mV", {TT: (-9.0, 4.5), SS: (-3.5, 12.5), FF: (-14.5, -2.5)}),
    "tcc_threshold_mid":  ("mV", {TT: (-10.0, 6.0), SS: (-11.0, 7.0), FF: (-9.5, 5.5)}),
    "tcc_threshold_high": ("mV", {TT: (-12.0, 3.0), SS: (-18.0, -2.5), FF: (-4.5, 7.5)}),
    "dac_dnl":            ("LSB", {TT: (-0.006, 0.095)}),
}

# ---- Figures printed in the run folders -------------------------------------------------
PRINTED = {
    "power":        {"analog_uw": [57.5, 53.0, 72.0], "vdda_uw": [48.25, 42.0, 64.5],
                     "vref_uw": [9.25, 11.0, 7.5]},
    "tcc_noise":    {"energy_pj": [1.65, 1.5, 2.25], "power_uw": [36.3, 33.0, 49.5]},
    "sampler_sfdr": {"track_ron_ohm": [107.0, 109.0, 103.0], "power_uw": [4.2, 3.2, 6.3]},
    "cdac_lsb":     {"settle_128_ns": [1.6, 9.2, 0.9], "settle_all_ns": [1.8, 9.1, 1.0],
                     "cm_shift_mv": [-0.002, -0.001, -0.003], "power_uw": [15.4, 15.5, 16.8],
                     "leak_na": [2.2, 0.14, 349.0]},
    "adc_dc":       {"thr_low_mv": [-263.2, -253.4, -273.9], "thr_mid_mv": [-3.4, -3.5, -3.3],
                     "thr_high_mv": [254.4, 245.6, 264.2]},
}
MODEL = {
    "sinad_db": {TT: [56.0, 55.5], SS: [55.0, 55.25], FF: [57.0, 56.5]},
    "sfdr_db":  {TT: [66.0, 65.0], SS: [64.0, 64.5], FF: [67.0, 66.5]},
    "dnl_lsb":  {TT: [0.3, -0.45], SS: [0.2, 0.25], FF: [-0.1, 0.15]},
    "inl_lsb":  {TT: [-0.5, 0.4], SS: [0.6, -0.3], FF: [0.2, 0.1]},
}
THRESHOLD_SAMPLES = {
    TT: [(-2.0, -1.0, -4.0), (-1.0, -2.0, -5.0), (0.0, 0.0, -3.0)],
    SS: [(5.0, -2.0, -10.0), (4.0, -3.0, -11.0), (6.0, 1.0, -9.0)],
    FF: [(-8.0, -1.0, 1.0), (-9.0, 0.0, 2.0), (-7.0, -2.0, 0.0)],
}

CONVERTER_CELLS = (["sampler", "tcc_stage", "tcc_latch"], ["cdac", "refgen", "clkgen"])
BENCH_CELLS = {
    "adc_dc": CONVERTER_CELLS, "wake": CONVERTER_CELLS, "power": CONVERTER_CELLS,
    "cal_input": CONVERTER_CELLS, "powerdown": CONVERTER_CELLS,
    "sampler_sfdr": (["sampler"], []), "hold_droop": (["sampler"], []),
    "tcc_threshold": (["tcc_stage", "tcc_latch"], []), "tcc_noise": (["tcc_stage", "tcc_latch"], []),
    "cdac_lsb": (["sampler"], ["cdac"]), "dac_dnl": (["sampler"], ["cdac"]),
    "sampler_stress": (["sampler"], ["cdac"]), "model_enob": ([], ["tcc_stage", "cdac"]),
}


def run_folder(config, bench, name, cells=None, logs=None, deck=None):
    folder = OUT / config / "spec" / bench / name
    folder.mkdir(parents=True, exist_ok=True)
    extracted, schematic = cells if cells else BENCH_CELLS.get(bench, ([], []))
    lines = [f"* The cells of bench {bench}"]
    lines += [f"* {cell}, extracted by Magic\n.subckt {cell} A B\n.ends" for cell in extracted]
    lines += [f"* {cell}\n.subckt {cell} A B\n.ends" for cell in schematic]
    (folder / "cells.spice").write_text("\n".join(lines) + "\n")
    for log, text in (logs or {}).items():
        (folder / log).write_text(text)
    if deck:
        (folder / "run.sp").write_text(deck)
    return folder


def figures_text(figures):
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def values_csv(records):
    lines = ["row,where,value,unit,netlist"]
    lines += [f'{row},"{where}",{value},{unit},{netlist}' for row, where, value, unit, netlist in records]
    return "\n".join(lines) + "\n"


def report(name, verdict, items, notes=(), figures=None, inputs=None, extra=None):
    checks = {"spec": {"status": "pass" if verdict == "PASS" else "open", "items": items,
                       "notes": list(notes)}}
    checks.update(extra or {})
    data = {"version": "test", "name": name, "verdict": verdict, "figures": figures or {},
            "checks": checks, "inputs": inputs or {}}
    (OUT / name).mkdir(parents=True, exist_ok=True)
    (OUT / name / "report.json").write_text(json.dumps(data, indent=1) + "\n")


def main_configuration():
    records = []
    for row, (unit, values) in NOMINAL.items():
        for corner, value in zip(CORNERS, values):
            if value is not None:
                records.append((row, corner, value, unit, "configured"))
    for row, (unit, corners) in SAMPLES.items():
        for corner, values in corners.items():
            records += [(row, f"{corner} sample {index}", value, unit, "configured")
                        for index, value in enumerate(values, 1)]
    for row, (unit, corners) in SIGMA.items():
        for corner, pair in corners.items():
            records += [(row, f"{corner}, 3sigma of 30 samples", value, unit, "configured")
                        for value in pair]
    (OUT / "sugtar" / "spec").mkdir(parents=True, exist_ok=True)
    (OUT / "sugtar" / "spec" / "values.csv").write_text(values_csv(records))

    for bench, figures in PRINTED.items():
        for index, corner in enumerate(CORNERS):
            text = figures_text({name: values[index] for name, values in figures.items()})
            log = "post.log" if bench == "adc_dc" else "run.log"
            run_folder("sugtar", bench, corner, logs={log: text})
    run_folder("sugtar", "powerdown", FF, logs={"run.log": figures_text({"vdda_na": 569.5, "vref_na": 0.5})})
    for corner, delays in {TT: (719.0, 688.0), SS: (719.2, 688.1), FF: (718.9, 687.9)}.items():
        notes = "".join(f"wake {index}: first code 640 after {delay:.2f} ns\n"
                        for index, delay in enumerate(delays, 1))
        run_folder("sugtar", "wake", corner, logs={"post.log": "settled code 640\n" + notes})
    for corner in CORNERS:
        for index in range(2):
            figures = {name: by_corner[corner][index] for name, by_corner in MODEL.items()}
            figures["enob_bits"] = SAMPLES["enob"][1][corner][index]
            run_folder("sugtar", "model_enob", f"{corner}_sample_{index + 1}",
                       logs={"command.log": figures_text(figures)})
        for index, (low, mid, high) in enumerate(THRESHOLD_SAMPLES[corner], 1):
            figures = {"err_low_mv": low, "err_mid_mv": mid, "err_high_mv": high, "decision_ns": 6.0}
            run_folder("sugtar", "tcc_threshold", f"{corner}_sample_{index}",
                       logs={"run.log": figures_text(figures)})
        for bench in ("hold_droop", "sampler_stress", "cal_input"):
            run_folder("sugtar", bench, corner, logs={"run.log": ""})
    run_folder("sugtar", "dac_dnl", f"{TT}_sample_1", logs={"run.log": ""})
    (OUT / "sugtar" / "spec" / "logic" / TT).mkdir(parents=True, exist_ok=True)

    limits = ROOT / "signoff" / "sugtar.limits.toml"
    items = [{"name": row, "status": "pass", "text": "made up"} for row in
             list(NOMINAL) + list(SAMPLES) + list(SIGMA) if not row.endswith("_stretch")]
    for item in items:
        if item["name"] == "tcc_noise":
            item.update(status="fail", text="made up, missed", pending="noise above its budget, made up")
    notes = ["stretch row sampler_sfdr_stretch, met: made up",
             "stretch row enob_stretch, missed: 9.05 bit (at least 9.5), made up"]
    report("sugtar", "OPEN", items, notes,
           inputs={"signoff/sugtar.limits.toml": hashlib.sha256(limits.read_bytes()).hexdigest(),
                   "build/gds/sampler.gds": "0" * 64})


def block_configuration(cell, row, bench, unit, values, area, wiring, deck_cell=None):
    records = [(row, corner, value, unit, "layout") for corner, value in zip(CORNERS, values)]
    (OUT / cell / "spec").mkdir(parents=True, exist_ok=True)
    (OUT / cell / "spec" / "values.csv").write_text(values_csv(records))
    deck = f"* {bench}\n.subckt {deck_cell} A B\n.ends\n" if deck_cell else None
    for corner in CORNERS:
        run_folder(cell, bench, corner, cells=([cell], []), logs={"run.log": ""}, deck=deck)
    passed = {"status": "pass", "items": [{"name": cell, "status": "pass", "text": "made up"}]}
    report(cell, "PASS", [{"name": row, "status": "pass", "text": "made up"}],
           figures={f"{cell}.area_um2": area, f"{cell}.wiring_fF": wiring},
           extra={"drc": passed, "lvs": passed})


def main():
    if OUT.exists():
        shutil.rmtree(OUT)
    main_configuration()
    block_configuration("sampler", "sfdr", "sampler_sfdr", "dB", [90.5, 91.5, 92.5], 3000.5, 300.25)
    block_configuration("tcc_stage", "stage_gain", "tcc_noise", "", [6.35, 5.75, 11.7], 5000.0, 477.5,
                        deck_cell="tcc_latch")
    block_configuration("tcc_latch", "decision", "tcc_threshold", "ns", [4.3, 6.4, 4.0], 256.0, 67.75,
                        deck_cell="tcc_stage")
    (OUT / "README").write_text("Typed out by tests/cases/make_datasheet_run.py. Every figure in this "
                                "folder is made up for the datasheet tests.\n")


if __name__ == "__main__":
    main()
