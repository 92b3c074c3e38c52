# =============================================================================
# bench.py : shared entry point of the bench post scripts
# =============================================================================

import os
import sys
from pathlib import Path

from . import MeasureError


def run_folder(argv):
    """The run folder: the first argument, else $SIGNOFF_DIR."""
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: give one or set SIGNOFF_DIR")
    return Path(folder)


def main(measure):
    """Print the figures that measure(folder) returns; exit 1 when it can't."""
    try:
        figures, notes = measure(run_folder(sys.argv))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in notes:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def logic_level(column, name):
    """Half the swing of a logic signal, which must toggle in the record."""
    low, high = float(column.min()), float(column.max())
    if high - low < 0.5:
        raise MeasureError(f"{name} never toggles (from {low:.3g} to {high:.3g} V)")
    return (low + high) / 2
