import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ophrel.noise import (BOLTZMANN, F_CHOP, K_MAX, chop_weights, chopped_band, estimates, integrate,
                          read_density, sampled_estimate)
from ophrel.waves import WaveError, read_table

CASES = Path(__file__).resolve().parent / "cases"
KT = BOLTZMANN * 300.15


def rc_density(freq, resistance, capacitance):
    corner = 1 / (2 * np.pi * resistance * capacitance)
    return 4 * KT * resistance / (1 + (freq / corner) ** 2)


def rc_integral(f_start, f_stop, resistance, capacitance):
    corner = 1 / (2 * np.pi * resistance * capacitance)
    return 4 * KT * resistance * corner * (np.arctan(f_stop / corner) - np.arctan(f_start / corner))


def test_rc_gives_kt_over_c():
    freq = np.geomspace(0.5, 1e11, 2000)
    total = integrate(freq, rc_density(freq, 10e3, 1e-12), 0.5, 1e11)
    assert total == pytest.approx(KT / 1e-12, rel=0.01)


def test_estimate_splits_band_folding_and_sampling():
    resistance, capacitance, c1 = 100e3, 10e-12, 2e-12
    freq = np.geomspace(0.5, 1e8, 3000)
    parts = sampled_estimate(freq, rc_density(freq, resistance, capacitance), c1, 27.0)
    band = rc_integral(0.5, 2e3, resistance, capacitance)
    folded = rc_integral(2e3, 1e8, resistance, capacitance) / 128
    sampling = 2 * KT / (c1 * 128)
    assert parts["band"] ** 2 == pytest.approx(band, rel=0.01)
    assert parts["folded"] ** 2 == pytest.approx(folded, rel=0.01)
    assert parts["sampling"] ** 2 == pytest.approx(sampling, rel=1e-9)
    assert parts["total"] ** 2 == pytest.approx(band + folded + sampling, rel=0.01)


def test_sampling_term_of_two_picofarads():
    freq = np.geomspace(0.5, 1e8, 100)
    parts = sampled_estimate(freq, np.zeros_like(freq), 2e-12, 27.0)
    assert parts["sampling"] * 1e6 == pytest.approx(5.69, abs=0.01)


@pytest.mark.parametrize("bad", [
    dict(freq=[1, 2], density=[1e-18]),
    dict(freq=[2, 1, 3], density=[1e-18] * 3),
    dict(freq=[1, 2, 3], density=[1e-18, -1e-18, 1e-18]),
    dict(freq=[1, 2, 3], density=[1e-18, np.nan, 1e-18]),
])
def test_garbled_density_fails(bad):
    with pytest.raises(WaveError):
        integrate(bad["freq"], bad["density"], 1, 2)


def test_band_outside_the_data_fails():
    freq = np.geomspace(10, 1e8, 100)
    with pytest.raises(WaveError):
        sampled_estimate(freq, np.full_like(freq, 1e-18), 2e-12, 27.0)


def test_zero_capacitance_fails():
    freq = np.geomspace(0.5, 1e8, 100)
    with pytest.raises(WaveError):
        sampled_estimate(freq, np.full_like(freq, 1e-18), 0.0, 27.0)


@pytest.mark.parametrize("deck, factor", [("rc_noise.sp", 1), ("rc_diff_noise.sp", 2)])
def test_ngspice_rc_gives_kt_over_c(tmp_path, deck, factor):
    shutil.copy(CASES / deck, tmp_path / deck)
    subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, check=True, capture_output=True)
    freq, density = read_density(read_table(tmp_path / "rc_noise.txt"))
    total = integrate(freq, density, freq[0], freq[-1])
    assert total == pytest.approx(factor * KT / 1e-12, rel=0.02)


def sweep():
    return np.geomspace(0.5, 1e8, 3000)


def test_chop_weights_of_a_square_wave():
    weights = chop_weights()
    assert weights[1] == pytest.approx(4 / np.pi ** 2, rel=1e-12)
    assert weights[3] == pytest.approx(4 / (9 * np.pi ** 2), rel=1e-12)
    assert set(weights) == set(range(1, K_MAX + 1, 2))
    # both sidebands of every odd harmonic: 1 - 8/pi^2 x (sum of 1/k^2 beyond K_MAX), about 0.994
    assert 2 * sum(weights.values()) == pytest.approx(0.99367, abs=1e-4)


def test_white_density_comes_through_unchanged():
    freq = sweep()
    white = np.full_like(freq, 4e-16)
    band = chopped_band(freq, white)
    assert band == pytest.approx(4e-16 * (2e3 - 0.5), rel=0.007)
    assert band < 4e-16 * (2e3 - 0.5)
    # to k = 15 only, 2.5% is lost
    assert chopped_band(freq, white, k_max=15) == pytest.approx(0.9747 * 4e-16 * (2e3 - 0.5), rel=1e-3)


def one_over_f_band(level, f_chop, f_start=0.5, f_stop=2e3):
    """Exact band integral of S_ch for S = level/f: sum of w_k level ln((kf+f2)(kf-f1)/((kf-f2)(kf+f1)))."""
    total = 0.0
    for k, weight in chop_weights().items():
        high = k * f_chop
        ratio = (high + f_stop) * (high - f_start) / ((high - f_stop) * (high + f_start))
        total += weight * level * np.log(ratio)
    return total


def test_flicker_arrives_at_its_level_near_fchop():
    freq = sweep()
    flicker = 1e-9 / freq
    band = chopped_band(freq, flicker)
    assert band == pytest.approx(one_over_f_band(1e-9, F_CHOP), rel=0.005)
    # about S(fchop) x 7 zeta(3) / pi^2 = 0.853 S(fchop) over the band
    assert band == pytest.approx(0.8525 * 1e-9 / 256e3 * (2e3 - 0.5), rel=0.005)
    # unchopped, the same density keeps over a thousand times more in band
    assert integrate(freq, flicker, 0.5, 2e3) / band > 1000


def test_flicker_at_a_wrong_fchop_differs():
    freq = sweep()
    flicker = 1e-9 / freq
    assert chopped_band(freq, flicker, f_chop=512e3) == pytest.approx(
        chopped_band(freq, flicker) / 2, rel=0.01)


def narrow(freq_centre, half_width, level=1e-14, floor=1e-30, below=True, above=True):
    """A flat density over centre - half_width .. centre + half_width (or one half), floor elsewhere."""
    low = freq_centre - (half_width if below else 0)
    high = freq_centre + (half_width if above else 0)
    inside = np.linspace(low, high, 201)
    outside = np.geomspace(0.5, 1e8, 2000)
    outside = outside[(outside < low - 1) | (outside > high + 1)]
    freq = np.sort(np.concatenate([outside, [low - 1, high + 1], inside]))
    density = np.where((freq >= low) & (freq <= high), level, floor)
    return freq, density


def test_power_near_fchop_moves_into_the_band_by_8_over_pi_squared():
    freq, density = narrow(F_CHOP, 3e3)
    band = chopped_band(freq, density)
    assert band == pytest.approx(8 / np.pi ** 2 * 1e-14 * (2e3 - 0.5), rel=0.005)
    assert integrate(freq, density, 0.5, 2e3) < 1e-25


@pytest.mark.parametrize("below, above", [(True, False), (False, True)])
def test_one_sideband_near_fchop_moves_by_4_over_pi_squared(below, above):
    freq, density = narrow(F_CHOP, 3e3, below=below, above=above)
    assert chopped_band(freq, density) == pytest.approx(4 / np.pi ** 2 * 1e-14 * (2e3 - 0.5), rel=0.005)


def test_power_near_three_fchop_moves_by_its_weight():
    freq, density = narrow(3 * F_CHOP, 3e3)
    assert chopped_band(freq, density) == pytest.approx(8 / (9 * np.pi ** 2) * 1e-14 * (2e3 - 0.5), rel=0.005)


def test_power_near_fs_stays_out_of_the_band():
    freq, density = narrow(2 * F_CHOP, 3e3)
    assert chopped_band(freq, density) < 1e-6 * 1e-14 * 2e3


def test_estimates_give_both_with_the_same_white_terms():
    freq = sweep()
    density = 4e-16 + 1e-9 / freq
    both = estimates(freq, density, 2e-12, 27.0)
    plain = sampled_estimate(freq, density, 2e-12, 27.0)
    assert both["unchopped"] == plain
    chopped = both["chopped"]
    assert chopped["folded"] == plain["folded"] and chopped["sampling"] == plain["sampling"]
    assert chopped["band"] ** 2 == pytest.approx(chopped_band(freq, density), rel=1e-12)
    assert chopped["total"] ** 2 == pytest.approx(
        chopped["band"] ** 2 + chopped["folded"] ** 2 + chopped["sampling"] ** 2, rel=1e-12)
    assert chopped["band"] < plain["band"] and chopped["total"] < plain["total"]


@pytest.mark.parametrize("bad", [
    dict(freq=[1e3, 2e7], density=[1e-18]),
    dict(freq=[2e3, 1e3, 2e7], density=[1e-18] * 3),
    dict(freq=[1e3, 1e6, 2e7], density=[1e-18, -1e-18, 1e-18]),
    dict(freq=[1e3, 1e6, 2e7], density=[1e-18, np.nan, 1e-18]),
    dict(freq=[1e3, np.nan, 2e7], density=[1e-18] * 3),
    dict(freq=[1e3], density=[1e-18]),
])
def test_garbled_density_fails_chopped(bad):
    with pytest.raises(WaveError):
        chopped_band(bad["freq"], bad["density"])


@pytest.mark.parametrize("freq", [
    np.geomspace(0.5, 1e7, 100),      # short of the 63rd harmonic
    np.geomspace(3e5, 1e8, 100),      # starts above fchop - 2 kHz
])
def test_density_short_of_the_harmonics_fails(freq):
    with pytest.raises(WaveError):
        chopped_band(freq, np.full_like(freq, 1e-18))


def test_estimates_need_the_band_too():
    freq = np.geomspace(10, 1e8, 100)
    with pytest.raises(WaveError):
        estimates(freq, np.full_like(freq, 1e-18), 2e-12, 27.0)
