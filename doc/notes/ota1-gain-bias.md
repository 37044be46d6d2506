# ota1_gain: an ideal bias and an unsettled tail

Seen: the transient-only ota1_gain bench read 1.2 dB more at ff_hot than an ideal-loop DC solve of
OTA1 with the bias block (72.36 against 70.81 dB), and at ss_cold its input delta still moved by 4%
in the last 100 ns of phase 2.

Cause: the bench fed ib from an ideal 5 uA sink and vcmi from an ideal 0.3 V at every corner; the
bias block gives 4.05 / 5.11 / 7.20 uA and 0.272 / 0.300 / 0.329 V at ss_cold / tt / ff_hot, so the
constant-gm rise of overdrive hot (review R5) never reached the row. With the bias block's lower
current at ss_cold a slow tail (~150 ns, near the common-mode loop's ~1 MHz) moves the virtual
grounds at the uV level through the end of phase 2.

Fix: ib and vcmi come from the bias block, as in ota1_range and the noise bench, and the supply
current is taken at int1's own pin. The virtual-ground delta is also read 100 and 200 ns earlier:
if it moved by over 0.5% in the last 100 ns, the tail is taken as geometric, the settled delta is
extrapolated and the lower of the two gains is the figure; a tail that does not shrink, or one
worth over 1 dB, fails the bench (a scratch run with Cc 7x too large fails with 44 dB). Both output
extremes of both outputs are checked against the rails. ota1_range has the same checks. Now 73.67 /
73.68 / 71.23 dB at tt / ss_cold / ff_hot (tail +0.06 / +0.51 / 0 dB, the measured figure kept),
within 0.5 dB of the DC solve.
