# =============================================================================
# test_cal_drift.py : known answers for the kept-threshold drift
# =============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import cal_drift  # noqa: E402
from datasheet_tables import RunError  # noqa: E402


def sweep(run, name, points, vref=1.0):
    """Fake tcc_threshold runs of one sweep: {setting: (low, mid, high) in mV}."""
    for value, (low, mid, high) in points.items():
        folder = run / name / "spec" / "tcc_threshold" / f"tt_1v80_27c_{name}_{value}"
        folder.mkdir(parents=True)
        temp, vdd = (value, 1.8) if name == "temp" else (27, value)
        (folder / "run.sp").write_text(f"* deck\n.temp {temp}\n.param vdd=1.8 vref=1.0 vcm=0.9\n"
                                       f".param vdd={vdd}\n.param vref={vref}\n")
        (folder / "run.log").write_text(f"err_low_mv = {low}\nerr_mid_mv = {mid}\nerr_high_mv = {high}\n")
    return run


def linear(slope_low, slope_high, settings, reference):
    return {value: (slope_low * (value - reference), 0.0, slope_high * (value - reference))
            for value in settings}


def make_run(tmp_path, temp_slope=(0.1, -0.05), vdd_slope=(-10.0, 5.0)):
    sweep(tmp_path, "temp", linear(*temp_slope, [-40.0, 27.0, 85.0], 27.0))
    sweep(tmp_path, "vdd", linear(*vdd_slope, [1.62, 1.8, 1.98], 1.8))
    return tmp_path


# ---- Known answers ----------------------------------------------------------------

def test_half_lsb_step_of_a_linear_drift(tmp_path):
    results = cal_drift.analyse(make_run(tmp_path))
    # 0.488 mV at 0.1 mV/C is 4.88 C; at -10 mV/V it is 48.8 mV
    width, _, _ = results["temp"]["steps"]["err_low_mv"]
    assert width == pytest.approx(4.9, abs=0.11)
    width, _, _ = results["temp"]["steps"]["err_high_mv"]
    assert width == pytest.approx(9.8, abs=0.11)
    width, _, _ = results["vdd"]["steps"]["err_low_mv"]
    assert width == pytest.approx(0.0488, abs=0.001)
    assert results["temp"]["limit"] == pytest.approx(1000 / 2048)


def test_step_follows_the_steepest_segment():
    # flat from 0 to 50, then 1 mV over 10 C: the half-LSB step is 4.88 C, not 50
    width, start, end = cal_drift.smallest_step([0, 50, 60], [0.0, 0.0, 1.0], 0.488, 0.01)
    assert width == pytest.approx(4.88, abs=0.011)
    assert start >= 50 and end <= 60


def test_sign_of_the_drift_sets_the_move_not_the_step(tmp_path):
    results = cal_drift.analyse(make_run(tmp_path, temp_slope=(-0.1, 0.05)))
    assert results["temp"]["steps"]["err_low_mv"][0] == pytest.approx(4.9, abs=0.11)
    text = cal_drift.render(results, "abc1234", tmp_path)
    assert "   * - -40\n     - +6.70" in text


def test_rule_names_the_smaller_step(tmp_path):
    text = cal_drift.step_text("temp", cal_drift.analyse(make_run(tmp_path))["temp"])
    assert " is 4 C, at -1/4 FS " in text


def test_no_drift_says_so(tmp_path):
    results = cal_drift.analyse(make_run(tmp_path, temp_slope=(0.0, 0.0)))
    assert cal_drift.step_text("temp", results["temp"]).startswith("No temperature change")


# ---- Missing or garbled input -------------------------------------------------------------

def test_missing_log_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "vdd" / "spec" / "tcc_threshold" / "tt_1v80_27c_vdd_1.62" / "run.log").unlink()
    with pytest.raises(RunError):
        cal_drift.analyse(run)


def test_deck_that_disagrees_with_its_folder_fails(tmp_path):
    run = make_run(tmp_path)
    deck = run / "temp" / "spec" / "tcc_threshold" / "tt_1v80_27c_temp_85.0" / "run.sp"
    deck.write_text(deck.read_text().replace(".temp 85.0", ".temp 27"))
    with pytest.raises(RunError):
        cal_drift.analyse(run)


def test_one_point_is_not_a_sweep(tmp_path):
    sweep(tmp_path, "temp", {27.0: (0.0, 0.0, 0.0)})
    sweep(tmp_path, "vdd", linear(1, 1, [1.62, 1.8], 1.8))
    with pytest.raises(RunError):
        cal_drift.analyse(tmp_path)


def test_missing_run_fails_with_exit_status(tmp_path):
    assert cal_drift.main(["--run", str(tmp_path), "--commit", "abc", "--out", str(tmp_path / "d.rst")]) == 1


def test_commit_is_required(tmp_path):
    assert cal_drift.main(["--run", str(make_run(tmp_path)), "--out", str(tmp_path / "d.rst")]) == 1
