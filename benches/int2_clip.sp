int2_clip: where int2 stops, and how far its own phase 1 kicks u2 beyond its sampled level
.include blocks/int2.sp
.include blocks/bias.sp
.include blocks/comparator.sp
.include benches/int2_bench.inc

* u1 = 0 while int2 starts, then xs FS through 1 kohm, switched mid phase 2 of clock kin - 1
.param tclk=1953.125n t0=2u vcm_v={vdd/2} fs_v=0.4 held=0 nclk=12 kin=3 xs=1
.param tx={t0 + (kin - 1)*tclk + 900n}
vip ip_s 0 dc {vcm_v} pwl(0 0 1u {vcm_v} {tx} {vcm_v} {tx + 2n} {vcm_v + xs*fs_v/2})
rip ip_s inp 1k
vin in_s 0 dc {vcm_v} pwl(0 0 1u {vcm_v} {tx} {vcm_v} {tx + 2n} {vcm_v - xs*fs_v/2})
rin in_s inn 1k

.options method=gear reltol=1e-4
.csparam tstop={t0 + nclk*tclk - 500n}
.csparam tclk={tclk}
.csparam t0={t0}
.csparam nclk={nclk}
.csparam kin={kin}
.control
set bench = int2_clip
set outp = u2p
set outn = u2n
.endc
.include benches/clip_levels.inc
.end
