# int1's settling step: the overshoot and its tail (review V1)

The settle bench's full-scale step at tt overshoots by about a quarter of the step and then
settles its last percent slowly, although stab1 gives about 70 deg of phase margin. Traced at
commit 14b95f2 with a copy of the settle bench that writes the virtual grounds, d1, e1, the
output common mode, cmc and the chopper phases (signoff sim at tt, extracted int1 and schematic;
the copy was not committed). Figures for the rising step of clock 12 (the falling step of clock 11
is within 2% of it):

| | schematic | extracted |
|---|---|---|
| output kick the wrong way, 10 ns into phase 2 (of the step) | -202% | -182% |
| pair slewing (vgn - vgp beyond 60 mV) until | 115 ns | 194 ns |
| output common mode dip | -179 mV | -184 mV |
| overshoot | 22.3% at 177 ns | 26.0% at 194 ns |
| output common mode rise above its final value at 400 ns | 14 mV | 24 mV |
| 0.1% reached | 368 ns | 393 ns |

## Cause

1. The kick. When C1's bottom plates step to the reference, their charge reaches the virtual
   ground, and in phase 2 the outputs carry little capacitance of their own (int2 samples u1 in
   phase 1, so only the CMFB's plates load them): through C2 the output follows the virtual ground,
   about 0.4 V differential the wrong way, and the pair sees 0.47 V. The OTA must then move the
   output by about three times the step.
2. The class-A pull-up. The falling output is pulled down by xm6 at whatever current e1 asks,
   while the rising one rises only on xm7's 10 uA into Cc and C2's load, about 2 to 3 V/us. For
   about 120 ns one output slews and the other follows at once: the output common mode falls by
   180 mV, the first stage's outputs swing to 0.08 V and 0.63 V (its loads and cascodes leave
   saturation), and cmc falls by 170 mV.
3. The recovery. When the pair comes back into its linear range, e1 must travel back through
   about 0.3 V on Cc while the common-mode loop (the switched-capacitor CMFB) is still pulling the
   common mode up: the differential output overshoots by a quarter of the step, and the common
   mode overshoots by 14 to 24 mV and relaxes over the rest of phase 2. On the extracted int1, the
   nets' small asymmetry turns part of that common-mode relaxation into the differential creep of
   +0.07% at 450 ns, which the 0.1% crossing sits beside.

Check of the cause: the same schematic run with the second stage doubled (xm6 6u/2u and xm7
64u/1u a side, so e1's level is kept and the pull-up carries 20 uA) shows no overshoot at all
(0.0%), a common-mode dip of 130 mV, slewing ending at 61 ns and a clean exponential tail, with
0.1% at 326 to 330 ns instead of 368 ns.

## Fix, and what is open

The overshoot comes from the second stage's class-A pull-up, not from the phase margin. Doubling
its current costs 20 uA, which OTA1's 55 uA budget does not hold, and the architecture keeps the
second-stage current (review K2). What is left is a class-AB second stage (the pull-up's gate
driven from the other half's e1 through a capacitor, or a push-pull stage), which is the same
second-stage change that OTA1's headroom at the swing ends asks for (note: OTA1 headroom). It is
not built: settle is met with margin (529.6 ns at ss_cold against the 595 ns target and the
700 ns limit), and a change of OTA1's second stage redraws int1 and reruns every record. It stays
listed under settle-overshoot in signoff/pending.
