"""The real-number model's parameters at one corner, from SPICE runs of the blocks.

One deck after another, one ngspice thread each, on the corner's header and netlist: OTA1's and
OTA2's DC gain inside their clocked integrators, each integrator's clip level, the comparator's
offset by bisection and the noise estimate. The parameters go into the run folder as
model_params.txt, in the units of model/ophrel_model.sv.
"""

import math
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import noise as noise_bench  # noqa: E402
from noise import BenchError  # noqa: E402
from ophrel.waves import WaveError  # noqa: E402

VREF = 0.4
PARAMS_FILE = "model_params.txt"
INT1 = "blocks/int1.sp"

# each side of a clip run: where it stopped, the kick beyond, and the level the kick was taken at
CLIP_FIGURES = ("vsat_pos_v", "kick_pos_v", "kick_pos_at_v", "vsat_neg_v", "kick_neg_v", "kick_neg_at_v")

# name, deck, whether it simulates int1 (then from the corner's netlist), figures it must print
RUNS = (
    ("ota1_gain", "benches/ota1_gain.sp", True, ("dc_gain_db",)),
    ("ota2_gain", "benches/ota2_gain.sp", False, ("dc_gain_db",)),
    ("int1_clip", "benches/int1_clip.sp", True, CLIP_FIGURES),
    ("int2_clip", "benches/int2_clip.sp", False, CLIP_FIGURES),
    ("comp_offset", "benches/comp_offset.sp", False, ("vos_mv",)),
)

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


def gain_vv(gain_db):
    """dB to V/V."""
    return 10 ** (gain_db / 20)


def offset_vref(vos_mv):
    """The comparator's input offset in mV to the model's VOS_C: vref units at u2, same sign."""
    return vos_mv * 1e-3 / VREF


def clip_side(vsat_v, kick_v):
    """One side's clip level in vref units: where the sampled state stops, less the kick beyond it."""
    level = (abs(vsat_v) - kick_v) / VREF
    if not level > 0:
        raise BenchError(f"no clip level: the output stops at {vsat_v} V and kicks {kick_v} V beyond")
    return level


def worse_clip(figures):
    """The smaller of the two sides' clip levels, from a deck's vsat/kick figures.

    The positive run must stop above zero and the negative one below: a swapped sign fails.
    """
    if not figures["vsat_pos_v"] > 0 or not figures["vsat_neg_v"] < 0:
        raise BenchError(f"the ramps stopped at {figures['vsat_pos_v']} V and {figures['vsat_neg_v']} V,"
                         " not one above and one below zero")
    return min(clip_side(figures["vsat_pos_v"], figures["kick_pos_v"]),
               clip_side(figures["vsat_neg_v"], figures["kick_neg_v"]))


def values(log, names):
    """The figures 'name = number' of an ngspice log; a missing, garbled or non-finite one raises."""
    found = noise_bench.printed(log, names)
    for name, value in found.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a number: {value}")
    return found


def corner_temperature(header_text):
    """The .temp of a corner's header."""
    found = re.findall(r"(?im)^\.temp\s+(\S+)", header_text)
    if len(found) != 1:
        raise BenchError("the header sets no single .temp")
    try:
        return float(found[0])
    except ValueError as error:
        raise BenchError(f".temp unparsed: {found[0]}") from error


def prepare(text, header, netlist, uses_int1):
    """A bench deck for one corner: the header after the title, int1 from the netlist, and every
    other include by its path in the project."""
    lines = text.splitlines()
    out = [lines[0], f".include {header}"]
    took_int1 = False
    for line in lines[1:]:
        match = INCLUDE.match(line.strip())
        if not match:
            out.append(line)
            continue
        target = match.group(1)
        if target == INT1:
            out.append(f".include {netlist}")
            took_int1 = True
            continue
        path = Path(target) if Path(target).is_absolute() else ROOT / target
        if not path.is_file():
            raise BenchError(f"the deck includes {target}, which is not a file")
        out.append(f".include {path}")
    if took_int1 != uses_int1:
        raise BenchError(f"the deck {'does not include' if uses_int1 else 'includes'} {INT1}")
    return "\n".join(out) + "\n"


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run_deck(folder, name, deck, uses_int1, names, header, netlist):
    text = prepare((ROOT / deck).read_text(), header, netlist, uses_int1)
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    return values(noise_bench.run_ngspice(path), names)


def noise_estimate(folder, header, netlist, temp_c):
    """The noise bench's vin_uv: chopped if the chopper alternates, else unchopped."""
    return noise_bench.run(folder, header, netlist, temp_c)["vin_uv"]


def write_params(folder, params):
    lines = [f"{name} = {value + 0.0:.6g}" for name, value in params.items()]
    (Path(folder) / PARAMS_FILE).write_text("\n".join(lines) + "\n")


def block_parameters(header, netlist, folder, report=None):
    """Runs the blocks at the corner of header; returns and writes GAIN1, GAIN2 (V/V), CLIP1, CLIP2,
    VOS_C (vref units) and VIN_UV (uVrms). report(name, figures, cpu_s) follows each run."""
    header, netlist, folder = Path(header), Path(netlist), Path(folder)
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"no file {path}")
    temp_c = corner_temperature(header.read_text())
    found = {}
    for name, deck, uses_int1, names in RUNS:
        start = cpu_seconds()
        found[name] = run_deck(folder, name, deck, uses_int1, names, header, netlist)
        if report:
            report(name, found[name], cpu_seconds() - start)
    start = cpu_seconds()
    vin_uv = noise_estimate(folder, header, netlist, temp_c)
    if report:
        report("noise", {"vin_uv": vin_uv}, cpu_seconds() - start)
    params = {
        "GAIN1": gain_vv(found["ota1_gain"]["dc_gain_db"]),
        "GAIN2": gain_vv(found["ota2_gain"]["dc_gain_db"]),
        "CLIP1": worse_clip(found["int1_clip"]),
        "CLIP2": worse_clip(found["int2_clip"]),
        "VOS_C": offset_vref(found["comp_offset"]["vos_mv"]),
        "VIN_UV": vin_uv,
    }
    write_params(folder, params)
    return params


def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")

    def report(name, figures, cpu_s):
        shown = ", ".join(f"{key} {value + 0.0:.5g}" for key, value in figures.items())
        print(f"model_blocks: {name}: {shown} ({cpu_s:.1f} cpu-s)", flush=True)

    start = cpu_seconds()
    params = block_parameters(*(os.environ[name] for name in names), report=report)
    print(f"model_blocks: {cpu_seconds() - start:.1f} cpu-s in all")
    for name, value in params.items():
        print(f"{name.lower()} = {value + 0.0:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveError, OSError) as error:
        print(f"model_blocks: {error}", file=sys.stderr)
        sys.exit(1)
