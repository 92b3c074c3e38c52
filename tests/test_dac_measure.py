# =============================================================================
# test_dac_measure.py : known answers for the DAC DNL measurement
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from sugtar.measure import MeasureError
from sugtar.measure import dnl_post

CASES = Path(__file__).parent / "cases"
IDEAL = [128, 128, 64, 32, 16, 8, 4, 2, 1]
HALVES = ("pb", "na", "pa", "nb")


def weight_file(folder, changes=()):
    """dac_weights.txt of an ideal DAC with some halves changed."""
    table = {(half, 8 - row): float(weight) for row, weight in enumerate(IDEAL) for half in HALVES}
    for half, bit, weight in changes:
        table[(half, bit)] = weight
    values = [table[(half, bit)] for bit in range(8, -1, -1) for half in HALVES]
    np.savetxt(folder / "dac_weights.txt", np.column_stack([np.arange(36), values]))
    return folder


# ---- Known answers ----------------------------------------------------------------

def test_ideal_weights_give_no_dnl(tmp_path):
    figures, _ = dnl_post.measure(weight_file(tmp_path))
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)


def test_ideal_transitions_are_one_lsb_apart():
    weights = np.array(IDEAL[::-1], dtype=float)
    levels = dnl_post.transitions(weights, weights)
    assert len(levels) == 511
    assert np.allclose(np.diff(levels), 1)
    assert levels[0] == -255 and levels[-1] == 255


def test_heavy_bit_7_widens_the_code_below_mid_scale(tmp_path):
    # u7 = 128.5: the code below level 0 is 1.5 LSB wide, the span 510.5 LSB
    figures, notes = dnl_post.measure(weight_file(tmp_path, [("pb", 7, 129.0)]))
    assert figures["dnl_lsb"] == pytest.approx(1.5 / (510.5 / 510) - 1, abs=1e-6)
    assert "+0.4985" in notes[0] and "code 255 " in notes[0]


def test_ddn_half_error_lands_above_mid_scale(tmp_path):
    figures, notes = dnl_post.measure(weight_file(tmp_path, [("nb", 7, 129.0)]))
    assert figures["dnl_lsb"] == pytest.approx(0.4985, abs=1e-3)
    assert "code 256 " in notes[0]


def test_light_bit_7_gives_negative_dnl(tmp_path):
    figures, notes = dnl_post.measure(weight_file(tmp_path, [("na", 7, 127.0)]))
    assert figures["dnl_lsb"] == pytest.approx(1 - 0.5 / (509.5 / 510), abs=1e-6)
    assert "-0.49" in notes[0]


# u7 = 128.5 and u6 = 64.2, then u7 = 128.2 and u6 = 64.5; the span is 510.7 LSB.
# A heavy u6 also leaves the code above level 0 only 0.5 LSB wide.
@pytest.mark.parametrize("changes, expected", [
    ([("pb", 7, 129.0), ("pb", 6, 64.4)], 1.5 * 510 / 510.7 - 1),
    ([("pb", 7, 128.4), ("pb", 6, 65.0)], 1 - 0.5 * 510 / 510.7),
])
def test_worst_of_two_errors_in_either_order(tmp_path, changes, expected):
    figures, _ = dnl_post.measure(weight_file(tmp_path, changes))
    assert figures["dnl_lsb"] == pytest.approx(expected, abs=1e-6)


def test_bit_8_is_left_out(tmp_path):
    figures, _ = dnl_post.measure(weight_file(tmp_path, [("pa", 8, 140.0)]))
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)


# ---- Bad input ----------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        dnl_post.measure(tmp_path)


def test_short_file_fails(tmp_path):
    np.savetxt(tmp_path / "dac_weights.txt", np.column_stack([np.arange(35), np.ones(35)]))
    with pytest.raises(MeasureError):
        dnl_post.measure(tmp_path)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "dac_weights.txt").write_text((CASES / "garbled_wave.txt").read_text())
    with pytest.raises(MeasureError):
        dnl_post.measure(tmp_path)


def test_half_twice_its_weight_fails(tmp_path):
    with pytest.raises(MeasureError):
        dnl_post.measure(weight_file(tmp_path, [("na", 5, 64.0)]))
