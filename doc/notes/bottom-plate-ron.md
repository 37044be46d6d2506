# Bottom-plate switches too resistive at ss_cold

Seen: at vcm, 1.08 V and ss_cold, int1's phase-1 sampling switch measured 22.8 kohm and the
phase-2 DAC switch 11.4 kohm, against targets of 20 and 5 kohm (1.28 and 0.47 kohm at tt).

Cause: at mid-rail both devices of a transmission gate have little overdrive, and less with body
effect at the slow corner and low supply.

Fix: the sampling gates went from 2u/4u to 4u/8u (nmos/pmos) and the DAC gates from 4u/8u to
10u/20u. `make ron` now records 13.5 and 4.55 kohm at ss_cold, also the worst over vcm +- 0.2 V.
The DAC switch keeps 9% margin, so width alone serves and no gate boost was added.

Margin: 4.55 kohm is 9% under the 5 kohm target, and the design asks 15% (at most 4.25 kohm)
before the layout adds its wiring. The DAC gates went from 10u/20u to 12u/24u (6 and 12 fingers
of 2 um): `make ron` now records 3.79 kohm at ss_cold. The clock generator's testbench had kept
the loads of the first switch sizes (sampling gates 2u/4u, DAC gates 4u/8u) and now loads sin,
scm, st with 4u/8u and dp, dn with 12u/24u; its rows moved by under 0.3 ns.
