ota1_range: OTA1's DC gain in a clocked int1, input common mode at vcmi - 50 mV and vcmi + 50 mV
.include blocks/int1.sp
.include blocks/bias.sp
.include benches/int1_bench.inc

* review R6: the virtual ground settles to vcmi + vcm - (input common mode), plus the top-plate
* switches' injection. a first run with the inputs at vcm finds that offset; the inputs then move
* by it so that OTA1's input common mode sits at vcmi - 50 mV (case lo), then vcmi + 50 mV (case hi).
* the gain comes from the transient alone, so there is no held operating point to fall on a rail:
* x = 0, dn on even clocks and dp on odd ones, and at the end of the last two phases 2 (settled)
* A = delta(u1p - u1n) / delta(vgn - vgp). the common terms (offset, injection, leakage) cancel.
* 16 clocks: only c1's charge restores the virtual grounds' common mode (~0.6 of the error left a
* clock), and at ss_cold it leaves power-up ~0.3 V off

.param tclk=1953.125n t0=2u vcm_v={vdd/2} fs_v=0.4 held=1 nclk=16 dcm=0

* signal inputs at vcm + dcm through 1 kohm
vi i_s 0 dc {vcm_v + dcm} pwl(0 0 1u {vcm_v + dcm})
rip i_s inp 1k
rin i_s inn 1k

* the delta of the virtual grounds is ~0.1 mV: tight tolerances keep its numerical error under 1%
.options method=gear reltol=1e-5 vntol=1e-8 gmin=1e-15
.csparam tstop={t0 + nclk*tclk - 500n}
.csparam tclk={tclk}
.csparam t0={t0}
.csparam nclk={nclk}
.csparam vddv={vdd}
.control
let fail = 0
set s_shift = "0"
set s_glo = "-999"
set s_ghi = "-999"

* run 0: inputs at vcm; run 1: case lo; run 2: case hi
foreach k 0 1 2
  if $k = 0
    let x = 0
  else
    let x = $s_shift + 0.05*(3 - 2*$k)
  end
  alterparam dcm = $&x
  reset
  save v(u1p) v(u1n) v(xdut.vgp) v(xdut.vgn) v(vcmi)
  tran 1n $&tstop 0 5n
  let vod = v(u1p) - v(u1n)
  let vid = v(xdut.vgn) - v(xdut.vgp)
  let vgc = (v(xdut.vgp) + v(xdut.vgn))/2 - v(vcmi)
  let ocm = (v(u1p) + v(u1n))/2

* last 30 ns of phase 2 in clock nclk - 2 (dn) and clock nclk - 1 (dp)
  let ta = t0 + (nclk - 2)*tclk + 1340e-9
  let tb = ta + 30e-9
  let tc = ta + tclk
  let td = tb + tclk
  let oda = -99
  let odb = -99
  let ida = -99
  let idb = -99
  let gc = -99
  let oc = -99
  let ominp = -99
  let ominn = -99
  let omaxp = -99
  let omaxn = -99
  let ida1 = -99
  let idb1 = -99
  let ida2 = -99
  let idb2 = -99
  meas tran oda avg vod from=$&ta to=$&tb
  meas tran odb avg vod from=$&tc to=$&td
  meas tran ida avg vid from=$&ta to=$&tb
  meas tran idb avg vid from=$&tc to=$&td
  meas tran gc avg vgc from=$&tc to=$&td
  meas tran oc avg ocm from=$&tc to=$&td
  meas tran ominp min v(u1p) from=$&ta to=$&td
  meas tran ominn min v(u1n) from=$&ta to=$&td
  meas tran omaxp max v(u1p) from=$&ta to=$&td
  meas tran omaxn max v(u1n) from=$&ta to=$&td
* the same windows 100 and 200 ns earlier, to see whether the virtual grounds have stopped moving
  let ta1 = ta - 100e-9
  let tb1 = tb - 100e-9
  let tc1 = tc - 100e-9
  let td1 = td - 100e-9
  let ta2 = ta - 200e-9
  let tb2 = tb - 200e-9
  let tc2 = tc - 200e-9
  let td2 = td - 200e-9
  meas tran ida1 avg vid from=$&ta1 to=$&tb1
  meas tran idb1 avg vid from=$&tc1 to=$&td1
  meas tran ida2 avg vid from=$&ta2 to=$&tb2
  meas tran idb2 avg vid from=$&tc2 to=$&td2
  if oda = -99 | odb = -99 | ida = -99 | idb = -99 | gc = -99 | oc = -99
    echo "ota1_range: run $k not measured"
    quit 1
  end
  if ominp = -99 | ominn = -99 | omaxp = -99 | omaxn = -99 | ida1 = -99 | idb1 = -99 | ida2 = -99 | idb2 = -99
    echo "ota1_range: run $k: extremes or earlier windows not measured"
    quit 1
  end
  let omin = ominp
  if ominn < omin
    let omin = ominn
  end
  let omax = omaxp
  if omaxn > omax
    let omax = omaxn
  end
  let dod = odb - oda
  let did = idb - ida
  let did1 = idb1 - ida1
  let did2 = idb2 - ida2
  let gc_mv = gc*1e3
  let oc_v = oc
  let dod_v = dod
  let did_uv = did*1e6
  echo "run $k: vg_minus_vcmi_mv = $&gc_mv"
  echo "run $k: out_cm_v = $&oc_v"
  echo "run $k: delta_out_v = $&dod_v"
  echo "run $k: delta_in_uv = $&did_uv"

* a sane run: the integrator stepped by about its 0.2 V differential, the OTA off the rails
  if abs(dod) < 0.1 | abs(dod) > 0.3
    echo "ota1_range: run $k: the output stepped by $&dod_v V, not about 0.2 V"
    let fail = 1
  end
  if omin < 0.1 | omax > vddv - 0.1
    echo "ota1_range: run $k: an OTA output sits at a rail"
    let fail = 1
  end
  let gk = -999
  if did * dod > 0
    let gk = db(dod/did)
  else
    echo "ota1_range: run $k: the virtual ground moved the wrong way or not at all"
    let fail = 1
  end
* settling, as in ota1_gain: a tail that moved the input delta by over 0.5% in the last 100 ns is
* taken as geometric over the three windows; the lower of the measured and settled gains is kept,
* a tail that takes the delta towards zero in every window only raises the settled gain, and steps
* of opposite sign, each under 2% of the delta, are the solver's jitter: both leave the measured
* gain; any other tail that does not shrink, or one worth over 1 dB, fails
  let step1 = did - did1
  let step2 = did1 - did2
  let did_end = did
  if abs(step1) > 0.005*abs(did)
    if step1*step2 > 0 & abs(step1) < 0.9*abs(step2)
      let ratio = step1/step2
      let did_end = did + step1*ratio/(1 - ratio)
    else
      if step1*step2 > 0 & step1*did < 0
        echo "ota1_range: run $k: the input delta still shrinks; the settled gain is higher"
      else
        if step1*step2 < 0 & abs(step1) < 0.02*abs(did) & abs(step2) < 0.02*abs(did)
          echo "ota1_range: run $k: the input delta jitters with no trend"
        else
          echo "ota1_range: run $k: the virtual grounds are not settling"
          let fail = 1
        end
      end
    end
  end
  let tail_db = 0
  if did_end * dod > 0 & gk > -999
    let gend = db(dod/did_end)
    let tail_db = gend - gk
    if gend < gk
      let gk = gend
    end
  end
  echo "run $k: settle_tail_db = $&tail_db"
  if abs(tail_db) > 1
    echo "ota1_range: run $k: the unsettled tail is worth $&tail_db dB of gain"
    let fail = 1
  end
  echo "run $k: gain_db = $&gk"

  if $k = 0
    set s_shift = "$&gc"
  else
* the case must sit at its end of the range within 10 mV
    let miss = abs(gc - 0.05*(2*$k - 3))
    if miss > 0.01
      echo "ota1_range: run $k: virtual ground at $&gc_mv mV from vcmi, not at the case's 50 mV"
      let fail = 1
    end
  end
  if $k = 1
    set s_glo = "$&gk"
  end
  if $k = 2
    set s_ghi = "$&gk"
  end
  set s_fail = "$&fail"
  destroy all
  let fail = $s_fail
end

let gain_lo_db = $s_glo
let gain_hi_db = $s_ghi
let range_ok = 0
if gain_lo_db >= 60 & gain_hi_db >= 60
  let range_ok = 1
end
echo "gain_lo_db = $&gain_lo_db"
echo "gain_hi_db = $&gain_hi_db"
echo "range_ok = $&range_ok"
if fail > 0
  echo "ota1_range: failed"
  quit 1
end
quit 0
.endc
.end
