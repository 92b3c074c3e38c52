# =============================================================================
# waves.py : reading ngspice wrdata files and finding edges
# =============================================================================

import math
from pathlib import Path

import numpy as np

from . import MeasureError


def read_table(path, names=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    header, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header {header}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    table = {_plain(name): data[:, index] for index, name in enumerate(header)}
    for name in names or []:
        if name.lower() not in table:
            raise MeasureError(f"{path}: no column {name}")
    if "time" in table and np.any(np.diff(table["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return table


def _plain(name):
    """v(trk) and trk name the same column."""
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def read_column(path, count=None):
    """The last column of a plain numeric file, such as wrdata of a short vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values.append(float(words[-1]))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if count is not None and len(values) != count:
        raise MeasureError(f"{path}: {len(values)} values, {count} expected")
    if not all(map(math.isfinite, values)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    return np.array(values)


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level upward (or downward), interpolated."""
    above = signal > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def value_at(time, signal, when):
    return float(np.interp(when, time, signal))
