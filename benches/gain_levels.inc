* DC gain of an integrator's OTA from its settled phase-2 levels, after the deck's .control has run
* the transient: vectors outp, outn, vod = outp - outn, vid = vgn - vgp, ocm, idd, the variable
* bench, and .csparam t0 tclk nclk vddv. at the end of the last two phases 2 (dn then dp),
* A = delta(vod) / delta(vid), in which offset, injection and leakage cancel
.control
let fail = 0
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
meas tran ominp min outp from=$&ta to=$&td
meas tran ominn min outn from=$&ta to=$&td
meas tran omaxp max outp from=$&ta to=$&td
meas tran omaxn max outn from=$&ta to=$&td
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
  echo "$bench: transient levels not measured"
  quit 1
end
if ida1 = -99 | idb1 = -99 | ida2 = -99 | idb2 = -99
  echo "$bench: transient levels not measured"
  quit 1
end
if ominp = -99 | ominn = -99 | omaxp = -99 | omaxn = -99
  echo "$bench: output extremes not measured"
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
  echo "$bench: the output stepped by $&dod V, not about 0.2 V"
  let fail = 1
end
if omin < 0.1 | omax > vddv - 0.1
  echo "$bench: an OTA output sits at a rail"
  let fail = 1
end
let dc_gain_db = -999
if did * dod > 0
  let dc_gain_db = db(dod/did)
else
  echo "$bench: the virtual ground moved the wrong way or not at all"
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
      echo "$bench: the input delta still shrinks by $&s1_uv uV a 100 ns; the settled gain is higher"
    else
      if step1*step2 < 0 & abs(step1) < 0.02*abs(did) & abs(step2) < 0.02*abs(did)
        echo "$bench: the input delta jitters ($&s2_uv then $&s1_uv uV a 100 ns) with no trend"
      else
        echo "$bench: the virtual grounds are not settling ($&s2_uv then $&s1_uv uV a 100 ns)"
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
  echo "$bench: the unsettled tail is worth $&tail_db dB of gain"
  let fail = 1
end
echo "dc_gain_db = $&dc_gain_db"
if fail > 0
  echo "$bench: failed"
  quit 1
end
quit 0
.endc
