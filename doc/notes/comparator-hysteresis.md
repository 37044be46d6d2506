# Comparator hysteresis

Seen: at tt the first comparator never flipped at +-1 mV; q stayed where power-up had left it.

Cause: the NAND SR latch sat straight on the StrongARM outputs a1 and a2, with the a-gated nmos at
the top of each stack, so which latch gates loaded a1 or a2 more depended on the state the latch
held. q also carries about 35 fF in sdm and qb nothing. Moving the a-gated nmos to the bottom of
the stack passed at vcm, but still failed at vcm + 0.1 V at ss_cold and kept about 0.2 mV of
hysteresis.

Fix: two small inverters between each StrongARM output and the latch, so a1 and a2 each see the same
load whatever the latch holds. The comp testbench decides +-1 mV correctly at tt, ss_cold and
ff_hot at vcm and vcm +- 0.1 V, in 0.68, 1.74 and 0.38 ns (worse sign and common mode).
