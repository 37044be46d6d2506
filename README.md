# Ophrel

Ophrel is a second-order switched-capacitor delta-sigma modulator for the ECG channel of a
wearable patch chip on IHP SG13G2. It converts a 2 kHz band at an oversampling ratio of 128 from
a 512 kHz clock, fully differential, with a 1-bit quantizer and Boser-Wooley scaling (both
integrators have a gain of one half). It uses sg13_lv devices only and works from 1.08 to 1.32 V
and 0 to 85 C. Full scale is 0.4 V differential. A test mode ties the input pair to common mode or
passes a DC level from the tester, so that offset and DC transfer can be read without capturing
the bitstream.

This is the first cut in transistors. Every analog block is a hand-written SPICE subcircuit in
`blocks/`, and every transistor row of the specification has an ngspice testbench in `benches/`.
The model, the test logic and the layout of the first integrator are not built yet.

## Block diagram

```
            tinp tinn (tester level)
                 |
  inp  --1k--+   v          u1p/u1n                u2p/u2n
  inn  --1k--+->[ int1 ]-------------->[ int2 ]------------->[ comparator ]--> d --> dout
                 C1 2 pF  C2 4 pF        C1' 0.5 pF C2' 1 pF   StrongARM + SR latch
                 OTA1 + SC CMFB          OTA2 + SC CMFB            | strobe p1
                   ^  ^ dp/dn               ^ dp/dn                |
  vrefp/vrefn -----+--+---------------------+                       |
                                                                    v
  clk ---------->[ clkgen ]  p1 p2 (top plate), p1d p2d (bottom plate, 3-8 ns later),
  test, tsel --->            sin/scm/st (sampling, gated by test mode), dp/dn (DAC, gated by d)

  [ bias ]  constant-gm beta multiplier on rppd, start-up; ib1 -> OTA1, ib2 -> OTA2, vcmi ~ 0.3 V
```

Both integrators are bottom-plate sampled: the top-plate switch (p1) opens before the sampling
switch (p1d). The test-mode input selection is three gated sampling switches a side in int1 (sin,
scm, st), so the signal path keeps a single switch.

| block | file | job |
|---|---|---|
| bias | blocks/bias.sp | constant-gm bias, start-up, OTA bias currents, vcmi |
| ota1, ota2 | blocks/ota1.sp, blocks/ota2.sp | two-stage Miller OTAs, PMOS input, nulling resistor |
| cmfb | blocks/cmfb.sp | switched-capacitor common-mode feedback |
| int1, int2 | blocks/int1.sp, blocks/int2.sp | bottom-plate integrators |
| comparator | blocks/comparator.sp | StrongARM latch with NAND SR latch |
| clkgen | blocks/clkgen.sp | non-overlapping and delayed phases, test-mode and DAC gating |
| sdm | blocks/sdm.sp | the modulator |

## Results

All figures are from the schematic, with junction areas and estimated wire loads: nothing is drawn
or extracted yet. They come from the `signoff run signoff/ophrel.toml` that `.ci/run` made on a
clean clone of commit 1452bf7 (2026-12-23, verdict SIGNOFF OPEN), and the table was printed from
that run's `spec/values.csv` by `doc/results_table.py`. The offset row is the mean -3 sigma to
mean +3 sigma of 40 mismatch samples at tt. The rows of the modulator on transistors are 256-clock
runs of the whole circuit from power-up. ngspice stops now and then at a clock edge with the kit's
compiled device models, so `benches/mod_run.py` runs each conversion in pieces: after a stop the
next piece starts from every node voltage of the last phase 2 reached, and the clock that stopped
is run again with a smaller time step. The decisions rows count bits against the sign of the
comparator's input, the mark of a latch flipped by the simulator (see the note on wrong
comparator decisions at ff_hot).

| row | limit | unit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| sndr | >= 76 | dB |  |  |  | not built yet |
| sndr_stretch | >= 80 | dB |  |  |  | not built yet |
| model_agree | <= 0.005 |  |  |  |  | not built yet |
| noise | <= 16 | uVrms | 13.05 | 12.31 | 14.58 | met |
| noise_stretch | <= 12 | uVrms | 13.05 | 12.31 | 14.58 | missed (stretch) |
| ota1_gain | >= 60 | dB | 73.67 | 73.67 | 71.23 | met |
| settle | <= 700 | ns | 435.1 | 570.4 | 331.3 | met |
| dc_mean | <= 0.01 |  | 4.3e-05 | 4.3e-05 | 0.005488 | met |
| function_tt | <= 0.01 |  | 0 |  |  | met |
| swing1 | <= 0.68 | V | 0.5743 |  |  | met |
| swing2 | <= 0.68 | V | 0.39 |  |  | met |
| power | <= 260 | uW | 95.01 |  |  | met |
| offset | >= -6 and <= 6 | mV | -1.085 to 0.8375 |  |  | met |
| ota1_pm | >= 60 | deg | 75.5 | 78.51 | 70.16 | met |
| ota1_cm_pm | >= 45 | deg | 57.69 | 59.73 | 55.07 | met |
| ota2_pm | >= 60 | deg | 76.09 | 79.65 | 71.95 | met |
| ota2_cm_pm | >= 45 | deg | 84.33 | 84.94 | 82.26 | met |
| bias_startup | <= 20 | us | 0.06408 | 0.2645 | 0.03536 | met |
| logic_bench | <= 0 |  |  |  |  | not built yet |
| logic_reset | <= 0 |  |  |  |  | not built yet |
| flow_setup | >= 0 | ns |  |  |  | not built yet |
| flow_hold | >= 0 | ns |  |  |  | not built yet |
| flow_drc | <= 0 |  |  |  |  | not built yet |
| test_offset_mode | <= 0.01 |  | 0 | 0 | 0 | met |
| test_level_mode | <= 0.01 |  | 4.3e-05 | 0.000115 | 4.3e-05 | met |
| decisions_dc | <= 0 |  | 0 | 0 | 0 | met |
| decisions_tt | <= 0 |  | 0 |  |  | met |
| decisions_test_cm | <= 0 |  | 0 | 0 | 0 | met |
| decisions_test_dc | <= 0 |  | 0 | 0 | 0 | met |
| ota1_input_range | >= 1 |  | 1 | 1 | 1 | met |
| int2_settle | <= 700 | ns | 464.3 | 644.4 | 314.6 | met |
| comparator_time | <= 50 | ns | 0.698 | 1.822 | 0.402 | met |
| comparator_right | >= 1 |  | 1 | 1 | 1 | met |
| phase_gap | >= 5 | ns | 12.93 | 14.87 | 12.95 | met |
| phase_gap_max | <= 30 | ns | 13.45 | 15.69 | 13.33 | met |
| early_switch | >= 3 and <= 8 | ns | 4.21 | 5.04 | 4.08 | met |
| clock_gating | >= 1 |  | 1 | 1 | 1 | met |

One modulator run at ss_cold (mod_dc, 256 clocks) took 26.7 minutes in that run, beside seven
other simulations on 8 cores, and 20.8 minutes in a `signoff sim` run beside two others. The
design review budgets 8 core-minutes, so that budget is not met, and the whole CI run took 49
minutes against its 30-minute aim (see the note on the modulator run time).

## Use

Two commands set up and run the main job, and a third runs the tests that CI runs:

```
make setup    # Python packages of requirements.txt (numpy, pytest)
make run      # one modulator conversion at typical (mod_tt), figures on the last lines
make test     # unit tests, the open items, then signoff run on every configuration in signoff/
```

`.ci/run` installs what the tests use and calls `make test`. Other targets: `make sim BENCH=settle
CORNER=ss_cold` runs one testbench at one corner, `make pending` prints the open items, `make ron`
and `make range` record the switch on-resistance and OTA1 input-range runs in `doc/runs/`.

The project needs ngspice (45), the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with numpy and
pytest (`requirements.txt`), and the sign-off command `signoff`. `signoff` is the project's
sign-off: it runs the testbenches at every corner and holds each figure to the specification's
limits. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that fails is listed in `signoff/pending`, with its best figure.

## Documents

| document | contents |
|---|---|
| doc/design_review.rst | design review of the plan: failing cases, severity and fixes |
| doc/review.md | each review finding, the test or run that answers it, and its result |
| doc/test-logic.md | the test logic's ports, counting and reading sequence (not built yet) |
| doc/notes/ | one note for each design failure met, with its cause and fix |
| doc/runs/ | recorded runs outside CI |
| signoff/pending | every unmet row and every part not built yet |
