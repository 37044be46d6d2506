import numpy as np
import pytest

from ophrel.sndr import bits_from_text, mean_sndr_db, sndr_db
from ophrel.waves import WaveError

from loop import loop_states

FS = 512e3
BAND = 2e3
POINTS = 65536
BIN = 67


def tone(amplitude, k=BIN, points=POINTS):
    return amplitude * np.sin(2 * np.pi * k * np.arange(points) / POINTS)


def test_ideal_sine_has_no_noise_to_speak_of():
    assert sndr_db(tone(0.5) + 1e-9 * np.cos(np.arange(POINTS)), FS, BAND, BIN) > 150


def test_sine_plus_white_noise_of_known_power():
    # in-band share of white noise is band / (fs/2) = 1/128: SNDR = 10 log10((A^2/2) / (sigma^2/128))
    rng = np.random.default_rng(5)
    amplitude, sigma = 0.5, 0.01
    expected = 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 / 128))
    measured = sndr_db(tone(amplitude) + rng.normal(0, sigma, POINTS), FS, BAND, BIN)
    assert measured == pytest.approx(expected, abs=0.5)


def test_noise_scales_with_its_power():
    rng = np.random.default_rng(6)
    noise = rng.normal(0, 0.01, POINTS)
    low = sndr_db(tone(0.5) + noise, FS, BAND, BIN)
    high = sndr_db(tone(0.5) + np.sqrt(2) * noise, FS, BAND, BIN)
    assert low - high == pytest.approx(10 * np.log10(2), abs=0.01)


def test_third_harmonic_inside_the_band_counts():
    assert sndr_db(tone(0.5) + tone(0.5e-3, 3 * BIN), FS, BAND, BIN) == pytest.approx(60, abs=0.05)


def test_harmonic_outside_the_band_does_not_count():
    k = 201
    assert sndr_db(tone(0.5, k) + tone(0.5e-3, 3 * k), FS, BAND, k) > 150


def test_ideal_second_order_loop_at_minus_6_dbfs():
    # the loop's own quantisation noise: about 84 dB at -6 dBFS (architecture, loop)
    x = tone(0.5, points=POINTS + 512)
    _, _, bits = loop_states(lambda n: x[n - 1], POINTS + 512)
    assert sndr_db(bits[512:], FS, BAND, BIN) == pytest.approx(84, abs=3)


def test_wrong_tone_bin_fails():
    with pytest.raises(WaveError, match="largest in-band bin"):
        sndr_db(tone(0.5), FS, BAND, BIN + 1)


def test_tone_outside_the_band_fails():
    with pytest.raises(WaveError, match="not inside"):
        sndr_db(tone(0.5, 300), FS, BAND, 300)


def test_short_stream_fails():
    with pytest.raises(WaveError, match="power of two"):
        sndr_db(tone(0.5)[:2048], FS, BAND, BIN)
    with pytest.raises(WaveError, match="power of two"):
        sndr_db(tone(0.5)[:60000], FS, BAND, BIN)


def test_garbled_stream_fails():
    stream = tone(0.5)
    stream[100] = np.nan
    with pytest.raises(WaveError, match="finite"):
        sndr_db(stream, FS, BAND, BIN)
    with pytest.raises(WaveError, match="not a bit"):
        bits_from_text("1\n0\nx\n1\n")
    assert list(bits_from_text("1\n0\n\n1\n")) == [1.0, -1.0, 1.0]


def test_seeds_average_their_noise_powers():
    # noise powers P and 3P average to 2P: 3.01 dB under P alone. Summing them would give 6.02,
    # halving the sum twice 0, and averaging the two figures in dB 2.39
    rng = np.random.default_rng(7)
    noise = rng.normal(0, 0.01, POINTS)
    one = sndr_db(tone(0.5) + noise, FS, BAND, BIN)
    both = mean_sndr_db([tone(0.5) + noise, tone(0.5) + np.sqrt(3) * noise], FS, BAND, BIN)
    assert one - both == pytest.approx(10 * np.log10(2), abs=0.01)


def test_copies_of_one_record_give_its_own_figure():
    # signal and noise are both means: four copies of a record are that record
    stream = tone(0.5) + np.random.default_rng(8).normal(0, 0.01, POINTS)
    assert mean_sndr_db([stream] * 4, FS, BAND, BIN) == pytest.approx(sndr_db(stream, FS, BAND, BIN),
                                                                      abs=1e-9)


def test_seeds_of_white_noise_of_known_power():
    # eight draws of 0.01 rms in the band's share 1/128, minus the 8 of the 256 band bins that are
    # the tone's and DC's: within 0.3 dB, where one draw scatters by about 0.3 dB
    rng = np.random.default_rng(9)
    expected = 10 * np.log10((0.5 ** 2 / 2) / (0.01 ** 2 / 128 * 249 / 256))
    streams = [tone(0.5) + rng.normal(0, 0.01, POINTS) for _ in range(8)]
    assert mean_sndr_db(streams, FS, BAND, BIN) == pytest.approx(expected, abs=0.3)


def test_missing_or_garbled_seeds_fail():
    stream = tone(0.5)
    with pytest.raises(WaveError, match="one or more"):
        mean_sndr_db([], FS, BAND, BIN)
    with pytest.raises(WaveError, match="one or more"):
        mean_sndr_db(stream, FS, BAND, BIN)
    with pytest.raises(WaveError, match="one length"):
        mean_sndr_db([stream, stream[:32768]], FS, BAND, BIN)
    with pytest.raises(WaveError, match="one length"):
        mean_sndr_db([stream, ["1"] * POINTS, ["x"] * POINTS], FS, BAND, BIN)
    garbled = stream.copy()
    garbled[5] = np.inf
    with pytest.raises(WaveError, match="finite"):
        mean_sndr_db([stream, garbled], FS, BAND, BIN)
