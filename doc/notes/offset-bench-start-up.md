# The offset bench read int1's start-up at ss_cold

Seen: `make mismatch` on the chopped extracted int1 at commit dffc2d2 (the offset bench with
k0 = 3, n = 6 and a 5 ns step bound) met the offset rows at tt (chopped -0.63 to 0.39 mV, mean
-+ 3 sigma of 40 samples) and ff_hot (-0.42 to 0.51 mV), but at ss_cold 39 samples read from -5.40
to +4.78 mV chopped, and with the chopper held from -4.97 to +18.0 mV, the two uncorrelated from
sample to sample; sample 10 stopped with "timestep too small" at node p2d, 513 ns into the supply
ramp. The unchopped int1's record at ss_cold had its samples within -0.67 to 0.57 mV with the same bench.

Cause: the bench took u1 at clock k0 = 3 while int1 was still leaving its start-up. Rerun of
sample 25 at ss_cold with the virtual grounds and the output common mode written: the outputs stay
within 35 mV of ground through clock 1 and reach vcm only at clock 3; as they rise, C2 lifts the
virtual grounds' common mode to 270 mV above vcmi (at clock 3; 296 mV with the chopper held),
far outside OTA1's input range of vcmi -+ 50 mV, and it relaxes through C1's top plates, which
phase 1 resets to vcmi, to about 0.6 of itself each clock: 92 mV at clock 5, 35 at 7, 9 at
9. Without mismatch at ss_cold it is 201, 78, 29 and 7 mV. While the pair is outside its range
u1 moves by tens of mV that have nothing to do with the offset, and k0 = 3 read them. At tt the
start-up is over by clock 3, so the tt and ff_hot figures were right.

Fix (benches/offset.sp): u1 is taken from clock k0 = 9 over n = 4 clocks (both dp clocks, so the
DAC's and the chopper's alternating parts cancel as before), the bench refuses a start whose
virtual grounds' common mode is over 50 mV from vcmi. Sample 25 at ss_cold then reads -0.12 mV
chopped and -0.10 mV held (it read -0.99 and +18.0), and the run without mismatch -0.13 and
-0.19 mV. Each sample's transient is about 40% longer.

Sample 10 stopped in the supply ramp, before any of this: a 2, 3 or 4 ns step bound or rshunt =
1e12 ohm each let it through the first 4 us, and the whole sample reads -0.3075 mV chopped and
-0.042 mV held with the 2 ns bound, -0.3074 and -0.043 with rshunt at 5 ns. rshunt was taken: it
costs no time, where the 2 ns bound took 84 s of CPU a sample at tt against 55 at 5 ns, and at
the virtual grounds its 0.3 pA moves u1 by under 2 uV over the run. The record of make mismatch
is the run with this bench.

The slow start itself is a property of int1 from power-up (its common mode returns through C1 a
fraction at a time). The modulator runs discard their first 32 clocks, well beyond it.

The hold bench reads its clocks 7 to 12 after a ramp of its own; a copy of it that prints the
virtual grounds' common mode at ss_cold on the extracted int1 found it between -2 and +44 mV of
vcmi over those clocks at both polarities (216 mV at clock 3), inside OTA1's input range, and the
same hold_mv of 0.2048 mV: that bench is left as it is.
