# Wrong comparator decisions at ff_hot

Seen: in the first sign-off run, dc_mean read 0.0375 and test_offset_mode 0.0457 at ff_hot (limit
0.01), against 0.0019 and 0 at tt. The bits had long runs of one sign, u2 swung to +-1.1 V, and
about one decision in five was wrong: the StrongARM decided correctly on the rising strobe, then
flipped its latched outputs in a single 0.15 ns step while CLK fell and p1 was still high. The NAND
latch took the new state, so the DAC fed the wrong sign for the whole of phase 2.

Cause: the simulator, not the circuit. With the strobe high the StrongARM is latched, its inputs
carry no current and neither a1 nor a2 can be pulled up, so nothing in the circuit can flip it.
ngspice's truncation-error check takes a node's charge against chgtol, 1e-14 C by default, while a
latch node holds only about 2-3e-15 C (2 fF at 1.32 V). A step in which such a node jumps between
its two stable states therefore passes. Looser tolerances (reltol 3e-3, trtol 20) made the same
kind of wrong decisions at tt (note: modulator run time over its budget).

Fix: the modulator runs set chgtol = 1e-16. From the same state at ff_hot, 1e-15 and 1e-16 give
the same decisions and u2 within 1 mV, for 1.75 and 2.6 times the time points of the default. A
whole sign-off run with 1e-15 brought ff_hot to dc_mean 4.3e-5 and test_offset_mode 0, but left one
wrong decision in mod_dc at ss_cold (clock 98, u2 at +74 mV), which alone moved dc_mean to 0.0129;
a bit in the middle of the window weighs about 0.01. mod_post now prints `wrong`, the number of
clocks whose bit is against the sign of u2 (by more than 10 mV) just before CLK rises. The
comparator and clock-generator benches take chgtol = 1e-15 for the same latch and gate nodes (comp at
ss_cold 1.82 ns from 1.74 ns). stab2 took it for another reason: in one sign-off run its clocked
transient stopped with "timestep too small" at ss_cold, and with 1e-15 it ran through (79.6 and
84.9 deg, as before). That stop is the one of the note on the modulator transient, and the tighter
tolerance only moved it off this run; it is not a cure.

Later: the modulator runs now take chgtol 1e-17 for the bulk of each conversion, and every run is
checked clock by clock, a glitched clock rerun tighter still (note: comparator latch flips at the
strobe; architecture: a clean run). 1e-16 still let the latch flip at the strobe in about one
ff_hot clock in five.
