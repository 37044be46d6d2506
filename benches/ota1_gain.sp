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
let fail = 0
save v(u1p) v(u1n) v(xdut.vgp) v(xdut.vgn) v(xdut.cmc) i(vidd)
tran 1n $&tstop 0 5n
let vod = v(u1p) - v(u1n)
let vid = v(xdut.vgn) - v(xdut.vgp)
let ocm = (v(u1p) + v(u1n))/2
let idd = i(vidd)

* last 30 ns of phase 2 in clock nclk - 2 (dn) and clock nclk - 1 (dp)
let ta = t0 + (nclk - 2)*tclk + 1340e-9
let tb = ta + 30e-9
let tc = ta + tclk
let td = tb + tclk
let oda = -99
let odb = -99
let ida = -99
let idb = -99
let oc = -99
let ominp = -99
let ominn = -99
let omaxp = -99
let omaxn = -99
let idd_avg = -99
let ida1 = -99
let idb1 = -99
let ida2 = -99
let idb2 = -99
meas tran oda avg vod from=$&ta to=$&tb
meas tran odb avg vod from=$&tc to=$&td
meas tran ida avg vid from=$&ta to=$&tb
meas tran idb avg vid from=$&tc to=$&td
meas tran oc avg ocm from=$&tc to=$&td
meas tran ominp min v(u1p) from=$&ta to=$&td
meas tran ominn min v(u1n) from=$&ta to=$&td
meas tran omaxp max v(u1p) from=$&ta to=$&td
meas tran omaxn max v(u1n) from=$&ta to=$&td
meas tran idd_avg avg idd from=$&ta to=$&td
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
if oda = -99 | odb = -99 | ida = -99 | idb = -99 | oc = -99 | idd_avg = -99
  echo "ota1_gain: transient levels not measured"
  quit 1
end
if ida1 = -99 | idb1 = -99 | ida2 = -99 | idb2 = -99
  echo "ota1_gain: transient levels not measured"
  quit 1
end
if ominp = -99 | ominn = -99 | omaxp = -99 | omaxn = -99
  echo "ota1_gain: output extremes not measured"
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
let did_uv = did*1e6
let idd_ua = idd_avg*1e6
echo "out_cm_v = $&oc"
echo "delta_out_v = $&dod"
echo "delta_in_uv = $&did_uv"
echo "idd_ua = $&idd_ua"

* a sane run: the integrator stepped by about its 0.2 V differential, the OTA off the rails
if abs(dod) < 0.1 | abs(dod) > 0.3
  echo "ota1_gain: the output stepped by $&dod V, not about 0.2 V"
  let fail = 1
end
if omin < 0.1 | omax > vddv - 0.1
  echo "ota1_gain: an OTA output sits at a rail"
  let fail = 1
end
let dc_gain_db = -999
if did * dod > 0
  let dc_gain_db = db(dod/did)
else
  echo "ota1_gain: the virtual ground moved the wrong way or not at all"
  let fail = 1
end

* settling: a slow tail (~150 ns at ss_cold, near the common-mode loop's ~1 MHz) still moves the
* input delta at the uV level.
* if it moved by over 0.5% in the last 100 ns, take the tail as geometric over the three windows,
* extrapolate the settled delta, and keep the lower of the two gains. two tails stand as measured:
* one that takes the delta towards zero in every window (extracted int1 at ss_cold) only raises
* the settled gain, and steps of opposite sign, each under 2% of the delta (0.17 dB), are the
* solver's jitter at a high gain (a 35 uV delta at ff_cold_high). any other tail, or one worth
* over 1 dB, fails
let step1 = did - did1
let step2 = did1 - did2
let did_end = did
if abs(step1) > 0.005*abs(did)
  if step1*step2 > 0 & abs(step1) < 0.9*abs(step2)
    let ratio = step1/step2
    let did_end = did + step1*ratio/(1 - ratio)
  else
    let s1_uv = step1*1e6
    let s2_uv = step2*1e6
    if step1*step2 > 0 & step1*did < 0
      echo "ota1_gain: the input delta still shrinks by $&s1_uv uV a 100 ns; the settled gain is higher"
    else
      if step1*step2 < 0 & abs(step1) < 0.02*abs(did) & abs(step2) < 0.02*abs(did)
        echo "ota1_gain: the input delta jitters ($&s2_uv then $&s1_uv uV a 100 ns) with no trend"
      else
        echo "ota1_gain: the virtual grounds are not settling ($&s2_uv then $&s1_uv uV a 100 ns)"
        let fail = 1
      end
    end
  end
end
let tail_db = 0
if did_end * dod > 0 & dc_gain_db > -999
  let gain_end_db = db(dod/did_end)
  let tail_db = gain_end_db - dc_gain_db
  if gain_end_db < dc_gain_db
    let dc_gain_db = gain_end_db
  end
end
echo "settle_tail_db = $&tail_db"
if abs(tail_db) > 1
  echo "ota1_gain: the unsettled tail is worth $&tail_db dB of gain"
  let fail = 1
end
echo "dc_gain_db = $&dc_gain_db"
if fail > 0
  echo "ota1_gain: failed"
  quit 1
end
quit 0
.endc
.end
