# clkgen testbench: vector error and voided runs

Seen: the clkgen testbench stopped at tt with "vector e1_{sin} is not available". Once that was
mended, runs were voided because the deck measured gated phases that were off in that clock.

Cause: a string substitution in the control loop built vector names that did not exist, and a
failed measure that later lines use voids the run.

Fix: the loop uses plain names for each gated phase, and the deck measures only the phases that
should switch in each clock. A phase that does not switch counts against gating_ok, so it prints
0 instead of voiding the run. The top-plate switch loads on p1 and p2 were counted twice and were
corrected, and the maximum step went from 0.1 to 1 ns (about 2.3 core-minutes a corner).
