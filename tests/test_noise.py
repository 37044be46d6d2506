import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ophrel.noise import BOLTZMANN, integrate, read_density, sampled_estimate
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
