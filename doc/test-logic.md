# Test logic

The test logic lets a production tester read the modulator's offset and DC transfer without
capturing the bitstream. It is written in SystemVerilog (logic/ophrel_test.sv) and is not built
yet. This page holds the rules that the RTL, its self-checking bench and the datasheet must follow.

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

Any change of test or tsel restarts the window. The first 32 clocks are skipped, then the ones of
dout are counted over 4096 clocks into a 13-bit count. The count is frozen one clock before done
rises, so that it is stable before the sclk side can load it. A zero differential input gives
2048.

## Reading the count

The sclk side sees done through two flip-flops clocked by sclk. The reading sequence is fixed:

1. The tester keeps sclk low until done is high.
2. Rising sclk edges 1 and 2 only synchronise done.
3. The count is loaded into the shift register on rising edge 3, and its MSB is on sdo from then on.
4. sdo changes only after rising edges of sclk and is read on falling edges, so the MSB is read on
   the falling edge that follows rising edge 3, and the LSB twelve falling edges later.

While the clk-side done is low, the sclk-side synchroniser flip-flops and the shift state are
cleared asynchronously. A second reading after a tsel change therefore starts again from step 1,
even when sclk was stopped for the whole of the new window.

## Verification

The self-checking bench runs the RTL around the modulator model. Besides the counts at common mode
and at a tester level, it reads two different counts with sclk stopped between them, and it reads
the MSB on exactly the falling edge that follows rising edge 3. The reset test fails on any unknown
output after reset. None of this is built yet; the parts stand on the pending list.
