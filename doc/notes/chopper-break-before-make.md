# Chopper break-before-make under 1 ns at ff_hot

The clkgen bench's new figure chop_bbm_ns (from one quad side's gates all off to the other side's
first on) read 1.03, 1.39 and 0.90 ns at tt, ss_cold and ff_hot with the feedback delay made of two
1u-long inverters a side. The 1 ns target is missed fast and hot, where the delay is shortest.

Fix: the delay inverters went to l = 1.5u. The bench then gave 1.79, 2.28 and 1.64 ns. The
toggle still ends within a few ns of p2d falling, far from p1's rise 13-16 ns later.
