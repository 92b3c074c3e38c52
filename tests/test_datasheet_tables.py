# =============================================================================
# test_datasheet_tables.py : datasheet tables from a fake sign-off run
# =============================================================================

import csv
import json
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_tables as tables  # noqa: E402

RUN = Path(__file__).parent / "cases" / "datasheet_run"
NOT_BUILT = ["--not-run", "model_enob", "--not-run", "model_agree", "--not-run", "flow"]


def render(run, *options):
    """Exit status and text of the tables from a run folder (a copy of the fake run)."""
    out = run.parent / "tables.rst"
    status = tables.main(["--run", str(run), "--commit", "HEAD", "--out", str(out), *options])
    return status, out.read_text() if status == 0 else ""


def copy_run(tmp_path):
    return Path(shutil.copytree(RUN, tmp_path / "run"))


def table_rows(text, block):
    """Rows of the list-table between a block's markers, as lists of cells."""
    part = text.split(f".. begin-{block}")[1].split(f".. end-{block}")[0]
    rows = []
    for line in part.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
    return rows


def row_of(text, block, label, index=0):
    found = [row for row in table_rows(text, block) if row[0] == label]
    assert found, f"no row {label!r} in {block}"
    return found[index]


def drop_rows(run, names):
    path = run / "sugtar" / "spec" / "values.csv"
    with open(path, newline="") as handle:
        records = [record for record in csv.reader(handle) if record[0] not in names]
    with open(path, "w", newline="") as handle:
        csv.writer(handle).writerows(records)


# ---- Known values in their cells --------------------------------------------------------

def test_known_values_land_in_their_cells(tmp_path):
    status, text = render(copy_run(tmp_path))
    assert status == 0
    fit = row_of(text, "converter", "Fit error of the 8 calibrated DC codes (LSB)", 1)
    assert fit[2:5] == ["0.50", "0.90", "0.40"]
    assert fit[1] == "at most 2 LSB"
    low = row_of(text, "comparator", "Threshold error at -1/4 FS, mean -/+ 3 sigma (mV)")
    assert low[2:5] == ["-9.00 to +4.50", "-3.50 to +12.50", "-14.50 to -2.50"]
    assert low[5] == "extracted"
    power = row_of(text, "power", "Analog power over the sine (VDDA and VREF) (uW)")
    assert power[1:5] == ["at most 60 uW at tt", "57.5", "53.0", "72.0"]
    assert power[5] == "extracted + schematic"
    powerdown = row_of(text, "power", "Power-down current (VDDA and VREF) (nA)")
    assert powerdown[2:5] == ["n/a", "n/a", "570.0"]
    assert row_of(text, "layout", "``tcc_stage``")[1:3] == ["5000.0", "477.5"]


def test_model_and_flow_figures_are_read_when_present(tmp_path):
    status, text = render(copy_run(tmp_path))
    assert status == 0
    enob = row_of(text, "converter", "ENOB after calibration, worst sample (bit)")
    assert enob[2:5] == ["9.10 (2 samples)", "9.05 (2 samples)", "9.35 (2 samples)"]
    assert enob[5] == "model"
    dnl = row_of(text, "converter", "DNL, worst sample (LSB)")
    assert dnl[2:5] == ["-0.45 (2 samples)", "+0.25 (2 samples)", "+0.15 (2 samples)"]
    assert row_of(text, "logic", "Setup slack, slow corner (ns)")[2] == "+1.250"


def test_block_configurations_name_their_schematic_neighbours(tmp_path):
    status, text = render(copy_run(tmp_path))
    assert status == 0
    stage = row_of(text, "comparator", "Stage gain, stage configuration")
    assert stage[2:5] == ["6.35", "5.75", "11.70"]
    assert stage[5] == "extracted + schematic"


def test_open_rows_come_from_the_report(tmp_path):
    status, text = render(copy_run(tmp_path))
    assert status == 0
    noise = row_of(text, "open-rows", "``tcc_noise``")
    assert noise[2] == "worst 340 uV at ``ss_1v62_m40c``, best 315 uV"
    assert noise[3] == "noise above its budget, made up"
    assert row_of(text, "open-rows", "``enob_stretch`` (stretch)")


# ---- Worst over samples --------------------------------------------------------------------

def test_worst_of_a_max_row_is_the_largest():
    assert tables.worst([6.2, 8.8, 7.1], high=10) == 8.8
    assert tables.worst([7.1, 8.8, 6.2], high=10) == 8.8


def test_worst_of_a_min_row_is_the_smallest():
    assert tables.worst([9.3, 9.05, 9.2], low=9.0) == 9.05
    assert tables.worst([9.2, 9.05, 9.3], low=9.0) == 9.05


def test_worst_of_a_two_sided_row_is_nearest_a_limit():
    assert tables.worst([-40.0, 30.0], low=-45, high=45) == -40.0
    assert tables.worst([30.0, -40.0], low=-45, high=45) == -40.0
    assert tables.worst([0.5, -0.45], direction="absmax") == 0.5
    assert tables.worst([-0.45, 0.3], direction="absmax") == -0.45


def test_worst_sample_does_not_follow_file_order(tmp_path):
    run = copy_run(tmp_path)
    path = run / "sugtar" / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + lines[1:][::-1]) + "\n")
    status, text = render(run)
    assert status == 0
    decision = row_of(text, "comparator", "Decision time at 1 LSB, worst sample (ns)")
    assert decision[2:5] == ["6.40 (3 samples)", "8.80 (3 samples)", "6.10 (3 samples)"]


# ---- Benches not run ----------------------------------------------------------------------------

def remove_model_and_flow(run):
    drop_rows(run, {"enob", "enob_stretch", "model_agreement", "flow_violations", "flow_setup_slow",
                    "flow_hold_slow", "flow_setup_fast", "flow_hold_fast"})
    shutil.rmtree(run / "sugtar" / "spec" / "model_enob")


def test_absent_model_fails_without_the_option(tmp_path, capsys):
    run = copy_run(tmp_path)
    remove_model_and_flow(run)
    status, _ = render(run)
    assert status == 1
    assert "--not-run model_enob" in capsys.readouterr().err


def test_absent_model_reads_not_run_in_words(tmp_path):
    run = copy_run(tmp_path)
    remove_model_and_flow(run)
    status, text = render(run, *NOT_BUILT)
    assert status == 0
    for label in ("ENOB after calibration, worst sample (bit)", "SINAD after calibration, worst sample (dB)"):
        assert row_of(text, "converter", label)[2:5] == ["not run"] * 3
    assert row_of(text, "logic", "Routing and antenna violations")[2] == "not run"
    assert "``model_enob``" in text.split(".. begin-provenance")[1].split(".. end-provenance")[0]


def test_not_run_option_with_figures_present_fails(tmp_path, capsys):
    status, _ = render(copy_run(tmp_path), "--not-run", "model_enob")
    assert status == 1
    assert "listed as not run" in capsys.readouterr().err


def test_unknown_bench_in_the_option_fails(tmp_path):
    status, _ = render(copy_run(tmp_path), "--not-run", "model_enb")
    assert status == 1


# ---- Missing or garbled input ------------------------------------------------------------------

def test_missing_row_fails(tmp_path, capsys):
    run = copy_run(tmp_path)
    drop_rows(run, {"hold_droop"})
    status, _ = render(run)
    assert status == 1
    assert "hold_droop" in capsys.readouterr().err


def test_missing_corner_fails(tmp_path):
    run = copy_run(tmp_path)
    path = run / "sugtar" / "spec" / "values.csv"
    lines = [line for line in path.read_text().splitlines()
             if not (line.startswith("conversion,") and "ss_1v62_m40c" in line)]
    path.write_text("\n".join(lines) + "\n")
    assert render(run)[0] == 1


def test_missing_printed_figure_fails(tmp_path, capsys):
    run = copy_run(tmp_path)
    log = run / "sugtar" / "spec" / "tcc_noise" / "tt_1v80_27c" / "run.log"
    log.write_text(re.sub(r"power_uw = .*\n", "", log.read_text()))
    assert render(run)[0] == 1
    assert "power_uw is not printed" in capsys.readouterr().err


@pytest.mark.parametrize("value", ["abc", "nan", ""])
def test_garbled_value_fails(tmp_path, value):
    run = copy_run(tmp_path)
    path = run / "sugtar" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("lsb_size,\"tt_1v80_27c\",0.003", f"lsb_size,\"tt_1v80_27c\",{value}"))
    assert render(run)[0] == 1


def test_figure_printed_with_two_values_fails(tmp_path):
    run = copy_run(tmp_path)
    log = run / "sugtar" / "spec" / "cdac_lsb" / "ss_1v62_m40c" / "run.log"
    log.write_text(log.read_text() + "leak_na = 5.0\n")
    assert render(run)[0] == 1


def test_printed_figure_against_its_row_fails_when_they_differ(tmp_path, capsys):
    run = copy_run(tmp_path)
    log = run / "sugtar" / "spec" / "power" / "tt_1v80_27c" / "run.log"
    log.write_text(log.read_text().replace("analog_uw = 57.5", "analog_uw = 28.75"))
    assert render(run)[0] == 1
    assert "analog_power" in capsys.readouterr().err


def test_missing_report_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "tcc_latch" / "report.json").unlink()
    assert render(run)[0] == 1


def test_missing_run_fails(tmp_path):
    assert render(tmp_path / "nothing")[0] == 1


def test_commit_is_required(tmp_path, capsys):
    status = tables.main(["--run", str(copy_run(tmp_path)), "--out", str(tmp_path / "t.rst")])
    assert status == 1
    assert "--commit" in capsys.readouterr().err


def test_inputs_that_differ_from_the_commit_fail(tmp_path, capsys):
    run = copy_run(tmp_path)
    path = run / "sugtar" / "report.json"
    report = json.loads(path.read_text())
    report["inputs"]["signoff/sugtar.limits.toml"] = "f" * 64
    path.write_text(json.dumps(report))
    assert render(run)[0] == 1
    assert "differ from commit" in capsys.readouterr().err
