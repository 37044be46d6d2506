"""Input-referred in-band noise of the first integrator, estimated from .noise.

ngspice has no periodic noise analysis, so the sampled noise is an estimate:
    vin^2 = int(0.5 Hz..2 kHz) S_C1 + int(2 kHz..f_max) S_C1 / OSR + 2 k T / (C1 OSR)
with S_C1 the density of the differential voltage across C1 in phase 2.
"""

import numpy as np

from .waves import WaveError

BOLTZMANN = 1.380649e-23
F_LOW = 0.5
F_BAND = 2e3
OSR = 128


def integrate(freq, density, f_start, f_stop):
    """Integral of a V^2/Hz density over [f_start, f_stop], trapezoidal in log-log."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(freq) != len(density) or len(freq) < 2:
        raise WaveError("frequency and density differ in length or are too short")
    if np.any(np.diff(freq) <= 0) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise WaveError("density must be finite, non-negative, on rising frequencies")
    if f_start < freq[0] * (1 - 1e-9) or f_stop > freq[-1] * (1 + 1e-9):
        raise WaveError(f"band {f_start:g}-{f_stop:g} Hz outside the data {freq[0]:g}-{freq[-1]:g} Hz")

    grid = np.geomspace(f_start, f_stop, 4001)
    floor = np.maximum(density, 1e-60)
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(floor)))
    return float(np.trapezoid(values, grid))


def sampled_estimate(freq, density, c1, temp_c, osr=OSR, f_band=F_BAND, f_low=F_LOW):
    """Input-referred noise in V rms: in band, folded wideband, and phase 1's sampling."""
    if not c1 > 0:
        raise WaveError("C1 must be positive")
    kt = BOLTZMANN * (temp_c + 273.15)
    in_band = integrate(freq, density, f_low, f_band)
    wideband = integrate(freq, density, f_band, freq[-1])
    sampling = 2 * kt / (c1 * osr)
    parts = {
        "band": in_band,
        "folded": wideband / osr,
        "sampling": sampling,
    }
    parts["total"] = sum(parts.values())
    return {name: float(np.sqrt(value)) for name, value in parts.items()}


def read_density(table, name="onoise_spectrum"):
    """Frequency and V^2/Hz from a wrdata table of an ngspice noise spectrum (V/sqrt(Hz))."""
    from .waves import column

    freq = column(table, "frequency")
    spectrum = column(table, name)
    return freq, spectrum ** 2
