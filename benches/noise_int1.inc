* int1 held in phase 2 with dp on, for .noise; the clocked transient of the same circuit sets the holds
.param tclk=1953.125n t0=2u vcm_v={vdd/2} fs_v=0.4 held=1 nclk=10

* inputs at common mode through 1 kohm; off in phase 2
vip ip_s 0 dc {vcm_v} pwl(0 0 1u {vcm_v})
rip ip_s inp 1k
vin in_s 0 dc {vcm_v} pwl(0 0 1u {vcm_v})
rin in_s inn 1k

* op holds (review R3), noiseless, at the levels of the clocked transient. Each virtual ground hangs
* from its own output through 10 Gohm and a battery of (vg - out), which closes the OTA's
* differential loop at DC, and from a source at its own level through 1 Gohm, which holds the common
* mode: a hold from the outputs alone is positive common-mode feedback, and with the pair's gate
* leakage (~80 pA) the op falls to a second solution with the pair off and the outputs at vdd.
* The loop gain stays above 50 dB down to DC, so the OTA's noise still reaches c1 with gain 1.
* cmc follows the outputs' mean plus a battery, the DC law of the CMFB, through 1 Gohm: its
* switches leak ~40 pA, which a teraohm hold turns into volts; cmc carries no differential signal.
* The holds stay open (1e18) in the clocked transient; the control block closes them to the values
* above for the op and .noise.
vbgp hgp u1p dc 0
rhgp hgp xdut.vgp 1e18 noisy=0
vbgn hgn u1n dc 0
rhgn hgn xdut.vgn 1e18 noisy=0
vfgp fgp 0 dc 0.3
rfgp fgp xdut.vgp 1e18 noisy=0
vfgn fgn 0 dc 0.3
rfgn fgn xdut.vgn 1e18 noisy=0
vbcp hcp u1p dc 0
rhcp hcp xdut.cmc 1e18 noisy=0
vbcn hcn u1n dc 0
rhcn hcn xdut.cmc 1e18 noisy=0
