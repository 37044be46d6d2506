ota2_gain: OTA2's differential DC gain inside a clocked int2, from its settled phase-2 levels
.include blocks/int2.sp
.include blocks/bias.sp
.include blocks/comparator.sp
.include benches/int2_bench.inc

* as ota1_gain: u1 = 0 through 1 kohm, dn on even clocks and dp on odd ones, and the gain from
* the last two phases 2 of the transient. int2 carries the comparator as in the modulator
.param tclk=1953.125n t0=2u vcm_v={vdd/2} fs_v=0.4 held=0 nclk=10
vip ip_s 0 dc {vcm_v} pwl(0 0 1u {vcm_v})
rip ip_s inp 1k
vin in_s 0 dc {vcm_v} pwl(0 0 1u {vcm_v})
rin in_s inn 1k

.options method=gear reltol=1e-5 vntol=1e-8 gmin=1e-15
.csparam tstop={t0 + nclk*tclk - 500n}
.csparam tclk={tclk}
.csparam t0={t0}
.csparam nclk={nclk}
.csparam vddv={vdd}
.control
set bench = ota2_gain
save v(u2p) v(u2n) v(xdut.vgp) v(xdut.vgn) v(xdut.cmc) i(vidd)
tran 1n $&tstop 0 5n
let outp = v(u2p)
let outn = v(u2n)
let vod = outp - outn
let vid = v(xdut.vgn) - v(xdut.vgp)
let ocm = (outp + outn)/2
let idd = i(vidd)
.endc
.include benches/gain_levels.inc
.end
