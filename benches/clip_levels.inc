* where a clocked integrator stops, run after the deck's .control: variables bench, outp, outn
* (its output nodes), .param xs (the input's sign) and .csparam t0 tclk nclk kin tstop. the deck
* drives x = xs FS from clock kin on, with the dac alternating (clocked.inc), so the output steps
* 1 FS (0.4 V) every other clock, up for xs = 1 on dn clocks, down for xs = -1 on dp clocks, until
* it stops. for each sign, with levels taken in the last 30 ns of each phase 2 (s = xs):
* vsat, the level at the last step clock, which must have stopped (under a tenth of a step past
* the one before); kick, how far the output goes beyond its level in the first 600 ns of phase 1
* (review F5), the most after any step clock that still took a full step: within a kick of vsat
* the swing itself cuts the overshoot short, so the largest level alone can understate it
.control
let fail = 0
let fs_v = 0.4
let kick_win = 600e-9
foreach sgn 1 -1
  alterparam xs = $sgn
  reset
  save v($outp) v($outn)
  tran 1n $&tstop 0 5n
  let s = $sgn
  let svod = s*(v($outp) - v($outn))
  let lv = vector(nclk)*0
  let kv = vector(nclk)*0 - 99
  let k = kin - 1
  while k < nclk
    let ta = t0 + k*tclk + 1340e-9
    let tb = ta + 30e-9
    let lev = -99
    meas tran lev avg svod from=$&ta to=$&tb
    if lev = -99
      echo "$bench: level of clock $&k not measured"
      quit 1
    end
    let lv[k] = lev
    let tp = t0 + k*tclk + 1405e-9
    let tq = tp + kick_win
    if tq < tstop
      let peak = -99
      meas tran peak max svod from=$&tp to=$&tq
      if peak = -99
        echo "$bench: phase 1 of clock $&k not measured"
        quit 1
      end
      let kv[k] = peak - lev
    end
    let k = k + 1
  end
  * step clocks: even for s = 1 (dn), odd for s = -1 (dp)
  let par = 0
  if s < 0
    let par = 1
  end
  let best = -99
  let top = -99
  let kick = -99
  let klast = -1
  let k = kin
  while k < nclk
    if k - 2*floor((k + par)/2) + par = 0
      let klast = k
      let dl = lv[k] - lv[k - 1]
      if dl > 0.9*fs_v & kv[k] > -99
        if kv[k] > kick
          let best = lv[k]
          let kick = kv[k]
        end
        if lv[k] > top
          let top = lv[k]
        end
      end
    end
    let k = k + 1
  end
  if best = -99 | klast < kin + 2
    echo "$bench: no full step to a large level for sign $&s"
    quit 1
  end
  let vsat = lv[klast]
  let moved = vsat - lv[klast - 2]
  if abs(moved) > 0.1*fs_v
    echo "$bench: the output still moved $&moved V at its last step clock, sign $&s"
    let fail = 1
  end
  if vsat < top
    echo "$bench: the output stopped at $&vsat V, below its last full step's $&top V"
    let fail = 1
  end
  let vsat_s = s*vsat
  let clip_s = s*(vsat - kick)/fs_v
  if s > 0
    set s_vsat_pos = "$&vsat_s"
    set s_kick_pos = "$&kick"
    set s_at_pos = "$&best"
    set s_clip_pos = "$&clip_s"
  else
    set s_vsat_neg = "$&vsat_s"
    set s_kick_neg = "$&kick"
    set s_at_neg = "$&best"
    set s_clip_neg = "$&clip_s"
  end
end
if fail > 0
  echo "$bench: failed"
  quit 1
end
echo "kick_pos_at_v = $s_at_pos"
echo "kick_neg_at_v = $s_at_neg"
echo "vsat_pos_v = $s_vsat_pos"
echo "kick_pos_v = $s_kick_pos"
echo "clip_pos_fs = $s_clip_pos"
echo "vsat_neg_v = $s_vsat_neg"
echo "kick_neg_v = $s_kick_neg"
echo "clip_neg_fs = $s_clip_neg"
quit 0
.endc
