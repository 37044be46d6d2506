"""Model bench: block runs give the model its parameters at this corner, and the model gives SNDR.

Block runs (benches/model_blocks.py): OTA1 and OTA2 gain inside their integrators, each
integrator's clip level, the comparator's offset by bisection and the noise estimate. They are
written to model_params.txt in the run folder. The model then converts a -6 dBFS tone on bin
TONE_BIN (65536 clocks after 512 discarded) once for each noise seed of SEEDS, and sndr_db comes
from the mean of their signal and noise powers. The model's agreement with the transistors at
1/11 of full scale is mod_dc's (benches/mod_dc.py), beside its transistor run.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model_blocks import BenchError, block_parameters  # noqa: E402
from ophrel import modelsim  # noqa: E402
from ophrel.sndr import mean_sndr_db  # noqa: E402
from ophrel.waves import WaveError  # noqa: E402

FS_HZ = 512e3
BAND_HZ = 2e3
RECORD = 65536
DISCARD = 512
TONE_BIN = 67
AMPLITUDE = 0.5
# one seed's in-band noise power scatters by about +-0.7 dB (review V3); the mean of eight
# independent seeds by a third of that, at about a second of Icarus a seed. More seeds rather than
# a longer record keep each record, its tone bin and its bin width as they were
SEEDS = tuple(range(1, 9))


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


def tone_streams(folder, parameters, amplitude=AMPLITUDE):
    """The model's bits for a tone at `amplitude` of full scale, a record for each noise seed."""
    return [modelsim.simulate(folder, f"tone_{seed}", parameters, RECORD + DISCARD,
                              amplitude=amplitude, tone_bin=TONE_BIN, record=RECORD,
                              seed=seed)[DISCARD:] for seed in SEEDS]


def parameter_lines(parameters):
    return [f"{name.lower()} = {parameters[name]:.6g}" for name in modelsim.PARAMETERS]


def main():
    try:
        folder, parameters = corner_parameters()
        sndr = mean_sndr_db(tone_streams(folder / "model", parameters), FS_HZ, BAND_HZ, TONE_BIN)
    except (BenchError, WaveError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(parameter_lines(parameters) + [f"sndr_db = {sndr:.2f}"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
