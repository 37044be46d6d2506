"""Ideal second-order Boser-Wooley loop: a reference bitstream for the tests."""

import numpy as np


def ideal_bits(x, clocks=256):
    u1 = u2 = 0.0
    out = []
    for _ in range(clocks):
        v = 1.0 if u2 >= 0 else -1.0
        out.append(v)
        u1, u2 = u1 + 0.5 * (x - v), u2 + 0.5 * (u1 - v)
    return np.array(out)


def square_clock(period, clocks, vdd, edge=2e-9, delay=5e-6, step=5e-9):
    """CLK high in the first half of each period, rising at delay + n period."""
    time = np.arange(0, delay + clocks * period + period / 4, step)
    phase = (time - delay) % period
    clk = np.where((time >= delay) & (phase < period / 2), vdd, 0.0)
    ramp_up = (time >= delay) & (phase < edge)
    clk[ramp_up] = vdd * phase[ramp_up] / edge
    return time, clk


def bit_waveform(time, bits, period, vdd, delay=5e-6, lag=50e-9):
    """DOUT carries bit n from lag after the n-th rising edge to lag after the next."""
    index = np.floor((time - delay - lag) / period).astype(int)
    dout = np.zeros_like(time)
    valid = (index >= 0) & (index < len(bits))
    dout[valid] = np.where(bits[index[valid]] > 0, vdd, 0.0)
    return dout


def loop_states(x, clocks, errors=None, clip=None):
    """States of the ideal loop: u1[k], u2[k] after clock k (k = 0 before clock 1) and the bits v[n]
    of clocks 1..clocks. `x(n)` is clock n's input; `errors` maps a clock to an added (e1, e2) on
    its step; `clip` bounds |u1| and |u2|."""
    errors = errors or {}
    u1, u2, bits = [0.0], [0.0], []
    for n in range(1, clocks + 1):
        v = 1.0 if u2[-1] >= 0 else -1.0
        e1, e2 = errors.get(n, (0.0, 0.0))
        a1, a2 = u1[-1] + 0.5 * (x(n) - v) + e1, u2[-1] + 0.5 * (u1[-1] - v) + e2
        if clip is not None:
            a1, a2 = float(np.clip(a1, -clip, clip)), float(np.clip(a2, -clip, clip))
        u1.append(a1)
        u2.append(a2)
        bits.append(v)
    return np.array(u1), np.array(u2), np.array(bits)


def loop_table(x, clocks, vdd, errors=None, clip=None, pulses=None, delay=10e-6,
               period=1953.125e-9, strobe=18e-9):
    """Columns of a clean modulator run in the ideal loop, in the names mod_run writes.

    p1 rises `strobe` after each rising CLK edge, D takes the clock's bit 1 ns later and DOUT
    1 ns after D; u1 and u2 step to their new state in phase 2. `pulses` maps a clock to
    (column, start after p1 rising, length): that column shows the opposite level then.
    """
    u1, u2, bits = loop_states(x, clocks, errors, clip)
    edges = delay + period * np.arange(clocks + 1)
    dense = [np.arange(edge + strobe - 3e-9, edge + strobe + 4e-9, 0.1e-9) for edge in edges]
    time = np.unique(np.concatenate([np.arange(0, edges[-1] + 50e-9, 10e-9), *dense,
                                     edges - 1e-12, edges + 2e-9]))
    _, clk = _clock_at(time, edges, period, vdd)
    # clock n runs from edges[n - 1]; before edge 0 the state is u[0] and D holds bit 1's opposite
    index = np.searchsorted(edges, time, side="right")
    since = time - edges[np.maximum(index - 1, 0)]
    p1 = np.where((index >= 1) & (since >= strobe) & (since < period / 2), vdd, 0.0)
    columns = {"time": time, "clk": clk, "p1": p1}
    for name, lag in (("d", 1e-9), ("dout", 2e-9)):
        current = np.where(index >= 1, bits[np.clip(index - 1, 0, clocks - 1)], -bits[0])
        before = np.where(index >= 2, bits[np.clip(index - 2, 0, clocks - 1)], -bits[0])
        level = np.where(since >= strobe + lag, current, before)
        for clock, (column, start, length) in (pulses or {}).items():
            if column == name:
                when = edges[clock - 1] + strobe + start
                inside = (time >= when) & (time < when + length)
                level = np.where(inside, -level, level)
        columns[name] = np.where(level > 0, vdd, 0.0)
    # phase 2 of clock n moves the state from u[n - 1] to u[n] over 100 ns
    ramp = np.clip((since - period / 2 - 30e-9) / 100e-9, 0, 1)
    for name, states in (("u1", u1), ("u2", u2)):
        old = states[np.clip(index - 1, 0, clocks)]
        new = states[np.clip(index, 0, clocks)]
        value = np.where(index >= 1, old + (new - old) * ramp, states[0])
        columns[f"{name}p"] = vdd / 2 + 0.2 * value
        columns[f"{name}n"] = vdd / 2 - 0.2 * value
    columns["vsup"] = np.full_like(time, vdd)
    columns["isup"] = np.full_like(time, 100e-6)
    return columns


def _clock_at(time, edges, period, vdd, edge=2e-9):
    index = np.searchsorted(edges, time, side="right")
    since = time - edges[np.maximum(index - 1, 0)]
    clk = np.where((index >= 1) & (since < period / 2), vdd, 0.0)
    ramp = (index >= 1) & (since < edge)
    clk[ramp] = vdd * since[ramp] / edge
    return time, clk
