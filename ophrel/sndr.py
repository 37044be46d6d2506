"""SNDR of a modulator's bitstream in a band, from a Hann-windowed FFT.

The tone must sit on a whole bin, so that its power lies in bins k-1..k+1 of the Hann spectrum.
Signal is the power of bins k +- SIGNAL_BINS, noise and distortion everything else in the band
from bin DC_BINS + 1 up. Both are sums of windowed bins, so the window's power gain cancels.
Several records of one length (the model's noise seeds) give one figure from their mean powers.
"""

import numpy as np

from .waves import WaveError

DC_BINS = 2
SIGNAL_BINS = 2
MIN_POINTS = 4096


def spectrum(stream):
    stream = np.asarray(stream, dtype=float)
    points = len(stream)
    if points < MIN_POINTS or points & (points - 1):
        raise WaveError(f"{points} samples: need a power of two of at least {MIN_POINTS}")
    if not np.all(np.isfinite(stream)):
        raise WaveError("the stream holds values that are not finite")
    window = np.hanning(points + 1)[:points]
    return np.abs(np.fft.rfft(stream * window)) ** 2


def band_bins(points, fs, band):
    last = int(np.floor(band / fs * points))
    if last <= DC_BINS + 2 * SIGNAL_BINS + 1:
        raise WaveError(f"a {band:g} Hz band holds only {last} bins of {fs / points:g} Hz")
    return last


def sndr_db(stream, fs, band, tone_bin):
    """SNDR in dB of `stream` (a bitstream of +-1, or any samples) sampled at fs, in 0..band,
    for a tone on bin `tone_bin`."""
    return mean_sndr_db([stream], fs, band, tone_bin)


def mean_sndr_db(streams, fs, band, tone_bin):
    """SNDR in dB of several records of one length (one a noise seed), each as sndr_db takes it:
    their spectra are averaged, so signal and noise are each the mean of the records' powers."""
    try:
        streams = np.asarray(streams, dtype=float)
    except ValueError as error:
        raise WaveError(f"the streams are not one length of numbers: {error}") from error
    if streams.ndim != 2 or not len(streams):
        raise WaveError("need one or more streams, of one length")
    power = np.mean([spectrum(stream) for stream in streams], axis=0)
    last = band_bins(len(power) * 2 - 2, fs, band)
    if not DC_BINS + SIGNAL_BINS < tone_bin <= last - SIGNAL_BINS:
        raise WaveError(f"tone bin {tone_bin} is not inside the band's bins "
                        f"{DC_BINS + SIGNAL_BINS + 1}..{last - SIGNAL_BINS}")
    inband = power[DC_BINS + 1:last + 1]
    if int(np.argmax(inband)) + DC_BINS + 1 != tone_bin:
        raise WaveError(f"the largest in-band bin is {int(np.argmax(inband)) + DC_BINS + 1}, "
                        f"not the tone's {tone_bin}")
    tone = slice(tone_bin - SIGNAL_BINS, tone_bin + SIGNAL_BINS + 1)
    signal = power[tone].sum()
    noise = power[DC_BINS + 1:tone.start].sum() + power[tone.stop:last + 1].sum()
    if noise <= 0:
        raise WaveError("no noise in the band")
    return float(10 * np.log10(signal / noise))


def bits_from_text(text):
    """+-1 bits from one 0/1 value a line; anything else fails."""
    values = []
    for number, line in enumerate(text.split("\n"), 1):
        word = line.strip()
        if not word:
            continue
        if word not in ("0", "1"):
            raise WaveError(f"line {number}: {word!r} is not a bit")
        values.append(1.0 if word == "1" else -1.0)
    return np.array(values)
