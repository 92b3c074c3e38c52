# =============================================================================
# model_budget.py : ENOB with each model error term switched off
# =============================================================================
"""Usage: python3 -m sugtar.model_budget RUN_FOLDER [RUN_FOLDER ...]

Rebuilds the model from the block figures that a model_enob run saved in
model.json, and prints its ENOB as run and with each error term switched off
in turn, with the same seeds. The term whose removal gains most costs most."""

import json
import sys
from pathlib import Path

from . import blocks, model
from .measure import MeasureError


def budget(folder, temp_c):
    path = Path(folder) / "model.json"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    figures = json.loads(path.read_text()).get("figures")
    if not isinstance(figures, dict):
        raise MeasureError(f"{path}: no block figures")
    converter = blocks.converter_from(figures, temp_c)
    rows = {"as run": model.sine_test(converter).enob_bits}
    for term in model.TERMS:
        rows[f"without {term}"] = model.sine_test(model.without(converter, term)).enob_bits
    return rows


def corner_temperature(folder):
    """The corner's temperature, from the run folder's name."""
    name = Path(folder).name
    for corner, temp_c in (("tt_1v80_27c", 27.0), ("ss_1v62_m40c", -40.0), ("ff_1v98_85c", 85.0)):
        if name.startswith(corner):
            return temp_c
    raise MeasureError(f"{folder}: not a run folder of a known corner")


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        for folder in argv[1:]:
            rows = budget(folder, corner_temperature(folder))
            print(f"{Path(folder).name}")
            for name, enob in rows.items():
                print(f"  {name:28s} {enob:6.3f} bit")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
