* supply, references and inputs ramp up from 0 V over 1 us
.param tclk=1953.125n tstart=10u fs_v=0.4
.param vcm_v={vdd/2}
vdd vdd 0 pwl(0 0 1u {vdd})
vcm vcm_s 0 pwl(0 0 1u {vcm_v})
rcm vcm_s vcm 50
vrp vrp_s 0 pwl(0 0 1u {vcm_v + fs_v/2})
rrp vrp_s vrefp 50
vrn vrn_s 0 pwl(0 0 1u {vcm_v - fs_v/2})
rrn vrn_s vrefn 50

* signal and tester inputs through 1 kohm
vip ip_s 0 pwl(0 0 1u {vcm_v + x*fs_v/2})
rip ip_s inp 1k
vin in_s 0 pwl(0 0 1u {vcm_v - x*fs_v/2})
rin in_s inn 1k
vtp tp_s 0 pwl(0 0 1u {vcm_v + tcm + xt*fs_v/2})
rtp tp_s tinp 1k
vtn tn_s 0 pwl(0 0 1u {vcm_v + tcm - xt*fs_v/2})
rtn tn_s tinn 1k

* clock and mode pins, 2 ns edges through 50 ohm; tsel steps at tsel_t
vclk clk_s 0 pulse(0 {vdd} {tstart} 2n 2n {tclk/2 - 2n} {tclk})
rclk clk_s clk 50
vtest test_s 0 pwl(0 0 1u {test*vdd})
rtest test_s test 50
vtsel tsel_s 0 pwl(0 0 1u {tsel0*vdd} {tsel_t} {tsel0*vdd} {tsel_t + 2n} {tsel1*vdd})
rtsel tsel_s tsel 50

xdut vdd 0 inp inn tinp tinn vrefp vrefn vcm clk test tsel dout sdm
* logic input and wire on dout
xload dout 0 cparasitic c=50f

* gear integration; 1 gohm from every node to ground (1 na/v, under 1 mv on a held 2 pf node in a
* clock) and a stricter pivot choice keep newton converging through the latch edges
.options method=gear rshunt=1e9 pivrel=1e-2
.csparam tstop={tstart + nclk*tclk + 50n}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(dout) v(vdd) i(vdd) v(xdut.u1p) v(xdut.u1n) v(xdut.u2p) v(xdut.u2n)
tran 2n $&tstop 0 100n
let clk = v(clk)
let dout = v(dout)
let vsup = v(vdd)
let isup = -i(vdd)
let u1p = v(xdut.u1p)
let u1n = v(xdut.u1n)
let u2p = v(xdut.u2p)
let u2n = v(xdut.u2n)
wrdata mod.txt clk dout vsup isup u1p u1n u2p u2n
.endc
