# Ophrel datasheet

Ophrel is a second-order switched-capacitor delta-sigma modulator for the ECG channel of a
wearable patch chip on IHP SG13G2. It samples a fully differential input at 512 kHz with a 1-bit
quantizer and Boser-Wooley scaling (both integrators have a gain of one half), so that a
decimation filter after it gives a 2 kHz band at an oversampling ratio of 128. It uses sg13_lv
devices only. A test mode ties the input to common mode or takes a DC level from the tester, and a
small logic block counts the bits, so that a production tester reads offset and DC transfer as a
13-bit number over a serial port, without capturing the bitstream.

## Block diagram

```
            tinp tinn (tester level)
                 |
  inp  ------+   v          u1p/u1n                u2p/u2n
  inn  ------+->[ int1 ]-------------->[ int2 ]------------->[ comparator ]--> dout ---+
                 C1 2 pF  C2 4 pF        C1' 0.5 pF C2' 1 pF   StrongARM + SR latch    |
                 OTA1 + SC CMFB          OTA2 + SC CMFB                                 v
  vrefp/vrefn -->  DAC (both integrators, from the decision)          rst_n, sclk -->[ test logic ]--> sdo, done
  clk, test, tsel -->[ clkgen ]  non-overlapping phases, test-mode and DAC gating       ^ clk, test, tsel
  [ bias ]  constant-gm bias with start-up; OTA currents and the OTAs' input common mode
```

The loop is

    u1[n+1] = u1[n] + 1/2 (x[n] - v[n])
    u2[n+1] = u2[n] + 1/2 (u1[n] - v[n])
    v[n]    = sign(u2[n])

with x, u and v in units of the reference, 0.4 V differential. The gain of one half in front of
each integrator keeps both integrator outputs within about 1.7 times full scale (EE247 Lecture 24,
"Switched-Capacitor Implementation 2nd Order Sigma-Delta Nodes Scaled for Maximum Dynamic Range"),
and only the first integrator needs low noise and high accuracy, since the second integrator's and
the comparator's errors are shaped by the first.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | analog in | differential input, full scale 0.4 V differential (+-0.2 V a side about vcm) |
| tinp, tinn | analog in | tester level for the test mode (tsel = 1) |
| vrefp, vrefn | analog in | references, vcm + 0.2 V and vcm - 0.2 V |
| vcm | analog in | common mode, vdd / 2 |
| clk | digital in | 512 kHz clock, phase 1 while high |
| test | digital in | test mode: the sampling switches take tinp/tinn or vcm instead of inp/inn |
| tsel | digital in | in test mode, 0 ties the input to vcm (offset), 1 takes tinp/tinn (DC transfer) |
| dout | digital out | modulator bit, 1 for +1 |
| chop | digital in | 1 toggles OTA1's chopper once a clock (normal operation), 0 holds it straight for characterisation |
| rst_n | digital in | asynchronous reset of the test logic, active low |
| sclk | digital in | tester shift clock, up to 25 MHz, asynchronous to clk |
| sdo | digital out | the count, MSB first |
| done | digital out | the count is frozen and can be read |

## Operating conditions

| parameter | condition |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | 0 to 85 C |
| clock | 512 kHz (1953.125 ns), duty cycle 50% |
| references | vrefp - vrefn = 0.4 V, centred on vcm = vdd / 2 |
| input and tester common mode | vcm +- 25 mV |
| input source impedance | 1 kohm a side, as simulated |
| dout load | 50 fF of logic and wire, as simulated |

The common-mode window comes from the first OTA's input range: its PMOS pair keeps 60 dB of gain
with its input common mode within 50 mV of its nominal level at every corner (row
ota1_input_range), and the input common mode moves that level one for one.

## Timing

Phase 1 (clk high) samples the input on C1 and u1 on C1'; phase 2 integrates against the DAC. The
comparator decides at the start of phase 1, and dout holds the decision from about 50 ns after clk
rises to the next rise of clk. The test logic samples dout on the falling edge of clk, and so
should any decimation filter.

## Test mode and its reading sequence

With test high, int1's sampling switches take vcm (tsel = 0, offset) or tinp/tinn (tsel = 1, DC
transfer) instead of inp/inn. The test logic counts the ones of dout over a fixed window and
serves the count over sclk and sdo.

| step | what happens |
|---|---|
| 1 | Set test and tsel. Any change of either restarts the window; done falls. |
| 2 | The logic skips 32 clocks and counts the ones of the next 4096 bits (8.06 ms in all at 512 kHz). |
| 3 | The count is frozen and done rises, 4132 clock falling edges after the change was synchronised. |
| 4 | Keep sclk low until done is high. Rising sclk edges 1 and 2 only synchronise done. |
| 5 | The count is loaded on rising edge 3. Read sdo on the falling edges: the MSB on the falling edge after rising edge 3, the LSB twelve falling edges later. |
| 6 | For another reading, change tsel (or test) and start again from step 1; sclk may stop in between. |

The count is 2048 (1 + x) for an input x in units of full scale, so 2048 at zero and 2234 at
1/11 of full scale. The details are in the test logic's description.

## Chopper

OTA1 carries two chopper quads, at the pair's gates and between its first and second stages, that
toggle once a clock (fchop = 256 kHz) between p2d falling and p1 rising. Its offset and flicker
noise are moved to fs/2, out of the band. The noise estimate through the chopper weights the
density across C1 at the odd harmonics of fchop by (2/(k pi))^2; it applies only where the noise
bench's clocked run shows the chopper steady through every phase 2 and alternating between them
(row chop_alternates), and the bench prints the unchopped figure beside it. Noise figures are
estimates from .noise, on the extracted int1 (crossings record, make crossings at commit b07b056;
the sign-off run gives the same at its three corners); offset figures are mean - 3 sigma to
mean + 3 sigma of the offset bench's 40 mismatch samples (make mismatch at commit c31bcca), each
sample run with the chopper toggling and again with it held straight.

| figure | chop | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| input-referred noise, 0.5 Hz-2 kHz (uVrms) | 1 | 10.08 | 9.40 | 11.49 |
| | 0 | 14.51 | 13.86 | 16.09 |
| in-band term of the density across C1 (uVrms) | 1 | 1.09 | 1.14 | 1.11 |
| | 0 | 10.50 | 10.25 | 11.32 |
| input-referred offset, 40 samples (mV) | 1 | -0.55 to 0.46 | -0.50 to 0.33 | -0.38 to 0.59 |
| | 0 | -1.14 to 0.93 | -1.13 to 0.94 | -1.17 to 0.97 |
| break-before-make of the quads (ns) | 1 | 1.79 | 2.28 | 1.64 |

Across the fifteen corners of the crossings record the chopped noise estimate stays within 9.40
to 11.90 uVrms, under the 12 uVrms stretch at each. The held output across a toggle (row
chop_hold, u1 at +-1.7 FS) is in the table below.

## Performance

Every row of the specification and of the project at every corner, from the sign-off run of CI on
a clean clone of commit 4aded36 (2026-12-25, SIGNOFF PASS for int1 and ophrel), printed by
`doc/results_table.py` from that run's values, on the chopped design at chop = 1. The corners are
tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C, slow passives) and ff_hot (1.32 V, 85 C, fast passives).
The source column says whether a figure comes from the model, the schematic or the extracted first
integrator. The noise figures are estimates from `.noise`, since ngspice has no periodic noise
analysis: the density across C1 in phase 2, in band through the chopper and folded, plus the
sampling network's 2kT/C. The test-mode rows are recorded by make test-mode at the three corners
(the record of the test mode in doc/runs/, make test-mode at commit a090fd0: test_offset_mode 0 / 0 /
1.6e-4 and test_level_mode 3.6e-4 / 2.0e-4 / 5.2e-4 at tt / ss_cold / ff_hot against 0.01, no wrong
decision and no glitch).

| row | limit | unit | tt | ss_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|---|
| sndr | >= 76 | dB | 80.87 | 80.87 | 80.17 | model, parameters from block runs with the extracted int1 | met |
| sndr_stretch | >= 80 | dB | 80.87 | 80.87 | 80.17 | model, parameters from block runs with the extracted int1 | met (stretch) |
| model_agree | <= 0.005 |  | 0.000316 | 0.000632 | 0.000474 | model and mod_dc's transistor run (extracted int1) | met |
| noise | <= 16 | uVrms | 10.08 | 9.399 | 11.49 | extracted int1, other blocks schematic | met |
| noise_stretch | <= 12 | uVrms | 10.08 | 9.399 | 11.49 | extracted int1, other blocks schematic | met (stretch) |
| ota1_gain | >= 60 | dB | 71.7 | 71.96 | 68.7 | extracted int1, other blocks schematic | met |
| settle | <= 700 | ns | 395 | 529.5 | 374 | extracted int1, other blocks schematic | met |
| dc_mean | <= 0.01 |  | 0.000201 | 0.000517 | 0.000517 | extracted int1, other blocks schematic | met |
| function_tt | <= 0.01 |  | 0.002212 |  |  | extracted int1, other blocks schematic | met |
| swing1 | <= 0.68 | V | 0.5494 |  |  | extracted int1, other blocks schematic | met |
| swing2 | <= 0.68 | V | 0.3472 |  |  | extracted int1, other blocks schematic | met |
| power | <= 260 | uW | 94.87 |  |  | extracted int1, other blocks schematic | met |
| offset | >= -6 and <= 6 | mV | -0.5462 to 0.4597 |  |  | extracted int1, other blocks schematic | met |
| ota1_pm | >= 60 | deg | 68.66 | 70.38 | 64.65 | schematic, extracted wiring as loads | met |
| ota1_cm_pm | >= 45 | deg | 58.03 | 59.36 | 55.79 | schematic, extracted wiring as loads | met |
| ota2_pm | >= 60 | deg | 81.17 | 86.19 | 76.9 | schematic | met |
| ota2_cm_pm | >= 45 | deg | 87.44 | 88.3 | 84.85 | schematic | met |
| bias_startup | <= 20 | us | 0.06408 | 0.2645 | 0.03536 | schematic | met |
| logic_bench | <= 0 |  | 0 |  |  | RTL in Icarus | met |
| logic_reset | <= 0 |  | 0 |  |  | RTL in Icarus | met |
| flow_setup | >= 0 | ns | 14.08 |  |  | routed logic, OpenROAD | met |
| flow_hold | >= 0 | ns | 0.1198 |  |  | routed logic, OpenROAD | met |
| flow_drc | <= 0 |  | 0 |  |  | routed logic, OpenROAD | met |
| decisions_dc | <= 0 |  | 0 | 0 | 0 | extracted int1, other blocks schematic | met |
| decisions_tt | <= 0 |  | 0 |  |  | extracted int1, other blocks schematic | met |
| glitches_dc | <= 0 |  | 0 | 0 | 0 | extracted int1, other blocks schematic | met |
| glitches_tt | <= 0 |  | 0 |  |  | extracted int1, other blocks schematic | met |
| ota1_input_range | >= 1 |  | 1 | 1 | 1 | extracted int1, other blocks schematic | met |
| int2_settle | <= 700 | ns | 415.8 | 571.9 | 280.5 | schematic | met |
| comparator_time | <= 50 | ns | 0.698 | 1.822 | 0.402 | schematic | met |
| comparator_right | >= 1 |  | 1 | 1 | 1 | schematic | met |
| phase_gap | >= 5 | ns | 12.79 | 14.67 | 12.82 | schematic | met |
| phase_gap_max | <= 30 | ns | 13.42 | 15.64 | 13.3 | schematic | met |
| early_switch | >= 3 and <= 8 | ns | 4.23 | 5.067 | 4.099 | schematic | met |
| chop_alternates | >= 1 |  | 1 | 1 | 1 | extracted int1, other blocks schematic | met |
| offset_chop | >= -1 and <= 1 | mV | -0.5462 to 0.4597 |  |  | extracted int1, other blocks schematic | met |
| chop_hold | <= 0.4 | mV |  | 0.2048 | 0.3412 | extracted int1, other blocks schematic | met |
| chop_break_before_make | >= 1 | ns | 1.79 | 2.276 | 1.64 | schematic | met |
| clock_gating | >= 1 |  | 1 | 1 | 1 | schematic | met |
| int1_settle | <= 700 | ns | 395.6 | 529.6 | 375.2 | extracted int1 alone | met |

## Power

The whole modulator draws 94.9 uW from a 1.2 V supply at tt while converting (row power, the mean
over clocks 33 to 256 of a -1/2 FS conversion), against the specification's 260 uW. The test logic is not included.

## Stable input range

The stable input range is +-0.66 of full scale (+-0.26 V differential), the range in which both
integrators stay within the specification's swing of 1.7 times full scale at every corner. It
comes from the model's DC sweep with each corner's block parameters from the chopped extracted
int1 (make stable-range at commit fc1e04f, the record of stable input range on the model in
doc/runs/) and the transistor overload case (make overload):

| corner | DC transfer within 0.01 | swing within 1.7 FS, kick included |
|---|---|---|
| tt | -1.00 to +1.00 FS | -0.74 to +0.70 FS |
| ss_cold | -1.00 to +1.00 FS | -0.77 to +0.71 FS |
| ff_hot | -1.00 to +1.00 FS | -0.66 to +0.71 FS |

The model converts DC levels up to full scale within 0.01, because both integrators only stop at
2.5 to 3.0 times full scale (their clip levels from the block runs). Beyond about 0.7 FS, however,
the first integrator's output, with the 0.13 to 0.14 FS kick that the second integrator's sampling
gives it at the start of phase 1, passes the specification's swing of 1.7 FS, which the model does
not hold to. The datasheet range therefore stops there.

An input beyond the range does not lock the loop. On transistors at ss_cold, with the chopped
extracted int1 at chop = 1, 1.2 FS for 64 clocks followed by 1/11 FS gives a clean 1/11 FS
conversion again 14 clocks after the overload ends, with no tight rerun and 74 clipped clocks
counted apart (make overload at commit fc1e04f); during the overload u1 peaks at 1.11 V and u2 at
1.08 V differential, beyond the 0.68 V swing, as an input beyond the range must.

## Plots

Each plot is written by `doc/plots.py` (make plots at commit b07b056, on the chopped extracted int1 at
chop = 1), from the run named under it; the model's curves come from the record of make
stable-range at commit fc1e04f.

![model spectrum](plots/spectrum_tt.png)

The model's output spectrum for a -6 dBFS tone at 523 Hz at tt, with the block parameters of make
stable-range: second-order shaping at 40 dB a decade above the signal band.

![SNDR against level](plots/sndr_levels.png)

SNDR against input level on the model at the three corners (make stable-range). The peak is near
-4 dBFS; the slope below it is set by the input noise estimate.

![DC transfer error](plots/transfer.png)

DC transfer error of the model, the mean of 4096 bits after 32 against the input (make
stable-range).

![first integrator settling](plots/settle_tt.png)

The first integrator's output for a full-scale step in phase 2, on the extracted int1 at tt
(settle bench), and its error against the final value; the settle row reads the 0.1% crossing.

![bias start-up](plots/bias_start_tt.png)

The bias block's reference current after a 1 us supply ramp at tt (bias_start bench).

![noise density](plots/noise_tt.png)

The input-referred noise density across C1 in phase 2 with the chopper held in one state, on the
extracted int1 at tt (noise bench, an estimate from .noise), and the in-band density that the
chopper at 256 kHz leaves: the flicker, which stands above the white floor up to some tens of kHz, moves
to the odd harmonics of the chopping frequency, and what the band keeps is the white density
and what the chopper folds back from near fchop.

![int1 layout](int1_layout.png)

The drawn first integrator, 398.9 x 340.8 um (`layout/int1_png.py`).

## Open items

Beyond the three sign-off corners, OTA1 keeps less than the plan's 50 mV of vds above vdsat at the
+-1.7 FS swing at every corner of the crossings record (42 mV at tt, and in triode, down to
-73 mV, at 85 C and 1.08 V), its input range misses 60 dB at sf and ff, 85 C, 1.08 V (54.2 and
58.4 dB), and its phase margin is 58.5 deg at ss, 85 C, 1.08 V with fast passives. Sizing alone
does not close the headroom; a level shift between the first and second stages does on the
schematic but costs 4 to 8 dB of gain (note: OTA1 headroom). The settling step's overshoot comes
from the second stage's class-A pull-up (note: int1's settling step); settle is met with margin.
The list of open items, with the best figure of each, is signoff/pending.
