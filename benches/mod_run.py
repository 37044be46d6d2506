"""Whole-modulator transient with restarts, then the figures of benches/mod_post.py.

ngspice with the kit's compiled PSP models stops now and then with "timestep too small" at a clock
edge: an iterate turns every node to nan and each smaller step fails too (design note: modulator
transient stops with "timestep too small"). The conversion therefore runs in pieces of up to 32
clocks. After each piece, stopped or not, the run writes every circuit node's voltage at the first
time point past each pause, in phase 2 of every clock, 300 ns before CLK rises. The next piece
starts from the last such state: `.ic` holds the nodes for the operating point only, the models'
internal nodes settle in it, and the transient then runs free, with DC sources and the clock timed
to the same edges. After a stop, the clock that stopped is run alone with a smaller maximum step,
up to three in turn, and then the bench fails. The pieces' tables join into one in global time.
ngspice's own pause (`stop when` and `resume`) is not used: on resuming, the comparator's output
latch flipped in phase 2.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import mod_post  # noqa: E402

BLOCKS = ROOT / "blocks"
TCLK = 1953.125e-9
TSTART = 10e-6
LEAD = 300e-9
# a pause lands on the first time point past its time, within one maximum step
LATE = 60e-9
# the first maximum step for free runs; the smaller ones retry a single clock
MAX_STEPS = ("50n", "2n", "1n", "0.5n")
MAX_RUNS = 60
# clocks a free run covers: every node is kept in memory, about 3 MB a clock
PIECE = 32
FS = 0.4
# nodes a source drives directly: no .ic
DRIVEN = ("vdd",)
SIGNALS = ("clk", "dout", "vsup", "isup", "u1p", "u1n", "u2p", "u2n")

SOURCES_FIRST = """
vdd vdd 0 pwl(0 0 1u {vdd})
vcm vcm_s 0 pwl(0 0 1u {vcm})
vrp vrp_s 0 pwl(0 0 1u {vrp})
vrn vrn_s 0 pwl(0 0 1u {vrn})
vip ip_s 0 pwl(0 0 1u {vip})
vin in_s 0 pwl(0 0 1u {vin})
vtp tp_s 0 pwl(0 0 1u {vtp})
vtn tn_s 0 pwl(0 0 1u {vtn})
vclk clk_s 0 pulse(0 {vdd} {tstart} 2n 2n {width} {tclk})
vtest test_s 0 pwl(0 0 1u {test})
vtsel tsel_s 0 pwl(0 0 1u {tsel0} {tsel_t} {tsel0} {tsel_t2} {tsel1})
"""

SOURCES_NEXT = """
vdd vdd 0 {vdd}
vcm vcm_s 0 {vcm}
vrp vrp_s 0 {vrp}
vrn vrn_s 0 {vrn}
vip ip_s 0 {vip}
vin in_s 0 {vin}
vtp tp_s 0 {vtp}
vtn tn_s 0 {vtn}
vclk clk_s 0 pulse(0 {vdd} {delay:.12g} 2n 2n {width} {tclk})
vtest test_s 0 {test}
vtsel tsel_s 0 {tsel1}
"""

LOADS = """
* references 50 ohm, inputs and tester level 1 kohm, clock and pins 50 ohm
rcm vcm_s vcm 50
rrp vrp_s vrefp 50
rrn vrn_s vrefn 50
rip ip_s inp 1k
rin in_s inn 1k
rtp tp_s tinp 1k
rtn tn_s tinn 1k
rclk clk_s clk 50
rtest test_s test 50
rtsel tsel_s tsel 50
xdut vdd 0 inp inn tinp tinn vrefp vrefn vcm clk test tsel dout sdm
* logic input and wire on dout
xload dout 0 cparasitic c=50f
"""

# chgtol: a latch node holds only 2-3e-15 C, so with the default 1e-14 C (and still a few times in
# 256 clocks with 1e-15) a step in which the comparator's latch jumped to its other state passed the
# truncation-error check
CONTROL_HEAD = """
.options method=gear chgtol=1e-16
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
"""

TABLE = """let clk = v(clk)
let dout = v(dout)
let vsup = v(vdd)
let isup = -i(vdd)
let u1p = v(xdut.u1p)
let u1n = v(xdut.u1n)
let u2p = v(xdut.u2p)
let u2n = v(xdut.u2n)
wrdata {table} clk dout vsup isup u1p u1n u2p u2n"""


class RunError(Exception):
    pass


def expand(path, skip):
    """A block file with its includes in place, leaving out the cells that signoff supplies."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            name = match.group(1).strip("'\"")
            if name not in skip:
                lines.append(expand(path.parent / name, skip))
            continue
        lines.append(line)
    return "\n".join(lines)


def lead_time(index):
    """Global time of the pause before rising CLK edge `index` (edge 0 at TSTART)."""
    return TSTART + index * TCLK - LEAD


def state_block(nodes, local, path):
    """Every node at the first time point past `local`, if the run got there."""
    lines = [f"let k = floor(length(time) - mean(time gt {local:.12g})*length(time) + 0.5)",
             "if k le last", f"print time[k] > {path}"]
    for start in range(0, len(nodes), 16):
        chunk = " ".join(f"v({node})[k]" for node in nodes[start:start + 16])
        lines.append(f"print {chunk} >> {path}")
    lines.append("end")
    return "\n".join(lines)


def deck(netlist, values, name, start, state, pauses, stop, tmax, nodes):
    """One run from global time `start`: power-up when `state` is empty, else from `state`.

    `pauses` are (edge index, local time) pairs; the run writes its state at each it reached.
    """
    first = not state
    delay = 0.0 if first else TSTART - start + TCLK * round((start - TSTART + LEAD) / TCLK)
    sources = (SOURCES_FIRST if first else SOURCES_NEXT).format(delay=delay, **values)
    ic = "\n".join(f".ic v({node})={value:.12g}" for node, value in state.items())
    control = [CONTROL_HEAD, f"tran 2n {stop:.12g} 0 {tmax}", "let last = length(time) - 1",
               f"print time[last] > {name}_end.txt"]
    control += [state_block(nodes, local, f"{name}_edge{index:03d}.txt") for index, local in pauses]
    control += [TABLE.format(table=f"{name}.txt"), ".endc"]
    return "\n".join(["modulator run", netlist, sources, LOADS, ic, *control, ".end", ""])


def levels(args, vdd):
    vcm = vdd / 2
    return {
        "vdd": vdd, "vcm": vcm,
        "vrp": vcm + FS / 2, "vrn": vcm - FS / 2,
        "vip": vcm + args.x * FS / 2, "vin": vcm - args.x * FS / 2,
        "vtp": vcm + args.tcm + args.xt * FS / 2, "vtn": vcm + args.tcm - args.xt * FS / 2,
        "test": vdd if args.test else 0.0,
        "tsel0": vdd * args.tsel_first, "tsel1": vdd * args.tsel,
        "tsel_t": args.tsel_at, "tsel_t2": args.tsel_at + 2e-9,
        "tclk": TCLK, "width": TCLK / 2 - 2e-9, "tstart": TSTART,
    }


def node_list(log):
    """Every circuit node of the initial solution that ngspice prints, sources' own nodes aside."""
    text = log.split("Initial Transient Solution", 1)
    if len(text) < 2:
        raise RunError("no initial solution in the probe run's log")
    nodes = []
    for line in text[1].splitlines():
        parts = line.split()
        if len(parts) != 2 or parts[0] in ("Node", "----"):
            continue
        if parts[0].endswith("#branch"):
            break
        if not parts[0].endswith("_s") and parts[0] not in DRIVEN:
            nodes.append(parts[0])
    if not nodes:
        raise RunError("no nodes in the initial solution")
    return nodes


def read_state(text, nodes):
    """Node voltages that a pause wrote; the time first. Missing or non-finite values fail."""
    times = re.findall(r"^time\[\w+\]\s*=\s*(\S+)", text, re.MULTILINE)
    if not times:
        raise RunError("a state without its time")
    found = dict(re.findall(r"^v\((\S+)\)\[\w+\]\s*=\s*(\S+)", text, re.MULTILINE))
    missing = [node for node in nodes if node not in found]
    if missing:
        raise RunError(f"{len(missing)} node voltages missing in a state, e.g. {missing[0]}")
    state = {node: float(found[node]) for node in nodes}
    bad = [node for node, value in state.items() if not math.isfinite(value)]
    if bad:
        raise RunError(f"{len(bad)} node voltages not finite in a state, e.g. {bad[0]}")
    return float(times[-1]), state


def last_time(text):
    match = re.findall(r"^time\[last\]\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise RunError("no end time")
    return float(match[-1])


def run_ngspice(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    return log


def reached(folder, name, pauses, nodes):
    """The last pause, in order, whose state is whole and on time: (edge, local time, state)."""
    best = None
    for index, local in pauses:
        path = folder / f"{name}_edge{index:03d}.txt"
        if not path.exists():
            break
        try:
            time, state = read_state(path.read_text(), nodes)
        except (RunError, ValueError):
            break
        if not local < time <= local + LATE:
            break
        best = (index, time, state)
    return best


def finished(folder, name, stop):
    path = folder / f"{name}_end.txt"
    if not path.exists():
        return False
    try:
        return last_time(path.read_text()) >= stop * (1 - 1e-9)
    except (RunError, ValueError):
        return False


def merge(folder, pieces):
    """One table in global time from (run name, start, kept until) pieces, each run's rows in
    (0, kept until] of its own time shifted by its start; the first run keeps its row at 0."""
    header = None
    rows = []
    for number, (name, start, until) in enumerate(pieces):
        lines = (folder / f"{name}.txt").read_text().splitlines()
        header = header or lines[0]
        for line in lines[1:]:
            fields = line.split()
            local = float(fields[0])
            if (number and local <= 0) or local > until * (1 + 1e-12):
                continue
            fields[0] = repr(local + start)
            rows.append(" ".join(fields))
    (folder / "mod.txt").write_text("\n".join([header] + rows) + "\n")


def simulate(args, env):
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    netlist = "\n".join([
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        expand(BLOCKS / "sdm.sp", skip={"int1.sp"}),
    ])
    values = levels(args, vdd)
    if args.tsel_at < 1 and args.tsel_at + 2e-9 >= lead_time(1):
        raise RunError("tsel must step before the first pause")
    run_ngspice(folder, "probe", deck(netlist, values, "probe", 0.0, {}, [], 20e-9, MAX_STEPS[0], []))
    if not finished(folder, "probe", 20e-9):
        raise RunError("the probe run for the node list stopped")
    nodes = node_list((folder / "probe.log").read_text())
    end = TSTART + args.nclk * TCLK + 50e-9

    start, state, edge = 0.0, {}, 0
    pieces, tries = [], 0
    for number in range(MAX_RUNS):
        name = f"run{number:02d}"
        last_edge = min(edge + (PIECE if tries == 0 else 1), args.nclk)
        pauses = [(index, lead_time(index) - start) for index in range(edge + 1, last_edge + 1)]
        stop = end if last_edge == args.nclk else lead_time(last_edge) + LATE
        tmax = MAX_STEPS[tries]
        run_ngspice(folder, name, deck(netlist, values, name, start, state, pauses,
                                        stop - start, tmax, nodes))
        if stop == end and finished(folder, name, end - start):
            pieces.append((name, start, end - start))
            merge(folder, pieces)
            return number
        last = reached(folder, name, pauses, nodes)
        if last is None:
            tries += 1
            print(f"mod_run: {name} stopped before edge {edge + 1} with maximum step {tmax}",
                  file=sys.stderr)
            if tries == len(MAX_STEPS):
                raise RunError(f"no progress past edge {edge} with every maximum step tried")
            continue
        index, local, state = last
        if tries:
            print(f"mod_run: {name} passed edge {index} with maximum step {tmax}", file=sys.stderr)
        elif not finished(folder, name, stop - start):
            print(f"mod_run: {name} stopped after edge {index}; restart", file=sys.stderr)
        pieces.append((name, start, local))
        start, edge, tries = start + local, index, 0
    raise RunError(f"{MAX_RUNS} runs without reaching the end")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--x", default="0", help="signal input in units of full scale, e.g. -1/2")
    parser.add_argument("--xt", default="0", help="tester level in units of full scale")
    parser.add_argument("--tcm", type=float, default=0.0, help="tester common-mode offset from vcm, V")
    parser.add_argument("--test", action="store_true")
    parser.add_argument("--tsel", type=int, default=0, choices=(0, 1))
    parser.add_argument("--tsel-first", type=int, default=0, choices=(0, 1),
                        help="tsel during power-up, before --tsel-at")
    parser.add_argument("--tsel-at", type=float, default=1.0, help="time of the tsel step, s")
    parser.add_argument("--nclk", type=int, default=256)
    parser.add_argument("--target", required=True)
    parser.add_argument("--swing", action="store_true")
    parser.add_argument("--power", action="store_true")
    args = parser.parse_args(argv)
    args.x = float(Fraction(args.x))
    args.xt = float(Fraction(args.xt))

    try:
        env = {name: os.environ[name] for name in
               ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    except KeyError as error:
        print(f"mod_run: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        retries = simulate(args, env)
    except (RunError, OSError, ValueError) as error:
        print(f"mod_run: {error}", file=sys.stderr)
        return 1
    post = [f"--target={args.target}", f"--file={Path(env['SIGNOFF_DIR']) / 'mod.txt'}",
            f"--vdd={env['SIGNOFF_VDD']}"]
    post += ["--swing"] if args.swing else []
    post += ["--power"] if args.power else []
    status = mod_post.main(post)
    if status == 0:
        print(f"restarts = {retries}")
    return status


if __name__ == "__main__":
    sys.exit(main())
