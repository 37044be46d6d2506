# Ophrel

Ophrel is a second-order switched-capacitor delta-sigma modulator for the ECG channel of a
wearable patch chip on IHP SG13G2. It converts a 2 kHz band at an oversampling ratio of 128 from
a 512 kHz clock, fully differential, with a 1-bit quantizer and Boser-Wooley scaling (both
integrators have a gain of one half). It uses sg13_lv devices only and works from 1.08 to 1.32 V
and 0 to 85 C. Full scale is 0.4 V differential. A test mode ties the input pair to common mode or
passes a DC level from the tester, so that offset and DC transfer can be read without capturing
the bitstream.

Every analog block is a hand-written SPICE subcircuit in `blocks/`, and every transistor row of
the specification has an ngspice testbench in `benches/`. The first integrator (OTA1, its
common-mode feedback, the sampling and DAC switches and the common-centroid C1/C2 array) is drawn
by a klayout.db script with the kit's PCells (`layout/int1.py`), is clean in DRC and LVS, and every
bench that holds int1, the whole modulator included, simulates its extracted netlist. The test
logic (SystemVerilog) counts the ones of the bitstream over a window and shifts the count out to
the tester; it has a self-checking bench around the modulator model and goes through the kit's
OpenROAD flow. A real-number SystemVerilog model of the loop (`model/ophrel_model.sv`) takes its
OTA gains, clip levels, comparator offset and input noise from block simulations at each corner,
gives the SNDR in numpy (`ophrel/sndr.py`), and is held against the transistor run at 1/11 FS
(mod_dc). The
datasheet is `doc/datasheet.md`.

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

  dout, clk, test, tsel --->[ test logic ]---> done      skip 32 clocks, count ones over 4096
  rst_n, sclk ------------->[            ]---> sdo       13-bit count, MSB first on sclk
```

OTA1 is chopped: one chopper quad sits between the virtual grounds and the input pair's gates,
and one between the first stage's outputs and the second stage with its Miller network, so that
OTA1's flicker noise and offset move to fs/2 while its outputs never reverse. clkgen divides its
delayed phase 2 by two to toggle the chopper once a clock, between p2d falling and p1 rising,
break-before-make. The pin chop selects the product's mode (1, toggling) or holds the straight
state (0) for characterisation. Every modulator run and int1 bench runs at chop = 1 unless it
says otherwise. The noise bench applies the chopped noise formula only when its clocked run shows
the chopper steady through every phase 2 and alternating between them (row chop_alternates).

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
| clkgen | blocks/clkgen.sp | non-overlapping and delayed phases, test-mode and DAC gating, the chopper's divider (chopgen) |
| sdm | blocks/sdm.sp | the modulator |
| int1 layout | layout/int1.py | the drawn first integrator, written to build/gds/int1.gds |
| test logic | logic/ophrel_test.sv | counts the ones of dout over 4096 clocks, shifts the count out on sclk |
| model | model/ophrel_model.sv | the loop in real numbers, one update a clock, with each corner's block parameters |

![int1 layout](doc/int1_layout.png)

The picture is made by `layout/int1_png.py` from the drawn int1 (398.9 x 340.8 um). The
common-centroid C1/C2 array with its dummy ring is at the top, with each half's Miller and CMFB
capacitors mirrored to its side, and the six transistor rows are below it, each centred on the
axis, joined by mirrored metal trunks on both sides.

## Results

The figures of the table come from the `signoff run` of every configuration in signoff/ that
`.ci/run` made on a clean clone of commit 4aded36 (2026-12-25, verdicts SIGNOFF PASS for int1 and
SIGNOFF PASS for ophrel, 37 of 37 rows and 3 of 3 planted faults), on the chopped design at chop =
1, and the table was printed from those runs' `spec/values.csv` by `doc/results_table.py`. Every
row of the specification is met at every corner, the stretch rows sndr and noise included. What is
still open is listed in signoff/pending.

The source column says what was simulated. "Extracted int1" is Magic's netlist of the drawn first
integrator, with its one-finger devices joined as in the schematic (note: modulator runs on the
extracted int1 ran at half speed), in every bench that holds int1; the other blocks are
schematics. stab1 opens the loop between OTA1 and its network, so it runs the schematic's int1net
and ota1 with the drawn block's extracted wiring capacitance as explicit loads. The model rows come
from block runs at each corner, which give the model its parameters; the model gives the SNDR of a
-6 dBFS tone over 65536 clocks from the mean noise power of eight seeds, and mod_dc holds its mean
at 1/11 FS against its own 256-clock transistor run (model_agree). The noise rows are estimates
from .noise through the chopper (the datasheet's chopper section). The
offset rows are the mean -3 sigma to mean +3 sigma of 40 mismatch samples at tt; make mismatch
records them at ss_cold and ff_hot too. The logic rows have no analog corner. The test-mode rows
are recorded by make test-mode, not in CI.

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

The modulator rows are 256-clock runs of the whole circuit from power-up, checked clock by clock
(architecture: a clean run). D may change only in the comparator's decision window, and each
integrator's step must follow the loop equations within 0.02 FS. A clock that breaks either rule
is thrown away with the rest of its piece and rerun from its saved state with tighter settings.
The glitches rows count what comes back under two such reruns. The test-mode rows are not in CI:
`make test-mode` runs them at tt, ss_cold and ff_hot and records them (signoff/ophrel.toml says why).

That run holds six 256-clock modulator runs: mod_tt at tt and mod_dc at three corners, each of
the latter beside its block runs and the model, and the model bench's block runs at three corners.
Each modulator run took 22 minutes beside the others, with no tight rerun, and the whole of
`.ci/run` took 29.6 minutes on 8 cores and 183.7 CPU-minutes, against the 35 minutes and 200
CPU-minutes of its budget (the same run with the two test-mode runs at ss_cold, on a clean clone of
commit 1f06527, took 35.5 minutes and 211.8 CPU-minutes, which is why they left CI). The bulk of
each run takes the default charge tolerance, with the step held to 100 ps across the CLK edges and
p1's rise, 200 ps across p2's rise, 300 ps over the gap between the CLK rise and p1's rise that
holds the chopper's toggle, and 20 ns elsewhere. The design review
also budgets 8 core-minutes a modulator run, which is not met (pending run-time).

Recorded runs outside CI are in doc/runs/, each made again on the chopped extracted int1: the
crossings (make crossings at commit b07b056: the twelve corners beyond the three of sign-off; every
row met at every corner except OTA1's headroom target, missed at all fifteen, ota1_input_range at
sf_hot and ff_hot_low, and ota1_pm at ss_hot_bcs, 58.5 deg), the offset row's mismatch samples at
the three corners with the comparator's offset (make mismatch), the model's stable input range at
the three corners (make stable-range), the test mode at tt, ss_cold and ff_hot (make test-mode at
commit a090fd0: test_offset_mode at most 1.6e-4, test_level_mode at most 5.2e-4, no glitch), the overload case at ss_cold (make overload: back to a clean 1/11 FS conversion
14 clocks after 64 clocks at 1.2 FS), and the switch on-resistance (DAC gate 3.79 kohm at vcm,
1.08 V, ss_cold, against 5).

## Use

Two commands set up and run the main job, and a third runs the tests that CI runs:

```
make setup    # Python packages of requirements.txt (numpy, pytest, matplotlib)
make run      # one modulator conversion at typical (mod_tt), about half an hour
make test     # unit tests, the open items, the layout, then signoff run on every configuration in signoff/
```

`make run` prints the clocks done as it goes, then the figures, and plots u1, u2 and the bits of
that run into `build/signoff/ophrel.sim.mod_tt/spec/mod_tt/tt/mod.png`. `.ci/run` installs what the
tests use, calls `make test` and prints its wall and CPU time. Other targets:

| target | what it does |
|---|---|
| make sim BENCH=settle CORNER=ss_cold | one testbench at one corner |
| make layout | draws int1 into build/gds/int1.gds |
| make pending | prints the open items |
| make logic | the test logic's bench and reset test in Icarus (bench logic) |
| make flow | the test logic through the ORFS flow into build/flow, then its slack and violations (bench flow) |
| make crossings | each block's short benches at the crossings of the supply, temperature, process and passive ranges, recorded in doc/runs/crossings.md |
| make mismatch | the offset row's 40 samples at the three corners and the comparator's offset over 40 samples, recorded in doc/runs/mismatch.md |
| make overload | the whole modulator at ss_cold, 1.2 FS for 64 clocks then 1/11 FS, recorded in doc/runs/overload.md |
| make stable-range | the model's DC input swept to +-1.1 FS and its SNDR against input level at tt, ss_cold and ff_hot, each from its own block runs, recorded in doc/runs/stable_range.md |
| make plots | the datasheet's plots in doc/plots/, from the settle, bias_start and noise benches at tt and the record of make stable-range |
| make model-blocks | the model's block parameters (OTA gains in their integrators, clip levels, comparator offset, noise) at tt, ss_cold and ff_hot, recorded in doc/runs/model_blocks.md |
| make test-mode | the two test-mode runs and their rows at tt, ss_cold and ff_hot, outside CI, recorded in doc/runs/test_mode.md |
| make ron, make range | switch on-resistance and OTA1 input range, recorded in doc/runs/ |

The project needs ngspice (45), the IHP SG13G2 PDK under `PDK_ROOT`, KLayout with the kit's
PCells, Python 3 with the packages of `requirements.txt`, and the sign-off command `signoff`, which
runs DRC, LVS and extraction of the drawn block with the tools it brings. `signoff` is the
project's sign-off: it runs the testbenches at every corner and holds each figure to the
specification's limits. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that fails is listed in `signoff/pending`, with its best figure.

## Documents

| document | contents |
|---|---|
| doc/datasheet.md | pins, operating conditions, timing, the test-mode reading sequence, every row at every corner, the stable input range and the main curves |
| doc/design_review.rst | every finding of the design reviews: failing case, severity, fix, the test or run that answers it, and its result |
| doc/test-logic.md | the test logic's ports, counting, reading sequence, benches and flow |
| doc/notes/ | one note for each design failure met, with its cause and fix |
| doc/runs/ | recorded runs outside CI: crossings, mismatch, overload, stable range, test mode at tt and ff_hot, switch on-resistance, OTA1 input range |
| signoff/pending | every unmet row and every part not built yet |
