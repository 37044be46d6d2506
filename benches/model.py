"""Model bench: block runs give the model its parameters at this corner, the model gives SNDR, and the
model is held against this bench's own transistor modulator at 1/11 of full scale.

Block runs (benches/model_blocks.py): OTA1 and OTA2 gain inside their integrators, each
integrator's clip level, the comparator's offset by bisection and the noise estimate. They are
written to model_params.txt in the run folder. The model then converts a -6 dBFS tone on bin
TONE_BIN (65536 clocks after 512 discarded) for sndr_db, and 1/11 of full scale for 256 clocks,
whose weighted mean is compared with that of the transistor run (benches/mod_run.py, checked
clock by clock as every modulator run) for agree.
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model_blocks import block_parameters  # noqa: E402
from ophrel import modelsim  # noqa: E402
from ophrel.modulator import weighted_mean  # noqa: E402
from ophrel.sndr import sndr_db  # noqa: E402
from ophrel.waves import WaveError  # noqa: E402

FS_HZ = 512e3
BAND_HZ = 2e3
RECORD = 65536
DISCARD = 512
TONE_BIN = 67
AMPLITUDE = 0.5
DC = 1 / 11
DC_CLOCKS = 256
TRANSISTOR_FIGURES = ("mean", "err", "wrong", "glitches", "clipped", "reruns", "runs")


class BenchError(Exception):
    pass


def printed(text, names):
    """Values of `name = number` lines; every name must be there."""
    found = {name: modelsim.number(value, name) for _, name, value in modelsim.assignments(text)
             if name in names}
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    return found


def transistor_run(folder):
    """This bench's own 256-clock transistor conversion of 1/11 of full scale."""
    sdm = folder / "sdm"
    sdm.mkdir(exist_ok=True)
    env = {**os.environ, "SIGNOFF_DIR": str(sdm)}
    with open(folder / "sdm.log", "w") as log:
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "mod_run.py"), "--x=1/11",
                               "--target=1/11"], cwd=ROOT, env=env, stdout=subprocess.PIPE,
                              stderr=log, text=True)
    (folder / "sdm.txt").write_text(done.stdout)
    if done.returncode:
        raise BenchError(f"the transistor run failed: see {folder / 'sdm.log'}")
    return printed(done.stdout, TRANSISTOR_FIGURES)


def corner_parameters(report=None):
    """The run folder, and the model's parameters from this corner's block runs, written into it;
    report(name, figures, cpu_s) follows each block run."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set") from error
    (folder / "blocks").mkdir(exist_ok=True)
    parameters = block_parameters(header, netlist, folder / "blocks", report)
    modelsim.write_parameters(folder / "model_params.txt", parameters)
    return folder, modelsim.read_parameters((folder / "model_params.txt").read_text())


def main():
    try:
        folder, parameters = corner_parameters()

        tone = modelsim.simulate(folder / "model", "tone", parameters, RECORD + DISCARD,
                                 amplitude=AMPLITUDE, tone_bin=TONE_BIN, record=RECORD)
        sndr = sndr_db(tone[DISCARD:], FS_HZ, BAND_HZ, TONE_BIN)
        dc = modelsim.simulate(folder / "model", "dc", parameters, DC_CLOCKS, dc=DC)
        model_mean = weighted_mean(dc)

        sdm = transistor_run(folder)
    except (BenchError, WaveError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    lines = [f"{name.lower()} = {parameters[name]:.6g}" for name in modelsim.PARAMETERS]
    lines += [
        f"sndr_db = {sndr:.2f}",
        f"model_mean = {model_mean:.6f}",
        f"sdm_mean = {sdm['mean']:.6f}",
        f"agree = {abs(model_mean - sdm['mean']):.6f}",
        f"wrong = {int(sdm['wrong'])}",
        f"glitches = {int(sdm['glitches'])}",
        f"reruns = {int(sdm['reruns'])}",
    ]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
