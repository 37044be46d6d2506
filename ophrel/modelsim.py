"""Runs the real-number model (model/ophrel_model.sv) in Icarus and reads its bitstream."""

import subprocess
from pathlib import Path

from .sndr import bits_from_text
from .waves import WaveError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "model" / "model_tb.sv", ROOT / "model" / "ophrel_model.sv")
PARAMETERS = ("GAIN1", "GAIN2", "CLIP1", "CLIP2", "VOS_C", "VIN_UV")


def assignments(text):
    """(line number, name, value) of each `name = value` line; other lines give an empty name."""
    for number, line in enumerate(text.splitlines(), 1):
        name, sep, value = (part.strip() for part in line.partition("="))
        yield number, name if sep else "", value


def number(text, where):
    try:
        return float(text)
    except ValueError as error:
        raise WaveError(f"{where}: {text!r} is not a number") from error


def read_parameters(text):
    """The model's parameters from `NAME = value` lines; each must be there, once, and a number."""
    found = {}
    lines = text.splitlines()
    for line, name, value in assignments(text):
        if not lines[line - 1].strip() or lines[line - 1].lstrip().startswith("#"):
            continue
        if name not in PARAMETERS:
            raise WaveError(f"line {line}: {lines[line - 1].strip()!r} is not a model parameter")
        if name in found:
            raise WaveError(f"line {line}: {name} given twice")
        found[name] = number(value, f"line {line}")
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        raise WaveError(f"missing model parameters: {', '.join(missing)}")
    if found["GAIN1"] <= 1 or found["GAIN2"] <= 1 or found["CLIP1"] <= 0 or found["CLIP2"] <= 0:
        raise WaveError("gains must exceed 1 and clip levels be positive")
    if found["VIN_UV"] < 0:
        raise WaveError("the noise must not be negative")
    return found


def write_parameters(path, parameters):
    path.write_text("".join(f"{name} = {parameters[name]:.9g}\n" for name in PARAMETERS))


def simulate(folder, name, parameters, clocks, dc=0.0, amplitude=0.0, tone_bin=0,
             record=65536, seed=1):
    """Bits (+-1) of `clocks` clocks of the model with the given parameters and input."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = f"{name}.txt"
    overrides = {**{name_: parameters[name_] for name_ in PARAMETERS}, "DC": dc,
                 "AMPLITUDE": amplitude}
    command = ["iverilog", "-g2012", "-o", f"{name}.vvp"]
    for key, value in overrides.items():
        command += ["-P", f"model_tb.{key}={float(value)!r}"]
    for key, value in (("SEED", seed), ("CLOCKS", clocks), ("TONE_BIN", tone_bin),
                       ("RECORD", record)):
        command += ["-P", f"model_tb.{key}={int(value)}"]
    command += ["-P", f'model_tb.OUT="{out}"', *map(str, SOURCES)]
    for step in (command, ["vvp", "-n", f"{name}.vvp"]):
        with open(folder / f"{name}.log", "a") as log:
            done = subprocess.run(step, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        if done.returncode:
            raise WaveError(f"{step[0]} failed for {name}: see {folder / (name + '.log')}")
    bits = bits_from_text((folder / out).read_text())
    if len(bits) != clocks:
        raise WaveError(f"{name}: {len(bits)} bits of {clocks}")
    return bits


def peaks(folder, name):
    """Peaks of |u1| and |u2|, in units of vref, of the last run called `name`."""
    words = (Path(folder) / f"{name}.txt.peaks").read_text().split()
    if len(words) != 2:
        raise WaveError(f"{name}: no peaks written")
    return tuple(number(word, f"{name} peaks") for word in words)
