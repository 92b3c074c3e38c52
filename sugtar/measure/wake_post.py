# =============================================================================
# wake_post.py : first code after enable against a settled code
# =============================================================================

import sys

from . import MeasureError
from .adc_dc_post import bits, word
from .bench import logic_level, main
from .waves import crossings, read_table

PERIOD = 31.25e-9


def first_codes(time, enable, done, read_code, level):
    """The settled code before the second enable, and each later enable's first code and delay."""
    rises = crossings(time, enable, level)
    falls = crossings(time, enable, level, rising=False)
    dones = crossings(time, done, level)
    if len(rises) < 2:
        raise MeasureError(f"EN rose {len(rises)} times; a settled code and a wake need two")
    settled = dones[dones < rises[1]]
    if not len(settled):
        raise MeasureError("no settled code before the second enable")
    reference = read_code(settled[-1])
    wakes = []
    for rise in rises[1:]:
        later = dones[dones > rise]
        fall = falls[falls > rise]
        if not len(later) or len(fall) and later[0] > fall[0]:
            raise MeasureError(f"no code after the enable at {rise * 1e9:.1f} ns")
        wakes.append((later[0] - rise, read_code(later[0])))
    return reference, wakes


def measure(folder):
    names = ["time", "en", "done"] + [f"code{k}" for k in range(10)]
    table = read_table(folder / "wake_wave.txt", names)
    level = logic_level(table["en"], "EN")

    def read_code(when):
        return word(bits(table, "code", 10, when + 0.3 * PERIOD, level))

    reference, wakes = first_codes(table["time"], table["en"], table["done"], read_code, level)
    notes = [f"settled code {reference}"]
    notes += [f"wake {number}: first code {code} after {delay * 1e9:.2f} ns" for number, (delay, code) in enumerate(wakes, 1)]
    figures = {
        "first_code_ns": max(delay for delay, _ in wakes) * 1e9,
        "first_code_err_lsb": max(abs(code - reference) for _, code in wakes),
    }
    return figures, notes


if __name__ == "__main__":
    sys.exit(main(measure))
