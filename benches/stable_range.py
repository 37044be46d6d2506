"""Stable input range and SNDR against input level, on the model with this corner's block parameters.

The DC input is swept from -1.1 to +1.1 of full scale. At each level the model converts
SKIP + COUNT clocks, and the mean of the bits after the first SKIP is its DC transfer, as the test
logic counts it. A level converts while that mean is within TOLERANCE of the input; the stable range
is the span around zero in which every level converts. The model clips where each integrator stops,
well past the specification's swing of SWING full scale, so the swing range is printed too: the span
in which each integrator's sampled peak, plus the kick that its next stage's sampling gives the
continuous output (review F5, from the clip runs), stays within SWING. SNDR is measured as the model bench does,
from the mean powers of its noise seeds, at each level of LEVELS_DB.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import BAND_HZ, FS_HZ, TONE_BIN, BenchError, corner_parameters, tone_streams  # noqa: E402
from ophrel import modelsim  # noqa: E402
from ophrel.sndr import mean_sndr_db  # noqa: E402
from ophrel.waves import WaveError  # noqa: E402

SWING = 1.7
VREF = 0.4
SKIP = 32
COUNT = 4096
TOLERANCE = 0.01
LEVELS = np.round(np.arange(-1.10, 1.1001, 0.01), 2)
LEVELS_DB = (-100, -80, -60, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1)


def largest_kicks(name, figures, _cpu_s, kicks):
    """Keeps the larger of the two sides' kicks of each clip run, in full scale."""
    if name.endswith("_clip"):
        kicks[name] = max(figures["kick_pos_v"], figures["kick_neg_v"]) / VREF


def stable_span(levels, errors, tolerance=TOLERANCE):
    """The lowest and highest level of the run of converting levels that holds zero."""
    levels = np.asarray(levels, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if len(levels) != len(errors) or len(levels) < 3 or np.any(np.diff(levels) <= 0):
        raise WaveError("levels must rise, one error each")
    if not np.all(np.isfinite(errors)):
        raise WaveError("an error is not finite")
    centre = int(np.argmin(np.abs(levels)))
    if abs(levels[centre]) > 1e-9 or errors[centre] > tolerance:
        raise WaveError("the sweep does not convert at zero")
    low = high = centre
    while low > 0 and errors[low - 1] <= tolerance:
        low -= 1
    while high < len(levels) - 1 and errors[high + 1] <= tolerance:
        high += 1
    return float(levels[low]), float(levels[high])


def main():
    try:
        kicks = {}
        folder, parameters = corner_parameters(
            lambda name, figures, cpu_s: largest_kicks(name, figures, cpu_s, kicks))
        rows = ["level_fs,mean,error,u1_peak_fs,u2_peak_fs"]
        errors, excess = [], []
        for level in LEVELS:
            bits = modelsim.simulate(folder / "model", "dc", parameters, SKIP + COUNT, dc=level)
            peak1, peak2 = modelsim.peaks(folder / "model", "dc")
            mean = float(np.mean(bits[SKIP:]))
            errors.append(abs(mean - level))
            excess.append(max(peak1 + kicks["int1_clip"], peak2 + kicks["int2_clip"]) - SWING)
            rows.append(f"{level:.2f},{mean:.6f},{errors[-1]:.6f},{peak1:.4f},{peak2:.4f}")
        (folder / "transfer.csv").write_text("\n".join(rows) + "\n")
        low, high = stable_span(LEVELS, errors)
        swing_low, swing_high = stable_span(LEVELS, np.maximum(excess, 0.0), tolerance=0.0)

        rows = ["level_dbfs,sndr_db"]
        for level_db in LEVELS_DB:
            streams = tone_streams(folder / "model", parameters, amplitude=10 ** (level_db / 20))
            try:
                value = mean_sndr_db(streams, FS_HZ, BAND_HZ, TONE_BIN)
            except WaveError:
                # a tone under the noise is not the largest bin: no figure at that level
                value = float("nan")
            rows.append(f"{level_db},{value:.2f}")
        (folder / "sndr_levels.csv").write_text("\n".join(rows) + "\n")
    except (BenchError, WaveError, OSError) as error:
        print(f"stable_range: {error}", file=sys.stderr)
        return 1
    print(f"stable_low_fs = {low:.2f}")
    print(f"stable_high_fs = {high:.2f}")
    print(f"swing_low_fs = {swing_low:.2f}")
    print(f"swing_high_fs = {swing_high:.2f}")
    print(f"kick1_fs = {kicks['int1_clip']:.4f}")
    print(f"kick2_fs = {kicks['int2_clip']:.4f}")
    for name in modelsim.PARAMETERS:
        print(f"{name.lower()} = {parameters[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
