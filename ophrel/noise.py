"""Input-referred in-band noise of the first integrator, estimated from .noise.

ngspice has no periodic noise analysis, so the sampled noise is an estimate:
    vin^2 = int(0.5 Hz..2 kHz) S_C1 + int(2 kHz..f_max) S_C1 / OSR + 2 k T / (C1 OSR)
with S_C1 the density of the differential voltage across C1 in phase 2. Chopped, the band term
takes S_C1 through the chopper's square wave at fchop = fs/2:
    S_ch(f) = sum over odd k of (2/(k pi))^2 (S_C1(k fchop - f) + S_C1(k fchop + f))
"""

import numpy as np

from .waves import WaveError

BOLTZMANN = 1.380649e-23
F_LOW = 0.5
F_BAND = 2e3
OSR = 128
FS = 512e3
F_CHOP = FS / 2
# odd harmonics to 63: a white density keeps 99.4% of its power (15 would keep 97.5%), and the
# highest, 16.1 MHz, is past OTA1's closed-loop bandwidth and inside the 100 MHz sweep
K_MAX = 63


def checked(freq, density):
    """A density as float arrays; garbled data raises."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or len(freq) < 2:
        raise WaveError("frequency and density differ in length or are too short")
    if not np.all(np.isfinite(freq)) or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise WaveError("frequencies must be finite, positive and rising")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise WaveError("density must be finite and non-negative")
    return freq, density


def covers(freq, f_start, f_stop):
    if f_start < freq[0] * (1 - 1e-9) or f_stop > freq[-1] * (1 + 1e-9):
        raise WaveError(f"band {f_start:g}-{f_stop:g} Hz outside the data {freq[0]:g}-{freq[-1]:g} Hz")


def density_at(freq, density, points):
    """The density at points, interpolated in log-log."""
    floor = np.maximum(density, 1e-60)
    return np.exp(np.interp(np.log(points), np.log(freq), np.log(floor)))


def integrate(freq, density, f_start, f_stop):
    """Integral of a V^2/Hz density over [f_start, f_stop], trapezoidal in log-log."""
    freq, density = checked(freq, density)
    covers(freq, f_start, f_stop)
    grid = np.geomspace(f_start, f_stop, 4001)
    return float(np.trapezoid(density_at(freq, density, grid), grid))


def chop_weights(k_max=K_MAX):
    """{k: (2/(k pi))^2} for odd k to k_max, the square wave's power a sideband."""
    if k_max < 1:
        raise WaveError("the chopper needs at least its fundamental")
    return {k: (2 / (k * np.pi)) ** 2 for k in range(1, int(k_max) + 1, 2)}


def chopped_density(freq, density, points, f_chop=F_CHOP, k_max=K_MAX):
    """S_ch at points (below f_chop): S_C1 moved by every odd harmonic of the chopper."""
    freq, density = checked(freq, density)
    points = np.asarray(points, dtype=float)
    if np.any(points <= 0) or np.any(points >= f_chop):
        raise WaveError(f"chopped density asked outside 0-{f_chop:g} Hz")
    weights = chop_weights(k_max)
    covers(freq, min(weights) * f_chop - points.max(), max(weights) * f_chop + points.max())
    total = np.zeros_like(points)
    for k, weight in weights.items():
        total += weight * (density_at(freq, density, k * f_chop - points)
                           + density_at(freq, density, k * f_chop + points))
    return total


def chopped_band(freq, density, f_start=F_LOW, f_stop=F_BAND, f_chop=F_CHOP, k_max=K_MAX):
    """Integral of S_ch over [f_start, f_stop], in V^2."""
    grid = np.geomspace(f_start, f_stop, 4001)
    return float(np.trapezoid(chopped_density(freq, density, grid, f_chop, k_max), grid))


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


def estimates(freq, density, c1, temp_c, osr=OSR, f_band=F_BAND, f_low=F_LOW, f_chop=F_CHOP,
              k_max=K_MAX):
    """Both estimates in V rms: {"unchopped": parts, "chopped": parts}, each band, folded, sampling
    and total. Chopping moves only the band term; the folded and sampling terms are white."""
    unchopped = sampled_estimate(freq, density, c1, temp_c, osr, f_band, f_low)
    band = chopped_band(freq, density, f_low, f_band, f_chop, k_max)
    chopped = dict(unchopped, band=float(np.sqrt(band)))
    chopped["total"] = float(np.sqrt(band + unchopped["folded"] ** 2 + unchopped["sampling"] ** 2))
    return {"unchopped": unchopped, "chopped": chopped}


def read_density(table, name="onoise_spectrum"):
    """Frequency and V^2/Hz from a wrdata table of an ngspice noise spectrum (V/sqrt(Hz))."""
    from .waves import column

    freq = column(table, "frequency")
    spectrum = column(table, name)
    return freq, spectrum ** 2
