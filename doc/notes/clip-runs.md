# Clip runs: where the integrators stop

Seen, while the clip decks were written (extracted int1, int2 with the comparator):
- the negative ramp starts from the x = 0 level of the other sign, so at tt it took one more step
  clock than 11 clocks held: the stop check failed. The runs are 12 clocks.
- at ff_hot the stopped output still crept 21 mV a step clock toward the rail (the virtual
  ground runs away once the OTA is pinned), over the first stop limit of 20 mV. The limit is now a
  tenth of a step (40 mV, 0.1 FS).
- at ss_cold the negative ramp's largest full step landed at 1.03 V, 30 mV under the stop, where
  the swing cut the kick to 8 mV (40 mV on the positive side). The kick is now the largest over
  all full-step clocks, not the one at the largest level.

Cause: the decks' own limits, not the circuit.

What the runs show: both integrators run to 1.05-1.20 V differential (2.6-3.0 FS) before they stop,
far past the 1.7 FS swing rows, with steps still full at 0.95 V (2.4 FS). The stop is soft: the OTA
gains that set the model's leak are those at the settled small-signal point, so between 1.7 FS and
the clip level the model integrates more cleanly than the circuit. int2's phase 1 kicks u2 by
2-9 mV only; int1's kick from int2's sampling is 32-52 mV at 0.6-1.0 V.
