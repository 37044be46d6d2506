# Chopper sources in the shared clocked harness

The chopper's divider was first placed in benches/clocked.inc, which the int2 benches include as
well. The model's block run ota2_gain then failed with an unknown subcircuit chopgen, and mod_dc
with it, at ss_cold. The chop source and the divider moved to benches/int1_bench.inc, which
includes blocks/clkgen.sp; clocked.inc keeps only the p2d and p2db sources.

The same harness first gave p2d the same 431 ns edge as the DAC phases. The settle bench then
stopped with "timestep too small" at ss_cold, 1 ns after that edge. p2d now rises and falls 1 ns
ahead of the DAC phases, as clkgen's gates make it, and the bench runs at every corner.
