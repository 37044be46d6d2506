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
