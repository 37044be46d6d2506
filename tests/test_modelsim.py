import numpy as np
import pytest

from ophrel import modelsim
from ophrel.modulator import weighted_mean
from ophrel.sndr import sndr_db
from ophrel.waves import WaveError

from loop import ideal_bits, loop_states

IDEAL = {"GAIN1": 1e9, "GAIN2": 1e9, "CLIP1": 100.0, "CLIP2": 100.0, "VOS_C": 0.0, "VIN_UV": 0.0}


def run(tmp_path, clocks=256, **changes):
    dc = changes.pop("dc", 1 / 11)
    return modelsim.simulate(tmp_path, "run", {**IDEAL, **changes}, clocks, dc=dc)


def test_ideal_model_is_the_ideal_loop(tmp_path):
    assert np.array_equal(run(tmp_path), ideal_bits(1 / 11))
    assert np.array_equal(run(tmp_path, dc=-0.5), ideal_bits(-0.5))


def test_comparator_offset_acts_on_u2(tmp_path):
    # v = sign(u2 + vos_c): u2 is 0 at the first strobe, so -1e-3 turns bit 1 to -1
    assert run(tmp_path, VOS_C=-1e-3)[0] == -1
    assert run(tmp_path, VOS_C=1e-3)[0] == 1


def test_peaks_are_the_loops(tmp_path):
    u1, u2, _ = loop_states(lambda n: -0.5, 256)
    run(tmp_path, dc=-0.5)
    assert modelsim.peaks(tmp_path, "run") == pytest.approx((np.abs(u1).max(), np.abs(u2).max()),
                                                            abs=1e-5)


def test_clipping_is_the_clipped_loop(tmp_path):
    # +0.9 FS: the ideal loop's u1 passes 1.2; clipped at 0.6 it is the clipped loop, bit for bit
    u1, _, ideal = loop_states(lambda n: 0.9, 256)
    _, _, clipped = loop_states(lambda n: 0.9, 256, clip=0.6)
    assert np.max(np.abs(u1)) > 0.6 and not np.array_equal(ideal, clipped)
    assert np.array_equal(run(tmp_path, dc=0.9), ideal)
    assert np.array_equal(run(tmp_path, dc=0.9, CLIP1=0.6, CLIP2=0.6), clipped)


def test_low_gain_leaks(tmp_path):
    # a leaky first integrator (A = 20, pole 1 - b/A = 0.975) leaves a dc error the ideal loop has not
    ideal = abs(weighted_mean(run(tmp_path)) - 1 / 11)
    leaky = abs(weighted_mean(run(tmp_path, GAIN1=20.0)) - 1 / 11)
    assert leaky > 3 * ideal


def test_noise_sets_the_sndr(tmp_path):
    # 50 uVrms in band against a 0.1414 Vrms tone: 69.0 dB, the loop's own 84.7 dB aside
    parameters = {**IDEAL, "VIN_UV": 50.0}
    bits = modelsim.simulate(tmp_path, "tone", parameters, 65536 + 512, amplitude=0.5, tone_bin=67)
    expected = -10 * np.log10(10 ** (-20 * np.log10(0.1414 / 50e-6) / 10) + 10 ** (-8.47))
    assert sndr_db(bits[512:], 512e3, 2e3, 67) == pytest.approx(expected, abs=1.0)


def test_parameters_read_back(tmp_path):
    path = tmp_path / "params.txt"
    modelsim.write_parameters(path, {**IDEAL, "VOS_C": -0.0125})
    assert modelsim.read_parameters(path.read_text())["VOS_C"] == -0.0125


def test_missing_or_garbled_parameters_fail():
    text = "".join(f"{name} = 1.5\n" for name in modelsim.PARAMETERS)
    assert modelsim.read_parameters(text)["GAIN1"] == 1.5
    with pytest.raises(WaveError, match="missing"):
        modelsim.read_parameters(text.replace("VIN_UV = 1.5\n", ""))
    with pytest.raises(WaveError, match="not a number"):
        modelsim.read_parameters(text.replace("GAIN2 = 1.5", "GAIN2 = nan dB"))
    with pytest.raises(WaveError, match="twice"):
        modelsim.read_parameters(text + "CLIP1 = 2\n")
    with pytest.raises(WaveError, match="not a model parameter"):
        modelsim.read_parameters(text + "GAIN3 = 2\n")
    with pytest.raises(WaveError, match="positive"):
        modelsim.read_parameters(text.replace("CLIP2 = 1.5", "CLIP2 = -1"))
