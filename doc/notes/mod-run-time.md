# Modulator run time over its 8 core-minute budget

Seen: one 256-clock modulator run took 16.9 minutes at ss_cold (mod_dc, 14 restarts) and 18.4
minutes at tt (mod_tt, 21 restarts) with the default charge tolerance, beside seven other
simulations on the machine's 8 cores. With chgtol 1e-16, which the comparator's latch needs (note:
wrong comparator decisions at ff_hot), mod_dc at ss_cold took 20.8 minutes beside two other
simulations, with no stop, and 26.7 minutes in CI beside seven others; the ten modulator runs of
CI took 21 to 28 minutes each and the whole CI run 49 minutes. The design review budgets 8 core-minutes a run. Alone on the machine a
clock took about 2.3 s with the default tolerance (270 time points of about 8.5 ms), under full
load about three times as long.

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
not, so the defaults stay and the budget is not met. Restarts cost about a fifth of the time.
