# Comparator latch flips at the strobe

Seen: in mod_dc at ff_hot (chgtol 1e-16), D showed the opposite level for about 1.2 ns at the
strobe in about one clock in five (9 of the first 40 clocks), always when the decision repeated
the last one (design review, finding F1). The integrators' steps were right: the DAC acts only in
phase 2, long after D is back.

Cause: the simulator, not the circuit. Rerun from the state saved before clock 8 with the same
options, the flip comes back in the same step: between 1.07 and 0.85 ns before p1 crosses mid
supply, in one accepted step of 0.22 ns, D falls from 1.32 V to 0.35 V and its complement rises,
DOUT two inverters later moves in the same step, while p1 is still at 0 V. The StrongARM is then in
reset (a1 = a2 = 1.32 V) and both NAND inputs b1 and b2 sit at 1.32 V, so nothing in the circuit
can set or reset the latch. D comes back when b2 falls at the real decision, 0.13 ns after p1
crosses mid supply. The same clock with reltol 1e-5 and chgtol 1e-17 (4302 time points) or with
a 0.1 ns maximum step keeps D at or above 1.30 V throughout: the only disturbance is a 20 mV dip
on D when b2 falls. The mechanism suspected in the review (both StrongARM outputs falling together
and the latch seeing both inputs low) is not what happens here: a1 and a2 stay above 1.0 V until one
of them regenerates, and both NAND inputs low would pull D high, not low.

From the state saved before clock 2 at ff_hot, over the 30 clocks after it (mod_dc, gear, 50 ns
maximum step; the 1e-16 row is the first run itself):

| chgtol | reltol | time points | clocks with a strobe flip |
|---|---|---|---|
| 1e-15 | default | 13740 | 24 of 30 |
| 1e-16 | default | not counted | 9 of 40, from power-up |
| 1e-17 | default | 27035 | 0 of 30 |
| 1e-15 | 1e-4 | 33044 | 0 of 30 |

Fix: none in the comparator, which is left as it was (comparator_time and comparator_right
unchanged). The bulk of each modulator run takes chgtol 1e-17 rather than 1e-15: with 1e-15 nearly
every ff_hot clock would need a tight rerun of about a minute. The clean-run check catches what
is left (architecture: a clean run). At ff_hot with 1e-17 the remaining glitches are the other
kind in the note on wrong comparator decisions: D flips at the falling CLK edge, with p1 still
high, and the DAC takes the wrong sign for phase 2 (clocks 39, 46 and 94 of the first 94 of one
mod_dc run). Each passed its first tight rerun, and neither clock 39 nor 46 flipped when rerun from its
saved state with the bulk options again, so these are numerical too.
