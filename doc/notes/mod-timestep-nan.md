# Modulator transient stops with "timestep too small"

Seen: the whole-modulator transient (256 clocks, about 19 minutes at 4 s a clock) stopped at a
clock edge after 15 to 160 clocks with "timestep too small ... trouble with node vcm". With
`set ngdebug` the failing iterate shows "node vcm is nan": vcm is only the first node that is not a
source, and every node is nan. The stops fall at fast events: the comparator's strobe about 19 ns
after CLK rises, or 0.6-1.2 ns into CLK's fall. For one netlist the stop is repeatable (22.6962 us
at tt whatever the maximum step, 5, 10 or 20 ns), and any change of netlist or option moves it
somewhere else.

Cause: not found. The NaN arises inside a Newton iterate of the compiled PSP model (OSDI), at a
time step that the step control itself proposed; the model has no `$limit` on its terminal
voltages, so a large iterate is evaluated as it is. The circuit is not at fault at the stop: the
same clocks run cleanly from the same state with another step.

Tried, none of them robust for 256 clocks: gear and trapezoidal integration; maximum step 100, 20,
10 and 5 ns; reltol 1e-4; rshunt 1e8, 1e9 and 1e12; pivrel 1e-2; klu; maxord 1 (also much slower);
gmin, abstol, vntol and itl4 changes; ideal resistors in place of rppd; cap_cmim without its series
resistance; 1-5 fF wire loads on every internal logic node (the best: 109 clocks at tt); `resume`
after the stop (it does nothing).

Fix: benches/mod_run.py runs the conversion in pieces of up to 32 clocks. After each piece,
stopped or not, the run prints every circuit node at the first time point past each pause (phase
2, 300 ns before CLK rises). The next piece starts from the last pause reached, with every node
held by `.ic` for the operating point only; the models' internal nodes settle in that operating
point, and the transient then runs free with DC sources and the clock timed to the same edges.
After a stop, the clock that stopped is run alone with a maximum step of 2, 1 or 0.5 ns in turn
(one stop at tt failed at 5, 7, 10 and 13 ns and passed at 1 ns), and the bench fails if none
passes. Without `uic`, at a joint at tt, both integrators' differential outputs agree to 1 uV (u1
-0.199474 V, u2 -0.197441 V) and the supply current to 0.1% (78.05 uA).

Two tries were dropped. With `uic` (no operating point) the models' internal nodes started at 0 V:
a 6.5 mA supply spike and 24 mV lost on the second integrator. ngspice's own pause (`stop when`,
then `resume`) flipped the comparator's NAND latch in phase 2 at almost every pause, so the DAC
took the wrong sign and the loop ran away (dc_mean 0.63 at ss_cold); the joints are now made only
by new runs.
