import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ophrel.noise import BOLTZMANN
from ophrel.waves import WaveError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "benches" / "noise.py"
KT = BOLTZMANN * 300.15

spec = importlib.util.spec_from_file_location("noise_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

NESTED = """
.subckt int1 vdd vss inp inn outp outn
xota vdd vss vgn vgp outp outn ota1
xnet vdd vss inp inn outp outn vgp vgn
+ int1net
.ends
.subckt int1net vdd vss inp inn outp outn vgp vgn
* c1
xc1p1 tp bp cap_cmim w=18.2u l=18.2u
xc1p2 bp tp cap_cmim w=18.2u l=18.2u
xc1n1 tn bn cap_cmim w=18.2u
+ l=18.2u
xc2p1 vgp outp cap_cmim w=18.2u l=18.2u
xcpbp bp vss cparasitic c=20f
.ends
"""

FLAT = """
.subckt int1 vdd vss
C1 tp bp 2p
C2 tn bn 2.1p
C3 tp vss 5f
.ends
"""


T0, TCLK, NCLK, VDD = 2e-6, 1953.125e-9, 10, 1.2
SCHEDULE = f"sched_t0_s = {T0}\nsched_tclk_s = {TCLK}\nsched_nclk = {NCLK}\n"


def log_text(op_check="3.5", c1p="1.0", c1n="1.2"):
    return SCHEDULE + f"tran_outp_v = 0.59\nop_check_mv = {op_check}\nc1p_pf = {c1p}\nc1n_pf = {c1n}\n"


def chopper_record(toggles, start=1, step=1e-9, stop=T0 + NCLK * TCLK - 500e-9):
    """cha/chb with 2 ns edges: start (+1 straight, -1 crossed) flipped at each time in toggles."""
    time = np.arange(0, stop, step)
    state = np.full_like(time, float(start))
    for when in toggles:
        state = np.where(time >= when, -state, state)
    ramp = np.convolve(state, np.ones(3) / 3, mode="same")
    ramp[0], ramp[-1] = state[0], state[-1]
    cha = VDD * (1 + ramp) / 2
    return {"time": time, "v(cha)": cha, "v(chb)": VDD - cha, "v(vdd)": np.full_like(time, VDD)}


def per_clock(offset):
    """One toggle a clock, offset after each clock's start."""
    return [T0 + k * TCLK + offset for k in range(-1, NCLK)]


def write_record(path, record):
    names = list(record)
    rows = np.column_stack([record[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")
    return path


@pytest.fixture
def toggling(tmp_path):
    return write_record(tmp_path / "chop_phases.txt", chopper_record(per_clock(1390e-9)))


@pytest.fixture(scope="module")
def rc_table(tmp_path_factory):
    """2 x (10 kohm, 1 pF), differential: 2kT/C over all frequencies."""
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc_diff_noise.sp", folder)
    subprocess.run(["ngspice", "-b", "rc_diff_noise.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "rc_noise.txt"


def test_rc_known_answer(rc_table, toggling):
    figures = bench.figures(log_text(), rc_table, 27.0, toggling)
    band = 2 * 4 * KT * 10e3 * (2e3 - 0.5)
    folded = (2 * KT / 1e-12 - band) / 128
    assert figures["band_uv"] ** 2 == pytest.approx(band * 1e12, rel=0.02)
    assert figures["folded_uv"] ** 2 == pytest.approx(folded * 1e12, rel=0.02)
    assert figures["sampling_uv"] ** 2 == pytest.approx(2 * KT / (1e-12 * 128) * 1e12, rel=1e-6)
    total = figures["band_uv"] ** 2 + figures["folded_uv"] ** 2 + figures["sampling_uv"] ** 2
    assert figures["vin_uv"] ** 2 == pytest.approx(total, rel=1e-9)


@pytest.mark.parametrize("c1p, c1n", [("1.0", "1.2"), ("1.2", "1.0")])
def test_smaller_c1_is_taken(rc_table, c1p, c1n, toggling):
    figures = bench.figures(log_text(c1p=c1p, c1n=c1n), rc_table, 27.0, toggling)
    assert figures["c1_pf"] == 1.0


def test_op_off_the_transient_fails(rc_table, toggling):
    with pytest.raises(bench.BenchError):
        bench.figures(log_text(op_check="25"), rc_table, 27.0, toggling)


@pytest.mark.parametrize("log", [
    "op_check_mv = 3\nc1p_pf = 1.0\n",
    "op_check_mv = 3\nc1p_pf = 1.0\nc1n_pf = \n",
    "op_check_mv = nonsense\nc1p_pf = 1.0\nc1n_pf = 1.0\n",
    "",
])
def test_missing_or_garbled_log_fails(rc_table, log, toggling):
    with pytest.raises(bench.BenchError):
        bench.figures(log, rc_table, 27.0, toggling)


def test_missing_table_fails(tmp_path, toggling):
    with pytest.raises(WaveError):
        bench.figures(log_text(), tmp_path / "absent.txt", 27.0, toggling)


def test_garbled_table_fails(tmp_path, toggling):
    table = tmp_path / "noise_c1.txt"
    table.write_text(" frequency onoise_spectrum\n 0.5 1e-6\n 1.0 garbage\n 2.0 1e-6\n")
    with pytest.raises(WaveError):
        bench.figures(log_text(), table, 27.0, toggling)


def test_c1_found_inside_its_network():
    plates, sides = bench.find_c1(NESTED)
    assert plates == (("xnet.tp", "xnet.bp"), ("xnet.tn", "xnet.bn"))
    assert [len(cards) for cards in sides] == [2, 1]
    assert sides[1][0].endswith("l=18.2u")


def test_c1_found_in_a_flat_netlist():
    plates, sides = bench.find_c1(FLAT)
    assert plates == (("tp", "bp"), ("tn", "bn"))
    assert sides == [["c1 tp bp 2p"], ["c2 tn bn 2.1p"]]


def test_probe_copies_keep_sizes():
    _, sides = bench.find_c1(NESTED)
    lines = bench.c1_probe(sides)
    assert "xc1p1_probep0 c1p_top c1p_bot cap_cmim w=18.2u l=18.2u" in lines
    assert "xc1n1_proben0 c1n_top c1n_bot cap_cmim w=18.2u l=18.2u" in lines


@pytest.mark.parametrize("netlist", [
    FLAT.replace("C2 tn bn", "C2 tn vss"),
    NESTED.replace(".subckt int1 ", ".subckt int9 "),
    "",
])
def test_netlist_without_c1_fails(netlist):
    with pytest.raises(bench.BenchError):
        bench.find_c1(netlist)


def test_c1_found_under_extracted_names():
    plates, sides = bench.find_c1((CASES / "int1_extracted_c1.spice").read_text())
    assert plates == (("xnet_tp", "xnet_bp"), ("xnet_tn", "xnet_bn"))
    assert [len(cards) for cards in sides] == [5, 3]
    assert "c3 xnet_tp xnet_bp 0.6f" in sides[0]


def test_extracted_deck_probes_flattened_plates(tmp_path):
    plates, sides = bench.find_c1((CASES / "int1_extracted_c1.spice").read_text())
    deck = bench.write_deck(tmp_path, "header.spice", "cells.spice", plates, sides).read_text()
    assert "ec1p c1p 0 xdut.xnet_tp xdut.xnet_bp 1" in deck
    assert "ec1n c1n 0 xdut.xnet_tn xdut.xnet_bn 1" in deck
    assert "xdut.xnet.tp" not in deck


def test_extracted_side_without_c1_fails():
    text = (CASES / "int1_extracted_c1.spice").read_text().replace("xnet_tn xnet_bn", "xnet_tn vss")
    with pytest.raises(bench.BenchError):
        bench.find_c1(text)


def test_deck_probes_both_plates(tmp_path):
    plates, sides = bench.find_c1(NESTED)
    deck = bench.write_deck(tmp_path, "header.spice", "cells.spice", plates, sides).read_text()
    assert "ec1p c1p 0 xdut.xnet.tp xdut.xnet.bp 1" in deck
    assert "ec1n c1n 0 xdut.xnet.tn xdut.xnet.bn 1" in deck
    assert "noise v(c1p, c1n) vrp dec 20 0.5 100000000.0" in deck


def test_script_without_environment_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env,
                            cwd=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_with_missing_netlist_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "none.spice"), SIGNOFF_NETLIST=str(tmp_path / "none.spice"),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env,
                            cwd=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def states_of(record):
    return bench.phase2_states(record, T0, TCLK, NCLK)


@pytest.mark.parametrize("start", [1, -1])
def test_toggling_chopper_alternates(start):
    states = states_of(chopper_record(per_clock(1390e-9), start=start))
    assert len(states) == NCLK - 2
    assert set(states) == {1, -1}
    assert bench.alternates(states) == 1


@pytest.mark.parametrize("offset", [1380e-9, 420e-9])
def test_toggle_just_outside_phase_2_alternates(offset):
    assert bench.alternates(states_of(chopper_record(per_clock(offset)))) == 1


@pytest.mark.parametrize("offset", [1372e-9, 432e-9, 900e-9])
def test_toggle_inside_phase_2_does_not_alternate(offset):
    states = states_of(chopper_record(per_clock(offset)))
    assert states == [0] * (NCLK - 2)
    assert bench.alternates(states) == 0


def test_stuck_chopper_does_not_alternate():
    for start in (1, -1):
        states = states_of(chopper_record([], start=start))
        assert states == [start] * (NCLK - 2)
        assert bench.alternates(states) == 0


def test_chopper_toggling_twice_a_clock_does_not_alternate():
    toggles = sorted(per_clock(1390e-9) + per_clock(410e-9))
    states = states_of(chopper_record(toggles))
    assert len(set(states)) == 1 and 0 not in states
    assert bench.alternates(states) == 0


def test_one_change_inside_one_phase_2_does_not_alternate():
    toggles = per_clock(1390e-9)
    toggles[6] = T0 + 5 * TCLK + 1000e-9
    states = states_of(chopper_record(toggles))
    assert states.count(0) == 1
    assert bench.alternates(states) == 0


def test_first_two_clocks_are_not_judged():
    toggles = [when for when in per_clock(1390e-9) if when > T0 + TCLK + 1390e-9]
    assert bench.alternates(states_of(chopper_record(toggles))) == 1


@pytest.mark.parametrize("phases", ["both", "half"])
def test_phases_not_one_high_one_low_do_not_alternate(phases):
    record = chopper_record(per_clock(1390e-9))
    if phases == "both":
        record["v(chb)"] = record["v(cha)"]
    else:
        record["v(cha)"] = record["v(chb)"] = np.full_like(record["time"], VDD / 2 + 0.01)
    states = states_of(record)
    assert states == [0] * (NCLK - 2)
    assert bench.alternates(states) == 0


def test_threshold_follows_the_recorded_supply():
    record = chopper_record(per_clock(1390e-9))
    record["v(vdd)"] = np.full_like(record["time"], 2.5 * VDD)
    assert states_of(record) == [0] * (NCLK - 2)


def test_alternation_needs_two_judged_clocks():
    assert bench.alternates([1]) == 0
    assert bench.alternates([]) == 0
    assert bench.alternates([1, -1]) == 1


@pytest.mark.parametrize("garble", ["no_chb", "nan", "short", "sparse", "backwards", "no_time"])
def test_garbled_chopper_record_fails(garble):
    record = chopper_record(per_clock(1390e-9))
    if garble == "no_chb":
        del record["v(chb)"]
    elif garble == "nan":
        record["v(cha)"][5000] = np.nan
    elif garble == "short":
        record = chopper_record(per_clock(1390e-9), stop=T0 + (NCLK - 1) * TCLK + 1000e-9)
    elif garble == "sparse":
        record = {name: values[::1000] for name, values in record.items()}
    elif garble == "backwards":
        record["time"] = record["time"][::-1].copy()
    else:
        del record["time"]
    with pytest.raises(WaveError):
        states_of(record)


def test_chopper_read_from_log_and_file(toggling):
    assert bench.chopper_alternates(log_text(), toggling) == 1


def test_missing_schedule_or_record_fails(tmp_path, toggling):
    with pytest.raises(bench.BenchError):
        bench.chopper_alternates(log_text().replace("sched_nclk", "nclk"), toggling)
    with pytest.raises(WaveError):
        bench.chopper_alternates(log_text(), tmp_path / "absent.txt")


def write_density(path, freq, density):
    np.savetxt(path, np.column_stack([freq, np.sqrt(density)]), header="frequency onoise_spectrum",
               comments="")
    return path


@pytest.fixture
def flicker_table(tmp_path):
    freq = np.geomspace(0.5, 1e8, 2000)
    return write_density(tmp_path / "noise_c1.txt", freq, 1e-16 + 1e-9 / freq)


def test_alternating_chopper_gives_the_chopped_estimate(flicker_table, toggling):
    figures = bench.figures(log_text(), flicker_table, 27.0, toggling)
    both = bench.estimate(flicker_table, 1e-12, 27.0)
    assert figures["chop_alternates"] == 1
    assert figures["vin_uv"] == both["chopped"]["total"]
    assert figures["band_uv"] == both["chopped"]["band"]
    assert figures["vin_unchopped_uv"] == both["unchopped"]["total"]
    assert figures["band_unchopped_uv"] == both["unchopped"]["band"]
    # 1e-9/f over the band is 91 uV unchopped; chopped, 0.85 of its level at 256 kHz and the floor
    assert figures["band_unchopped_uv"] == pytest.approx(91.1, rel=0.01)
    chopped = (0.8525 * 1e-9 / 256e3 + 0.994e-16) * 2e3
    assert figures["band_uv"] == pytest.approx(np.sqrt(chopped) * 1e6, rel=0.01)


@pytest.mark.parametrize("toggles", [[], sorted(per_clock(1390e-9) + per_clock(410e-9)), per_clock(900e-9)])
def test_chopper_that_does_not_alternate_gives_the_unchopped_estimate(tmp_path, flicker_table, toggles):
    record = write_record(tmp_path / "stuck.txt", chopper_record(toggles))
    figures = bench.figures(log_text(), flicker_table, 27.0, record)
    assert figures["chop_alternates"] == 0
    assert figures["vin_uv"] == figures["vin_unchopped_uv"]
    assert figures["band_uv"] == figures["band_unchopped_uv"]
    assert figures["vin_uv"] > 80


def test_deck_records_the_chopper(tmp_path):
    plates, sides = bench.find_c1(NESTED)
    deck = bench.write_deck(tmp_path, "header.spice", "cells.spice", plates, sides).read_text()
    assert "save v(u1p) v(u1n) v(xdut.vgp) v(xdut.vgn) v(xdut.cmc) v(cha) v(chb) v(vdd)" in deck
    assert f"wrdata {bench.CHOP_TABLE} v(cha) v(chb) v(vdd)" in deck
    assert deck.index("wrdata chop") < deck.index("alter rhgp")
