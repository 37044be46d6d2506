# OTA1 headroom at the swing ends

The plan asks every OTA1 device to keep at least 50 mV between its vds and its saturation
voltage (PSP vdss) with the outputs at vcm +- 0.34 V a side (1.7 FS) and the input common mode at
vcmi +- 50 mV, at ss_cold and ff_hot. `benches/ota1_headroom.sp` measures it in a DC solve of
OTA1 on the bias block, with bounded servos standing in for the integrator's feedback and the
common-mode loop. It runs by `make crossings` and is not a row.

Seen, least margin over the four cases (mV):

| device | tt | ss_cold | ff_hot | ss_hot (crossing) |
|---|---|---|---|---|
| xm2 input pair | 130 | 134 | 81 | 55 |
| xm3 loads | 100 | 145 | 32 | 72 |
| xm4 cascodes | 42 | 52 | 45 | 61 |
| xm6 second stage, at the low output | 52 | 20 | 49 | -51 |
| xm7 second-stage sources, at the high output | 129 | 83 | 161 | 48 |

Cause: d1, the first stage's output, sits at vgs6. The loads and their cascodes must fit under
it, which is shortest at ff_hot (low threshold, and the constant-gm bias carries 1.4 times the
current), while xm6 needs a small vdss at a 0.20 V output, which is hardest slow (ss_cold, and at
ss_hot, where the bias current rises again and the mobility falls). A wider xm6 lowers its vdss and
vgs6 together, so what it gains cold the stack loses hot.

Tried in the DC bench (mV at ss_cold / ff_hot):

| change | xm6 | loads + cascodes, hot |
|---|---|---|
| none, xm6 3u/2u | 20 / 49 | 32 + 45 |
| xm6 4.4u/2u | 39 / 82 | 28 - 10 |
| xm6 2.2u/1u | 37 / 81 | 30 + 13 |
| xm6 1.1u/0.5u (halo raises its threshold) | 31 / 78 | 32 + 44 |
| loads 144u/12u, their replicas doubled | 20 / 49 | 11 + 90 |
| both loads doubled and xm6 4.4u/2u | 39 / 82 | 8 + 34 |

None keeps every device at 50 mV at both corners. The sizes stay as they were, so that the layout
is not moved for a partial gain. The way out is a change of the output stage or of the bias (for
example a second-stage current that does not rise hot, or a level shift between d1 and xm6), and
is open.
