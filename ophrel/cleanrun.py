"""The clean-run check of a modulator transient (architecture: modulator runs, a clean run).

Clock n runs from LEAD before the rising CLK edge n-1 to LEAD before edge n (edge 0 is the first).
Its state is u1 and u2 at its start, in units of Vref (0.4 V differential), and its bit v is the
level of D at the end of its decision window, from p1 rising to WINDOW later. A clock is a
glitch when D, or DOUT, crosses mid-supply more than once in the window, crosses outside it, or
leaves its rail's quarter of the supply outside it; or when, with neither integrator within
MARGIN of the clip level anywhere in the clock, a step misses the loop equations

    u1[n+1] = u1[n] + 1/2 (x[n] - v[n])
    u2[n+1] = u2[n] + 1/2 (u1[n] - v[n])

by more than TOLERANCE. A clock with an integrator that near its clip level is clipped: the step
rule does not hold there, so it is counted apart, and its D is still judged.
"""

from dataclasses import dataclass, field

import numpy as np

from .waves import WaveError, column, crossings, value_at

VREF = 0.4
# the specification's swing, 1.7 times full scale: OTA1's at 1.08 V, the least supply
CLIP = 1.7
MARGIN = 0.05
TOLERANCE = 0.02
WINDOW = 50e-9
LEAD = 5e-9
# no accepted step is longer than 50 ns; a longer gap is a table with rows missing
GAP = 100e-9
LOGIC = ("d", "dout")


@dataclass
class Clock:
    number: int
    bit: float
    u1: float
    u2: float
    error1: float
    error2: float
    clipped: bool
    faults: list = field(default_factory=list)

    @property
    def glitch(self):
        return bool(self.faults)


def edges(table, vdd):
    """Rising CLK edges at mid-supply; the rows must be dense enough to be one run."""
    time = column(table, "time")
    gaps = np.diff(time)
    if len(time) < 3 or np.max(gaps) > GAP:
        raise WaveError(f"a gap of {np.max(gaps) * 1e9:.0f} ns between rows: rows missing")
    rise = crossings(time, column(table, "clk"), vdd / 2, rising=True)
    if len(rise) < 2:
        raise WaveError("CLK has fewer than two rising edges")
    period = np.diff(rise)
    if np.max(np.abs(period / np.median(period) - 1)) > 0.01:
        raise WaveError("CLK edges are not one period apart: rows missing or garbled")
    return rise


def last_clock(table, vdd, edge=0):
    """The last clock whose whole span the table holds; its first rising edge is `edge`."""
    return edge + len(edges(table, vdd)) - 1


def logic_faults(name, time, level, start, stop, open_, close, vdd):
    """Faults of one logic signal in the span [start, stop) with its window [open_, close]."""
    faults = []
    span = (time >= start) & (time < stop)
    both = np.concatenate([crossings(time, level, vdd / 2, rising=True),
                           crossings(time, level, vdd / 2, rising=False)])
    both = np.sort(both[(both >= start) & (both < stop)])
    inside = both[(both >= open_) & (both <= close)]
    outside = both[(both < open_) | (both > close)]
    if len(inside) > 1:
        faults.append(f"{name}: {len(inside)} edges in the decision window")
    for when in outside:
        faults.append(f"{name}: an edge {(when - open_) * 1e9:+.2f} ns from p1 rising, outside "
                      "the decision window")
    out = span & ((time < open_) | (time > close))
    middle = out & (level > vdd / 4) & (level < 3 * vdd / 4)
    if np.any(middle) and not len(outside):
        faults.append(f"{name}: a runt to {level[middle][0]:.3f} V outside the decision window")
    return faults


def check(table, vdd, x, first=None, last=None, edge=0, clip=CLIP, margin=MARGIN,
          tolerance=TOLERANCE, window=WINDOW, lead=LEAD):
    """Clock results for clocks first..last (default: every whole clock of the table).

    `x(n)` is the input of clock n in units of full scale; `edge` numbers the table's first
    rising CLK edge, for a piece of a run.
    """
    rise = edges(table, vdd)
    first = edge + 1 if first is None else first
    last = edge + len(rise) - 1 if last is None else last
    if first <= edge or last > edge + len(rise) - 1:
        raise WaveError(f"clocks {first}-{last} not all in the table, which holds clocks "
                        f"{edge + 1}-{edge + len(rise) - 1}")
    rise = np.concatenate([np.full(edge, np.nan), rise])
    time = column(table, "time")
    p1 = column(table, "p1")
    levels = {name: column(table, name) for name in LOGIC}
    u1 = (column(table, "u1p") - column(table, "u1n")) / VREF
    u2 = (column(table, "u2p") - column(table, "u2n")) / VREF
    p1_rise = crossings(time, p1, vdd / 2, rising=True)

    results = []
    for n in range(first, last + 1):
        start, stop = rise[n - 1] - lead, rise[n] - lead
        strobe = p1_rise[(p1_rise > rise[n - 1]) & (p1_rise < stop)]
        if len(strobe) == 0:
            raise WaveError(f"clock {n}: p1 does not rise")
        open_, close = strobe[0], strobe[0] + window
        faults = []
        for name, level in levels.items():
            faults += logic_faults(name, time, level, start, stop, open_, close, vdd)
        bit = 1.0 if value_at(time, levels["d"], close) > vdd / 2 else -1.0
        a1, b1, a2, b2 = (float(value_at(time, wave, when))
                          for wave in (u1, u2) for when in (start, stop))
        span = (time >= start) & (time <= stop)
        peak = max(np.max(np.abs(u1[span]), initial=0), np.max(np.abs(u2[span]), initial=0),
                   abs(a1), abs(b1), abs(a2), abs(b2))
        clipped = bool(peak >= clip - margin)
        error1 = b1 - a1 - 0.5 * (x(n) - bit)
        error2 = b2 - a2 - 0.5 * (a1 - bit)
        if not clipped:
            if abs(error1) > tolerance:
                faults.append(f"u1 steps {error1:+.4f} FS off the loop equation")
            if abs(error2) > tolerance:
                faults.append(f"u2 steps {error2:+.4f} FS off the loop equation")
        results.append(Clock(n, bit, a1, a2, error1, error2, clipped, faults))
    return results


def summary(results):
    """Numbers of glitched and clipped clocks."""
    return (sum(clock.glitch for clock in results), sum(clock.clipped for clock in results))
