# =============================================================================
# test_stress_measure.py : known answers for the sampler stress measurement
# =============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from sugtar.measure import MeasureError
from sugtar.measure import stress_post

CASES = Path(__file__).parent / "cases"
COLUMNS = ["time", "v(in)", "v(top)", "v(clk)", "v(vdd)", "v(xsamp.boost)", "v(xsamp.well)"]


def run_folder(folder, peaks=()):
    """A run of the two-device stand-in, flat at 0.9 V but for the given peaks."""
    time = np.linspace(0, 10e-9, 11)
    waves = {name: np.full_like(time, 0.9) for name in COLUMNS[1:]}
    waves["v(vdd)"] = np.full_like(time, 1.8)
    waves["v(clk)"] = np.zeros_like(time)
    for name, index, volts in peaks:
        waves[name][index] = volts
    rows = np.column_stack([time] + [waves[name] for name in COLUMNS[1:]])
    with open(folder / "sampler_stress.txt", "w") as out:
        out.write(" ".join(COLUMNS) + "\n")
        np.savetxt(out, rows)
    shutil.copy(CASES / "stress_run.sp", folder / "run.sp")
    return folder


@pytest.fixture(autouse=True)
def stand_in(monkeypatch):
    monkeypatch.setattr(stress_post, "SAMPLER", CASES / "stress_sampler.sp")


# ---- Known answers ----------------------------------------------------------------

def test_reads_both_devices_and_the_continued_line():
    ports, devices = stress_post.sampler_devices(CASES / "stress_sampler.sp")
    assert ports == ["VIN", "TOP", "CLK", "VDDA", "VSSA"]
    assert devices == {"XSW": ("TOP", "boost", "VIN", "well"),
                       "XUP": ("boost", "CLK", "VDDA", "VDDA")}


def test_drain_above_the_supply_is_found(tmp_path):
    # top plate at 2.0 V against the switch well at -0.1 V: 2.1 V, 300 mV over 1.8 V
    folder = run_folder(tmp_path, [("v(top)", 4, 2.0), ("v(xsamp.well)", 4, -0.1)])
    figures, notes = stress_post.measure(folder)
    assert figures["stress_v"] == pytest.approx(2.1)
    assert figures["stress_over_supply_mv"] == pytest.approx(300)
    assert "XSW, drain to bulk" in notes[0] and "at 4.00 ns" in notes[0]


def test_stress_below_the_supply_reads_negative(tmp_path):
    # the clock at 0 V against the 1.8 V supply on XUP: exactly the supply
    figures, notes = stress_post.measure(run_folder(tmp_path))
    assert figures["stress_over_supply_mv"] == pytest.approx(0)
    assert "XUP, gate to source" in notes[0]

    # a 1.0 V supply with the clock at 0.9 V leaves 0.1 V across XUP
    peaks = [(name, slot, volts) for slot in range(11)
             for name, volts in (("v(vdd)", 1.0), ("v(clk)", 0.9))]
    figures, _ = stress_post.measure(run_folder(tmp_path, peaks))
    assert figures["stress_over_supply_mv"] == pytest.approx(-900)


@pytest.mark.parametrize("peaks, volts, when", [
    ([("v(top)", 2, 2.9), ("v(xsamp.well)", 7, -1.3)], 2.2, "at 7.00 ns"),
    ([("v(top)", 2, 3.1), ("v(xsamp.well)", 7, -1.1)], 2.2, "at 2.00 ns"),
])
def test_worst_of_two_peaks_in_either_order(tmp_path, peaks, volts, when):
    figures, notes = stress_post.measure(run_folder(tmp_path, peaks))
    assert figures["stress_v"] == pytest.approx(volts)
    assert "XSW" in notes[0] and when in notes[0]


def test_bulk_to_source_counts(tmp_path):
    folder = run_folder(tmp_path, [("v(in)", 5, 1.2), ("v(xsamp.well)", 5, -1.0)])
    figures, notes = stress_post.measure(folder)
    assert figures["stress_v"] == pytest.approx(2.2)
    assert "XSW, source to bulk" in notes[0]


# ---- Bad input ----------------------------------------------------------------------

def test_missing_wave_file_fails(tmp_path):
    shutil.copy(CASES / "stress_run.sp", tmp_path / "run.sp")
    with pytest.raises(MeasureError):
        stress_post.measure(tmp_path)


def test_missing_net_fails(tmp_path):
    folder = run_folder(tmp_path)
    text = (folder / "sampler_stress.txt").read_text().replace("v(xsamp.well)", "v(xsamp.other)")
    (folder / "sampler_stress.txt").write_text(text)
    with pytest.raises(MeasureError):
        stress_post.measure(folder)


def test_garbled_wave_file_fails(tmp_path):
    folder = run_folder(tmp_path)
    lines = (folder / "sampler_stress.txt").read_text().splitlines()
    lines[3] = lines[3].replace(lines[3].split()[2], "garbled")
    (folder / "sampler_stress.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        stress_post.measure(folder)


def test_missing_instance_line_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "run.sp").write_text("Stress measurement test deck\n.end\n")
    with pytest.raises(MeasureError):
        stress_post.measure(folder)


def test_missing_sampler_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(stress_post, "SAMPLER", tmp_path / "nowhere.sp")
    with pytest.raises(MeasureError):
        stress_post.measure(run_folder(tmp_path))
