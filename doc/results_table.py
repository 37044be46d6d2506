"""Prints the README's table of results from a sign-off run's spec/values.csv and table.md."""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")


def rows():
    specs = []
    for name in ("signoff/ophrel.limits.toml", "signoff/ophrel.toml"):
        specs += tomllib.loads((ROOT / name).read_text()).get("spec", [])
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
    folder = Path(argv[1]) if len(argv) > 1 else ROOT / "build/signoff/ophrel/spec"
    values = {}
    with open(folder / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            where = record["where"].split(",")[0].strip()
            number = f"{float(record['value']):.4g}"
            values.setdefault((record["row"], where), []).append(number)
    print("| row | limit | unit | tt | ss_cold | ff_hot | status |")
    print("|---|---|---|---|---|---|---|")
    for spec in rows():
        found = [values.get((spec["name"], corner), []) for corner in CORNERS]
        numbers = [float(value) for cell in found for value in cell]
        cells = [" to ".join(cell) for cell in found]
        print(f"| {spec['name']} | {limit(spec)} | {spec.get('unit', '')} | " + " | ".join(cells)
              + f" | {status(spec, numbers)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
