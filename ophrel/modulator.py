"""Figures of a modulator transient: the bits, their weighted mean, swing and power."""

import numpy as np

from .waves import WaveError, column, crossings, value_at

SKIP = 32
WINDOW = 224


def triangle_weights(count=WINDOW):
    k = np.arange(count)
    return np.minimum(k + 1, count - k).astype(float)


def weighted_mean(bits, skip=SKIP, count=WINDOW):
    """Triangular-weighted mean of +-1 bits over clocks skip+1 .. skip+count."""
    bits = np.asarray(bits, dtype=float)
    if len(bits) < skip + count:
        raise WaveError(f"{len(bits)} bits, need {skip + count}")
    if not np.all(np.abs(bits) == 1):
        raise WaveError("bits must be +1 or -1")
    weights = triangle_weights(count)
    return float(np.dot(weights, bits[skip:skip + count]) / weights.sum())


class Clocks:
    """Clock n spans from the n-th rising edge of CLK to the next one."""

    def __init__(self, table, vdd):
        time = column(table, "time")
        clk = column(table, "clk")
        self.time = time
        self.rise = crossings(time, clk, vdd / 2, rising=True)
        self.fall = crossings(time, clk, vdd / 2, rising=False)
        if len(self.rise) < 2:
            raise WaveError("CLK has fewer than two rising edges")
        self.period = float(np.median(np.diff(self.rise)))

    def falling_edge(self, n):
        """Falling edge of CLK inside clock n (1-based)."""
        start = self.rise[n - 1]
        later = self.fall[(self.fall > start) & (self.fall < start + self.period)]
        if len(later) == 0:
            raise WaveError(f"no falling CLK edge in clock {n}")
        return later[0]

    def count(self):
        return len(self.rise)

    def start(self, n):
        return self.rise[n - 1]


def bits(table, clocks, first, last, vdd):
    """DOUT sampled on the falling edge of CLK, clocks first..last, as +-1."""
    if last > clocks.count():
        raise WaveError(f"clock {last} not simulated ({clocks.count()} rising edges)")
    dout = column(table, "dout")
    times = np.array([clocks.falling_edge(n) for n in range(first, last + 1)])
    levels = value_at(clocks.time, dout, times)
    return np.where(levels > vdd / 2, 1.0, -1.0)


def wrong_decisions(table, clocks, first, last, vdd, margin=0.01, lead=5e-9):
    """Clocks first..last whose bit disagrees with the sign of u2p - u2n just before CLK rises.

    The comparator strobes on p1, shortly after CLK rises, and its bit is read on the falling
    edge, so a bit against an input of more than `margin` volts is a wrong decision.
    """
    sampled = bits(table, clocks, first, last, vdd)
    time = clocks.time
    u2 = column(table, "u2p") - column(table, "u2n")
    before = value_at(time, u2, np.array([clocks.start(n) for n in range(first, last + 1)]) - lead)
    wrong = (np.abs(before) > margin) & (np.sign(before) != sampled)
    return [first + int(index) for index in np.flatnonzero(wrong)]


def window(table, t_start, t_stop):
    time = column(table, "time")
    if t_stop > time[-1] * (1 + 1e-9) or t_start < time[0]:
        raise WaveError("window outside the simulated time")
    return (time >= t_start) & (time <= t_stop)


def peak_differential(table, plus, minus, t_start, t_stop):
    keep = window(table, t_start, t_stop)
    diff = column(table, plus)[keep] - column(table, minus)[keep]
    return float(np.max(np.abs(diff)))


def mean_power(table, t_start, t_stop):
    """Mean of v(vdd) times the supply current over [t_start, t_stop], trapezoidal."""
    time = column(table, "time")
    power = column(table, "vsup") * column(table, "isup")
    grid = np.linspace(t_start, t_stop, 20001)
    if t_stop > time[-1] * (1 + 1e-9) or t_start < time[0]:
        raise WaveError("power window outside the simulated time")
    return float(np.trapezoid(np.interp(grid, time, power), grid) / (t_stop - t_start))


def segment_figures(table, vdd, segment, target):
    """Figures of one 256-clock conversion; segment 0 is clocks 1-256, segment 1 clocks 257-512."""
    clocks = Clocks(table, vdd)
    first = segment * (SKIP + WINDOW) + 1
    last = first + SKIP + WINDOW - 1
    sampled = bits(table, clocks, first, last, vdd)
    mean = weighted_mean(sampled)
    t_start = clocks.start(first + SKIP)
    t_stop = t_start + WINDOW * clocks.period
    return {
        "mean": mean,
        "err": abs(mean - target),
        "t_start": t_start,
        "t_stop": t_stop,
    }


def recovery(bits, clipped, level, overload, tolerance=0.01, count=WINDOW):
    """Clocks after an overload until the conversion of `level` is clean again, or None.

    `bits` and `clipped` are per clock from clock 1; the overload ends with clock `overload`. The
    conversion is clean from clock m on when no clock from m to the end is clipped and the
    weighted mean of the `count` clocks after m is within `tolerance` of `level`; the figure is
    m - overload for the first such m.
    """
    bits = np.asarray(bits, dtype=float)
    clipped = np.asarray(clipped, dtype=bool)
    if len(bits) != len(clipped) or len(bits) < overload + count:
        raise WaveError(f"{len(bits)} clocks, need {overload + count} after the overload")
    for m in range(overload + 1, len(bits) - count + 1):
        if np.any(clipped[m - 1:]):
            continue
        if abs(weighted_mean(bits, skip=m, count=count) - level) <= tolerance:
            return m - overload
    return None
