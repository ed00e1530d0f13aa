"""Reading ngspice waveform tables and finding level crossings.

The benches write their waveforms with ngspice's `wrdata` after `set wr_singlescale` and
`set wr_vecnames`: one header line of vector names (the first is the scale, `time` or the
swept source), then one row of numbers per point; lines that start with '#' are comments
(the test cases' own). Anything else is refused with WaveError,
so that a measurement never runs on a table it did not understand.
"""

import math
from pathlib import Path

import numpy as np


class WaveError(Exception):
    """A waveform table that is missing, empty or garbled."""


def read(path):
    """Return {name: array} for a wrdata table; the first column keeps its own name."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()
             if line.strip() and not line.startswith("#")]
    if len(lines) < 3:
        raise WaveError(f"{path}: a header and at least two rows are needed, found {len(lines)} lines")
    names = [name.lower() for name in lines[0]]
    if any(_is_number(name) for name in names):
        raise WaveError(f"{path}: the first line is not a header of vector names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise WaveError(f"{path}: a vector name stands twice in the header (set wr_singlescale)")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names) or not all(map(_is_number, words)):
            raise WaveError(f"{path}: line {number} does not hold {len(names)} numbers: {' '.join(words)[:80]}")
        rows.append([float(word) for word in words])
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveError(f"{path}: the scale {names[0]} is not monotonic")
    return {name: table[:, column] for column, name in enumerate(names)}


def column(table, name):
    """One vector of a table, by name (v(q0) or q0); a missing one is an error."""
    for key in (name.lower(), f"v({name.lower()})"):
        if key in table:
            return table[key]
    raise WaveError(f"the table holds no vector {name}; it has {', '.join(sorted(table))}")


def crossings(t, y, level):
    """Times at which y crosses level, linearly interpolated, with +1 for rising and -1 for falling."""
    found = []
    above = y >= level
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1, y0, y1 = t[i], t[i + 1], y[i], y[i + 1]
        when = t0 + (level - y0) * (t1 - t0) / (y1 - y0)
        found.append((float(when), 1 if y1 > y0 else -1))
    return found


def value_at(t, y, when):
    """y at a time inside the table, linearly interpolated."""
    if when < t[0] or when > t[-1]:
        raise WaveError(f"the time {when:.4g} s lies outside the table ({t[0]:.4g} to {t[-1]:.4g} s)")
    return float(np.interp(when, t, y))


def _is_number(word):
    try:
        return not math.isnan(float(word))
    except ValueError:
        return False
