import subprocess
import sys
from pathlib import Path

import numpy as np

from loop import bit_waveform, ideal_bits, square_clock
from test_modulator import PERIOD, VDD, decision_table, write_table

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "mod_post.py"


def run(args, folder):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "PATH": ""})


def test_prints_figures(tmp_path):
    write_table(tmp_path / "mod.txt", decision_table(ideal_bits(1 / 11)))
    result = run(["--target", "1/11"], tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["mean"]) == __import__("pytest").approx(1 / 11, abs=2e-4)
    assert float(figures["err"]) < 2e-4
    assert figures["wrong"] == "0"


def test_prints_a_wrong_decision(tmp_path):
    write_table(tmp_path / "mod.txt", decision_table(ideal_bits(1 / 11), flip=97))
    result = run(["--target", "1/11"], tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["wrong"] == "1"
    assert "[98]" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(["--target", "0"], tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_a_failed_measure_prints_no_figure(tmp_path):
    table = decision_table(ideal_bits(1 / 11))
    del table["u2n"]
    write_table(tmp_path / "mod.txt", table)
    result = run(["--target", "1/11"], tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
