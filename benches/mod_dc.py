"""mod_dc: the transistor conversion of 1/11 of full scale, and the model held against it.

First the model bench's block runs give the model its parameters at this corner
(benches/model.py), and the model converts 1/11 of full scale for 256 clocks. Then the transistor
run (benches/mod_run.py, checked clock by clock as every modulator run) converts the same level,
in this run folder as it always has, and its figures are printed as it prints them. Last come the
model's and the transistors' weighted means and agree, the difference of the two. One simulator
runs at a time; any part that fails fails the bench.
"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import BenchError, corner_parameters, parameter_lines  # noqa: E402
from model_blocks import values  # noqa: E402
from ophrel import modelsim  # noqa: E402
from ophrel.modulator import weighted_mean  # noqa: E402
from ophrel.waves import WaveError  # noqa: E402

DC = 1 / 11
DC_CLOCKS = 256
TRANSISTOR_RUN = (sys.executable, str(ROOT / "benches" / "mod_run.py"), "--x=1/11", "--target=1/11")


def transistor_run():
    """What the transistor run prints; its log lines go to this bench's own."""
    done = subprocess.run(TRANSISTOR_RUN, cwd=ROOT, stdout=subprocess.PIPE, text=True)
    if done.returncode:
        raise BenchError(f"the transistor run exited with {done.returncode}")
    return done.stdout


def main():
    try:
        folder, parameters = corner_parameters()
        model_mean = weighted_mean(modelsim.simulate(folder / "model", "dc", parameters, DC_CLOCKS,
                                                     dc=DC))
        printed = transistor_run()
        sdm_mean = values(printed, ("mean",))["mean"]
    except (BenchError, WaveError, OSError) as error:
        print(f"mod_dc: {error}", file=sys.stderr)
        return 1
    lines = [printed.rstrip("\n"), *parameter_lines(parameters),
             f"model_mean = {model_mean:.6f}",
             f"sdm_mean = {sdm_mean:.6f}",
             f"agree = {abs(model_mean - sdm_mean):.6f}"]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
