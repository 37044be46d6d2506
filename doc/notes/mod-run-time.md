# Modulator run time over its 8 core-minute budget

Seen: one 256-clock modulator run took 16.9 minutes at ss_cold (mod_dc, 14 restarts) and 18.4
minutes at tt (mod_tt, 21 restarts) with the default charge tolerance, beside seven other
simulations on the machine's 8 cores. With chgtol 1e-16, which the comparator's latch needs (note:
wrong comparator decisions at ff_hot), mod_dc at ss_cold took 20.8 minutes beside two other
simulations, with no stop, and 26.7 minutes in CI beside seven others; the ten modulator runs of
CI took 21 to 28 minutes each and the whole CI run 49 minutes. The design review budgets 8
core-minutes a run. Alone on the machine a clock took about 2.3 s with the default tolerance (270
time points of about 8.5 ms), under full load about three times as long.

Cause: about 300 PSP devices are evaluated at every time point, and the clock edges, the
comparator's decision and the DAC switching set small steps in every clock. Each restart after a
stop adds a single clock at a 2 ns maximum step.

Tried, from one saved state at tt, against gear with default tolerances and a 50 ns maximum step
(time relative to that run in the same set; sets of 3 and 10 clocks):

| try | clocks | time points | time | result |
|---|---|---|---|---|
| maximum step 10 ns | 3 | 1235 against 801 | 1.29 | the first cut's setting |
| maximum step 200 ns | 3 | 731 against 801 | 0.96 | little gain |
| trapezoidal integration | 3 | 472 against 801 | 0.65 | other decisions from the second clock on |
| reltol 3e-3 | 10 | 410 against 801 (first 3 clocks) | 0.56 | a wrong decision in the fourth clock: the latch stays high with u2 at -243 mV |
| trtol 20 | 10 | 1449 against 2688 | 0.53 | the first clock already takes a double DAC step |

Every looser tolerance let the comparator or its latch take a decision that the default run does
not, so the defaults stay and the budget is not met.

## With the clean-run check

The plan (architecture: CI budget) was to run the bulk of each conversion at chgtol 1e-15 and let
the clean-run check rerun the rare flipped clock tightly. At ff_hot that does not pay: from one
saved state, 1e-15 flipped the comparator's latch at the strobe in 24 of 30 clocks, 1e-17 in none,
for 1.46 times the time of 1e-15 over those 30 clocks (note: comparator latch flips at the strobe).
A tight rerun (chgtol 1e-17, reltol 1e-5, a 10 ps step forced by breakpoints across the CLK edges
and from 2 ns before to 5 ns after p1 rises) takes about 14700 time points and 1 to 1.5 minutes
for its one clock, and a glitch also throws away the rest of its piece. So the bulk takes chgtol
1e-17, in pieces of 16 clocks. Runs made with the check, beside one to two other simulations of
this project and those of other work on the 8 cores (`signoff sim signoff/ophrel.toml BENCH
--corner CORNER`; the ideal loop's error is 4.3e-5 at 1/11 FS):

| bench | corner | pieces | minutes | glitches | reruns | err |
|---|---|---|---|---|---|---|
| mod_dc | ss_cold | 32 clocks | 30.2 | 0 | 0 | 4.3e-5 |
| mod_dc | ff_hot | 32 clocks, stopped by hand at clock 94 | 20.4 for 94 clocks | | 3 | |
| mod_dc | ff_hot | 16 clocks | 32.2 | 0 | 4 | 4.3e-5 |
| mod_tt (make run) | tt | 16 clocks | 28.1 | 0 | 2 | 1.6e-4 |
| overload (512 clocks) | ss_cold | 32 clocks | 56.9 | 0 | 0 | recovery in 20 clocks |

At ff_hot the reruns were all of one kind: D flipped at the falling CLK edge with p1 still high
and the DAC took the wrong sign (a step error of about 1 FS on both integrators), in clocks 39,
46 and 94 of the first run and 61, 116, 128 and 193 of the second; each passed its first tight
rerun. The same flip came at the rising CLK edge at tt (mod_tt, clocks 41 and 70).
The budget of 8 core-minutes is still missed by about four times: the check buys clean runs,
not time.

In the sign-off run of commit 3640c73 (extracted int1 with its fingers joined, a 20 ps step across
the CLK edges, eight modulator runs beside each other on the 8 cores) each run took 39 to 44
minutes with no tight rerun, and .ci/run took 48.9 minutes and 370 CPU-minutes, against the 200
that a 2-core machine lands in 120 minutes.

## A pacer in place of the breakpoints

Where the time went, in a tt piece of that sign-off run (2120 time points a clock): about 640
points in each 2.7 ns CLK edge window, and about 375 within 5-60 ns after the edges (p1's rise
and the strobe after CLK rises, p2 and the DAC after it falls) at chgtol 1e-17. The edge windows
were dear because of the breakpoints themselves: after each breakpoint ngspice cuts the step to a
tenth of the gap to the next one and drops to first order, so every 20 ps took five points (2, 3,
5, 10 and the rest), an average step of 4 ps. A Newton iteration costs 1.4-1.5 ms, nine tenths
of it in evaluating the PSP devices, and iterations, not points, set the time: a longer step
takes more of them, and a rejected step wastes them.

Fix: the bulk runs at ngspice's default charge tolerance (1e-14), and a pacer holds the step to
at most 100 ps across both CLK edges (0.2 ns before to 2.5 ns after) and around the rises of p1
and p2 (2 ns before to 5 ns after; p2 lags CLK's fall as p1 lags its rise), the places where the
latches flipped in one long step (0.15-0.6 ns). The free runs' maximum step is 20 ns, not 50
(note: comparator latch flips in phase 2 after a long step).
The pacer is six behavioural sources on nodes of their own, each driving 1 pF with a sine of
0.5/100 ps rad/s whose envelope is zero outside the windows. The truncation error of a sine's
charge allows a gear step of about 0.47/w whatever its amplitude, so the step is bounded without
breakpoints; two breakpoints open each window, or a long step strides into it. With two sources
in quadrature the bound swung with the phase and one step in four was rejected (757 of 3042 in
four ff_hot clocks); six spread over half a period hold it within 5% (445 rejected, most of them
the circuit's own). The first free run stops after one clock, with p1's window over the whole
non-overlap gap, and gives p1's lag behind CLK to the rest. The tight reruns are as before.

Tried from the states that run saved before clock 17 (and 113 and 161) at ff_hot, ss_cold and tt,
32 clocks each (4 for the iteration counts), one ngspice run a try, three beside each other and
other work on the 8 cores, so CPU is within about 15%. "Same" is every decision as in the sign-off
run; glitches are the clean-run check's, before any rerun.

| bulk setting | corner | points a clock | CPU s a clock | glitches | result |
|---|---|---|---|---|---|
| chgtol 1e-17, 20 ps breakpoints across the CLK edges (before) | ff_hot | 2081 | 11.75 | 0 | same, 16 clocks |
| chgtol 1e-17, 100 ps breakpoints | ff_hot | 1192 | 7.72 | 0 | same |
| chgtol 1e-17, 100 ps breakpoints | ss_cold | 1179 | 8.13 | 0 | same |
| chgtol 1e-15, 100 ps breakpoints, strobe too | ff_hot | 1010 | 5.84 | 0 | same |
| chgtol 1e-15, pacer 50 ps (two sources) | ff_hot | 705 | 5.15 | 0 | same |
| default, pacer 50 ps (two sources) | ff_hot | 523 | 3.89 | 0 | same |
| default, pacer 50 ps (two sources) | ss_cold | 525 | 3.65 | 0 | same |
| default, pacer 50 ps (two sources) | tt | 527 | 3.93 | 0 | same |
| default, pacer 100 ps (two sources) | ff_hot | 418 | 3.78 | 0 | same; one step in five rejected |
| default, pacer 50 ps (six) | ff_hot | 547 | 3.01 | 0 | clock 22 decided at u2 = +0.5 mV the other way; the same bits again from clock 26 |
| default, pacer 50 ps (six), trtol 14 | ff_hot | 405 | 2.63 | 0 | clock 48 decided +1 at u2 = -5.6 mV: dropped |
| default, pacer 100 ps (six) | ff_hot, clocks 17-48 | 426 | 3.08 | 0 | same |
| default, pacer 100 ps (six) | ff_hot, clocks 113-144 | 428 | 3.03 | 0 | same |
| default, pacer 100 ps (six) | ss_cold, clocks 17-48 | 423 | 2.86 | 0 | same |
| default, pacer 100 ps (six) | ss_cold, clocks 161-192 | 424 | 2.70 | 0 | same |
| default, pacer 100 ps (six) | tt, clocks 17-48 | 432 | 2.87 | 0 | same: taken, and p2's rise added below |
| default, pacer 50 ps (six), maximum step 10 ns | ff_hot, 4 clocks | 742 | 4.75 | 0 | more points and iterations (10542 against 9380) |
| default, pacer 50 ps (six), itl4 20 | ff_hot, 4 clocks | 596 | 4.62 | 0 | the same iterations: the rejections are truncation-error ones |
| default, pacer 50 ps, KLU | ff_hot | | | | no run: KLU cannot take the `.ic` of a restart |

Of the 100 ps bulk's time points about 170 a clock fall in the windows and about 260 outside,
where the circuit's own edges (the delay chains, the switches, OTA settling) set the step at the
default tolerances; those outside points are about 2.3 s of CPU a clock, the floor of any bulk
setting that keeps the default accuracy. A maximum step over 50 ns is not tried: the clean-run
check takes a gap of over 100 ns between rows for missing rows. Pieces stay at 16 clocks; the
operating point of a piece costs about 2 s.

Whole mod_dc runs (1/11 FS, 256 clocks from power-up), three beside each other and other work on
the 8 cores, `signoff sim signoff/ophrel.toml mod_dc --corner tt,ss_cold,ff_hot -j 3`; minutes
are the bench's own, CPU the same within a few percent (one ngspice thread a run; 2483 s of CPU
for the last three together):

| bulk | corner | minutes | tight reruns | glitches | err |
|---|---|---|---|---|---|
| chgtol 1e-17, 20 ps breakpoints (sign-off run of 3640c73, eight beside each other) | tt / ss_cold / ff_hot | 42.0 / 43.6 / 42.4 | 0 | 0 | 3.59e-4 |
| default, pacer 100 ps at the CLK edges and p1's rise, 50 ns maximum step | tt / ff_hot | 12.1 / 12.1 | 0 | 0 | 3.59e-4 |
| the same | ss_cold | stopped at clock 135 after 8.5 | 2 (clocks 59, 103, phase 2) | | |
| and a 20 ns maximum step | tt / ss_cold / ff_hot | 11.6 / 12.3 / 11.7 | 0 / 1 (clock 10, p2's rise) / 0 | 0 | 3.59e-4 |
| and p2's rise paced (taken) | tt / ss_cold / ff_hot | 13.8 / 13.6 / 13.7 | 0 | 0 | 3.59e-4 |

The taken bulk costs about 13.7 CPU-minutes a run against 42-44 before (about 50 on this
machine's ff_hot clocks, 11.75 s a clock), a cut of about 3.1 to 3.6 times: the 10 CPU-minutes
a run that fourteen runs in CI need is not reached, and neither is the review's 8. What is left
is mostly outside the windows (about 2.3 s a clock at the default tolerances, above).

dc_mean is the same at every corner, and tt gives every decision of the sign-off run. At ss_cold
20 bits and at ff_hot 10 differ, in runs of four to eight clocks that each start at a decision
near u2 = 0 and end with the same bits again. At ss_cold each starts where the two runs' u2 has
drifted a few mV apart and lies on either side of zero (clock 141: -1.5 mV against +3.2 mV); at
ff_hot, at clocks 51 and 118, u2 at the clock's start is the same within 0.2 mV (-1.0 and +1.6
mV) and the new run decides against its sign. mod_post's wrong-decision count (over 10 mV) reads
0 everywhere. Decisions within about 2 mV of zero are within the comparator's offset spread (3.6
mV a device) and follow the step taken at the strobe; 50 ps steps moved one too (clock 22 at
+0.5 mV, table above). The piece holding ff_hot's clock 51 rerun with the pacer at 25 ps decides
it -1, with the sign of u2 and as the sign-off run did, and at 100 ps +1 again. Open: a finer
step at the strobe alone would likely give those decisions back, at a cost not yet measured in a
whole run.
