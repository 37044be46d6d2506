"""The datasheet's plots, written to doc/plots/ by make plots.

The model plots come from the record of make stable-range (doc/runs/stable_range/): each corner's
block parameters and its SNDR against level; the spectrum is the model run again from the tt
parameters, as the model bench runs it. The settling, start-up and noise plots come from the
settle, bias_start and noise benches at tt on the extracted int1, run by make plots into build/plots/.
"""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ophrel import modelsim  # noqa: E402
from ophrel.noise import F_BAND, F_CHOP, F_LOW, chopped_density, read_density  # noqa: E402
from ophrel.sndr import spectrum  # noqa: E402
from ophrel.waves import read_table  # noqa: E402

RECORD = ROOT / "doc" / "runs" / "stable_range"
RUNS = ROOT / "build" / "plots" / "spec"
OUT = ROOT / "doc" / "plots"
CORNERS = ("tt", "ss_cold", "ff_hot")
FS_HZ = 512e3
POINTS = 65536
TONE_BIN = 67


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True)
    return done.stdout.strip() or "unknown"


def uncommented(path):
    return "\n".join(line for line in path.read_text().splitlines() if not line.startswith("#"))


def csv_columns(path):
    lines = uncommented(path).split("\n")
    names = lines[0].split(",")
    values = np.array([[float(word) for word in line.split(",")] for line in lines[1:] if line])
    return {name: values[:, index] for index, name in enumerate(names)}


def save(figure, name, source):
    figure.text(0.01, 0.005, f"{source}; doc/plots.py at {commit()}", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(OUT / name, dpi=110)
    plt.close(figure)


def spectrum_plot():
    parameters = modelsim.read_parameters((RECORD / "tt_model_params.txt").read_text())
    bits = modelsim.simulate(ROOT / "build" / "plots" / "model", "tone", parameters, POINTS + 512,
                             amplitude=0.5, tone_bin=TONE_BIN, record=POINTS)[512:]
    power = spectrum(bits)
    power_db = 10 * np.log10(power / power.max() + 1e-30)
    freq = np.arange(len(power)) * FS_HZ / POINTS
    figure, axes = plt.subplots(figsize=(6, 3.4))
    axes.semilogx(freq[1:], power_db[1:], linewidth=0.6)
    axes.axvline(2e3, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dB, tone = 0)")
    axes.set_title("Model output, -6 dBFS at 523 Hz, tt, 65536 clocks, Hann", fontsize=10)
    axes.set_ylim(-150, 5)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, "spectrum_tt.png", "model with the block parameters of make stable-range at tt")


def sndr_plot():
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        data = csv_columns(RECORD / f"{corner}_sndr_levels.csv")
        axes.plot(data["level_dbfs"], data["sndr_db"], marker="o", markersize=3, label=corner)
    axes.axhline(76, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 2 kHz (dB)")
    axes.set_title("SNDR against input level, model")
    axes.legend()
    axes.grid(True, linewidth=0.3)
    save(figure, "sndr_levels.png", "make stable-range (runs/stable_range.toml)")


def transfer_plot():
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        data = csv_columns(RECORD / f"{corner}_transfer.csv")
        axes.semilogy(data["level_fs"], np.maximum(data["error"], 1e-6), linewidth=0.8,
                      label=corner)
    axes.axhline(0.01, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("dc input (full scale)")
    axes.set_ylabel("|mean - input|")
    axes.set_title("DC transfer error of the model, 4096 bits after 32")
    axes.legend()
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, "transfer.png", "make stable-range (runs/stable_range.toml)")


def wave(path):
    data = np.loadtxt(path)
    return data[:, 0], data[:, 1:]


def settle_plot():
    # the last step of the bench: phase 2 of clock 12, from 426 ns to 1375 ns after its CLK edge
    time, values = wave(RUNS / "settle" / "tt" / "settle_wave.txt")
    edge = 2e-6 + 11 * 1953.125e-9
    start, end = edge + 426e-9, edge + 1375e-9
    inside = (time >= start - 50e-9) & (time <= end)
    final = np.interp(end, time, values[:, 0])
    before = np.interp(start, time, values[:, 0])
    error = np.abs(values[inside, 0] - final) / abs(final - before)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True)
    upper.plot((time[inside] - start) * 1e9, values[inside, 0], linewidth=0.8)
    upper.set_ylabel("u1p - u1n (V)")
    upper.set_title("First integrator, full-scale step in phase 2, extracted int1 at tt")
    lower.semilogy((time[inside] - start) * 1e9, np.maximum(error, 1e-6), linewidth=0.8)
    lower.axhline(1e-3, color="0.5", linestyle="--", linewidth=0.8)
    lower.set_ylabel("|error| / step")
    lower.set_xlabel("time from the start of phase 2 (ns)")
    for axes in (upper, lower):
        axes.grid(True, which="both", linewidth=0.3)
    save(figure, "settle_tt.png", "signoff sim signoff/ophrel.toml settle --corner tt (make plots)")


def bias_plot():
    time, values = wave(RUNS / "bias_start" / "tt" / "bias_wave.txt")
    figure, axes = plt.subplots(figsize=(6, 3.4))
    axes.plot(time * 1e6, values[:, 0] * 1e6, linewidth=0.8, label="reference current (uA)")
    axes.plot(time * 1e6, values[:, 2], linewidth=0.8, label="vdd (V)")
    axes.set_xlabel("time (us)")
    axes.set_xlim(0, 5)
    axes.set_title("Bias start-up, 1 us supply ramp, tt")
    axes.legend()
    axes.grid(True, linewidth=0.3)
    save(figure, "bias_start_tt.png",
         "signoff sim signoff/ophrel.toml bias_start --corner tt (make plots)")


def noise_plot():
    # the density across c1 from the noise bench's .noise (int1 held in phase 2, a static
    # chopper), and the same density taken through the chopper's square wave in the band
    freq, density = read_density(read_table(RUNS / "noise" / "tt" / "noise_c1.txt"))
    band = np.geomspace(F_LOW, F_BAND, 200)
    chopped = chopped_density(freq, density, band)
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.loglog(freq, np.sqrt(density) * 1e9, linewidth=0.8, label="across C1, static chopper")
    axes.loglog(band, np.sqrt(chopped) * 1e9, linewidth=1.4,
                label=f"chopped at {F_CHOP / 1e3:.0f} kHz, in the band")
    axes.axvline(F_BAND, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("density (nV/sqrt(Hz))")
    axes.set_title("Noise across C1 in phase 2, extracted int1 at tt", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, "noise_tt.png", "signoff sim signoff/ophrel.toml noise --corner tt (make plots)")


def main():
    OUT.mkdir(exist_ok=True)
    for plot in (spectrum_plot, sndr_plot, transfer_plot, settle_plot, bias_plot, noise_plot):
        plot()
    return 0


if __name__ == "__main__":
    sys.exit(main())
