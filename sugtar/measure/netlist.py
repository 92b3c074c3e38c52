# =============================================================================
# netlist.py : logical lines of a SPICE file
# =============================================================================

from pathlib import Path

from . import MeasureError


def logical_lines(path):
    """Lines of a SPICE file with + continuations joined and comments dropped."""
    if not Path(path).is_file():
        raise MeasureError(f"{path}: no such file")
    joined = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+") and joined:
            joined[-1] += " " + text[1:]
        else:
            joined.append(text)
    return joined
