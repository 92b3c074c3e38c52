# =============================================================================
# test_devices.py : kit devices of the analog netlists
# =============================================================================

from pathlib import Path

import pytest

from sugtar.measure.netlist import logical_lines

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

ALLOWED = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__cap_mim_m3_1",
}


def kit_models(path):
    """Kit models named by the instance lines of a SPICE file."""
    models = []
    for line in logical_lines(path):
        if not line.lstrip().startswith("."):
            models += [word for word in line.split() if word.startswith("sky130_")]
    return models


def foreign_models(path):
    models = kit_models(path)
    if not models:
        raise ValueError(f"{path}: no kit device")
    return sorted(set(models) - ALLOWED)


# The calibration join is still a low-threshold pair; signoff/pending lists it
# as join_regular_devices.
KNOWN_MISSES = {"sampler.sp"}


def blocks():
    for path in sorted((ROOT / "analog").glob("*.sp")):
        marks = []
        if path.name in KNOWN_MISSES:
            marks.append(pytest.mark.xfail(strict=True, reason="join on low-threshold devices"))
        yield pytest.param(path, id=path.name, marks=marks)


@pytest.mark.parametrize("path", list(blocks()))
def test_analog_blocks_use_the_specified_devices(path):
    assert foreign_models(path) == []


def test_a_low_threshold_device_is_found():
    assert foreign_models(CASES / "devices_lvt.sp") == ["sky130_fd_pr__nfet_01v8_lvt",
                                                        "sky130_fd_pr__pfet_01v8_lvt"]


def test_a_netlist_without_devices_fails():
    with pytest.raises(ValueError):
        foreign_models(CASES / "devices_none.sp")
