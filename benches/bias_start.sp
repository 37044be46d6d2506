bias start-up from a 1 us and a 1 ms supply ramp
.include blocks/bias.sp
.param tramp=1u
.param tstop={tramp+40u}

vdd vdd 0 pwl(0 0 {tramp} {vdd})
xb vdd 0 ib1 ib2 vcmi bias

* ota reference diodes
vm1 d1 ib1 0
vm2 d2 ib2 0
xp1 d1 d1 vdd vdd sg13_lv_pmos w=4u l=1u ng=4
xp2 d2 d2 vdd vdd sg13_lv_pmos w=2u l=1u ng=2

* vcmi load: top plates of int1 and int2
xc1 vcmi 0 cap_cmim w=52u l=52u
xcp1 vcmi 0 cparasitic c=50f

.option method=gear reltol=1e-4
.control
let fail = 0
set fail = 0
let tr = 1e-6
let trun = 0
while trun < 2
  alterparam tramp = $&tr
  reset
  if trun = 0
    tran 10n 41u 0 20n
  else
    tran 1u 1.04m 0 200n
  end
  let tend = tran.time[length(tran.time) - 1]
  * for the datasheet's start-up plot (doc/plots.py)
  if trun = 0
    wrdata bias_wave.txt i(vm1) v(vdd)
  end
  let t90 = 0.9 * tr
  let ifin = -1
  let tstart = tend - 5u
  meas tran ifin avg i(vm1) from=$&tstart to=$&tend
  * a bias left in its zero-current state has not started: it prints the whole run after the
  * supply's 90% point, a lower bound of its start time, and fails the row (2 ua is 40% of ib1)
  let dead = ifin lt 2e-6
  if dead
    echo "note: ib1 is below 2 uA at the end of the run: the bias has not started"
    let tlast = tend
  else
    * last sample outside the 5% band; a current that never leaves it from below or above
    * would make a crossing measure fail, so the band test is done on the vector
    let outside = abs(i(vm1) - ifin) gt 0.05 * ifin
    let tlast = vecmax(outside * tran.time)
    if tlast >= tend - 5u
      echo "error: the current has not settled at the end of the run"
      let fail = 1
    end
  end
  let tset = tlast - t90
  if tset < 0
    let tset = 0
  end
  if trun = 0
    let ib2f = -1
    let vcmif = -1
    let ibias = -1
    meas tran ib2f avg i(vm2) from=$&tstart to=$&tend
    meas tran vcmif avg v(vcmi) from=$&tstart to=$&tend
    meas tran ibias avg i(vdd) from=$&tstart to=$&tend
    if (ib2f <= 0) & (dead = 0)
      let fail = 1
    end
    if (vcmif <= 0) & (dead = 0)
      let fail = 1
    end
    if (ibias >= 0) & (dead = 0)
      let fail = 1
    end
    let tfast = tset * 1e6
    let ib1f = ifin * 1e6
    let ib2f = ib2f * 1e6
    let ibias = -ibias * 1e6
    set tfast = "$&tfast"
    set ib1f = "$&ib1f"
    set ib2f = "$&ib2f"
    set vcmif = "$&vcmif"
    set ibias = "$&ibias"
  else
    let tslow = tset * 1e6
    let ib1s = ifin * 1e6
    set tslow = "$&tslow"
    set ib1s = "$&ib1s"
  end
  set fail = "$&fail"
  let tr = 1e-3
  let trun = trun + 1
end
let fail = $fail
let tfast = $tfast
let tslow = $tslow
let ib1f = $ib1f
let ib1s = $ib1s
if (abs(ib1s - ib1f) > 0.02 * ib1f) & (ib1f > 2)
  echo "error: ib1 differs between ramps"
  let fail = 1
end
if fail > 0
  echo "error: a measurement failed"
  quit 1
end
let tw = tfast
if tslow > tw
  let tw = tslow
end
echo "t_us = $&tw"
echo "t_fast_us = $tfast"
echo "t_slow_us = $tslow"
echo "ib1_ua = $ib1f"
echo "ib2_ua = $ib2f"
echo "vcmi_v = $vcmif"
echo "i_bias_ua = $ibias"
quit 0
.endc
.end
