int1_clip: where int1 stops, and how far int2's sampling kicks u1 beyond its sampled level
.include blocks/int1.sp
.include blocks/bias.sp
.include benches/int1_bench.inc

* x = 0 while int1 starts, then xs FS through 1 kohm, switched mid phase 2 of clock kin - 1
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
set bench = int1_clip
set outp = u1p
set outn = u1n
.endc
.include benches/clip_levels.inc
.end
