# bias_start: a failed measure, then a dead bias read as settled

Seen: the first bias_start bench used `meas ... when i = 1.05 ifin cross=last`. When the current
settles from below it never crosses that level, the measure fails, and a failed measure voids the
run. The replacement found the last sample outside the 5% band straight from the current vector.

Seen next, while planting the start-up fault: the band was taken around the current at the end of
the run. A bias that never starts sits at a few nA from the start, so it "settles" at once and
passes the row.

Cause: the final value was taken from the run itself, with no test that the bias had started.

Fix: a run whose ib1 ends below 2 uA (40% of its 5 uA) has not started; it prints the whole window
after the supply's 90% point as its start time (a lower bound), which fails bias_startup. The
planted fault `tests/faults/bias_startup_wrong_node.patch` gives 40.1 us at tt against a 20 us limit.
