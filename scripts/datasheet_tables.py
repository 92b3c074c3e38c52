#!/usr/bin/env python3
# ==============================================================================
# datasheet_tables.py : datasheet tables from a sign-off run
# ==============================================================================
"""Usage: datasheet_tables.py --commit HASH [--run build/signoff] [--not-run BENCH]... [--out FILE]"""

import argparse
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("sugtar", "sampler", "tcc_stage", "tcc_latch")
DRAWN = ("sampler", "tcc_stage", "tcc_latch")
LOGS = ("run.log", "post.log", "command.log")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"

# Benches whose figures do not come from a netlist of the blocks
BENCH_SOURCE = {
    "model_enob":  "model",
    "model_agree": "model",
    "logic":       "RTL in Icarus",
    "flow":        "OpenROAD flow",
}


class RunError(Exception):
    """A run, report or figure that the tables need and cannot read."""


# ---- Table entries ---------------------------------------------------------------

@dataclass(frozen=True)
class Entry:
    label: str
    bench: str
    unit: str = ""
    config: str = "sugtar"
    row: str = ""             # a row of values.csv
    figure: str = ""          # or a figure printed in the run folders
    note: str = ""            # or a number in a note line of the logs
    statistic: str = "value"  # value, worst (over samples or notes), range (3 sigma)
    worst: str = "limit"      # for printed figures: min, max or absmax
    digits: int = 2
    signed: bool = False
    corners: tuple = ()       # printed figures: corners at which the bench runs
    limit_row: str = ""       # printed figures: the row that judges them
    stretch_row: str = ""


CONVERTER = [
    Entry("Fit error of the 8 calibrated DC codes", "adc_dc", "LSB", row="conversion_typical"),
    Entry("Fit error of the 8 calibrated DC codes", "adc_dc", "LSB", row="conversion"),
    Entry("The same, worst of the mismatch samples", "adc_dc", "LSB", row="conversion_mismatch",
          statistic="worst"),
    Entry("RMS code error over a 0.95 Vpp sine", "power", "LSB", row="sine_error", digits=3),
    Entry("Code shift after a calibration during an input edge", "cal_input", "LSB",
          row="calibration_with_input", digits=0),
    Entry("EN to first valid code, latest EN phase", "wake", "ns", row="first_code_time", digits=1),
    Entry("EN to first valid code, earliest EN phase", "wake", "ns",
          note=r"wake \d+: first code \d+ after ({n}) ns", statistic="worst", worst="min", digits=1),
    Entry("First code against a settled code", "wake", "LSB", row="first_code_error", digits=0),
    Entry("ENOB after calibration, worst sample", "model_enob", "bit", row="enob",
          statistic="worst", stretch_row="enob_stretch"),
    Entry("SINAD after calibration, worst sample", "model_enob", "dB", figure="sinad_db",
          statistic="worst", worst="min", digits=1),
    Entry("SFDR after calibration, worst sample", "model_enob", "dB", figure="sfdr_db",
          statistic="worst", worst="min", digits=1),
    Entry("DNL, worst sample", "model_enob", "LSB", figure="dnl_lsb", statistic="worst",
          worst="absmax", signed=True),
    Entry("INL, worst sample", "model_enob", "LSB", figure="inl_lsb", statistic="worst",
          worst="absmax", signed=True),
    Entry("Raw codes of the 8 DC inputs, model against transistors", "model_agree", "LSB",
          row="model_agreement"),
]

COMPARATOR = [
    Entry("Threshold error at -1/4 FS, mean -/+ 3 sigma", "tcc_threshold", "mV",
          row="tcc_threshold_low", statistic="range", signed=True),
    Entry("Threshold error at 0, mean -/+ 3 sigma", "tcc_threshold", "mV",
          row="tcc_threshold_mid", statistic="range", signed=True),
    Entry("Threshold error at +1/4 FS, mean -/+ 3 sigma", "tcc_threshold", "mV",
          row="tcc_threshold_high", statistic="range", signed=True),
    Entry("Calibrated threshold at -1/4 FS", "adc_dc", "mV", figure="thr_low_mv", digits=1,
          signed=True),
    Entry("Calibrated threshold at 0", "adc_dc", "mV", figure="thr_mid_mv", digits=1, signed=True),
    Entry("Calibrated threshold at +1/4 FS", "adc_dc", "mV", figure="thr_high_mv", digits=1,
          signed=True),
    Entry("Decision time at 1 LSB, worst sample", "tcc_threshold", "ns", row="tcc_decision",
          statistic="worst"),
    Entry("Input-referred noise (estimate from .noise)", "tcc_noise", "uV", row="tcc_noise",
          digits=1),
    Entry("Stage gain at the latch's firing instant", "tcc_noise", "", row="tcc_gain_typical"),
    Entry("Stage gain at the latch's firing instant", "tcc_noise", "", row="tcc_gain"),
    Entry("Stage gain, stage configuration", "tcc_noise", "", config="tcc_stage", row="stage_gain"),
    Entry("Decision time, latch configuration", "tcc_threshold", "ns", config="tcc_latch",
          row="decision"),
    Entry("Energy a decision", "tcc_noise", "pJ", figure="energy_pj", digits=3),
    Entry("Power at 11 decisions a conversion", "tcc_noise", "uW", figure="power_uw", digits=1),
]

SAMPLER = [
    Entry("SFDR, 968.75 kHz at 0.95 Vpp", "sampler_sfdr", "dB", row="sampler_sfdr", digits=1,
          stretch_row="sampler_sfdr_stretch"),
    Entry("SFDR, sampler configuration", "sampler_sfdr", "dB", config="sampler", row="sfdr",
          digits=1),
    Entry("On-resistance while tracking", "sampler_sfdr", "ohm", figure="track_ron_ohm", digits=1),
    Entry("CALS join resistance", "sampler_sfdr", "ohm", row="join_resistance", digits=1),
    Entry("Hold droop after a full-scale step", "hold_droop", "LSB", row="hold_droop", digits=3),
    Entry("Largest terminal difference over the supply", "sampler_stress", "mV",
          row="sampler_stress", digits=1),
    Entry("Power at 2 MS/s", "sampler_sfdr", "uW", figure="power_uw"),
]

DAC = [
    Entry("LSB against VREF/1024", "cdac_lsb", "%", row="lsb_size", digits=3, signed=True),
    Entry("DNL of the fine search, mean -/+ 3 sigma", "dac_dnl", "LSB", row="dac_dnl",
          statistic="range", digits=3, signed=True),
    Entry("Settling of the 128 LSB move to 1/4 LSB", "cdac_lsb", "ns", figure="settle_128_ns"),
    Entry("Settling of every move to 1/4 LSB", "cdac_lsb", "ns", figure="settle_all_ns"),
    Entry("Top-plate common-mode shift", "cdac_lsb", "mV", figure="cm_shift_mv", digits=3,
          signed=True),
    Entry("Power of DAC and sampler over a fine search", "cdac_lsb", "uW", figure="power_uw",
          digits=1),
    Entry("Idle leakage of DAC and sampler", "cdac_lsb", "nA", figure="leak_na"),
]

POWER = [
    Entry("Analog power over the sine (VDDA and VREF)", "power", "uW", figure="analog_uw",
          digits=1, limit_row="analog_power"),
    Entry("The VDDA part", "power", "uW", figure="vdda_uw", digits=1),
    Entry("The VREF part", "power", "uW", figure="vref_uw", digits=1),
    Entry("Power-down current (VDDA and VREF)", "powerdown", "nA", row="powerdown_current",
          digits=1),
    Entry("The VDDA part", "powerdown", "nA", figure="vdda_na", digits=1,
          corners=("ff_1v98_85c",)),
    Entry("The VREF part", "powerdown", "nA", figure="vref_na", digits=2,
          corners=("ff_1v98_85c",)),
]

LOGIC = [
    Entry("Testbench failures", "logic", row="logic_bench", digits=0),
    Entry("Unknown outputs after reset", "logic", row="logic_reset", digits=0),
    Entry("Routing and antenna violations", "flow", row="flow_violations", digits=0),
    Entry("Setup slack, slow corner", "flow", "ns", row="flow_setup_slow", digits=3, signed=True),
    Entry("Hold slack, slow corner", "flow", "ns", row="flow_hold_slow", digits=3, signed=True),
    Entry("Setup slack, fast corner", "flow", "ns", row="flow_setup_fast", digits=3, signed=True),
    Entry("Hold slack, fast corner", "flow", "ns", row="flow_hold_fast", digits=3, signed=True),
]

CORNERLESS = {entry.bench for entry in LOGIC}

TOPICS = [
    ("converter", "The table lists the whole converter's figures at each corner.", CONVERTER),
    ("comparator", "The table lists the TCC comparator's figures at each corner.", COMPARATOR),
    ("sampler", "The table lists the sampler's figures at each corner. The sampler_sfdr "
                "bench loads each top plate with about 10.2 pF of MIM capacitors in place of "
                "the DAC and the comparator, so this is the sampler's SFDR into a linear load.",
     SAMPLER),
    ("dac", "The table lists the capacitor DAC's figures at each corner.", DAC),
    ("power", "The table lists the analog power and the power-down current.", POWER),
]


# ---- Provenance --------------------------------------------------------------------

def git(*words, binary=False):
    result = subprocess.run(["git", "-C", str(ROOT), *words], capture_output=True,
                            text=not binary)
    if result.returncode:
        raise RunError(f"git {' '.join(words)}: {result.stderr.strip() if not binary else 'failed'}")
    return result.stdout


def resolve_commit(commit):
    if not commit:
        raise RunError("the run folder does not record its commit: give it with --commit")
    try:
        full = git("rev-parse", "--verify", "--quiet", f"{commit}^{{commit}}").strip()
    except RunError:
        raise RunError(f"commit {commit} is not in this repository") from None
    return full


def check_inputs(report, config, commit):
    """Every tracked input of the run must hash as that file does at the commit."""
    differ = []
    for name, digest in report.get("inputs", {}).items():
        path = os.path.normpath(name)
        if path.startswith("build" + os.sep) or path.startswith("/"):
            continue
        try:
            text = git("show", f"{commit}:{path}", binary=True)
        except RunError:
            differ.append(f"{path} (not in the commit)")
            continue
        if hashlib.sha256(text).hexdigest() != digest:
            differ.append(path)
    if differ:
        raise RunError(f"{config}: the run's inputs differ from commit {commit[:7]}: "
                       + ", ".join(sorted(set(differ))[:6]))


def load_config(commit, path):
    """A configuration as it was at the commit, its includes merged."""
    try:
        data = tomllib.loads(git("show", f"{commit}:{path}"))
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path} at {commit[:7]}: {error}") from None
    rows = list(data.get("spec", []))
    corners = list(data.get("corner", []))
    benches = list(data.get("bench", []))
    cells = list(data.get("library", {}).get("cells", []))
    if "include" in data:
        included = load_config(commit, data["include"])
        rows = included["spec"] + rows
        corners = included["corner"] + corners
        benches = included["bench"] + benches
        cells = included["cells"] + cells
    return {"spec": rows, "corner": corners, "bench": benches, "cells": cells}


def pending_parts(commit):
    """Keys without a colon in signoff/pending: parts not built yet."""
    parts = []
    for line in git("show", f"{commit}:signoff/pending").splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if ":" not in key:
            parts.append((key, reason.strip()))
    return parts


# ---- Run folders -------------------------------------------------------------------

class Configuration:
    """One configuration's part of the run: report, values.csv and run folders."""

    def __init__(self, run, name, commit):
        self.name = name
        self.folder = Path(run) / name
        report = self.folder / "report.json"
        if not report.is_file():
            raise RunError(f"{report}: no such file (is {run} a finished sign-off run?)")
        try:
            self.report = json.loads(report.read_text())
        except json.JSONDecodeError as error:
            raise RunError(f"{report}: not JSON ({error})") from None
        for key in ("verdict", "figures", "checks"):
            if key not in self.report:
                raise RunError(f"{report}: no '{key}'")
        self.config = load_config(commit, f"signoff/{name}.toml")
        self.rows = {row["name"]: row for row in self.config["spec"]}
        self.corners = [corner["name"] for corner in self.config["corner"]]
        self.values = read_values(self.folder / "spec" / "values.csv")

    def row(self, name):
        if name not in self.rows:
            raise RunError(f"signoff/{self.name}.toml has no row {name}")
        return self.rows[name]

    def row_corners(self, name):
        return list(self.row(name).get("corners", self.corners))

    def item(self, name):
        for item in self.report["checks"].get("spec", {}).get("items", []):
            if item.get("name") == name:
                return item
        return None

    def runs(self, bench):
        folder = self.folder / "spec" / bench
        return sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []


def read_values(path):
    """values.csv as {row: [(corner, kind, value, netlist)]}."""
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RunError(f"{path}: no header row,where,value")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise RunError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise RunError(f"{path}:{number}: value {record['value']!r} is not finite")
            corner, kind = parse_where(record["where"], f"{path}:{number}")
            values.setdefault(record["row"], []).append((corner, kind, value, record.get("netlist")))
    return values


def parse_where(where, place):
    """'tt_1v80_27c', 'tt_1v80_27c sample 3' or 'tt_1v80_27c, 3sigma of 30 samples'."""
    where = (where or "").strip()
    match = re.fullmatch(r"(\w+)", where)
    if match:
        return match[1], "value"
    match = re.fullmatch(r"(\w+) sample (\d+)", where)
    if match:
        return match[1], "sample"
    match = re.fullmatch(r"(\w+), 3sigma of (\d+) samples", where)
    if match:
        return match[1], "3sigma"
    raise RunError(f"{place}: unreadable place {where!r}")


def printed(folder, name):
    """A figure printed as 'name = number' in a run folder's logs, exactly one value."""
    found = set()
    logs = [folder / log for log in LOGS if (folder / log).is_file()]
    if not logs:
        raise RunError(f"{folder}: no log")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", re.IGNORECASE)
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = pattern.match(line)
            if match:
                found.add(float(match[1]))
    if not found:
        raise RunError(f"{folder}: {name} is not printed")
    if len(found) > 1:
        raise RunError(f"{folder}: {name} is printed with {len(found)} values")
    value = found.pop()
    if not math.isfinite(value):
        raise RunError(f"{folder}: {name} = {value}")
    return value


def noted(folder, pattern):
    """Every number that a note pattern catches in a run folder's logs."""
    regex = re.compile(pattern.format(n=NUMBER))
    found = []
    for log in LOGS:
        if (folder / log).is_file():
            for line in (folder / log).read_text(errors="replace").splitlines():
                match = regex.search(line)
                if match:
                    found.append(float(match[1]))
    if not found or not all(map(math.isfinite, found)):
        raise RunError(f"{folder}: no note matches {pattern!r}")
    return found


def bench_cells(folder, blocks):
    """Extracted and schematic blocks of a run: the header lines of its cells.spice, and
    the blocks that the deck itself brought in as subcircuits of run.sp."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    extracted, schematic = set(), set()
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\* (\w+), extracted by Magic\s*", line)
        if match:
            extracted.add(match[1])
            continue
        match = re.fullmatch(r"\* (\w+)\s*", line)
        if match:
            schematic.add(match[1])
    deck = folder / "run.sp"
    if deck.is_file():
        for line in deck.read_text(errors="replace").splitlines():
            match = re.match(r"\.subckt\s+(\w+)", line, re.IGNORECASE)
            if match and match[1] in blocks:
                schematic.add(match[1])
    return frozenset(extracted), frozenset(schematic - extracted)


# ---- Worst and range ------------------------------------------------------------------

def worst(values, low=None, high=None, direction="limit"):
    """The value nearest its limit (or by direction: min, max, absmax)."""
    if not values:
        raise RunError("no value to choose from")
    if direction == "min":
        return min(values)
    if direction == "max":
        return max(values)
    if direction == "absmax":
        return max(values, key=abs)
    if low is None and high is None:
        raise RunError("a worst needs a limit or a direction")

    def margin(value):
        return min(value - low if low is not None else math.inf,
                   high - value if high is not None else math.inf)

    return min(values, key=margin)


def best(values, low=None, high=None):
    def margin(value):
        return min(value - low if low is not None else math.inf,
                   high - value if high is not None else math.inf)

    return max(values, key=margin)


def limit_text(row, corners, unit, with_corners=True):
    low, high = row.get("min"), row.get("max")
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}{unit}"
    elif low is not None:
        text = f"at least {number(low)}{unit}"
    elif high is not None:
        text = f"at most {number(high)}{unit}"
    else:
        raise RunError(f"row {row['name']} has no limit")
    subset = row.get("corners")
    if with_corners and subset and set(subset) != set(corners):
        text += " at " + ", ".join(name.split("_")[0] for name in subset)
    return text


def number(value, digits=None, signed=False):
    if digits is None:
        text = f"{value:g}"
    else:
        text = f"{value:.{digits}f}"
    if text.startswith("-") and float(text) == 0:
        text = text[1:]
    if signed and not text.startswith("-") and float(text) != 0:
        text = "+" + text
    return text


# ---- Cells -----------------------------------------------------------------------------

class Tables:
    def __init__(self, run, commit, not_run=(), verify=True):
        self.run = Path(run)
        if not self.run.is_dir():
            raise RunError(f"{run}: no such run folder")
        self.commit = resolve_commit(commit)
        self.configs = {name: Configuration(self.run, name, self.commit) for name in CONFIGS}
        if verify:
            for name, config in self.configs.items():
                check_inputs(config.report, name, self.commit)
        main = self.configs["sugtar"]
        self.corners = main.corners
        self.blocks = set(main.config["cells"])
        if not self.blocks:
            raise RunError("signoff/sugtar.toml lists no cells")
        known = {bench["name"] for config in self.configs.values() for bench in config.config["bench"]}
        known |= {row["figure"].split(".")[0] for config in self.configs.values()
                  for row in config.config["spec"]}
        unknown = set(not_run) - known
        if unknown:
            raise RunError(f"--not-run names no bench of the configurations: {', '.join(sorted(unknown))}")
        self.not_run = set(not_run)
        self.shown = set()

    # ---- one entry at one corner

    def cells(self, entry):
        config = self.configs[entry.config]
        if entry.row:
            return self.row_cells(config, entry)
        return self.printed_cells(config, entry)

    def row_cells(self, config, entry):
        row = config.row(entry.row)
        self.shown.add((config.name, entry.row))
        bench = row["figure"].split(".")[0]
        records = config.values.get(entry.row, [])
        if bench in self.not_run:
            if records:
                raise RunError(f"row {entry.row} is listed as not run (--not-run {bench}), "
                               "but the run has figures for it")
            return {corner: "not run" for corner in self.corners_of(config, entry)}
        if not records:
            item = config.item(entry.row)
            said = f" (report: {item.get('text')})" if item else ""
            raise RunError(f"row {entry.row} has no figure in {config.name}/spec/values.csv{said}; "
                           f"a bench that was not built is named with --not-run {bench}")
        cells = {}
        for corner in self.corners_of(config, entry):
            here = [(kind, value) for name, kind, value, _ in records if name == corner]
            if not here:
                raise RunError(f"row {entry.row} has no figure at {corner}")
            cells[corner] = self.reduce(entry, row, here, f"row {entry.row} at {corner}")
        return cells

    def reduce(self, entry, row, here, place):
        kinds = {kind for kind, _ in here}
        values = [value for _, value in here]
        if entry.statistic == "value":
            if kinds != {"value"} or len(values) != 1:
                raise RunError(f"{place}: one nominal figure expected, found {len(values)}")
            return number(values[0], entry.digits, entry.signed)
        if entry.statistic == "worst":
            if kinds != {"sample"}:
                raise RunError(f"{place}: sample figures expected")
            pick = worst(values, row.get("min"), row.get("max"))
            return f"{number(pick, entry.digits, entry.signed)} ({len(values)} samples)"
        if entry.statistic == "range":
            if kinds != {"3sigma"} or len(values) != 2:
                raise RunError(f"{place}: a mean -/+ 3 sigma pair expected")
            low, high = sorted(values)
            return f"{number(low, entry.digits, entry.signed)} to {number(high, entry.digits, entry.signed)}"
        raise RunError(f"{place}: unknown statistic {entry.statistic}")

    def printed_cells(self, config, entry):
        corners = self.corners_of(config, entry)
        folders = config.runs(entry.bench)
        if entry.bench in self.not_run:
            if folders:
                raise RunError(f"bench {entry.bench} is listed as not run, but the run has its folders")
            return {corner: "not run" for corner in corners}
        cells = {}
        for corner in corners:
            place = f"{entry.bench} at {corner}"
            if entry.statistic == "worst" and not entry.note:
                runs = [folder for folder in folders
                        if re.fullmatch(rf"{corner}_sample_\d+", folder.name)]
                if not runs:
                    raise RunError(f"{place}: no sample runs in {config.folder / 'spec' / entry.bench}")
                values = [printed(folder, entry.figure) for folder in runs]
                pick = worst(values, direction=entry.worst)
                cells[corner] = f"{number(pick, entry.digits, entry.signed)} ({len(values)} samples)"
                continue
            folder = config.folder / "spec" / entry.bench / corner
            if not folder.is_dir():
                raise RunError(f"{place}: no run folder {folder}")
            if entry.note:
                values = noted(folder, entry.note)
                value = worst(values, direction=entry.worst)
            else:
                value = printed(folder, entry.figure)
            if entry.limit_row:
                self.agree(config, entry, corner, value)
            cells[corner] = number(value, entry.digits, entry.signed)
        return cells

    def agree(self, config, entry, corner, value):
        """A printed figure that a row judges must equal the row's value where both exist."""
        self.shown.add((config.name, entry.limit_row))
        for name, kind, judged, _ in config.values.get(entry.limit_row, []):
            if name == corner and kind == "value" and not math.isclose(judged, value, rel_tol=1e-6,
                                                                       abs_tol=1e-9):
                raise RunError(f"{entry.bench}.{entry.figure} at {corner} is {value}, "
                               f"but row {entry.limit_row} holds {judged}")

    def corners_of(self, config, entry):
        if entry.row:
            return config.row_corners(entry.row)
        if entry.corners:
            return list(entry.corners)
        return list(config.corners)

    def limit(self, entry):
        config = self.configs[entry.config]
        name = entry.row or entry.limit_row
        if not name:
            return "none"
        text = limit_text(config.row(name), config.corners, entry.unit,
                          entry.bench not in CORNERLESS)
        if entry.stretch_row:
            self.shown.add((config.name, entry.stretch_row))
            stretch = limit_text(config.row(entry.stretch_row), config.corners, entry.unit)
            text += f" (stretch {stretch})"
        return text

    def source(self, entry):
        if entry.bench in BENCH_SOURCE:
            return BENCH_SOURCE[entry.bench]
        config = self.configs[entry.config]
        if entry.bench in self.not_run:
            return "not run"
        folders = config.runs(entry.bench)
        if not folders:
            raise RunError(f"{config.name}: no run folders of {entry.bench}")
        kinds = {bench_cells(folder, self.blocks) for folder in folders}
        if len(kinds) > 1:
            raise RunError(f"{config.name}: {entry.bench} ran on different netlists at different corners")
        extracted, schematic = kinds.pop()
        if not extracted and not schematic:
            raise RunError(f"{config.name}: {entry.bench} lists no cells")
        if not extracted:
            return "schematic"
        if not schematic:
            return "extracted"
        return "extracted + schematic"

    def netlists(self, config, bench):
        folders = config.runs(bench)
        if not folders:
            raise RunError(f"{config.name}: no run folders of {bench}")
        return bench_cells(folders[0], self.blocks)


# ---- reStructuredText -------------------------------------------------------------------

def escape(text):
    return re.sub(r"([\\*`|])", r"\\\1", text)


def list_table(intro, header, rows, widths=None):
    lines = [intro, "", ".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for record in [header] + rows:
        for index, cell in enumerate(record):
            if not str(cell).strip():
                raise RunError(f"blank cell in the table that begins {intro!r}")
            lines.append(("   * - " if index == 0 else "     - ") + str(cell))
    return lines + [""]


def block(name, lines):
    return [f".. begin-{name}", ""] + lines + [f".. end-{name}", ""]


def short(corner):
    return corner.split("_")[0]


def topic_table(tables, intro, entries):
    corners = tables.corners
    header = ["Parameter", "Limit"] + [f"``{corner}``" for corner in corners] + ["Source", "Bench"]
    rows = []
    for entry in entries:
        cells = tables.cells(entry)
        unit = f" ({entry.unit})" if entry.unit else ""
        bench = f"``{entry.bench}``"
        if entry.config != "sugtar":
            bench += f" (``{entry.config}.toml``)"
        rows.append([entry.label + unit, tables.limit(entry)]
                    + [cells.get(corner, "n/a") for corner in corners]
                    + [tables.source(entry), bench])
    widths = [28, 14] + [12] * len(corners) + [12, 12]
    return list_table(intro, header, rows, widths)


def logic_table(tables):
    rows = []
    for entry in LOGIC:
        cells = tables.cells(entry)
        if len(cells) != 1:
            raise RunError(f"row {entry.row} should stand at one corner")
        unit = f" ({entry.unit})" if entry.unit else ""
        rows.append([entry.label + unit, tables.limit(entry), next(iter(cells.values())),
                     tables.source(entry), f"``{entry.bench}``"])
    return list_table("The table lists the controller's figures, which no corner bears on.",
                      ["Parameter", "Limit", "Figure", "Source", "Bench"], rows)


def layout_table(tables):
    rows = []
    for cell in DRAWN:
        config = tables.configs[cell]
        figures = config.report["figures"]
        for key in (f"{cell}.area_um2", f"{cell}.wiring_fF"):
            if key not in figures:
                raise RunError(f"{cell}/report.json has no figure {key}")
        statuses = []
        for check in ("drc", "lvs"):
            status = config.report["checks"].get(check, {}).get("status")
            if status is None:
                raise RunError(f"{cell}/report.json has no {check} check")
            statuses.append(status)
        rows.append([f"``{cell}``", number(figures[f"{cell}.area_um2"], 1),
                     number(figures[f"{cell}.wiring_fF"], 1), statuses[0], statuses[1],
                     config.report["verdict"]])
    return list_table("The table lists each drawn block's area and wiring capacitance from its "
                      "extracted layout, with the verdicts of its own configuration.",
                      ["Block", "Area (um2)", "Wiring (fF)", "DRC", "LVS", "Verdict"], rows)


def netlist_table(tables):
    config = tables.configs["sugtar"]
    benches = [bench["name"] for bench in config.config["bench"]]
    rows = []
    for bench in benches:
        if bench in BENCH_SOURCE or bench in tables.not_run:
            continue
        extracted, schematic = tables.netlists(config, bench)
        rows.append([f"``{bench}``", ", ".join(sorted(extracted)) or "none",
                     ", ".join(sorted(schematic)) or "none"])
    return list_table("The table lists the netlist of every block in each bench of the run, "
                      "as the run's own cell files name them.",
                      ["Bench", "Extracted (capacitance only)", "Schematic"], rows)


def open_rows(tables):
    config = tables.configs["sugtar"]
    rows = []
    for item in config.report["checks"].get("spec", {}).get("items", []):
        if item.get("status") != "fail":
            continue
        name = item.get("name")
        if name not in config.rows:
            continue
        row = config.rows[name]
        bench = row["figure"].split(".")[0]
        records = config.values.get(name, [])
        if bench in tables.not_run or not records:
            figures = "not run"
        else:
            values = [value for _, _, value, _ in records]
            low, high = row.get("min"), row.get("max")
            bad = worst(values, low, high)
            good = best(values, low, high)
            where = [corner for corner, _, value, _ in records if value == bad][0]
            unit = f" {row.get('unit')}" if row.get("unit") else ""
            figures = f"worst {bad:.4g}{unit} at ``{where}``, best {good:.4g}{unit}"
        reason = item.get("pending") or item.get("text") or "no reason given"
        rows.append([f"``{name}``", limit_text(row, config.corners, row.get("unit", ""),
                                               bench not in CORNERLESS),
                     figures, escape(reason)])
    for note in config.report["checks"].get("spec", {}).get("notes", []):
        match = re.match(r"stretch row (\w+), ((?:not )?\w+[^:]*): (.*)", note)
        if match and match[2] != "met":
            row = config.row(match[1])
            rows.append([f"``{match[1]}`` (stretch)", limit_text(row, config.corners, row.get("unit", "")),
                         escape(match[3]), "a stretch row, printed and gating nothing"])
    if not rows:
        return ["Every row of the run is met.", ""]
    return list_table("The table lists every row that the run did not meet, with the reason "
                      "that the pending list gives.",
                      ["Row", "Limit", "Figures", "Reason"], rows, [14, 14, 22, 50])


def parts_table(tables):
    parts = pending_parts(tables.commit)
    if not parts:
        return ["Every part of the specification is built.", ""]
    return list_table("The table lists the parts of the specification that the pending list "
                      "names as not built yet.",
                      ["Part", "Reason"], [[f"``{key}``", escape(reason)] for key, reason in parts],
                      [20, 80])


def provenance(tables, label):
    verdicts = ", ".join(f"``signoff/{name}.toml`` {config.report['verdict']}"
                         for name, config in tables.configs.items())
    text = (f"The figures were typed out by ``scripts/datasheet_tables.py`` from {label} "
            f"of commit {tables.commit[:7]} on the four configurations ({verdicts}). A cell "
            "reads n/a at a corner where the row or bench is not run by design.")
    if tables.not_run:
        text += (" The run had no bench " + ", ".join(f"``{bench}``" for bench in sorted(tables.not_run))
                 + ", so its figures read not run.")
    return [text, ""]


def render(tables, label=""):
    label = label or f"the sign-off run in {tables.run}"
    lines = [
        ".. Generated file: do not edit.",
        f".. Typed out by scripts/datasheet_tables.py from {label} of commit",
        f".. {tables.commit} (signoff/sugtar.toml and the block configurations",
        f".. {', '.join(f'signoff/{cell}.toml' for cell in DRAWN)}).",
        "",
    ]
    lines += block("provenance", provenance(tables, label))
    for name, intro, entries in TOPICS:
        lines += block(name, topic_table(tables, intro, entries))
    lines += block("logic", logic_table(tables))
    lines += block("layout", layout_table(tables))
    lines += block("netlists", netlist_table(tables))
    lines += block("open-rows", open_rows(tables))
    lines += block("open-parts", parts_table(tables))
    return "\n".join(lines)


def unshown(tables):
    """Rows of the configurations that no table shows."""
    missing = []
    for name, config in tables.configs.items():
        for row in config.rows:
            if (name, row) not in tables.shown:
                missing.append(f"{name}:{row}")
    return missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet tables from a sign-off run")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff"))
    parser.add_argument("--commit", default="")
    parser.add_argument("--label", default="", help="words that name the run, such as 'the CI run'")
    parser.add_argument("--not-run", action="append", default=[], metavar="BENCH")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet_tables.rst"))
    arguments = parser.parse_args(argv)
    try:
        tables = Tables(arguments.run, arguments.commit, arguments.not_run)
        text = render(tables, arguments.label.strip())
    except RunError as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    for row in unshown(tables):
        print(f"datasheet_tables: row {row} is in no table", file=sys.stderr)
    print(f"datasheet_tables: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
