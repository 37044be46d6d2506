* int2 bench harness; the deck sets .param tclk t0 vcm_v fs_v held, and drives inp and inn (u1)
* x = 0 steps u2 by 0.2 V differential a clock (clocked.inc: dn on even clocks, dp on odd ones)
.include clocked.inc

* bias block: ib2 into int2, ib1 into a copy of ota1's reference diode, vcmi to the top plates
xbias vdd 0 ib1 ib vcmi bias
xib1 ib1 ib1 vdd vdd sg13_lv_pmos w=16u l=1u ng=4

* int2's own supply current (OTA2; the switches and cmfb draw none)
vidd vdd vddi 0
xdut vddi 0 inp inn vcm vrefp vrefn vcmi ib p1 p1b p2 p2b p1d p1db dp dpb dn dnb u2p u2n int2

* its load in the modulator: the comparator strobed on p1, u2's wires, q's gates
xcmp vdd 0 u2p u2n p1 q qb comparator
xwu2p u2p 0 cparasitic c=15f
xwu2n u2n 0 cparasitic c=15f
vddl vddl 0 dc {held*vdd} pwl(0 0 1u {vdd})
.include comp_load.inc
