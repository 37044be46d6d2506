import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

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


def log_text(op_check="3.5", c1p="1.0", c1n="1.2"):
    return f"tran_outp_v = 0.59\nop_check_mv = {op_check}\nc1p_pf = {c1p}\nc1n_pf = {c1n}\n"


@pytest.fixture(scope="module")
def rc_table(tmp_path_factory):
    """2 x (10 kohm, 1 pF), differential: 2kT/C over all frequencies."""
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc_diff_noise.sp", folder)
    subprocess.run(["ngspice", "-b", "rc_diff_noise.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "rc_noise.txt"


def test_rc_known_answer(rc_table):
    figures = bench.figures(log_text(), rc_table, 27.0)
    band = 2 * 4 * KT * 10e3 * (2e3 - 0.5)
    folded = (2 * KT / 1e-12 - band) / 128
    assert figures["band_uv"] ** 2 == pytest.approx(band * 1e12, rel=0.02)
    assert figures["folded_uv"] ** 2 == pytest.approx(folded * 1e12, rel=0.02)
    assert figures["sampling_uv"] ** 2 == pytest.approx(2 * KT / (1e-12 * 128) * 1e12, rel=1e-6)
    total = figures["band_uv"] ** 2 + figures["folded_uv"] ** 2 + figures["sampling_uv"] ** 2
    assert figures["vin_uv"] ** 2 == pytest.approx(total, rel=1e-9)


@pytest.mark.parametrize("c1p, c1n", [("1.0", "1.2"), ("1.2", "1.0")])
def test_smaller_c1_is_taken(rc_table, c1p, c1n):
    figures = bench.figures(log_text(c1p=c1p, c1n=c1n), rc_table, 27.0)
    assert figures["c1_pf"] == 1.0


def test_op_off_the_transient_fails(rc_table):
    with pytest.raises(bench.BenchError):
        bench.figures(log_text(op_check="25"), rc_table, 27.0)


@pytest.mark.parametrize("log", [
    "op_check_mv = 3\nc1p_pf = 1.0\n",
    "op_check_mv = 3\nc1p_pf = 1.0\nc1n_pf = \n",
    "op_check_mv = nonsense\nc1p_pf = 1.0\nc1n_pf = 1.0\n",
    "",
])
def test_missing_or_garbled_log_fails(rc_table, log):
    with pytest.raises(bench.BenchError):
        bench.figures(log, rc_table, 27.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(WaveError):
        bench.figures(log_text(), tmp_path / "absent.txt", 27.0)


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "noise_c1.txt"
    table.write_text(" frequency onoise_spectrum\n 0.5 1e-6\n 1.0 garbage\n 2.0 1e-6\n")
    with pytest.raises(WaveError):
        bench.figures(log_text(), table, 27.0)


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
