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


def main(argv):
    """Arguments: NAME=FOLDER pairs, e.g. ophrel=build/signoff/ophrel/spec int1=build/signoff/int1/spec."""
    pairs = [argument.split("=", 1) for argument in argv[1:]] or [
        (name, ROOT / f"build/signoff/{name}/spec") for name in CONFIGURATIONS]
    print("| row | limit | unit | tt | ss_cold | ff_hot | netlist | status |")
    print("|---|---|---|---|---|---|---|---|")
    for configuration, folder in pairs:
        values, netlists = {}, {}
        with open(Path(folder) / "values.csv", newline="") as handle:
            for record in csv.DictReader(handle):
                where = record["where"].split(",")[0].strip()
                number = f"{float(record['value']):.4g}"
                values.setdefault((record["row"], where), []).append(number)
                netlists.setdefault(record["row"], set()).add(record["netlist"])
        for spec in rows(configuration):
            found = [values.get((spec["name"], corner), []) for corner in CORNERS]
            numbers = [float(value) for cell in found for value in cell]
            cells = [" to ".join(cell) for cell in found]
            netlist = ", ".join(sorted(netlists.get(spec["name"], ())))
            print(f"| {spec['name']} | {limit(spec)} | {spec.get('unit', '')} | " + " | ".join(cells)
                  + f" | {netlist} | {status(spec, numbers)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
