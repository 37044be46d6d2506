"""The model bench's tone over several seeds, and mod_dc's model and agree with a stubbed transistor
run (the real one costs a quarter of an hour, the block runs minutes)."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import mod_dc  # noqa: E402
import model  # noqa: E402
from model import BenchError  # noqa: E402
from ophrel.modulator import weighted_mean  # noqa: E402
from ophrel.sndr import mean_sndr_db  # noqa: E402

from loop import ideal_bits  # noqa: E402

IDEAL = {"GAIN1": 1e9, "GAIN2": 1e9, "CLIP1": 100.0, "CLIP2": 100.0, "VOS_C": 0.0, "VIN_UV": 0.0}
# what mod_run.py prints, in its order
TRANSISTOR = ("glitches = 0", "clipped = 0", "mean = 0.091100", "err = 0.000191", "wrong = 0",
              "reruns = 1", "runs = 17")


def test_white_input_noise_of_known_power_through_the_model(tmp_path):
    # 200 uVrms in band against the 0.1414 Vrms tone (56.99 dB), less the 8 of the band's 256 bins
    # that are the tone's and DC's, with the loop's own 84.7 dB: one seed lands up to 0.8 dB off
    # (review V3), the bench's seeds within 0.3 dB
    streams = model.tone_streams(tmp_path, {**IDEAL, "VIN_UV": 200.0})
    assert len(streams) == len(model.SEEDS) >= 4
    assert not np.array_equal(streams[0], streams[1])
    noise = 10 ** (-20 * np.log10(0.1414 / 200e-6) / 10) * 249 / 256 + 10 ** (-8.47)
    measured = mean_sndr_db(streams, model.FS_HZ, model.BAND_HZ, model.TONE_BIN)
    assert measured == pytest.approx(-10 * np.log10(noise), abs=0.3)


def stub(monkeypatch, tmp_path, lines=TRANSISTOR, status=0, parameters=IDEAL):
    """mod_dc with the ideal model's parameters and a transistor run that prints `lines`; the stub
    leaves ran.txt behind when it runs."""
    code = (f"import pathlib, sys; pathlib.Path({str(tmp_path / 'ran.txt')!r}).write_text('');"
            f"print({chr(10).join(lines)!r}); sys.exit({status})")
    monkeypatch.setattr(mod_dc, "TRANSISTOR_RUN", (sys.executable, "-c", code))
    monkeypatch.setattr(mod_dc, "corner_parameters", lambda: (tmp_path, parameters))


def test_mod_dc_prints_the_transistor_figures_and_agree(monkeypatch, tmp_path, capsys):
    stub(monkeypatch, tmp_path)
    assert mod_dc.main() == 0
    out = capsys.readouterr().out.splitlines()
    assert out[:len(TRANSISTOR)] == list(TRANSISTOR)
    figures = dict(line.split(" = ") for line in out)
    model_mean = weighted_mean(ideal_bits(1 / 11))
    assert float(figures["model_mean"]) == pytest.approx(model_mean, abs=1e-6)
    assert float(figures["sdm_mean"]) == pytest.approx(0.0911)
    assert float(figures["agree"]) == pytest.approx(abs(model_mean - 0.0911), abs=2e-6)
    assert float(figures["gain1"]) == 1e9


def test_mod_dc_agree_moves_with_the_model(monkeypatch, tmp_path, capsys):
    # a leaky first integrator (A = 20) moves the model's mean, and agree with it
    stub(monkeypatch, tmp_path, parameters={**IDEAL, "GAIN1": 20.0})
    assert mod_dc.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["agree"]) > 3 * abs(weighted_mean(ideal_bits(1 / 11)) - 0.0911)


@pytest.mark.parametrize("lines, status", [
    (TRANSISTOR, 1),
    (tuple(line for line in TRANSISTOR if not line.startswith("mean")), 0),
    (tuple("mean = nan" if line.startswith("mean") else line for line in TRANSISTOR), 0),
])
def test_mod_dc_fails_on_a_failed_or_garbled_transistor_run(monkeypatch, tmp_path, capsys, lines,
                                                           status):
    stub(monkeypatch, tmp_path, lines, status)
    assert mod_dc.main() == 1
    assert capsys.readouterr().out == ""


def test_mod_dc_fails_before_the_transistor_run_when_the_blocks_fail(monkeypatch, tmp_path, capsys):
    stub(monkeypatch, tmp_path)

    def failed():
        raise BenchError("ngspice exited with 1")

    monkeypatch.setattr(mod_dc, "corner_parameters", failed)
    assert mod_dc.main() == 1
    assert "ngspice exited with 1" in capsys.readouterr().err
    assert not (tmp_path / "ran.txt").exists()
