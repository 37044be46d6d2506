import subprocess
import sys
from pathlib import Path


from loop import loop_table
from test_modulator import write_table

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "mod_plot.py"


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), "--vdd", "1.2"],
                          capture_output=True, text=True)


def test_writes_a_small_png(tmp_path):
    write_table(tmp_path / "mod.txt", loop_table(lambda n: -0.5, 32, 1.2))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    data = (tmp_path / "mod.png").read_bytes()
    assert data[:4] == b"\x89PNG" and len(data) < 200_000


def test_a_missing_table_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "mod.png").exists()
