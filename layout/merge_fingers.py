"""Joins the one-finger transistors of int1's extracted netlist into the multi-finger devices of
the schematic, for simulation.

The layout places each finger as a PCell of its own, so Magic's netlist holds one sg13_lv device
a finger (245 against the schematic's 59), and every PSP device costs time at every step of a
modulator run. Fingers in parallel (same model, length, finger width, gate, bulk and the same two
diffusion nets) become one device with ng fingers, the width and the junction areas and perimeters
summed at the net that each belongs to. A device whose four terminals share one net (a dummy) is
left out, as LVS leaves it out. Every other card, the wiring capacitance included, is kept as is.

    python3 layout/merge_fingers.py EXTRACTED OUT
"""

import re
import sys
from pathlib import Path

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
AREAS = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise MergeError(f"unparsed value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def device(line):
    """(name, drain, gate, source, bulk, model, {parameter: text}) of an sg13_lv card, else None."""
    words = line.split()
    models = [index for index, word in enumerate(words) if word.lower() in MODELS]
    if not words or not words[0].lower().startswith("x") or not models:
        return None
    if models[0] != 5:
        raise MergeError(f"a transistor without four terminals: {line.strip()}")
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"a transistor parameter without a value: {line.strip()}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l", *AREAS):
        if key not in parameters:
            raise MergeError(f"a transistor without {key}: {line.strip()}")
        number(parameters[key])
    if "ng" in parameters and number(parameters["ng"]) != 1:
        raise MergeError(f"a transistor of more than one finger: {line.strip()}")
    return (words[0], words[1], words[2], words[3], words[4], words[5].lower(), parameters)


def merged_card(name, drain, gate, source, bulk, model, fingers):
    """One card for the fingers, each a (drain, source, parameters) of the same group."""
    first = fingers[0][2]
    width = sum(number(parameters["w"]) for _, _, parameters in fingers)
    sums = dict.fromkeys(AREAS, 0.0)
    for finger_drain, _, parameters in fingers:
        same = finger_drain == drain
        sums["ad"] += number(parameters["ad" if same else "as"])
        sums["as"] += number(parameters["as" if same else "ad"])
        sums["pd"] += number(parameters["pd" if same else "ps"])
        sums["ps"] += number(parameters["ps" if same else "pd"])
    rest = [f"{key}={value}" for key, value in first.items() if key not in ("w", "l", "ng", *AREAS)]
    words = [name, drain, gate, source, bulk, model, f"w={width:.6g}", f"l={first['l']}",
             f"ng={len(fingers)}", *(f"{key}={value:.6g}" for key, value in sums.items()), *rest]
    return " ".join(words)


def merge(text):
    """The netlist with parallel fingers joined; the counts (fingers, devices) for the log."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise MergeError("continuation lines are not read here")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt in the netlist")
    groups, order, out, fingers = {}, [], [], 0
    for line in lines:
        found = device(line)
        if found is None:
            out.append(line)
            continue
        fingers += 1
        name, drain, gate, source, bulk, model, parameters = found
        if drain == gate == source == bulk:
            continue
        diffusion = tuple(sorted((drain, source)))
        others = tuple(sorted((key, value) for key, value in parameters.items() if key not in ("w", *AREAS)))
        key = (model, gate, bulk, diffusion, number(parameters["w"]), others)
        if key not in groups:
            groups[key] = (name, len(out), [])
            order.append(key)
            out.append(None)
        groups[key][2].append((drain, source, parameters))
    if not fingers:
        raise MergeError("no sg13_lv transistor in the netlist")
    for key in order:
        name, index, members = groups[key]
        model, gate, bulk, (drain, source), _, _ = key
        out[index] = merged_card(name, drain, gate, source, bulk, model, members)
    return "\n".join(out) + "\n", (fingers, len(order))


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED OUT", file=sys.stderr)
        return 2
    try:
        text = Path(argv[1]).read_text()
        result, (fingers, devices) = merge(text)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    header = f"* generated by layout/merge_fingers.py from {argv[1]}: parallel fingers joined\n"
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[2]).write_text(header + result)
    print(f"merge_fingers: {fingers} fingers -> {devices} devices, {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
