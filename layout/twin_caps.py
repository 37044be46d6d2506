"""Extracted wiring capacitance of each differential pair of int1's nets, and how far apart the twins are.

A net's total is every capacitor card that touches it, to ground or to another net, the coupling to its
twin included once. The ratio is the larger total over the smaller (the drawing aims at 1.10 or less).
The load is what the stability bench carries for the pair: the larger total with the coupling to the
twin counted twice, rounded up to 5 fF. Single nets are given with their total and load alike.

    python3 layout/twin_caps.py EXTRACTED
"""

import math
import re
import sys
from pathlib import Path

PAIRS = [("vgp", "vgn"), ("xnet_tp", "xnet_tn"), ("xnet_bp", "xnet_bn"), ("outp", "outn"),
         ("xota_d1n", "xota_d1p"), ("xota_e1n", "xota_e1p"), ("xota_ga", "xota_gb"),
         ("xota_za", "xota_zb"), ("xota_s3n", "xota_s3p")]
SINGLES = ["cmc", "vbcm", "xota_tail", "xota_dcm", "xota_vbc", "xota_vbl"]
LIMIT = 1.10
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class CapError(Exception):
    pass


def farads(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)f?", text.strip().lower())
    if not match:
        raise CapError(f"unparsed capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def capacitors(text):
    """(a, b, farads) of every capacitor card in the netlist's subcircuit"""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise CapError("no .subckt in the netlist")
    found = []
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise CapError(f"a capacitor without two nets and a value: {line.strip()}")
        value = farads(words[3])
        if value < 0:
            raise CapError(f"a negative capacitance: {line.strip()}")
        found.append((words[1], words[2], value))
    if not found:
        raise CapError("no capacitor card in the netlist")
    return found


def totals(caps):
    total, coupling = {}, {}
    for a, b, value in caps:
        total[a] = total.get(a, 0.0) + value
        if b != a:
            total[b] = total.get(b, 0.0) + value
        key = frozenset((a, b))
        coupling[key] = coupling.get(key, 0.0) + value
    return total, coupling


def load_ff(value):
    return 5 * math.ceil(round(value * 1e15, 6) / 5)


def pairs(text, names=PAIRS):
    """per pair: (a, b, total a, total b, ratio, coupling, load), capacitances in fF"""
    total, coupling = totals(capacitors(text))
    rows = []
    for a, b in names:
        for n in (a, b):
            if n not in total:
                raise CapError(f"the net {n} carries no capacitance in the netlist")
        ca, cb = total[a] * 1e15, total[b] * 1e15
        cab = coupling.get(frozenset((a, b)), 0.0) * 1e15
        ratio = max(ca, cb) / min(ca, cb) if min(ca, cb) > 0 else math.inf
        rows.append((a, b, ca, cb, ratio, cab, load_ff((max(ca, cb) + cab) * 1e-15)))
    return rows


def singles(text, names=SINGLES):
    total, _ = totals(capacitors(text))
    missing = [n for n in names if n not in total]
    if missing:
        raise CapError(f"the net {missing[0]} carries no capacitance in the netlist")
    return [(n, total[n] * 1e15, load_ff(total[n])) for n in names]


def main(argv):
    if len(argv) != 2:
        print("usage: twin_caps.py EXTRACTED", file=sys.stderr)
        return 2
    try:
        text = Path(argv[1]).read_text()
        rows, lone = pairs(text), singles(text)
    except (OSError, CapError) as error:
        print(f"twin_caps: {error}", file=sys.stderr)
        return 1
    for a, b, ca, cb, ratio, cab, load in rows:
        miss = "" if ratio <= LIMIT else f"  over {LIMIT:.2f}"
        print(f"twin_caps: {a}/{b} {ca:.1f}/{cb:.1f} fF, ratio {ratio:.3f}, coupling {cab:.1f} fF, load {load} fF{miss}")
    for n, c, load in lone:
        print(f"twin_caps: {n} {c:.1f} fF, load {load} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
