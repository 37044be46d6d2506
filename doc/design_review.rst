Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had no part in it and worked
from the requirements and the plan alone. A second reading of the plan and the specification later
added two cases on the test logic (T1, T2). Each case below held for the plan as written, and the
plan was fixed. No limit was eased. The tests and runs that answer each case, with their current
results, are tracked in the review table of the project (docs/review.md).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - OTA1's phase-2 noise was referred to the input by (C2/C1)^2, although the charge kept each
       clock is C1 times the voltage across C1 when its top-plate switch opens. The error pushed Cc
       to 10 pF.
     - high
     - Estimate from the density across C1 in phase 2, plus its folded wideband part and 2kT/(C1 OSR).
     - noise row; kT/C known-answer tests of the noise code
   * - R2
     - The slewing budget gave each Cc the whole tail current, so a 0.2 V step took twice as long
       as planned and the settle row failed at ss_cold.
     - high
     - Tail current of at least 2 Cc times the slew rate a side, at ss_cold's bias and Cc.
     - settle row, slewing and linear parts printed
   * - R3
     - AC and noise benches held in one phase had no DC path on the virtual grounds and cmc, so the
       operating point was a gmin solution or was set by a noisy bias resistor.
     - high
     - Noiseless teraohm resistors to the levels of a clocked transient in the same deck, and a
       failure when the two differ.
     - stab1, stab2, ota1_gain, noise benches
   * - R4
     - The second pole was placed for phase 2, but phase 1 has the larger feedback factor (0.89).
     - medium
     - Place the second pole for phase 1's load and feedback; benches run both phases.
     - stab1, stab2 (worse phase)
   * - R5
     - OTA1's gain was budgeted at typical, but the constant-gm bias raises the overdrive when hot
       and with low resistors.
     - medium
     - Design 66 dB at ff_hot.
     - ota1_gain row at every corner
   * - R6
     - The input common mode moves the virtual ground one for one, so a low tester level pushes
       OTA1's input above the PMOS pair's ceiling at ss_cold.
     - medium
     - Input and tester common mode within vcm +- 25 mV; OTA1's input range covers vcmi +- 50 mV.
     - ota1_input_range row; mod_test at vcm - 25 mV
   * - R7
     - Test mode never ran on transistors, and the logic could not see tsel.
     - high
     - mod_test on transistors at every corner; the logic takes tsel and restarts its window.
     - mod_test rows; the logic bench (not built yet)
   * - R8
     - The count crossed from CLK to sclk unsynchronised.
     - high
     - Freeze the count a clock before done; done through two flops to the sclk side.
     - logic bench and flow (not built yet)
   * - R9
     - Nothing ran above half scale, so the stable input range and overload recovery were unknown.
     - medium
     - Model DC sweep to +-1.1 FS; a transistor overload case at ss_cold.
     - make targets (not built yet)
   * - R10
     - Switch on-resistance was checked at vcm + 0.2 V, but a transmission gate is weakest at mid-rail.
     - medium
     - Check at vcm, 1.08 V, ss_cold first; boost the gate if the overdrives sum to under 0.15 V.
     - make ron (recorded)
   * - R11
     - CI time was not budgeted for about thirteen 256-clock modulator transients.
     - medium
     - Each run within 8 core-minutes, measured at ss_cold.
     - measured time in the README
   * - T1
     - With sclk stopped between two test-mode readings, both synchroniser flops on the sclk side
       still hold 1 when done rises again, so the second reading shifts out stale or empty bits.
     - high
     - The sclk-side synchroniser and shift state are cleared asynchronously while the CLK-side done
       is low. The logic bench reads two different counts with sclk stopped between them.
     - logic bench (not built yet)
   * - T2
     - The sclk edge on which the count's MSB first appears on sdo was undefined, so a tester could
       read 512 for a zero input.
     - high
     - sclk stays low until done is high; rising edges 1 and 2 only synchronise, the count is
       loaded on rising edge 3, sdo changes after rising edges and is read on falling edges, so
       the MSB is read on the falling edge after rising edge 3. RTL, bench and datasheet use this.
     - logic bench (not built yet)
