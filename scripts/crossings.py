#!/usr/bin/env python3
# ==============================================================================
# crossings.py : block benches at the crossings of the ranges
# ==============================================================================
"""Run each block's shortest benches once at every corner of scripts/crossings.toml
and write doc/crossings.rst with the figures and row verdicts that signoff printed.

python3 scripts/crossings.py [--jobs N]
"""

import argparse
import datetime
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "scripts/crossings.toml"
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.rst"

# ---- Benches a block --------------------------------------------------------------
BLOCKS = [
    ("Sampler", ["hold_droop", "sampler_sfdr", "sampler_stress"]),
    ("TCC stage and latch", ["tcc_noise", "tcc_threshold"]),
    ("Capacitor DAC", ["cdac_lsb"]),
    ("Reference and clock generator, whole core in power-down", ["powerdown"]),
]


def corners():
    with open(ROOT / CONFIG, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def run(bench, corner):
    """One signoff sim of one bench at one corner, nominal devices."""
    folder = OUT / bench / corner
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "-j", "1", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures, rows = "", []
    for line in result.stdout.splitlines():
        if line.startswith(f"{bench} {corner}:"):
            figures = line.split(":", 1)[1].strip()
        elif line.startswith("row "):
            rows.append(line[4:].strip())
    failed = result.returncode != 0 or not figures
    return {"bench": bench, "corner": corner, "figures": figures or "no figures printed",
            "rows": rows, "failed": failed, "status": result.returncode}


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def write_doc(results, names):
    today = datetime.date.today().isoformat()
    lines = [
        "==========================",
        "Sugtar crossings of ranges",
        "==========================",
        "",
        "Each block's shortest benches were run once on the schematics with nominal",
        "devices at the corners where the specification's ranges cross, by",
        f"``make crossings`` on commit {commit()} ({today}). The corners are defined in",
        "``scripts/crossings.toml``. Rows with mismatch samples are not formed here",
        "(one run, nominal devices), so their figures are printed without a verdict.",
        "Every other row of a bench is formed at the corner given, including rows",
        "that the sign-off judges at one corner only (``tcc_gain_typical``, at tt).",
        "",
        "1. Corners",
        "==========",
        "",
        "The table lists the crossing corners.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Process, supply, temperature, passives",
    ]
    with open(ROOT / CONFIG, "rb") as handle:
        for corner in tomllib.load(handle)["corner"]:
            lines += [f"   * - ``{corner['name']}``",
                      f"     - {corner['process']}, {corner['vdd']} V, {corner['temp']} C, "
                      f"resistors {corner['res']}, MIM {corner['cap']}"]
    lines.append("")

    for number, (block, benches) in enumerate(BLOCKS, start=2):
        title = f"{number}. {block}"
        lines += [title, "=" * len(title), ""]
        for bench in benches:
            lines += [f"The table lists what ``{bench}`` printed at each crossing.", "",
                      ".. list-table::", "   :header-rows: 1", "   :widths: 20 50 30", "",
                      "   * - Corner", "     - Figures", "     - Rows"]
            for corner in names:
                item = results[(bench, corner)]
                verdict = "; ".join(item["rows"]) or "none formed"
                if item["failed"]:
                    verdict = f"run failed (exit {item['status']}); " + verdict
                lines += [f"   * - ``{corner}``", f"     - {item['figures']}", f"     - {verdict}"]
            lines.append("")
    DOC.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    jobs = parser.parse_args().jobs
    names = corners()
    plan = [(bench, corner) for _, benches in BLOCKS for bench in benches for corner in names]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(lambda item: run(*item), plan))
    results = {(item["bench"], item["corner"]): item for item in done}
    write_doc(results, names)
    failures = [item for item in done if item["failed"]]
    for item in failures:
        print(f"crossings: {item['bench']} at {item['corner']} failed", file=sys.stderr)
    print(f"crossings: {len(done) - len(failures)} of {len(done)} runs printed figures; see {DOC}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
