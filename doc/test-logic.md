# Test logic

The test logic lets a production tester read the modulator's offset and DC transfer without
capturing the bitstream. It is synthesisable SystemVerilog (logic/ophrel_test.sv, module
ophrel_test): 51 flip-flops, 267 cells on ihp-sg13g2 after the flow, no analog.

## Ports

| port | direction | meaning |
|---|---|---|
| clk | in | modulator clock, 512 kHz |
| rst_n | in | asynchronous reset, active low |
| test | in | test mode |
| tsel | in | 0: inputs tied to common mode (offset); 1: tester level on tinp/tinn (DC transfer) |
| dout | in | modulator bit, sampled on the falling edge of clk |
| sclk | in | tester shift clock, up to 25 MHz, asynchronous to clk |
| sdo | out | serial count, MSB first |
| done | out | count frozen and ready |

## Counting

The clk side works on the falling edges of clk, where dout is stable. test and tsel pass two
synchroniser flip-flops; the falling edge after either changes at the second stage restarts the
window (edge 0 of the window). With the change made between falling edges c and c + 1:

| falling edge | event |
|---|---|
| c + 3 | restart: count cleared, done falls |
| c + 4 to c + 35 | 32 clocks skipped |
| c + 36 to c + 4131 | the ones of dout counted into 13 bits (4096 bits) |
| c + 4131 | last change of the count, which then stays frozen |
| c + 4132 | done rises |

While test is low the window is held cleared and done stays low. A zero differential input gives
2048; the count runs from 0 to 4096. After rst_n rises, the clk side leaves reset on the second falling
edge of clk (a two-stage reset synchroniser); a test level already high then starts a window.

## Reading the count

The sclk side sees done through two flip-flops clocked by sclk. The reading sequence is fixed:

1. The tester keeps sclk low until done is high.
2. Rising sclk edges 1 and 2 only synchronise done.
3. The count is loaded into the shift register on rising edge 3, and its MSB is on sdo from then on.
4. sdo changes only after rising edges of sclk and is read on falling edges, so the MSB is read on
   the falling edge that follows rising edge 3, and the LSB twelve falling edges later.

While the clk-side done is low (in reset too), the sclk-side synchroniser flip-flops, the load flag
and the shift register are cleared asynchronously, and sdo is low. A second reading after a change
of test or tsel therefore starts again from step 1, even when sclk was stopped for the whole of the
new window. A free-running sclk does no harm: the count of rising edges starts when done rises.
One reading per window: after the LSB, sdo stays low until the window restarts. The count is
frozen a clock before done rises and done is synchronised, so the count crosses to sclk without
timing between the two clocks.

## Verification

`benches/logic.sh` (bench logic; rows logic_bench and logic_reset) builds and runs two Icarus
benches (iverilog -g2012):

- logic/tb/ophrel_test_tb.sv runs the logic around the modulator model (ideal loop) and keeps its
  own record of dout at every falling clk edge; each expected count is the sum of that record over
  edges c + 36 to c + 4131. It reads, in order: the offset (test rises, tsel = 0; 2048); the
  1/11 FS tester level after a tsel change alone with sclk stopped since the first reading
  (2234); the same level after a tsel change in the middle of a window; a -1/2 FS level with sclk
  running through the window and the reading (1024). It checks each count exactly, each model
  count within 8 of its nominal value, the edge on which done rises and falls, that sdo changes
  only while sclk is high and stays low while done is low, and that rst_n clears done at once. It
  prints each failure and `failures = N`.
- logic/tb/ophrel_test_reset_tb.sv samples done and sdo every 10 ns from 1 ns into each reset:
  at power-up with every flip-flop unknown, in the middle of a window with sclk running, and in
  the middle of a reading. It prints `reset_x = N`, the samples that were x or z.

The planted fault tests/faults/count_loaded_on_sclk_edge_2.patch loads the count on rising edge
2; the bench then reads every count doubled (4 failures).

## Flow

`logic/flow/run.sh` (bench flow; rows flow_setup, flow_hold, flow_drc) takes the logic through the
kit's stock ORFS flow into build/flow with logic/flow/config.mk and constraint.sdc:
CORNERS = slow fast (1.08 V 125 C and 1.32 V -40 C libraries), clk 1953.125 ns and sclk 40 ns in
asynchronous clock groups, 5% derate, 0.2 ns setup uncertainty and 0.1 ns hold margin. dout
arrives 40 to 60 ns after clk rises; sdo is constrained to the falling sclk edge (5 ns setup at
the tester); test, tsel and rst_n are false paths into their synchronisers. After extraction,
logic/flow/corner_slack.tcl writes each corner's worst slack per path group, and
`python3 -m ophrel.flowreport` prints the worst setup and hold slack over both corners and the
violations after detailed routing (the router's report, checked against its log).

![routed test logic](logic_layout.png)

The routed logic (`make logic-png`, from the GDS of `make flow`): 151 x 151 um die, a core of
about 114 um square at 35% utilisation inside the kit's TopMetal power ring; the pins are on the
top and bottom edges.
