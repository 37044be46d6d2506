ota1_gain: OTA1's differential DC gain inside a clocked int1, from its settled phase-2 levels
.include blocks/int1.sp
.include blocks/bias.sp
.include benches/int1_bench.inc

* x = 0, dn on even clocks and dp on odd ones, cycle origin mid phase 1. the gain comes from the
* transient alone, so no held operating point can land on the solution with the pair off and the
* outputs at vdd: at the end of the last two phases 2, A = delta(u1p - u1n) / delta(vgn - vgp), in
* which offset, injection and leakage cancel. on the earlier held op and ac bench it agreed within 0.1 dB.
* ib and vcmi come from the bias block, as in the modulator: its constant-gm loop raises the current
* ~1.4x at ff_hot (review R5), which an ideal 5 uA sink hid (1.1 dB of gain there)
.param tclk=1953.125n t0=2u vcm_v={vdd/2} fs_v=0.4 held=1 nclk=12
vip ip_s 0 dc {vcm_v} pwl(0 0 1u {vcm_v})
rip ip_s inp 1k
vin in_s 0 dc {vcm_v} pwl(0 0 1u {vcm_v})
rin in_s inn 1k

* the delta of the virtual grounds is ~0.1 mV: tight tolerances keep its numerical error under 1%
.options method=gear reltol=1e-5 vntol=1e-8 gmin=1e-15
.csparam tstop={t0 + nclk*tclk - 500n}
.csparam tclk={tclk}
.csparam t0={t0}
.csparam nclk={nclk}
.csparam vddv={vdd}
.control
set bench = ota1_gain
save v(u1p) v(u1n) v(xdut.vgp) v(xdut.vgn) v(xdut.cmc) i(vidd)
tran 1n $&tstop 0 5n
let outp = v(u1p)
let outn = v(u1n)
let vod = outp - outn
let vid = v(xdut.vgn) - v(xdut.vgp)
let ocm = (outp + outn)/2
let idd = i(vidd)
.endc
.include benches/gain_levels.inc
.end
