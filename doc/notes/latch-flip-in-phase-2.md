# Comparator latch flips in phase 2 after a long step

Seen: the first whole mod_dc run at ss_cold with the bulk at the default charge tolerance and the
pacer (100 ps across the CLK edges and p1's rise), 50 ns maximum step, had two glitches in its
first 103 clocks (clocks 59 and 103; tt and ff_hot had none in 256). In each, D rose from 0 V to
0.87 V in a single 0.49 ns step in phase 2, 222 and 229 ns after CLK fell, right after an
accepted step of 34 ns, with p1 low and nothing switching; the DAC then took the wrong sign for
the rest of phase 2, about 1 FS of step error on both integrators. The clean-run check caught
both and each passed its first tight rerun.

Cause: the simulator, not the circuit: with the StrongARM in reset both SR inputs sit at vdd and
nothing can set the latch. The piece's deck rerun as it was shows the flip again at the same
time. With itl4 = 30 it is the same to the iteration (30088), so no Newton failure led to it; the
latch reached its other stable state within one step that the truncation-error check passed, as
at the strobe (note: comparator latch flips at the strobe).

Fix: the free runs take a 20 ns maximum step instead of 50 ns. The same deck with 20 or 30 ns, or
with chgtol 1e-15 or 1e-16, keeps D low; 20 ns costs 3% more iterations (31118 against 30088),
1e-15 52% more. The piece with the flip at clock 103 is clean at 20 ns too.

Then, with 20 ns, the next ss_cold run flipped at clock 10, in a 0.63 ns step 21.7 ns after CLK
fell, as p2 rose and the DAC switched: the mirror of the strobe, which the pacer did not cover.
Fix: the pacer also holds the step to 100 ps from 2 ns before to 5 ns after p2's rise, taken as
far after CLK's fall as p1's rise after CLK's rise (the clock generator is symmetric). That
piece's deck then runs clean with the same bits, for 10% more iterations (34243 against 31087).
The comparator is unchanged.
