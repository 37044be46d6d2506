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

## Topology attempts (schematic)

Three changes of topology were tried on schematic copies of OTA1, each run through the headroom
bench (ota1_headroom; its device list extended by the shift's sinks, xm17, and for the later cuts
of (a) with nodesets on the shifted nodes, ib and the tail) at the 15 corners of the crossings
run, and the promising one through ota1_gain and stab1 at tt, ss_hot and ff_hot. The product's
OTA1 is unchanged. The cuts of (a) are named a1 to a24 in the order tried. Figures are in mV of
vds above PSP vdss, least over the four swing and input cases, with the device that sets it.

| corner | today | pair bulk to vdd only | (b) PMOS 2nd stage | (c) flat 2nd-stage current | (a) a1 | (a) a10 | (a) a21 | (a) a22 | (a) a24 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 42.4 xm4 | 42.4 xm4 | no solution | 40.2 xm4 | 44.7 xm4 | 61.8 xm4 | 85.8 xm3 | 85.8 xm3 | 47.7 xm4 |
| ss_cold | 19.5 xm6 | 19.6 xm6 | 20.3 xm2 | 7.0 xm6 | 70.7 xm4 | 75.5 xm4 | 89.7 xm6 | 89.8 xm6 | 88.8 xm7 |
| ff_hot | 31.7 xm3 | 31.7 xm3 | no solution | -2.1 xm4 | 8.9 xm4 | 45.5 xm17 | 55.6 xm4 | 55.6 xm4 | -0.8 xm4 |
| ss_hot | -50.7 xm6 | -50.8 xm6 | -64.5 xm2 | -48.6 xm6 | 29.9 xm6 | 54.0 xm6 | 56.6 xm7 | 56.6 xm7 | 38.0 xm4 |
| ff_hot_low | -72.9 xm6 | -72.9 xm6 | no solution | -44.3 xm6 | 1.9 xm4 | 43.8 xm17 | 50.2 xm4 | 50.2 xm4 | -5.7 xm4 |
| ff_cold_high | 30.0 xm4 | 30.0 xm4 | no solution | 21.1 xm4 | 25.5 xm4 | 56.0 xm4 | 76.7 xm4 | 76.7 xm4 | 40.3 xm4 |
| sf_cold | 12.3 xm6 | 12.3 xm6 | no solution | 7.3 xm6 | 54.8 xm4 | 71.0 xm4 | 86.4 xm2 | 87.5 xm6 | 82.0 xm4 |
| sf_hot | -62.7 xm6 | -62.6 xm6 | no solution | -48.0 xm6 | 25.2 xm6 | 28.9 xm2 | 32.4 xm2 | 54.3 xm6 | 26.3 xm4 |
| fs_cold | 16.4 xm6 | 16.5 xm6 | -15.8 xm2 | 9.5 xm6 | 37.3 xm4 | 49.0 xm4 | 81.5 xm3 | 81.5 xm3 | 48.8 xm4 |
| fs_hot | -58.0 xm6 | -58.0 xm6 | no solution | -44.9 xm6 | 21.1 xm4 | 44.6 xm4 | 51.6 xm4 | 51.6 xm4 | 0.0 xm4 |
| ss_cold_bcs | 6.9 xm6 | 7.0 xm6 | 37.3 xm2 | 7.0 xm6 | 42.2 xm4 | 73.8 xm4 | 86.7 xm7 | 82.1 xm1 | 82.4 xm1 |
| ss_hot_bcs | -71.7 xm6 | -71.7 xm6 | -43.1 xm2 | -48.5 xm6 | 22.0 xm6 | 50.2 xm6 | 52.4 xm7 | 52.3 xm7 | 36.9 xm4 |
| ff_hot_wcs | 24.6 xm3 | 24.6 xm3 | no solution | 14.1 xm4 | 25.6 xm3 | 35.3 xm17 | 50.2 xm3 | 50.2 xm3 | 3.5 xm4 |
| tt_bcs | 44.6 xm6 | 44.6 xm6 | no solution | 33.3 xm4 | 26.7 xm4 | 61.1 xm4 | 89.5 xm3 | 89.5 xm3 | 47.4 xm4 |
| tt_wcs | 38.2 xm4 | 38.2 xm4 | no solution | 46.2 xm4 | 59.0 xm4 | 62.5 xm4 | 82.6 xm3 | 82.6 xm3 | 47.9 xm4 |

"No solution": the DC solve could not bring the output to +-1.7 FS, so the bench failed there.

Gain, phase margin and OTA1's supply current (ota1_gain, stab1):

| | ota1_gain dB tt / ss_hot / ff_hot | stab1 pm deg tt / ss_hot / ff_hot | stab1 cm pm deg | current uA tt / ss_hot / ff_hot |
|---|---|---|---|---|
| today | 71.9 / 68.3 / 69.2 | 68.5 / 64.3 / 64.3 | 57.8 / 60.2 / 55.6 | 54.8 / 54.5 / 77.6 |
| (a) a22 | 61.7 / 58.4 / 59.4 | 107.1 / 105.6 / 106.9 | 63.8 / 66.6 / 62.0 | 56.1 / 56.5 / 81.5 |

ota1_range at sf_hot (row 60 dB), at vcmi - 50 mV and vcmi + 50 mV: today 51.5 and 66.7 dB on
this schematic; a22 55.7 and 58.2 dB, the low end lifted by the headroom, both held down by the
lower gain.

### Pair bulk to vdd (beside every attempt)

The pair's n-well on vdd rather than on the tail: the body effect raises vsg2 and the tail with
it, so the pair gains 52 to 97 mV at every corner (ff_hot_low -14 to +57 mV, sf_hot -37 to +32),
the tail keeps at least 96 mV (ss_hot_bcs), and ota1_gain at tt reads 73.2 dB against 71.9. It
leaves xm6 as it was, and it is part of every attempt below except "today".

### (b) PMOS common-source second stage

xm6 a PMOS 24u/1u from vdd, its current sources NMOS 66u/12u on the loads' gate, the nulling
resistor's body to vdd. It fails at once: the second stage's gate must sit at vdd - vsg6, and d1
settled at 0.58 to 0.95 V, too near the tail (0.72 to 0.98 V) for the PMOS pair. Where the
output reached 1.7 FS the pair kept -64 to +37 mV; at the ten other corners the output stopped
between 0.14 V (ff_hot_wcs) and 0.67 V (fs_hot) of the 0.68 V asked. It needs a folded first
stage; not pursued.

### (c) A second-stage current that does not rise hot

Bounded with an ideal source: xm7 mirrored from its own diode fed by 5 uA (ib at tt) at every
corner. xm7 gains up to 7 mV hot (48.7 to 50.0), xm6 gains 29 mV at ff_hot_low (-73 to -44) and
2 to 23 mV elsewhere hot: still -44 to -49 mV at every hot corner of low supply, and the cold
corners fall to 7 to 10 mV. At ss_hot ib is near its tt value already; xm6's vdss rises with the
falling mobility, not with its current. Even ideal, it closes nothing; not taken to the gain or
phase benches.

### (a) Level shift: a resistor carrying a bias current between d1 and xm6's gate

xm6 widened for a small vdss, and d1 = vgs6 + I R, so the loads and cascodes fit above vgs6.

- a1: rhigh 200 kohm after the output chopper, sink 4u/12u on the loads' gate (0.6 uA),
  xm6 12u/2u. xm6 gains 80 mV at ss_hot (29.9) but the shift lifts d1 too little at ff_hot_low
  (xm4 1.9). A sink after the output chopper also puts its offset and flicker at the input
  unchopped, so the shift moved ahead of the output chopper (d1 to ds, chopper from ds to e1).
- a10: rppd 0.5u/250u ahead of the chopper with 1 pF across it, sinks 32u/8u at 1.25 uA from
  their own weak-inversion reference, xm6 16u/1u, the PMOS mirrors at 2/3 density (xm0 24u, all
  outputs 1.5x wider, so xm7 keeps 52 mV hot), loads 128u/12u on a doubled reference (lower
  vdss: xm2 + xm3 + xm4 at ff_hot_low 160 mV against 139 with 64u loads). Least 28.9 mV (xm2,
  sf_hot); the sinks sit at vgs6 and keep only 35 to 45 mV at the fast hot corners.
- a21: xm6 10u/0.5u (the halo lifts vgs6: the sinks, 64u/2u, keep 64 mV; xm6 keeps 51 hot),
  cascodes 36u/0.5u, shift rppd 0.5u/175u. The cascode bias is the mean, through two 20u rppd
  resistors, of the present stack (replica on a long diode: s3 follows the NMOS threshold, 165
  mV at ss_cold, 56 at ff_hot_low in a10) and a short diode on a resistor (s3 follows the overdrive,
  the other way round), each at 0.625 uA. Every device at 50 mV except the pair at sf_hot (32.4):
  slow NMOS lift vgs6 and so d1, fast PMOS lower the tail.
- a22: a21 with the pair 24u/2u (vsg2 up, 22 mV more at sf_hot): every device keeps 50.2 mV or
  more at the 15 corners, with no spare at ff_hot_low (xm4), ff_hot_wcs (xm3) and fs_hot (51.6).
  It fails the gain by 4 to 8 dB and runs 1.1 uA over the 55 uA budget at tt. The phase margin
  is 105.6 deg or more; the nulling resistor was not retuned for the new xm6, and the 1 pF
  across the shift sits inside the loop. Which of them lifts the margin was not looked into.
- Gain, one change at a time from a22 at tt: sinks 64u/8u 64.3 dB (+2.6), xm6 20u/1u 63.8
  (+2.1), pair 48u/2u 63.6 (+1.9); sinks 8u with xm7 96u/2u 64.4 dB at 58.1 uA (the longer xm7
  mirrors a 1u diode and carries more). a24 (sinks 8u, xm7 96u/2u, xm6 20u/1u): 66.6 dB at tt,
  but the lower vgs6 brings d1 down again, -5.7 mV at ff_hot_low and 0.0 at fs_hot (xm4). The
  mirror density and the doubled loads alone cost nothing (71.9 and 71.7 dB at tt).

### Verdict

None of the three meets every target. The level shift is the only one that keeps every device
50 mV out of triode at the 15 corners, and it is the one to build, with the pair's bulk on vdd;
before it is drawn it must win back the gain (a22 58.4 dB at ss_hot against 66), and the hot
fast corners have no margin left to give for it. Its cost as it stands in a22:

- current: 56.1 uA at tt against 54.8 (the sinks' reference draws 0.625 uA by its mirror ratio;
  the two cascode-bias branches share the 1.25 uA of the one they replace); the sinks' 1.25 uA a
  side is taken from the loads, which are sized down by it;
- area, by device sizes (hand sums, not drawn): two 1 pF bypass capacitors (~1330 um2), loads
  2 x 128u x 12u against 72u (+1340 um2 of gate), sinks 2 x 64u/2u, xm1 96u and xm7 48u against
  64u and 32u, cascodes 36u against 18u, and rppd of 2 x 175u, 250u and 2 x 20u;
- noise: not run. The sinks sit ahead of the output chopper, so their flicker and offset are
  chopped; their thermal current adds at d1 like the loads'. OTA1's sizing comments record that a
  24u/2u pair folded 9% more noise than 48u/2u;
- redraw: nearly all of OTA1 moves (loads, cascodes, cascode bias, mirrors, second stage, the new
  shift network between the pair and the output chopper), then int1's layout, its extraction and
  the wire loads that stab1 takes from it; the headroom bench gains the sinks in its device list.
