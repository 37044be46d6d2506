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

## A second cut: where the iterations go

The target was another 20-25% off each run, to about 10.5 CPU-minutes, for fourteen runs in 200.
Counted first, from the ff_hot state saved before clock 50, one clock at a time with the run
stopped at each mark (ngspice's own iteration count): the bulk took 2136 Newton iterations in the
clock, and the same clock without any pacer 1886, with a glitch. Iterations, not points, set the
time: 87% of it is the devices' evaluation (about 1.2-1.6 ms an iteration, with the machine's
load), and the window points are short and cheap, the free ones long and dear.

| span, from CLK's rise | iterations (points) with the pacer | without |
|---|---|---|
| 300 ns before to 0 (a piece's start) | 94 (48) | 114 (58) |
| CLK's rise, 0 to 2.5 ns | 180 (56) | 187 (35) |
| 2.5 ns to p1's window | 212 (54) | 172 (42) |
| p1's window, 2 ns before to 5 ns after p1 crosses | 416 (121) | 304 (47) |
| to 100 ns | 132 (39) | 104 (30) |
| to CLK's fall | 93 (44) | 94 (44) |
| CLK's fall, 0 to 2.5 ns | 247 (78) | 366 (41) |
| to p2's window | 170 (42) | 153 (36) |
| p2's window | 375 (119) | 192 (45) |
| to 100 ns after the fall | 119 (35) | 102 (29) |
| to the next rise | 98 (44) | 98 (44) |

So the whole pacer costs about 12% (14% over four clocks, 9208 against 7928 iterations), and no
shaping of its windows can take 20% off: the rest is the circuit's own edges at the default
tolerances, about 4 iterations a point, one step in six rejected on its truncation error.

Tried from saved states at ff_hot (before clocks 50 and 118) and ss_cold (before clock 141),
gear unless named; iterations over 4 clocks, or 8 where marked, one ngspice run a try, three beside
each other. "u2's sign" is whether the near-zero decisions (clock 51 at u2 = -1.0 mV, clock 118 at
+1.6 mV) follow it.

| bulk setting | iterations | points a clock | glitches | result |
|---|---|---|---|---|
| today's: pacer 100 ps, edges -0.2/+2.5 ns, p1 and p2 -2/+5 ns (clocks 50-53) | 9208 | 598 | 0 | 51 against u2's sign |
| the same, clocks 118-121 | 9314 | 603 | 0 | 118 with it |
| windows' ramps 0.3 ns, or C2-smooth ramps, or the breakpoints 1 ns apart | | 597-609 | 0 | no fewer points: the steps shrink at each end of a window whatever the ramp |
| p1 and p2 windows -0.5/+3 and -0.5/+4 ns | | 554 | 0 | misses the strobe flip seen 1.07-0.85 ns before p1 crosses |
| p1 and p2 -1/+3 and -1/+4 ns | 9162 | 565 | 0 | -0.5% |
| and p2's at 200 ps | 8894 / 8897 | 541 | 0 | -3.4% / -4.5% (clocks 118-121) |
| p1 -1.5/+2 ns, p2 -1/+4 ns at 200 ps | 8912 / 8874 | 540 | 0 | -3.2% / -4.7%; 51 with u2's sign, 118 against |
| the same with p2 at 100 ps | 9162 / 9098 | 564 | 0 | -0.5% / -2.3% |
| and a 25 ps step from 0.2 ns before to 0.6 ns after p1 crosses | 9383 / 9436 | 584 | 0 | +1.9% / +1.3%; both with u2's sign |
| the same at 50 ps | 9247 / 9394 | 570 | 0 | 51 against, 118 with |
| no pacer | 7928 | 351 | 3 | the pacer's whole cost |
| pacer at the CLK edges only / at p1 and p2 only | 7972 / 8977 | 424 / 498 | 3 / 1 | both are needed |
| maximum step 30 ns | 8989 | 569 | 0 | -2.4%; not taken, 50 ns flipped the latch in phase 2 |
| trtol 5 | 10555 | 685 | 0 | +15% |
| 3 or 12 pacer sources | 9325 / 9377 | 556 / 613 | 0 | more |
| maxord 3 or 4 | 9208 | 598 | 0 | no change at all |
| trapezoidal, pacer as today (steps about 155 ps in the windows), 8 clocks | 12878 against 17724 | 406 | 0 | -27%; clock 123 against u2 at -5.0 mV |
| trapezoidal, pacer sine at 62 ps (steps about 100 ps), 8 clocks | 14307 | 482 | 0 | -19%; clock 54 decided +1 at u2 = -13.6 mV, where gear's run decided -1 with the same u1 and u2 |
| and 25 ps at the strobe (-0.3/+1 ns), 8 clocks | 16069 | 544 | 0 | -9% |
| and 50 ps at the strobe, p1 -1.5/+2 ns, p2 -1/+4 ns, 8 clocks | 14705 / 14770 / 14670 (ss_cold) | 473 | 0 | -17%; every decision of the 24 clocks with u2's sign |
| the same and today's, 16 clocks side by side | 28871 against 34900 | 464 against 567 | 0 | -17% iterations, 42.5 against 55.9 CPU s |

Whole mod_dc runs, `signoff sim signoff/ophrel.toml mod_dc --corner tt,ss_cold,ff_hot -j 3`, with
/usr/bin/time around the three (CPU a corner from its process's children):

| bulk | tt / ss_cold / ff_hot CPU minutes | glitches | err | result |
|---|---|---|---|---|
| trapezoidal, last row above | 13.5 / 13.3 / 13.7 (2484 s in all) | 0 | 3.59e-4 / 6.75e-4 / 3.59e-4 | dropped: 9 decisions at ff_hot over 10 mV against u2 (up to 35.9 mV, clock 77), 14 in all |
| p1 -1.5/+2 ns, p2 -1/+4 ns at 200 ps, gear (taken) | 15.2 / 14.8 / 15.3 (2734 s in all) | 0 | 3.59e-4 at each | 0 tight reruns, mod_post's wrong 0 |

The machine ran slower per iteration through these runs than for the runs above (2.0 ms against
1.6 ms for today's bulk on the same 16 ff_hot clocks within half an hour), so whole runs made at
different times compare only by iterations or side by side. Side by side on clocks 50-65 at
ff_hot the taken bulk took 33338 iterations against 34900 (-4.5%) and 69.2 against 71.2 CPU s.
Against the sign-off run's bits it gives every decision at tt and ss_cold; at ff_hot 18 differ, in
four runs of four to six clocks that each start at a decision within 2.4 mV of zero and end with
the same bits again. Clocks 51 (u2 -1.5 mV) and 118 (+0.4 mV) now decide with u2's sign; clock 22
(+0.7 mV) decides against it, where the run before decided with it.

Trapezoidal integration, the one setting that took a fifth off, makes the StrongARM decide
against u2 by up to 36 mV at ff_hot with steps of 50-100 ps at the strobe: it does not damp the
fast modes that the strobe's edge excites, and gear does. The pacer's whole cost is 12-14%, so the
20-25% cut, to 10.5 CPU-minutes a run, is not reached at the default tolerances; what is left is
the circuit's own edges, about 1900 iterations a clock. Pieces of 32 clocks were not tried: a
piece costs about 1 s of its own (parsing and the operating point), 8 s a run, while one glitch
would throw away up to 31 clocks, about 100 s.
