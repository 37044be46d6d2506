# Bottom-plate switches too resistive at ss_cold

Seen: at vcm, 1.08 V and ss_cold, int1's phase-1 sampling switch measured 22.8 kohm and the
phase-2 DAC switch 11.4 kohm, against targets of 20 and 5 kohm (1.28 and 0.47 kohm at tt).

Cause: at mid-rail both devices of a transmission gate have little overdrive, and less with body
effect at the slow corner and low supply.

Fix: the sampling gates went from 2u/4u to 4u/8u (nmos/pmos) and the DAC gates from 4u/8u to
10u/20u. `make ron` now records 13.5 and 4.55 kohm at ss_cold, also the worst over vcm +- 0.2 V.
The DAC switch keeps 9% margin, so width alone serves and no gate boost was added.
