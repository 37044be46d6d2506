"""Reading ngspice wrdata tables."""

import numpy as np


class WaveError(Exception):
    pass


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the header's names.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise WaveError(f"{path}: no data")

    names = lines[0]
    try:
        rows = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise WaveError(f"{path}: unparsed line ({error})") from error
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise WaveError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(rows)):
        raise WaveError(f"{path}: non-finite values")

    table = {name: rows[:, index] for index, name in enumerate(names)}
    if "time" in table and np.any(np.diff(table["time"]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return table


def column(table, name):
    if name not in table:
        raise WaveError(f"missing column {name}; have {', '.join(sorted(table))}")
    return table[name]


def crossings(time, values, level, rising):
    """Times where values cross level, linearly interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, values, when):
    return np.interp(when, time, values)
