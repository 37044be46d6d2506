# int2 settling margin at ss_cold

Seen: int2_settle read 644 ns at ss_cold against its 700 ns row, 8% of margin where the design
asks 15% (at most 595 ns) before the layout and the crossings take theirs.

Cause: OTA2's Miller capacitors of 1 pF a side set both the slew rate (2 uA a side at ss_cold's
bias) and the unity-gain frequency, and the bias is about 20% low at ss_cold.

Tried, with int2_settle at ss_cold and stab2's phase margin at ff_hot (the row needs 60 deg, 69
with the same margin):

| change | int2_settle ss_cold (ns) | ota2_pm ff_hot (deg) |
|---|---|---|
| none (Cc 1 pF, rz 140 um, about 73 kohm) | 644.4 | 71.95 |
| tail 6 units, loads 7 units (OTA2 19.4 uA at tt) | 595.0 | 69.99 |
| Cc 0.75 pF | 518.3 | 64.70 |
| Cc 0.75 pF, rz 160 um | 548.4 | 71.94 |
| Cc 0.75 pF, rz 175 um (kept) | 571.9 | 76.90 |
| Cc 0.75 pF, rz 200 um | 605.5 | 83.94 |

A longer nulling resistor moves the zero below the unity-gain frequency, which buys phase but
leaves a slow pole-zero doublet in the step. The more current option keeps both rows only just
and takes OTA2 to the edge of its 20 uA budget.

Fix: Cc 0.75 pF (22.5 um square) and rz 175 um (about 91 kohm), with no change of current. At
tt / ss_cold / ff_hot int2_settle reads 415.8 / 571.9 / 280.5 ns and stab2 gives 81.2 / 86.2 /
76.9 deg (differential) and 87.4 / 88.3 / 84.9 deg (common mode).
