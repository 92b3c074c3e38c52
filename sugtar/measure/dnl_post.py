# =============================================================================
# dnl_post.py : fine DAC DNL from the measured half weights
# =============================================================================
"""Worst DNL of the fine search, built from the weight of every DAC half.

dac_dnl.sp writes dac_weights.txt, for bits 8 to 0 in turn the halves moved by
DUP (pb, na) and then by DDN (pa, nb). A half's weight is its top plate's step
over VREF/2048, so an ideal half of a 128 LSB bit reads 128.

A DUP move lowers the input-referred level by u_k = (pb_k + na_k) / 2 LSB, and a
DDN move raises it by n_k = (pa_k + nb_k) / 2 LSB. The fine search starts at the
quarter's centre and decides bits 7 to 0. A decision compares the input with the
present level, then moves by +n_k when the input is above and by -u_k when it is
below. The ninth comparison, after the bit 0 move, gives the last half code. Every
comparison of the search tree is a code transition, 511 in all, taken in the
tree's in-order. DNL of each inner code is its width over the mean width of the
510 inner codes (end to end, so gain error drops out) minus one. The redundant
bit 8 shifts every level of a quarter alike, so it is left out of the DNL; its
weights are checked for presence only.
"""

import sys

import numpy as np

from . import MeasureError
from .bench import main
from .waves import read_column

BITS = 9
FINE_BITS = 8
HALVES = ("pb", "na", "pa", "nb")
IDEAL = [128, 128, 64, 32, 16, 8, 4, 2, 1]  # bit 8 down to bit 0


def read_weights(path):
    """Half weights as {half: array indexed by bit}."""
    values = read_column(path, BITS * len(HALVES))
    table = values.reshape(BITS, len(HALVES))
    weights = {half: np.zeros(BITS) for half in HALVES}
    for row, bit in enumerate(range(BITS - 1, -1, -1)):
        for column, half in enumerate(HALVES):
            weights[half][bit] = table[row, column]

    # A half that is off by half its weight is a wiring or bench fault, not mismatch
    for half in HALVES:
        for bit in range(BITS):
            ideal = IDEAL[BITS - 1 - bit]
            if not 0.5 * ideal < weights[half][bit] < 1.5 * ideal:
                raise MeasureError(f"{path}: half {half}{bit} weighs "
                                   f"{weights[half][bit]:.4g}, ideal {ideal}")
    return weights


def transitions(up, down):
    """Code transitions of the fine search, in code order, in LSB."""
    levels = []

    def visit(level, bit):
        if bit < 0:
            levels.append(level)
            return
        visit(level - up[bit], bit - 1)
        levels.append(level)
        visit(level + down[bit], bit - 1)

    visit(0.0, FINE_BITS - 1)
    return np.array(levels)


def dnl(levels):
    widths = np.diff(levels)
    mean_width = (levels[-1] - levels[0]) / len(widths)
    if mean_width <= 0:
        raise MeasureError("the fine search spans no range")
    return widths / mean_width - 1


def measure(folder):
    weights = read_weights(folder / "dac_weights.txt")
    up = (weights["pb"] + weights["na"]) / 2
    down = (weights["pa"] + weights["nb"]) / 2
    errors = dnl(transitions(up, down))
    worst = int(np.argmax(np.abs(errors)))
    notes = [f"note: worst DNL {errors[worst]:+.4f} LSB at inner code {worst + 1}"
             f" of {len(errors)}"]
    return {"dnl_lsb": float(np.abs(errors[worst]))}, notes


if __name__ == "__main__":
    sys.exit(main(measure))
