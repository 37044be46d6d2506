"""Whole-modulator transient in checked pieces, then the figures of benches/mod_post.py.

ngspice with the kit's compiled PSP models stops now and then with "timestep too small" at a clock
edge: an iterate turns every node to nan and each smaller step fails too (design note: modulator
transient stops with "timestep too small"). The conversion therefore runs in pieces of up to 16
clocks, at the default charge tolerance with a step of at most 100 ps held by a pacer across the CLK
edges and p1's rise and of 200 ps across p2's rise, where the comparator's latches flipped
numerically in long steps (design note: modulator run time). Each piece writes every circuit node's
voltage at the first time point past each pause, in phase 2 of every clock, 300 ns before CLK rises.
The next piece starts from such a state: `.ic` holds the nodes for the operating point only, the
models' internal nodes settle in it, and the transient then runs free, with DC sources and the clock
timed to the same edges. After a stop, the clock that stopped is run alone with a smaller maximum
step, up to three in turn, and then the bench fails. ngspice's own pause (`stop when` and `resume`)
is not used: on resuming, the comparator's output latch flipped in phase 2.

Every piece is checked clock by clock (ophrel/cleanrun.py; architecture: a clean run). A piece
with a glitch is kept only up to the state saved before the glitched clock, and that clock is run
again alone with tighter settings; a glitch that comes back under both is the circuit's, is
counted, and the run goes on from the last of those reruns. The kept pieces join into one table in
global time.
"""

import argparse

import math
import os
import re
import subprocess
import sys
import time as clock_time
from fractions import Fraction
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import mod_post  # noqa: E402
from ophrel import cleanrun  # noqa: E402
from ophrel.modulator import peak_differential, recovery  # noqa: E402
from ophrel.waves import WaveError, crossings, read_table  # noqa: E402

BLOCKS = ROOT / "blocks"
TCLK = 1953.125e-9
TSTART = 10e-6
LEAD = 300e-9
# a pause lands on the first time point past its time, within one maximum step
LATE = 60e-9
# the first maximum step for free runs; the smaller ones retry a single clock. With 50 ns at the
# default charge tolerance the SR latch flipped in phase 2 at ss_cold, in a 0.5 ns step right
# after a 34 ns one (clocks 59 and 103); 20 ns kept both for 3% more iterations
MAX_STEPS = ("20n", "2n", "1n", "0.5n")
MAX_RUNS = 400
# a piece runs this far past its last edge, so that its last clock is whole
PAST = 20e-9
# the bulk runs at ngspice's default charge tolerance. A latch node holds only 2-3e-15 C, under it,
# so a large accepted step could carry the StrongARM or the SR latch to its other state: at
# 1e-15 it did in 24 of 30 ff_hot clocks, at the strobe (note: comparator latch flips at the
# strobe), and at 1e-17 at the falling CLK edge on the extracted int1 (note: modulator runs on
# the extracted int1 ran at half speed). The pacer below holds the step short where it was seen
BULK = "chgtol=1e-14"
# the bulk's step bound across the CLK edges and the rises of p1 and p2, under the 0.15-0.6 ns
# single steps in which the latches flipped; 50 ps took 15% more iterations
PACE = 100e-12
# pacer sources a window, their phases spread over half a period: with two, the step bound swung
# with the phase and one step in four was rejected
PACE_PHASES = 6
# reruns of a glitched clock: options, maximum step, and the step forced across the CLK edges and
# the strobe by breakpoints
TIGHT = (("chgtol=1e-17 reltol=1e-5", "50n", 10e-12), ("chgtol=1e-18 reltol=1e-6", "10n", 5e-12))
# windows of the forced step: CLK's 2 ns edges, and p1 rising, from before it starts
EDGE_WINDOW = (-0.2e-9, 2.5e-9)
STROBE_WINDOW = (-2e-9, 5e-9)
# p1's window in the first clock, before p1's lag behind CLK is known: the whole non-overlap gap
FIRST_STROBE = (-0.2e-9, 60e-9)
# windows of the pacer: anchor, start and end from it, step bound in units of PACE. The latches
# flipped in long steps across the CLK edges, 1.07-0.85 ns before p1 crosses mid supply and
# 2.4-3.0 ns after p2 does (0.63 ns); the StrongARM decides 0.13 ns after p1 crosses. The gap
# between the CLK rise's window and p1's holds the chopper's divider and its break-before-make
# edges, whose time moves with the corner: a looser bound over the whole of it
PACE_WINDOWS = (("rise", -0.2e-9, 2.5e-9, 1), ("fall", -0.2e-9, 2.5e-9, 1),
                ("p1", -1.5e-9, 2e-9, 1), ("p2", -1e-9, 4e-9, 2), ("gap", 2.5e-9, -1.5e-9, 3))
# clocks a free run covers: a glitch throws away the rest of its piece, and each piece costs
# an operating point
PIECE = 16
FS = 0.4
# nodes a source drives directly: no .ic
DRIVEN = ("vdd",)
SIGNALS = ("clk", "dout", "vsup", "isup", "u1p", "u1n", "u2p", "u2n")

SOURCES_FIRST = """
vdd vdd 0 pwl(0 0 1u {vdd})
vcm vcm_s 0 pwl(0 0 1u {vcm})
vrp vrp_s 0 pwl(0 0 1u {vrp})
vrn vrn_s 0 pwl(0 0 1u {vrn})
vip ip_s 0 pwl(0 0 1u {vip0} {step} {vip0} {step2} {vip})
vin in_s 0 pwl(0 0 1u {vin0} {step} {vin0} {step2} {vin})
vtp tp_s 0 pwl(0 0 1u {vtp})
vtn tn_s 0 pwl(0 0 1u {vtn})
vclk clk_s 0 pulse(0 {vdd} {tstart} 2n 2n {width} {tclk})
vtest test_s 0 pwl(0 0 1u {test})
vtsel tsel_s 0 pwl(0 0 1u {tsel0} {tsel_t} {tsel0} {tsel_t2} {tsel1})
vchop chop_s 0 pwl(0 0 1u {chop})
"""

SOURCES_NEXT = """
vdd vdd 0 {vdd}
vcm vcm_s 0 {vcm}
vrp vrp_s 0 {vrp}
vrn vrn_s 0 {vrn}
vip ip_s 0 pwl(0 {vip0} {step} {vip0} {step2} {vip})
vin in_s 0 pwl(0 {vin0} {step} {vin0} {step2} {vin})
vtp tp_s 0 {vtp}
vtn tn_s 0 {vtn}
vclk clk_s 0 pulse(0 {vdd} {delay:.12g} 2n 2n {width} {tclk})
vtest test_s 0 {test}
vtsel tsel_s 0 {tsel1}
vchop chop_s 0 {chop}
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
rchop chop_s chop 50
xdut vdd 0 inp inn tinp tinn vrefp vrefn vcm clk test tsel dout chop sdm
* logic input and wire on dout
xload dout 0 cparasitic c=50f
"""

CONTROL_HEAD = """
.options method=gear {options}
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
let p1 = v(xdut.p1)
let d = v(xdut.d)
wrdata {table} clk p1 d dout vsup isup u1p u1n u2p u2n"""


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


def deck(netlist, values, name, start, state, pauses, stop, tmax, nodes, options=BULK,
         breaks=(), pace=""):
    """One run from global time `start`: power-up when `state` is empty, else from `state`.

    `pauses` are (edge index, local time) pairs; the run writes its state at each it reached.
    `breaks` are local times of breakpoints, from a PWL source on a node of its own; `pace` is the
    pacer's netlist.
    """
    first = not state
    delay = 0.0 if first else TSTART - start + TCLK * round((start - TSTART + LEAD) / TCLK)
    step = values["t_step"] - start
    inputs = {"step": f"{max(step, 1e-12):.12g}", "step2": f"{max(step, 1e-12) + 2e-9:.12g}"}
    if step <= 0:
        inputs.update(vip0=values["vip"], vin0=values["vin"])
    sources = (SOURCES_FIRST if first else SOURCES_NEXT).format(delay=delay, **{**values, **inputs})
    if breaks:
        sources += "vbreak break 0 pwl(" + " ".join(f"{when:.12g} 0" for when in breaks) + ")\n"
    if pace:
        sources += pace + "\n"
    ic = "\n".join(f".ic v({node})={value:.12g}" for node, value in state.items())
    control = [CONTROL_HEAD.format(options=options), f"tran 2n {stop:.12g} 0 {tmax}",
               "let last = length(time) - 1", f"print time[last] > {name}_end.txt"]
    control += [state_block(nodes, local, f"{name}_edge{index:03d}.txt") for index, local in pauses]
    control += [TABLE.format(table=f"{name}.txt"), ".endc"]
    return "\n".join(["modulator run", netlist, sources, LOADS, ic, *control, ".end", ""])


def breakpoints(start, stop, p1_lag, step):
    """Local times a `step` apart across each CLK edge and each strobe in global [start, stop].

    `p1_lag` is p1's mid-supply crossing after CLK starts to rise.
    """
    windows = []
    first = math.floor((start - TSTART) / TCLK)
    for index in range(max(first, 0), math.ceil((stop - TSTART) / TCLK) + 1):
        rise = TSTART + index * TCLK
        windows_here = [(rise, EDGE_WINDOW), (rise + TCLK / 2, EDGE_WINDOW),
                        (rise + p1_lag, STROBE_WINDOW)]
        for at, (before, after) in windows_here:
            low, high = max(at + before, start), min(at + after, stop)
            if low < high:
                windows.append((low, high))
    times = []
    for low, high in sorted(windows):
        low = max(low, times[-1] + step) if times else low
        count = int(math.floor((high - low) / step + 1e-9))
        times += [low + k * step for k in range(count + 1)]
    return [when - start for when in times if when - start > 0]


def pacer(start, stop, p1_lag, bound):
    """Sources on nodes of their own that hold the step to about `bound` across each CLK edge, each
    strobe and each rise of p2 in global [start, stop]; returns (netlist lines, breakpoints in
    local time). p2 rises as far after CLK falls as p1 after CLK rises: the clock generator is
    symmetric.

    Each drives 1 pF with a sum of sines, each of 0.5/(`bound` times its window's scale) rad/s
    and shaped to zero outside its window: the truncation error of its charge allows a gear step
    of about 0.47/w however large its amplitude, so the windows get a bounded step without the
    breakpoints' order cut and 2 ps restarts. Two breakpoints open each window, or a long step
    could stride into it. `p1_lag` None stands for the first clock, whose p1 and p2 windows cover
    the whole gap.
    """
    lag = p1_lag if p1_lag is not None else 0.0
    windows = []
    for anchor, before, after, scale in PACE_WINDOWS:
        at = {"rise": 0.0, "fall": TCLK / 2, "p1": lag, "p2": TCLK / 2 + lag, "gap": 0.0}[anchor]
        if anchor == "gap":
            # from the rise's window to p1's; the first clock's p1 window covers it already
            if p1_lag is None:
                continue
            after += lag
        if p1_lag is None and anchor in ("p1", "p2"):
            before, after = FIRST_STROBE
        windows.append((at, before, after, bound * scale))
    ramp = 0.1e-9
    waves = [[] for _ in range(PACE_PHASES)]
    for at, before, after, step in windows:
        ref = TSTART + at - start
        phase = f"(time-{ref:.12g}-{TCLK:.12g}*floor((time-{ref:.12g})/{TCLK:.12g}+0.5))"
        rise = f"min(max(({phase}-{before:.6g})/{ramp:.6g},0),1)"
        fall = f"min(max(({after:.6g}-{phase})/{ramp:.6g},0),1)"
        shape = f"(0.5-0.5*cos({math.pi:.12g}*{rise}))*(0.5-0.5*cos({math.pi:.12g}*{fall}))"
        for number in range(PACE_PHASES):
            shift = math.pi * number / PACE_PHASES
            waves[number].append(f"sin({0.5 / step:.6g}*time+{shift:.6f})*{shape}")
    lines = []
    for number, parts in enumerate(waves):
        wave = "+".join(parts)
        if start < TSTART:
            wave = f"({wave})*u(time-{TSTART - start - 1e-9:.12g})"
        lines.append(f"bpace{number} pace{number} 0 v={wave}")
        lines.append(f"cpace{number} pace{number} 0 1p")
    times = []
    for index in range(max(math.floor((start - TSTART) / TCLK), 0),
                       math.ceil((stop - TSTART) / TCLK) + 1):
        for at, before, _, _ in windows:
            when = TSTART + index * TCLK + at + before - start
            if 0 < when and when + 20e-12 < stop - start:
                times += [when, when + 20e-12]
    return "\n".join(lines), sorted(times)


def levels(args, vdd):
    vcm = vdd / 2
    first = args.x_first if args.x_first_clocks else args.x
    return {
        "vdd": vdd, "vcm": vcm,
        "vrp": vcm + FS / 2, "vrn": vcm - FS / 2,
        "vip": vcm + args.x * FS / 2, "vin": vcm - args.x * FS / 2,
        "vip0": vcm + first * FS / 2, "vin0": vcm - first * FS / 2,
        "t_step": step_time(args),
        "vtp": vcm + args.tcm + args.xt * FS / 2, "vtn": vcm + args.tcm - args.xt * FS / 2,
        "test": vdd if args.test else 0.0,
        "tsel0": vdd * args.tsel_first, "tsel1": vdd * args.tsel,
        "chop": vdd * args.chop,
        "tsel_t": args.tsel_at, "tsel_t2": args.tsel_at + 2e-9,
        "tclk": TCLK, "width": TCLK / 2 - 2e-9, "tstart": TSTART,
    }


def step_time(args):
    """The input steps in phase 2 of the last clock at --x-first, 700 ns before CLK rises."""
    if not args.x_first_clocks:
        return 1.0
    return TSTART + args.x_first_clocks * TCLK - 700e-9


def inputs(args):
    """x(n), the input that clock n samples in its phase 1, in units of full scale."""
    def x(n):
        if args.test:
            sampled = TSTART + (n - 1) * TCLK + TCLK / 4
            tsel = args.tsel if sampled > args.tsel_at + 2e-9 else args.tsel_first
            return args.xt if tsel else 0.0
        return args.x_first if n <= args.x_first_clocks else args.x
    return x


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


class Piece:
    """One run from a saved state at the pause before edge `edge` (global time `start`)."""

    def __init__(self, name, edge, start, state):
        self.name, self.edge, self.start, self.state = name, edge, start, state


def p1_lag(table, vdd):
    """p1's mid-supply crossing after CLK starts to rise (CLK's own crossing is 1 ns in)."""
    rise = crossings(table["time"], table["clk"], vdd / 2, rising=True)
    strobe = crossings(table["time"], table["p1"], vdd / 2, rising=True)
    lags = [strobe[strobe > when][0] - when for when in rise if np.any(strobe > when)]
    if not lags:
        raise RunError("no p1 edge to place the rerun's breakpoints")
    return float(np.median(lags)) + 1e-9


def simulate(args, env, log=None):
    """Runs the conversion; returns (runs, reruns, clocks kept with the circuit's glitches)."""
    log = log or (lambda text: print(f"mod_run: {text}", file=sys.stderr, flush=True))
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    netlist = "\n".join([
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        expand(BLOCKS / "sdm.sp", skip={"int1.sp"}),
    ])
    values = levels(args, vdd)
    x = inputs(args)
    if args.tsel_at < 1 and args.tsel_at + 2e-9 >= lead_time(1):
        raise RunError("tsel must step before the first pause")
    run_ngspice(folder, "probe", deck(netlist, values, "probe", 0.0, {}, [], 20e-9, MAX_STEPS[0], []))
    if not finished(folder, "probe", 20e-9):
        raise RunError("the probe run for the node list stopped")
    nodes = node_list((folder / "probe.log").read_text())
    end = TSTART + args.nclk * TCLK + 50e-9

    began = clock_time.monotonic()
    joint = Piece("", 0, 0.0, {})
    kept, tries, level, lag = [], 0, {}, None
    pieces, reruns, glitched = [], 0, None
    for number in range(MAX_RUNS):
        name = f"run{number:03d}"
        if glitched:
            options, tmax, step = TIGHT[level[glitched] - 1]
            last_edge = glitched
        else:
            options, tmax, step = BULK, MAX_STEPS[tries], None
            # the first free run stops after one clock, which gives p1's lag to the pacer
            clocks = PIECE if tries == 0 and lag is not None else 1
            last_edge = min(joint.edge + clocks, args.nclk)
        start = joint.start
        pauses = [(index, lead_time(index) - start) for index in range(joint.edge + 1, last_edge + 1)]
        stop = end if last_edge == args.nclk else TSTART + last_edge * TCLK + PAST
        if step:
            pace, breaks = "", breakpoints(start, stop, lag, step)
        else:
            pace, breaks = pacer(start, stop, lag, PACE)
        run_ngspice(folder, name, deck(netlist, values, name, start, joint.state, pauses,
                                       stop - start, tmax, nodes, options, breaks, pace))
        reruns += bool(glitched)

        # the clocks this run holds whole, up to its last state on time
        last = reached(folder, name, pauses, nodes)
        try:
            table = read_table(folder / f"{name}.txt")
            whole = cleanrun.last_clock(table, vdd, joint.edge)
        except WaveError:
            table, whole = None, joint.edge
        if finished(folder, name, stop - start) and last_edge == args.nclk:
            upto = min(whole, args.nclk)
        else:
            upto = min(whole, last[0]) if last else joint.edge
        if upto <= joint.edge:
            if glitched:
                level[glitched] += 1
                log(f"{name}: the tight rerun of clock {glitched} stopped")
                if level[glitched] > len(TIGHT):
                    raise RunError(f"every tight rerun of clock {glitched} stopped")
                continue
            tries += 1
            log(f"{name} stopped before edge {joint.edge + 1} with maximum step {tmax}")
            if tries == len(MAX_STEPS):
                raise RunError(f"no progress past edge {joint.edge} with every maximum step tried")
            continue
        tries = 0
        results = cleanrun.check(table, vdd, x, joint.edge + 1, upto, edge=joint.edge)
        bad = [clock for clock in results if clock.glitch and clock.number not in kept]
        lag = lag or p1_lag(table, vdd)
        if glitched:
            if bad:
                log(f"{name}: clock {glitched} again under {options}: {'; '.join(bad[0].faults)}")
                level[glitched] += 1
                if level[glitched] <= len(TIGHT):
                    continue
                log(f"clock {glitched}: the glitch is the circuit's")
                kept.append(glitched)
            glitched = None
        elif bad:
            glitched = bad[0].number
            level[glitched] = 1
            log(f"{name}: clock {glitched}: {'; '.join(bad[0].faults)}; rerun tightly")
            upto = glitched - 1
            if upto <= joint.edge:
                continue
        if upto == args.nclk:
            pieces.append((name, start, end - start))
            merge(folder, pieces)
            minutes = (clock_time.monotonic() - began) / 60
            log(f"clock {args.nclk} of {args.nclk} after {minutes:.1f} minutes, {reruns} reruns")
            return number + 1, reruns, kept
        local, state = read_state((folder / f"{name}_edge{upto:03d}.txt").read_text(), nodes)
        pieces.append((name, start, local))
        joint = Piece(name, upto, start + local, state)
        if not glitched:
            minutes = (clock_time.monotonic() - began) / 60
            log(f"clock {upto} of {args.nclk} after {minutes:.1f} minutes, {reruns} reruns")
    raise RunError(f"{MAX_RUNS} runs without reaching the end")


def figures(args, folder, vdd):
    """The clean-run figures of the whole table, and the overload figures when the input steps."""
    table = read_table(folder / "mod.txt")
    results = cleanrun.check(table, vdd, inputs(args), 1, args.nclk)
    glitches, clipped = cleanrun.summary(results)
    for clock in results:
        if clock.glitch:
            print(f"mod_run: clock {clock.number}: {'; '.join(clock.faults)}", file=sys.stderr)
    lines = [f"glitches = {glitches}", f"clipped = {clipped}"]
    if args.x_first_clocks:
        bits = [clock.bit for clock in results]
        clips = [clock.clipped for clock in results]
        back = recovery(bits, clips, args.x, args.x_first_clocks)
        lines.append(f"recovered = {int(back is not None)}")
        lines.append(f"recovery_clocks = {args.nclk - args.x_first_clocks if back is None else back}")
        rise = cleanrun.edges(table, vdd)
        for index in (1, 2):
            peak = peak_differential(table, f"u{index}p", f"u{index}n", rise[0], rise[args.nclk])
            lines.append(f"u{index}_pk_v = {peak:.5f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--x", default="0", help="signal input in units of full scale, e.g. -1/2")
    parser.add_argument("--x-first", default="0", help="signal input of the first clocks")
    parser.add_argument("--x-first-clocks", type=int, default=0,
                        help="clocks at --x-first before --x (an overload case)")
    parser.add_argument("--xt", default="0", help="tester level in units of full scale")
    parser.add_argument("--tcm", type=float, default=0.0, help="tester common-mode offset from vcm, V")
    parser.add_argument("--test", action="store_true")
    parser.add_argument("--tsel", type=int, default=0, choices=(0, 1))
    parser.add_argument("--tsel-first", type=int, default=0, choices=(0, 1),
                        help="tsel during power-up, before --tsel-at")
    parser.add_argument("--tsel-at", type=float, default=1.0, help="time of the tsel step, s")
    parser.add_argument("--chop", type=int, default=1, choices=(0, 1),
                        help="int1's chopper: 1 toggles once a clock (the product's mode), 0 holds it")
    parser.add_argument("--nclk", type=int, default=256)
    parser.add_argument("--target", help="expected weighted mean; none for an overload case")
    parser.add_argument("--swing", action="store_true")
    parser.add_argument("--power", action="store_true")
    args = parser.parse_args(argv)
    args.x = float(Fraction(args.x))
    args.x_first = float(Fraction(args.x_first))
    args.xt = float(Fraction(args.xt))
    if not args.target and not args.x_first_clocks:
        parser.error("--target, or --x-first-clocks for an overload case")
    if args.x_first_clocks and args.test:
        parser.error("an overload case is on the signal input")

    try:
        env = {name: os.environ[name] for name in
               ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    except KeyError as error:
        print(f"mod_run: {error.args[0]} is not set", file=sys.stderr)
        return 1
    folder, vdd = Path(env["SIGNOFF_DIR"]), float(env["SIGNOFF_VDD"])
    try:
        runs, reruns, _ = simulate(args, env)
        lines = figures(args, folder, vdd)
    except (RunError, WaveError, OSError, ValueError) as error:
        print(f"mod_run: {error}", file=sys.stderr)
        return 1
    if args.target:
        post = [f"--target={args.target}", f"--file={folder / 'mod.txt'}", f"--vdd={vdd}"]
        post += ["--swing"] if args.swing else []
        post += ["--power"] if args.power else []
        status = mod_post.main(post)
        if status:
            return status
    print("\n".join(lines + [f"reruns = {reruns}", f"runs = {runs}"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
