import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_blocks as mb  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def clip_figures(vsat_pos, kick_pos, vsat_neg, kick_neg):
    return {"vsat_pos_v": vsat_pos, "kick_pos_v": kick_pos, "vsat_neg_v": vsat_neg, "kick_neg_v": kick_neg}


def test_gain_db_to_vv():
    assert mb.gain_vv(60) == pytest.approx(1000)
    assert mb.gain_vv(6.0206) == pytest.approx(2.0, rel=1e-4)
    assert mb.gain_vv(73.54) == pytest.approx(4753, rel=1e-3)


@pytest.mark.parametrize("vos_mv, vref_units", [(2.0, 0.005), (-2.0, -0.005), (0.4, 0.001)])
def test_offset_in_vref_units_keeps_its_sign(vos_mv, vref_units):
    assert mb.offset_vref(vos_mv) == pytest.approx(vref_units)


def test_clip_side_takes_the_kick_off():
    assert mb.clip_side(1.0, 0.2) == pytest.approx(2.0)
    assert mb.clip_side(-1.0, 0.2) == pytest.approx(2.0)
    assert mb.clip_side(0.8, 0.0) == pytest.approx(2.0)


@pytest.mark.parametrize("figures, level", [
    (clip_figures(1.2, 0.05, -1.0, 0.05), 0.95 / 0.4),
    (clip_figures(1.0, 0.05, -1.2, 0.05), 0.95 / 0.4),
    (clip_figures(1.0, 0.15, -1.0, 0.05), 0.85 / 0.4),
    (clip_figures(1.0, 0.05, -1.0, 0.15), 0.85 / 0.4),
])
def test_worse_side_in_both_orders(figures, level):
    assert mb.worse_clip(figures) == pytest.approx(level)


@pytest.mark.parametrize("figures", [
    clip_figures(-1.0, 0.05, 1.0, 0.05),
    clip_figures(1.0, 0.05, 1.0, 0.05),
    clip_figures(0.1, 0.2, -1.0, 0.05),
])
def test_swapped_sign_or_no_level_fails(figures):
    with pytest.raises(mb.BenchError):
        mb.worse_clip(figures)


def test_clip_log_known_answer():
    figures = mb.values((CASES / "int1_clip.log").read_text(), mb.RUNS[2][3])
    assert mb.worse_clip(figures) == pytest.approx((1.15591 - 0.0523949) / 0.4)


@pytest.mark.parametrize("log", [
    "vsat_pos_v = 1.1\n",
    "dc_gain_db = 7.3.5\n",
    "dc_gain_db = nan\n",
    "dc_gain_db =\n",
    "",
])
def test_missing_or_garbled_value_fails(log):
    with pytest.raises(mb.BenchError):
        mb.values(log, ["dc_gain_db"])


def test_corner_temperature():
    assert mb.corner_temperature((CASES / "header.spice").read_text()) == 85
    with pytest.raises(mb.BenchError):
        mb.corner_temperature(".param vdd=1.2\n")


def test_int1_comes_from_the_netlist():
    text = "t\n.include blocks/int1.sp\n.include blocks/bias.sp\nr1 a 0 1\n"
    deck = mb.prepare(text, "/h/header.spice", "/n/cells.spice", True).splitlines()
    assert deck[:3] == ["t", ".include /h/header.spice", ".include /n/cells.spice"]
    assert deck[3] == f".include {mb.ROOT / 'blocks' / 'bias.sp'}"
    with pytest.raises(mb.BenchError):
        mb.prepare(text, "h", "n", False)
    with pytest.raises(mb.BenchError):
        mb.prepare("t\n.include blocks/bias.sp\n", "h", "n", True)
    with pytest.raises(mb.BenchError):
        mb.prepare("t\n.include blocks/none.sp\n", "h", "n", False)


LOGS = {
    "ota1_gain": "dc_gain_db = 60\n",
    "ota2_gain": "dc_gain_db = 66.0206\n",
    "int1_clip": (CASES / "int1_clip.log").read_text(),
    "int2_clip": ("vsat_pos_v = 1.1\nkick_pos_v = 0.01\nkick_pos_at_v = 0.9\n"
                  "vsat_neg_v = -1.0\nkick_neg_v = 0.02\nkick_neg_at_v = 0.9\n"),
    "comp_offset": "trial 2: input 0 V\nvos_mv = -2\n",
}


@pytest.fixture
def canned(monkeypatch, tmp_path):
    """Every deck answers with its canned log; the noise estimate is 12 uV."""
    logs = dict(LOGS)
    monkeypatch.setattr(mb.noise_bench, "run_ngspice", lambda deck: logs[deck.stem])
    monkeypatch.setattr(mb, "noise_estimate", lambda *args: 12.0)
    shutil.copy(CASES / "header.spice", tmp_path)
    (tmp_path / "cells.spice").write_text("* int1\n")
    return logs, tmp_path


def test_parameters_known_answer(canned):
    _, folder = canned
    params = mb.block_parameters(folder / "header.spice", folder / "cells.spice", folder)
    assert params["GAIN1"] == pytest.approx(1000)
    assert params["GAIN2"] == pytest.approx(2000, rel=1e-4)
    assert params["CLIP1"] == pytest.approx((1.15591 - 0.0523949) / 0.4)
    assert params["CLIP2"] == pytest.approx(0.98 / 0.4)
    assert params["VOS_C"] == pytest.approx(-0.005)
    assert params["VIN_UV"] == 12.0
    written = dict(line.split(" = ") for line in (folder / mb.PARAMS_FILE).read_text().splitlines())
    assert set(written) == {"GAIN1", "GAIN2", "CLIP1", "CLIP2", "VOS_C", "VIN_UV"}
    assert float(written["VOS_C"]) == pytest.approx(-0.005)
    assert "include" in (folder / "ota1_gain.sp").read_text()


@pytest.mark.parametrize("deck", ["ota2_gain", "int1_clip", "comp_offset"])
def test_a_missing_value_stops_the_run(canned, deck):
    logs, folder = canned
    logs[deck] = "ngspice-45 done\n"
    with pytest.raises(mb.BenchError):
        mb.block_parameters(folder / "header.spice", folder / "cells.spice", folder)
    assert not (folder / mb.PARAMS_FILE).exists()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_failed_simulation_raises(tmp_path):
    shutil.copy(CASES / "header.spice", tmp_path)
    with pytest.raises(mb.BenchError, match="exited with 1"):
        mb.run_deck(tmp_path, "failing_bench", "tests/cases/failing_bench.sp", False, ["dc_gain_db"],
                    tmp_path / "header.spice", tmp_path / "cells.spice")


def fake_noise_run(folder, toggles_a_clock):
    """Stands in for ngspice in the noise deck: a 1/f + white density and a chopper record that
    toggles once a clock (or never), with the log's schedule and figures."""
    t0, tclk, nclk = 2e-6, 1953.125e-9, 10
    freq = np.geomspace(0.5, 1e8, 2000)
    np.savetxt(folder / mb.noise_bench.TABLE, np.column_stack([freq, np.sqrt(1e-16 + 1e-9 / freq)]),
               header="frequency onoise_spectrum", comments="")
    time = np.arange(0, t0 + nclk * tclk - 500e-9, 1e-9)
    state = np.ones_like(time)
    for k in range(-1, nclk if toggles_a_clock else -1):
        state = np.where(time >= t0 + k * tclk + 1390e-9, -state, state)
    cha = 0.6 * (1 + state)
    np.savetxt(folder / mb.noise_bench.CHOP_TABLE, np.column_stack([time, cha, 1.2 - cha, 1.2 + 0 * time]),
               header="time v(cha) v(chb) v(vdd)", comments="")
    return (f"sched_t0_s = {t0}\nsched_tclk_s = {tclk}\nsched_nclk = {nclk}\n"
            "op_check_mv = 1.0\nc1p_pf = 2.0\nc1n_pf = 2.0\n")


@pytest.mark.parametrize("toggles, chopped", [(True, True), (False, False)])
def test_model_noise_is_the_chopped_estimate_only_when_the_chopper_alternates(tmp_path, monkeypatch,
                                                                              toggles, chopped):
    netlist = tmp_path / "int1.spice"
    netlist.write_text(".subckt int1 vdd vss\nc1 tp bp 2p\nc2 tn bn 2p\n.ends\n")
    monkeypatch.setattr(mb.noise_bench, "run_ngspice", lambda deck: fake_noise_run(tmp_path, toggles))
    vin_uv = mb.noise_estimate(tmp_path, tmp_path / "header.spice", netlist, 27.0)
    both = mb.noise_bench.estimate(tmp_path / mb.noise_bench.TABLE, 2e-12, 27.0)
    assert vin_uv == both["chopped" if chopped else "unchopped"]["total"]
    assert both["unchopped"]["total"] > 1.5 * both["chopped"]["total"]
