# =============================================================================
# test_datasheet_plots.py : data behind the datasheet curves
# =============================================================================

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots as plots  # noqa: E402
from datasheet_tables import RunError  # noqa: E402

RUN = Path(__file__).parent / "cases" / "datasheet_run"
CORNERS = ["tt_1v80_27c", "ss_1v62_m40c", "ff_1v98_85c"]


def test_threshold_samples_by_corner():
    samples = plots.threshold_samples(RUN, CORNERS)
    assert list(samples) == CORNERS
    assert np.allclose(samples["ss_1v62_m40c"]["err_high_mv"], [-10.0, -11.0, -9.0])
    assert np.allclose(samples["ff_1v98_85c"]["err_low_mv"], [-8.0, -9.0, -7.0])


def test_missing_corner_of_samples_fails(tmp_path):
    run = Path(shutil.copytree(RUN, tmp_path / "run"))
    for folder in (run / "sugtar" / "spec" / "tcc_threshold").glob("ff_1v98_85c_sample_*"):
        shutil.rmtree(folder)
    with pytest.raises(RunError):
        plots.threshold_samples(run, CORNERS)


def test_missing_threshold_figure_fails(tmp_path):
    run = Path(shutil.copytree(RUN, tmp_path / "run"))
    log = run / "sugtar" / "spec" / "tcc_threshold" / "tt_1v80_27c_sample_2" / "run.log"
    log.write_text(log.read_text().replace("err_mid_mv", "err_mid"))
    with pytest.raises(RunError):
        plots.threshold_samples(run, CORNERS)


def test_power_bars_and_remainder():
    bars, total = plots.power_by_block(RUN)
    values = {name: value for name, _, value in bars}
    assert total == pytest.approx(57.5)
    assert values["comparator"] == pytest.approx(36.3)
    assert values["sampler"] == pytest.approx(4.2)
    assert values["DAC"] == pytest.approx(15.4 - 4.2)
    assert values["remainder"] == pytest.approx(57.5 - 36.3 - 15.4)


def test_power_that_is_not_positive_fails(tmp_path):
    run = Path(shutil.copytree(RUN, tmp_path / "run"))
    log = run / "sugtar" / "spec" / "sampler_sfdr" / "tt_1v80_27c" / "run.log"
    log.write_text(log.read_text().replace("power_uw = 4.2", "power_uw = -4.2"))
    with pytest.raises(RunError):
        plots.power_by_block(run)
