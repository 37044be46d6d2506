"""Prints the README's table of results from the spec/values.csv of sign-off runs, one a configuration."""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")


CONFIGURATIONS = {
    "ophrel": ("signoff/ophrel.limits.toml", "signoff/ophrel.toml"),
    "int1": ("signoff/int1.limits.toml", "signoff/int1.toml"),
}


def rows(configuration):
    specs = []
    for name in CONFIGURATIONS[configuration]:
        path = ROOT / name
        if path.exists():
            specs += tomllib.loads(path.read_text()).get("spec", [])
    return specs


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']}")
    if "max" in spec:
        parts.append(f"<= {spec['max']}")
    return " and ".join(parts)


def status(spec, numbers):
    if not numbers:
        return "not built yet"
    met = all(spec.get("min", -float("inf")) <= value <= spec.get("max", float("inf"))
              for value in numbers)
    word = "met" if met else "missed"
    return f"{word} (stretch)" if spec.get("stretch") else word


# what each bench simulates, for the source column
EXTRACTED_BENCHES = ("mod_tt", "mod_dc", "mod_test_cm", "mod_test_dc", "noise", "ota1_gain", "settle",
                     "offset", "ota1_range", "hold")
SOURCES = {
    "model": "model, parameters from block runs with the extracted int1",
    "logic": "RTL in Icarus",
    "flow": "routed logic, OpenROAD",
    "stab1": "schematic, extracted wiring as loads",
}


def source(configuration, spec):
    bench = spec["figure"].split(".")[0]
    if configuration == "int1":
        return "extracted int1 alone"
    if spec["figure"] == "mod_dc.agree":
        return "model and mod_dc's transistor run (extracted int1)"
    if bench in SOURCES:
        return SOURCES[bench]
    if bench in EXTRACTED_BENCHES:
        return "extracted int1, other blocks schematic"
    return "schematic"


def main(argv):
    """Arguments: NAME=FOLDER pairs, e.g. ophrel=build/signoff/ophrel/spec int1=build/signoff/int1/spec."""
    pairs = [argument.split("=", 1) for argument in argv[1:]] or [
        (name, ROOT / f"build/signoff/{name}/spec") for name in CONFIGURATIONS]
    print("| row | limit | unit | tt | ss_cold | ff_hot | source | status |")
    print("|---|---|---|---|---|---|---|---|")
    for configuration, folder in pairs:
        values = {}
        with open(Path(folder) / "values.csv", newline="") as handle:
            for record in csv.DictReader(handle):
                where = record["where"].split(",")[0].strip()
                number = f"{float(record['value']):.4g}"
                values.setdefault((record["row"], where), []).append(number)
        for spec in rows(configuration):
            found = [values.get((spec["name"], corner), []) for corner in CORNERS]
            numbers = [float(value) for cell in found for value in cell]
            cells = [" to ".join(cell) for cell in found]
            print(f"| {spec['name']} | {limit(spec)} | {spec.get('unit', '')} | " + " | ".join(cells)
                  + f" | {source(configuration, spec)} | {status(spec, numbers)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
