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
