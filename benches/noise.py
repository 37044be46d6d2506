"""Input-referred in-band noise of int1: .noise across C1 in a held phase 2, then the sampled estimate.

The figure is an estimate from .noise (ngspice has no periodic noise analysis). C1 is not assumed:
copies of the netlist's own C1 capacitors are measured in AC with the corner's models, and the
smaller side is used. The .noise holds the chopper static and straight (both states give the same
density across C1). The clocked transient that sets the holds runs with chop = 1 and records the
chopper's phases: vin_uv is the chopped estimate only if the chopper alternates (review K3), else
the unchopped one, which is printed beside it as vin_unchopped_uv.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ophrel.noise import estimates, read_density  # noqa: E402
from ophrel.waves import WaveError, column, read_table  # noqa: E402

CIRCUIT = ROOT / "benches" / "noise_int1.inc"
HARNESS = ROOT / "benches" / "int1_bench.inc"
BIAS = ROOT / "blocks" / "bias.sp"
TOP_PLATES = ("tp", "tn")
BOTTOM_PLATES = ("bp", "bn")
TABLE = "noise_c1.txt"
CHOP_TABLE = "chop_phases.txt"
F_START, F_STOP = 0.5, 100e6

# R3: the held operating point must land within this of the clocked transient's levels
OP_TOLERANCE_MV = 20

# p2 wholly high in clock k: t0 + k tclk + these (clocked.inc); the first two clocks are not judged
PHASE2 = (428e-9, 1376e-9)
SKIP_CLOCKS = 2
NOTE = ("vin_uv and vin_unchopped_uv are estimates from .noise of a held phase 2 with a static"
        " chopper, not a periodic noise analysis; vin_uv is the chopped one only if chop_alternates is 1")

CONTROL = """
.options method=gear gmin=1e-15 reltol=1e-4
.csparam tstop={{t0 + nclk*tclk - 500n}}
.csparam th={{t0 + (nclk - 1)*tclk + 1370n}}
.csparam sched_t0={{t0}}
.csparam sched_tclk={{tclk}}
.csparam sched_nclk={{nclk}}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
echo "sched_t0_s = $&sched_t0"
echo "sched_tclk_s = $&sched_tclk"
echo "sched_nclk = $&sched_nclk"

* clocked transient with the holds open and chop = 1: levels at the end of the last phase 2, a dp
* clock, and the chopper's phases in every clock
save v(u1p) v(u1n) v(xdut.vgp) v(xdut.vgn) v(xdut.cmc) v(cha) v(chb) v(vdd)
tran 0.5n $&tstop 0 2n
wrdata {chop_table} v(cha) v(chb) v(vdd)
let tr_op = -99
let tr_on = -99
let tr_gp = -99
let tr_gn = -99
let tr_cmc = -99
meas tran tr_op find v(u1p) at=$&th
meas tran tr_on find v(u1n) at=$&th
meas tran tr_gp find v(xdut.vgp) at=$&th
meas tran tr_gn find v(xdut.vgn) at=$&th
meas tran tr_cmc find v(xdut.cmc) at=$&th
if tr_op < 0 | tr_on < 0 | tr_gp < 0 | tr_gn < 0 | tr_cmc < 0
  echo "error: transient levels not measured"
  quit 1
end
let target_gp = tr_gp - tr_op
let target_gn = tr_gn - tr_on
let target_c = tr_cmc - (tr_op + tr_on)/2
set s_op = "$&tr_op"
set s_on = "$&tr_on"
set s_gp = "$&tr_gp"
set s_gn = "$&tr_gn"
set s_cmc = "$&tr_cmc"
set s_tgp = "$&target_gp"
set s_tgn = "$&target_gn"
set s_tc = "$&target_c"
save all

* held phase 2: leakage flows through the holds, so each hold's sources are trimmed by the error
* it leaves until the held levels sit on the transient's; values cross plots as strings.
* cmc's battery is trimmed by the outputs' common-mode error as well: the OTA's common-mode gain
* from cmc is high, so a trim by cmc's own error alone barely moves the outputs
set s_bgp = "$s_tgp"
set s_bgn = "$s_tgn"
set s_fgp = "$s_gp"
set s_fgn = "$s_gn"
set s_bc = "$s_tc"
alter rhgp r = 1e10
alter rhgn r = 1e10
alter rfgp r = 1e9
alter rfgn r = 1e9
alter rhcp r = 2e9
alter rhcn r = 2e9
* six trims (the pair's gate leakage moves the hold by ~0.5 V at ff_hot), then the checked op
set trim = 0
repeat 7
  alter vbgp dc = $s_bgp
  alter vbgn dc = $s_bgn
  alter vfgp dc = $s_fgp
  alter vfgn dc = $s_fgn
  alter vbcp dc = $s_bc
  alter vbcn dc = $s_bc
  op
  if $trim < 6
    let e_gp = v(xdut.vgp) - $s_gp
    let e_gn = v(xdut.vgn) - $s_gn
    let b_gp = $s_bgp - e_gp
    let b_gn = $s_bgn - e_gn
    let f_gp = $s_fgp - e_gp
    let f_gn = $s_fgn - e_gn
    let b_c = $s_bc - (v(xdut.cmc) - $s_cmc) + ((v(u1p) + v(u1n))/2 - ($s_op + $s_on)/2)
    set s_bgp = "$&b_gp"
    set s_bgn = "$&b_gn"
    set s_fgp = "$&f_gp"
    set s_fgn = "$&f_gn"
    set s_bc = "$&b_c"
  end
  let next = $trim + 1
  set trim = "$&next"
end
let dmax = max(abs(v(u1p) - $s_op), abs(v(u1n) - $s_on))
let dmax = max(dmax, max(abs(v(xdut.vgp) - $s_gp), abs(v(xdut.vgn) - $s_gn)))
let dmax = max(dmax, abs(v(xdut.cmc) - $s_cmc))
let dmax_mv = dmax*1e3
let op_op = v(u1p)
let op_on = v(u1n)
let op_gp = v(xdut.vgp)
let op_gn = v(xdut.vgn)
let op_cmc = v(xdut.cmc)
let hold_gp_mv = ($s_fgp - $s_gp)*1e3
let hold_gn_mv = ($s_fgn - $s_gn)*1e3
echo "tran_outp_v = $s_op"
echo "op_outp_v = $&op_op"
echo "tran_outn_v = $s_on"
echo "op_outn_v = $&op_on"
echo "tran_vgp_v = $s_gp"
echo "op_vgp_v = $&op_gp"
echo "tran_vgn_v = $s_gn"
echo "op_vgn_v = $&op_gn"
echo "tran_cmc_v = $s_cmc"
echo "op_cmc_v = $&op_cmc"
echo "hold_trim_gp_mv = $&hold_gp_mv"
echo "hold_trim_gn_mv = $&hold_gn_mv"
echo "op_check_mv = $&dmax_mv"

* density across c1, top minus bottom plate, differential
alter vrp acmag = 1
noise v(c1p, c1n) vrp dec {points} {f_start} {f_stop}
setplot previous
wrdata {table} onoise_spectrum
setplot const

* c1 of the netlist, as the corner's models make it
ac lin 1 1meg 1meg
let c1p_pf = mag(i(vc1pb))/(2*pi*1e6)*1e12
let c1n_pf = mag(i(vc1nb))/(2*pi*1e6)*1e12
echo "c1p_pf = $&c1p_pf"
echo "c1n_pf = $&c1n_pf"
quit 0
.endc
"""


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    found = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(found[name]).is_file():
            raise BenchError(f"{name} names no file: {found[name]}")
    try:
        found["SIGNOFF_TEMP"] = float(found["SIGNOFF_TEMP"])
    except ValueError as error:
        raise BenchError(f"SIGNOFF_TEMP is not a number: {error}") from error
    return found


def spice_lines(text):
    """Lines of a netlist in lower case, continuations joined, comments dropped."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in a netlist."""
    found, current = {}, None
    for line in spice_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current:
            found[current][1].append(line)
    return found


def capacitors(body, top, bottom):
    """Cards of the capacitors (kit cap_cmim or plain C) between two nets."""
    found = []
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if len(words) < 3 or {words[1], words[2]} != {top, bottom}:
            continue
        if line.startswith("x") and words[-1] == "cap_cmim":
            found.append(line)
        elif line.startswith("c"):
            found.append(line)
    return found


def plate_pairs(body):
    """C1's plate nets a side found in one subcircuit's body, as ((top, bottom), (top, bottom)).

    A schematic names them tp/bp and tn/bn; a flat extracted netlist keeps the schematic path with
    underscores (xnet/tp becomes xnet_tp), so a shared prefix ending in '_' is accepted too.
    """
    nets = {word for line in body for word in line.split()[1:] if "=" not in word}
    for prefix in sorted({net[:-2] for net in nets if net.endswith("tp")}):
        if prefix and not prefix.endswith("_"):
            continue
        pairs = tuple((prefix + top, prefix + bottom) for top, bottom in zip(TOP_PLATES, BOTTOM_PLATES))
        if all(capacitors(body, top, bottom) for top, bottom in pairs):
            return pairs
    return None


def find_c1(netlist_text, cell="int1"):
    """C1's plate nets as probed from the cell's instance, and C1's cards a side.

    Returns ((top, bottom) a side, e.g. ("xnet.tp", "xnet.bp") in a schematic or ("xnet_tp",
    "xnet_bp") in a flat extracted netlist, and the capacitor cards a side.
    """
    cells = subcircuits(netlist_text)
    if cell not in cells:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    for name, (_, body) in cells.items():
        pairs = plate_pairs(body)
        if pairs is None:
            continue
        sides = [capacitors(body, top, bottom) for top, bottom in pairs]
        if name == cell:
            return pairs, sides
        for line in cells[cell][1]:
            if line.startswith("x") and line.split()[-1] == name:
                path = line.split()[0] + "."
                return tuple((path + top, path + bottom) for top, bottom in pairs), sides
        raise BenchError(f"C1 sits in {name}, which {cell} does not instantiate directly")
    raise BenchError(f"no capacitor between {'/'.join(TOP_PLATES)} and {'/'.join(BOTTOM_PLATES)} in the netlist")


def c1_probe(sides):
    """Copies of C1's capacitors a side between probe nodes, driven at 1 V AC."""
    lines = ["* copies of c1, measured in ac"]
    for side, cards in zip("pn", sides):
        top, bottom = f"c1{side}_top", f"c1{side}_bot"
        lines += [f"vc1{side}t {top} 0 dc 0 ac 1", f"vc1{side}b {bottom} 0 dc 0"]
        for index, card in enumerate(cards):
            words = card.split()
            lines.append(" ".join([f"{words[0]}_probe{side}{index}", top, bottom, *words[3:]]))
    return lines


def write_deck(folder, header, netlist, plates, sides, points=20):
    probes = [f"e{side} c1{side[-1]} 0 xdut.{top} xdut.{bottom} 1"
              for side, (top, bottom) in zip(("c1p", "c1n"), plates)]
    control = CONTROL.format(points=points, f_start=F_START, f_stop=F_STOP, table=TABLE,
                             chop_table=CHOP_TABLE)
    text = "\n".join([
        "noise: int1 held in phase 2, density across c1",
        f".include {header}",
        f".include {netlist}",
        f".include {BIAS}",
        f".include {CIRCUIT}",
        f".include {HARNESS}",
        "* differential voltage across c1, top minus bottom plate",
        *probes,
        *c1_probe(sides),
        control,
        ".end",
        "",
    ])
    deck = Path(folder) / "noise.sp"
    deck.write_text(text)
    return deck


def run_ngspice(deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                              stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}; see {log}")
    if re.search(r"(?im)^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small", text):
        raise BenchError(f"ngspice reported an error; see {log}")
    return text


def printed(text, names):
    """Values of lines 'name = number' in a log; the last one wins."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if not values:
            raise BenchError(f"{name} missing from the log")
        try:
            found[name] = float(values[-1])
        except ValueError as error:
            raise BenchError(f"{name} unparsed: {values[-1]}") from error
    return found


def estimate(table_path, c1, temp_c):
    """Both sampled estimates in uVrms from a wrdata noise table: {"chopped": parts, "unchopped": parts}."""
    freq, density = read_density(read_table(table_path))
    both = estimates(freq, density, c1, temp_c)
    return {mode: {name: value * 1e6 for name, value in parts.items()} for mode, parts in both.items()}


def phase2_states(record, t0, tclk, nclk, skip=SKIP_CLOCKS):
    """The chopper's state in the phase 2 of each clock from skip to nclk - 1: +1 straight (cha high,
    chb low throughout), -1 crossed (chb high, cha low throughout), 0 neither. High and low are
    against half of the recorded vdd, on the record's own points and its values at the window's ends.
    A record that is garbled, lacks a phase or does not span every window raises WaveError."""
    time = np.asarray(column(record, "time"), dtype=float)
    cha, chb, vdd = (np.asarray(column(record, name), dtype=float) for name in ("v(cha)", "v(chb)", "v(vdd)"))
    if not len(time) == len(cha) == len(chb) == len(vdd) or len(time) < 2:
        raise WaveError("the chopper record's columns differ in length or are too short")
    if not all(np.all(np.isfinite(values)) for values in (time, cha, chb, vdd)):
        raise WaveError("the chopper record has non-finite values")
    if np.any(np.diff(time) < 0):
        raise WaveError("the chopper record's time does not rise")
    # wrdata's seven digits repeat a time now and then within a few ps: keep its last point
    keep = np.append(np.diff(time) > 0, True)
    time, cha, chb, vdd = time[keep], cha[keep], chb[keep], vdd[keep]
    if not (tclk > 0 and nclk == int(nclk) and nclk > skip):
        raise WaveError(f"no clocks to judge: tclk {tclk}, nclk {nclk}, {skip} skipped")
    states = []
    for k in range(skip, int(nclk)):
        start, stop = (t0 + k * tclk + edge for edge in PHASE2)
        if start < time[0] or stop > time[-1]:
            raise WaveError(f"the chopper record {time[0]:g}-{time[-1]:g} s misses phase 2 of clock {k}")
        inside = (time > start) & (time < stop)
        if np.count_nonzero(inside) < 2:
            raise WaveError(f"the chopper record has under two points in phase 2 of clock {k}")
        ends = [start, stop]
        half = np.concatenate([vdd[inside], np.interp(ends, time, vdd)]) / 2
        a = np.concatenate([cha[inside], np.interp(ends, time, cha)]) - half
        b = np.concatenate([chb[inside], np.interp(ends, time, chb)]) - half
        if a.min() > 0 and b.max() < 0:
            states.append(1)
        elif b.min() > 0 and a.max() < 0:
            states.append(-1)
        else:
            states.append(0)
    return states


def alternates(states):
    """1 if every phase 2 holds one state and each differs from the one before, else 0."""
    steady = len(states) >= 2 and all(states)
    return int(steady and all(one != two for one, two in zip(states, states[1:])))


def chopper_alternates(log, record_path):
    """Whether the transient's chopper alternated, from the schedule in the log and the record."""
    sched = printed(log, ["sched_t0_s", "sched_tclk_s", "sched_nclk"])
    states = phase2_states(read_table(record_path), sched["sched_t0_s"], sched["sched_tclk_s"],
                           sched["sched_nclk"])
    return alternates(states)


def figures(log, table_path, temp_c, record_path):
    """The bench's figures from its ngspice log, noise table and chopper record."""
    found = printed(log, ["op_check_mv", "c1p_pf", "c1n_pf"])
    if not found["op_check_mv"] <= OP_TOLERANCE_MV:
        raise BenchError(f"held op differs from the transient by {found['op_check_mv']:.1f} mV"
                         f" (over {OP_TOLERANCE_MV} mV)")
    c1_pf = min(found["c1p_pf"], found["c1n_pf"])
    both = estimate(table_path, c1_pf * 1e-12, temp_c)
    chops = chopper_alternates(log, record_path)
    parts = both["chopped"] if chops else both["unchopped"]
    return {
        "vin_uv": parts["total"],
        "vin_unchopped_uv": both["unchopped"]["total"],
        "chop_alternates": chops,
        "band_uv": parts["band"],
        "band_unchopped_uv": both["unchopped"]["band"],
        "folded_uv": parts["folded"],
        "sampling_uv": parts["sampling"],
        "c1_pf": c1_pf,
        "op_check_mv": found["op_check_mv"],
    }


def run(folder, header, netlist, temp_c):
    """Writes and runs the deck in folder; the figures."""
    folder = Path(folder)
    plates, sides = find_c1(Path(netlist).read_text())
    deck = write_deck(folder, header, netlist, plates, sides)
    log = run_ngspice(deck)
    return figures(log, folder / TABLE, temp_c, folder / CHOP_TABLE)


def main():
    env = environment()
    found = run(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_TEMP"])
    print(NOTE)
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
