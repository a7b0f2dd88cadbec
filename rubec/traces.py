"""Reading ngspice wrdata tables written with wr_singlescale and wr_vecnames."""

import math
import re
from pathlib import Path

import numpy as np


class TraceError(ValueError):
    """A table that is missing, empty or not what the deck should have written."""


def read_table(path, names):
    """The named columns of a wrdata file, first column (the scale) included, as float arrays."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise TraceError(f"{path}: fewer than two rows of data")
    header = [word.lower() for word in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise TraceError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise TraceError(f"{path}: a row is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise TraceError(f"{path}: rows do not have {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise TraceError(f"{path}: holds a value that is not finite")
    return {name: data[:, header.index(name.lower())] for name in [lines[0][0], *names]}


def sample(scale, values, at):
    """values at the scale point at, by linear interpolation; at must lie inside the scale."""
    if not np.all(np.diff(scale) > 0):
        raise TraceError("the scale does not rise strictly")
    if not scale[0] <= at <= scale[-1] or math.isnan(at):
        raise TraceError(f"{at:g} lies outside the table ({scale[0]:g} to {scale[-1]:g})")
    return float(np.interp(at, scale, values))


def crossing(scale, values, level, after, falling=True):
    """First time after the given one at which values cross level in the given direction."""
    above = values > level
    edges = np.flatnonzero((above[:-1] & ~above[1:]) if falling else (~above[:-1] & above[1:]))
    edges = edges[scale[edges + 1] > after]
    if not len(edges):
        raise TraceError(f"no {'falling' if falling else 'rising'} crossing of {level:g} after {after:g}")
    k = edges[0]
    return float(scale[k] + (level - values[k]) * (scale[k + 1] - scale[k]) / (values[k + 1] - values[k]))


def read_figure(path, name):
    """A figure that a deck or script printed as `name = number`, exactly once."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"{path}: no such file")
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text())
    if len(found) != 1:
        raise TraceError(f"{path}: {name} printed {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise TraceError(f"{path}: {name} = {found[0]!r} is not a number") from None
