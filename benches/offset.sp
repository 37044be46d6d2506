offset: input-referred offset of the first integrator from a clocked transient
.include blocks/int1.sp
.include blocks/bias.sp
.include benches/int1_bench.inc

* int1 converts x = 0 (inputs at vcm through 1 kohm) with the dac alternating: dn on even clocks,
* dp on odd ones, so the dac's charge cancels over every two clocks. each clock moves u1 by
* (c1/c2)(x + vos), where vos is everything that acts as an input (ota1's offset, the top-plate
* switches' injection, the cmfb's): vos = (u1(k0 + n) - u1(k0))/(n c1/c2), u1 taken at the end of
* phase 2 of dp clocks, once int1 has left its start-up. from power-up at ss_cold the outputs stay
* low for about two clocks, and when they rise c2 lifts the virtual grounds' common mode 0.2-0.3 v
* above vcmi, far beyond ota1's input range (vcmi +- 50 mv); it relaxes through c1's top plates over about
* eight clocks (k0 = 3 read offsets of several mv at ss_cold, note: offset bench read start-up), so
* k0 = 9 and the bench refuses a start whose virtual grounds are still over 50 mv from vcmi. ota1's
* finite-gain leak over n = 4 clocks is under 0.2% of the figure. mismatch: signoff loads the kit's
* _mismatch sections (every sg13_lv device draws its own vth and mobility, mm_ok = 1 by default)
* with a fixed seed per sample. the chopper toggles, and an even number of clocks cancels its
* alternating part
.param tclk=1953.125n t0=2u vcm_v={vdd/2} fs_v=0.4 held=0 k0=9 n=4 ratio=0.5
rip vcm inp 1k
rin vcm inn 1k

.options method=gear reltol=1e-4 rshunt=1e12
.csparam tstop={t0 + (k0 + n)*tclk + 1400n}
.csparam tclk={tclk}
.csparam t0={t0}
.csparam k0={k0}
.csparam n={n}
.csparam ratio={ratio}
.csparam vddv={vdd}
.control
save v(u1p) v(u1n) v(xdut.vgp) v(xdut.vgn) v(vcmi)
* rshunt (1e12 ohm from every node) gives the solver a path at nodes that nothing holds while the
* supply ramps: without it one ss_cold mismatch sample stopped with timestep too small at 513 ns.
* at the virtual grounds it draws 0.3 pa, under 2 uv of u1 over the run; the sample reads the same
* within 1 uv as with a 2 ns step bound, which costs about half again the time
tran 1n $&tstop 0 5n
let vd = v(u1p) - v(u1n)
let ocm = (v(u1p) + v(u1n))/2
let ta = t0 + k0*tclk + 1350n
let tb = t0 + (k0 + n)*tclk + 1350n
let ua = -99
let ub = -99
let ca = -99
let cb = -99
let ta2 = ta + 20n
let tb2 = tb + 20n
meas tran ua avg vd from=$&ta to=$&ta2
meas tran ub avg vd from=$&tb to=$&tb2
meas tran ca avg ocm from=$&ta to=$&ta2
meas tran cb avg ocm from=$&tb to=$&tb2
let vgcm = (v(xdut.vgp) + v(xdut.vgn))/2 - v(vcmi)
let ga = -99
meas tran ga avg vgcm from=$&ta to=$&ta2
let ga_mv = ga*1e3
echo "vg_cm_start_mv = $&ga_mv"
if abs(ga) > 0.05
  echo "offset: int1 still in its start-up at clock k0 (virtual grounds $&ga_mv mV from vcmi)"
  quit 1
end
if ua < -1 | ub < -1 | ca < 0.1 | cb < 0.1 | ca > vddv - 0.1 | cb > vddv - 0.1
  echo "offset: u1 not measured or its common mode at a rail"
  quit 1
end
if abs(ub) > 0.5
  echo "offset: u1 ran beyond 0.5 V differential"
  quit 1
end
let vos_mv = (ub - ua)/(n*ratio)*1e3
let ua_mv = ua*1e3
let ub_mv = ub*1e3
echo "u1_start_mv = $&ua_mv"
echo "u1_end_mv = $&ub_mv"
echo "u1_cm_v = $&cb"
echo "vos_mv = $&vos_mv"

* the same sample with the chopper held straight, for the unchopped figure beside it
set s_ta = "$&ta"
set s_ta2 = "$&ta2"
set s_tb = "$&tb"
set s_tb2 = "$&tb2"
alterparam chop_on=0
reset
tran 1n $&tstop 0 5n
let vd = v(u1p) - v(u1n)
let ua0 = -99
let ub0 = -99
meas tran ua0 avg vd from=$s_ta to=$s_ta2
meas tran ub0 avg vd from=$s_tb to=$s_tb2
if ua0 < -1 | ub0 < -1 | abs(ub0) > 0.5
  echo "offset: u1 not measured with the chopper held, or beyond 0.5 V"
  quit 1
end
let vos_unchopped_mv = (ub0 - ua0)/(n*ratio)*1e3
echo "vos_unchopped_mv = $&vos_unchopped_mv"
quit 0
.endc
.end
