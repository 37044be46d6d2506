Design review
=============

Ophrel was reviewed three times by reviewers who had no part in the design: the plan before any
circuit existed (R1-R11, with T1-T2 on the test logic from a second reading), the first cut in
transistors with its waveforms read clock by clock (F1-F5), and the plan for the drawn first
integrator, the clean-run check, the model and CI (L1-L5), the plan for the chopped first
integrator (K1-K5) and the landed drawn integrator, model and CI (V1-V4). Each case below held for the design as
it then stood, and the design or plan was fixed. No limit was eased.

The result column gives the figures of the sign-off run named in the paragraph under the table, on
the schematic unless it says extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 22 18 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - R1
     - OTA1's phase-2 noise was referred to the input by (C2/C1)^2, although the charge kept each
       clock is C1 times the voltage across C1 when its top-plate switch opens. The error pushed Cc
       to 10 pF.
     - high
     - Estimate from the density across C1 in phase 2, plus its folded wideband part and
       2kT/(C1 OSR).
     - noise row at every corner; kT/C known-answer tests of the noise code
     - met on the extracted int1, chopped: 10.08 / 9.40 / 11.49 uVrms at tt / ss_cold / ff_hot (limit 16), the 12 uVrms stretch met at every corner and at all fifteen crossings (at most 11.90); unchopped 14.51 / 13.86 / 16.09; known-answer tests pass
   * - R2
     - The slewing budget gave each Cc the whole tail current, so a 0.2 V step took twice as long
       as planned and the settle row failed at ss_cold.
     - high
     - Tail current of at least 2 Cc times the slew rate a side, at ss_cold's bias and Cc.
     - settle row, slewing and linear parts printed; bias from the bias block
     - met on the extracted int1: 529.5 ns at ss_cold, 395.0 at tt, 374.0 at ff_hot (limit 700); int1_settle on int1 alone 529.6 / 395.6 / 375.2 ns
   * - R3
     - AC and noise benches held in one phase had no DC path on the virtual grounds and cmc, so the
       operating point was a gmin solution or was set by a noisy bias resistor.
     - high
     - Noiseless high-value resistors to the levels of a clocked transient in the same deck, and a
       failure when the two differ by over 20 mV.
     - stab1, stab2 and noise benches print both levels; ota1_gain and ota1_range take the gain
       from the clocked transient alone
     - stab1, stab2 and noise pass their operating-point checks at every corner
   * - R4
     - The second pole was placed for phase 2, but phase 1 has the larger feedback factor (0.89).
     - medium
     - Place the second pole for phase 1's load and feedback; benches run both phases.
     - stab1, stab2 (the rows take the worse phase)
     - met: OTA1 64.65 deg worst (ff_hot, with the extracted wiring as loads), common mode 55.79; OTA2 76.9 and 84.85 (limits 60 and 45); in the crossings record OTA1 misses 60 deg at ss_hot_bcs (58.46, pending)
   * - R5
     - OTA1's gain was budgeted at typical, but the constant-gm bias raises the overdrive when hot
       and with low resistors.
     - medium
     - Design 66 dB at ff_hot.
     - ota1_gain row at every corner; the crossings record
     - met: 68.70 dB at ff_hot, 71.70 at tt, 71.96 at ss_cold on the extracted int1; in the crossings record 62.03 dB worst (sf_hot) and a figure at every corner, ss_hot 68.28
   * - R6
     - The input common mode moves the virtual ground one for one, so a low tester level pushes
       OTA1's input above the PMOS pair's ceiling at ss_cold.
     - medium
     - Input and tester common mode within vcm +- 25 mV; OTA1's input range covers vcmi +- 50 mV.
     - ota1_input_range row; mod_test_dc at a tester common mode of vcm - 25 mV
     - ota1_input_range met at the three corners; missed at the sf_hot and ff_hot_low crossings, 54.16 and 58.39 dB (pending); test_level_mode met at vcm - 25 mV
   * - R7
     - Test mode never ran on transistors, and the logic could not see tsel.
     - high
     - mod_test on transistors (tsel = 0, then a 1/11 FS tester level through 1 kohm); the logic
       takes tsel and restarts its window.
     - test_offset_mode and test_level_mode rows; the logic bench
     - met by make test-mode at commit a090fd0: test_offset_mode 0 / 0 / 1.6e-4 and test_level_mode 3.6e-4 / 2.0e-4 / 5.2e-4 at tt / ss_cold / ff_hot, no glitch, no wrong decision (the same at ss_cold in the CI run of 1f06527; the test-mode runs have since left CI, pending test-mode-ci); logic bench: a tsel change alone, after done and in the middle of a window, restarts the window (done falls on the third falling edge, counts 2234 as the bench's own), failures 0
   * - R8
     - The count crossed from CLK to sclk unsynchronised.
     - high
     - Freeze the count a clock before done; done through two flops to the sclk side.
     - logic bench and flow slack rows
     - met: logic bench with sclk running through a window and its reading, count 1024 as the bench's own, failures 0; flow (clk and sclk asynchronous, slow and fast, 5% derate): setup 14.08 ns, hold 0.12 ns, 0 violations after routing
   * - R9
     - Nothing ran above half scale, so the stable input range and overload recovery were unknown.
     - medium
     - Model DC sweep to +-1.1 FS; a transistor overload case at ss_cold.
     - make overload (transistors, recorded); make stable-range (model)
     - transistor half recorded (make overload, ss_cold, chopped extracted int1): back to a clean 1/11 FS conversion 14 clocks after the overload, 74 clipped clocks, no glitch; model half recorded (make stable-range, chopped extracted int1's block parameters): the DC transfer stays within 0.01 from -1.0 to +1.0 FS at every corner, and both integrators stay within 1.7 FS, kick included, from -0.66 to +0.70 FS (ff_hot and tt, the narrowest ends); the datasheet states +-0.66 FS
   * - R10
     - Switch on-resistance was checked at vcm + 0.2 V, but a transmission gate is weakest at
       mid-rail.
     - medium
     - Check at vcm, 1.08 V, ss_cold first; boost the gate if the overdrives sum to under 0.15 V.
     - make ron (recorded)
     - DAC gate 3.79 kohm at vcm, 1.08 V, ss_cold (target 5, was 4.55 before its gates were widened), sampling gate 13.5 kohm (target 20), the same in the crossings record of the chopped design; no gate boost needed
   * - R11
     - CI time was not budgeted for about thirteen 256-clock transistor modulator transients.
     - medium
     - Each run within 8 core-minutes, measured at ss_cold.
     - the measured time of one modulator run, in the README
     - not met: each 256-clock modulator run of the chopped design took 21.6 to 22.4 minutes beside the others in the sign-off run of 4aded36 (16.0 for mod_dc at ss_cold alone), against 8; the attempts are recorded in the note on the modulator run time (pending run-time)
   * - T1
     - With sclk stopped between two test-mode readings, both synchroniser flops on the sclk side
       still hold 1 when done rises again, so the second reading shifts out stale or empty bits.
     - high
     - The sclk-side synchroniser and shift state are cleared asynchronously while the CLK-side
       done is low.
     - logic bench, two different counts with sclk stopped between them
     - met: 2048 then 2234 with sclk stopped between them, each equal to the bench's own count of the model's bits, failures 0
   * - T2
     - The sclk edge on which the count's MSB first appears on sdo was undefined, so a tester could
       read 512 for a zero input.
     - high
     - sclk stays low until done is high; rising edges 1 and 2 only synchronise, the count is
       loaded on rising edge 3, and the MSB is read on the falling edge after it.
     - logic bench; the test-logic description; the planted fault count_loaded_on_sclk_edge_2
     - met: the bench reads the MSB on the falling edge after rising edge 3 and every count matches, failures 0; with the count loaded on edge 2 every count reads doubled (4 failures)
   * - F1
     - mod_dc at ff_hot read 0.0055 against 4.3e-5 at tt and ss_cold: in one clock D fell at the
       CLK rising edge while p2d was still high, a 0.29 FS step error on u1 and 0.41 FS on u2; D
       also showed the opposite level for 1.2 ns at the strobe in about one ff_hot clock in ten.
       The wrong-decision count saw neither.
     - high
     - Every modulator run is checked clock by clock (D edges only in the decision window,
       integrator steps on the loop equations within 0.02 FS); a glitched piece is thrown away
       and rerun from its saved state with tightened settings; a glitch that comes back fails.
     - glitch rows of every modulator bench at every corner; dc_mean at ff_hot
     - met: zero glitches and zero wrong decisions in every modulator run at every corner, no tight rerun needed; dc_mean 2.0e-4 / 5.2e-4 / 5.2e-4 at tt / ss_cold / ff_hot
   * - F2
     - Two document folders and two review tables: a reader had to join them to see a finding,
       its test and its result.
     - low
     - One folder, doc/, and this one table.
     - this table
     - done: docs/ merged into doc/
   * - F3
     - int1's benches each repeated about 40 lines of harness, and one stand-in sampled on a
       different phase, so an extracted load changed in one copy would make rows disagree.
     - medium
     - One include (benches/int1_bench.inc) with the supply, references, bias, phases and int2's
       input stand-in, used by settle, ota1_gain, noise, stab1, offset and ota1_range.
     - every int1 bench; at tt settle, ota1_gain, stab1 and noise gave the figures of the
       repeated harness to the printed digit
     - done; every int1 bench uses the include, and its stand-in samples on p1d as int2 does
   * - F4
     - Thin margins at ss_cold before the crossings and the extraction: int2_settle 644 of 700 ns,
       the DAC switch 4.55 of 5 kohm, xm6 17 mV above vdsat at the -1.7 FS output, OTA1's
       common-mode phase margin 55 deg at ff_hot.
     - medium
     - At least 15% margin on every row at the three corners before the layout; crossings run
       before the corners count as closed.
     - every row at the three corners; make ron; make crossings
     - int2_settle 571.9 ns at ss_cold (was 644.4), DAC gate 3.79 kohm (was 4.55), settle 529.5 ns at ss_cold; under 15%: sndr (5.5 to 6.4% in dB), ota1_pm at tt and ff_hot (14.4 and 7.7%), ota1_gain and chop_hold at ff_hot (14.5 and 14.7%), OTA1 headroom at every crossing (pending margins, crossing-ota1-headroom); crossings recorded
   * - F5
     - int2's C1' switching onto u1 at the start of phase 1 kicks OTA1's output by about 0.1 V, so
       the continuous u1 reaches 1.7 FS near 0.65 FS of input rather than 0.8 FS.
     - medium
     - The model's clip level, the overload case and the stable input range take the continuous
       peak; the swing rows already do.
     - make overload (continuous peaks printed); make model-blocks (clip levels)
     - make overload on the chopped extracted int1 prints the continuous peaks: u1 1.11 V and u2 1.08 V (2.8 and 2.7 FS) while overloaded at ss_cold;
       make model-blocks (the chopped design's block runs): the model clips int1 at its stop less the kick, 2.51 FS at
       ss_cold (1.04 V less 42 mV), 2.64 at tt, 2.68 at ff_hot; int2 at 2.61-2.96 FS; make stable-range holds each
       integrator's sampled peak plus its kick (0.13 to 0.14 FS on u1) within 1.7 FS, which sets the stable input
       range at +-0.66 FS
   * - L1
     - With int1's layout key, the noise bench looked for capacitors between nets named exactly
       tp/bp and tn/bn, which the flat extracted netlist names xnet_tp and xnet_bp, so the noise
       row would fail at every corner while its unit tests stayed green.
     - high
     - Find and probe C1 under the flattened names too; a test fixture written in that naming.
     - noise row on the extracted int1; tests/cases/int1_extracted_c1.spice
     - met: the noise row runs on the extracted int1 at every corner; the fixture test passes
   * - L2
     - Sixteen modulator runs at the first cut's cost would take CI to about 335 CPU-minutes,
       over the 200 that a 2-core machine lands in 120 minutes.
     - high
     - Charge tolerance 1e-15 for the bulk of each run, with the clean-run check rerunning a
       flipped clock tightly; the test-mode rows at the two extreme corners, tt by a make target.
     - the CPU time that .ci/run prints
     - met: .ci/run on a clean clone of 4aded36 took 183.7 CPU-minutes and 29.6 minutes on 8 cores, with six modulator runs (mod_tt, mod_dc at three corners) and the model's block runs; with the test-mode runs at ss_cold too (1f06527) it took 211.8 and 35.5, so they moved to make test-mode (pending test-mode-ci)
   * - L3
     - Splicing one clean rerun clock into a trajectory that went on from the wrong state leaves
       the glitch's error in the bits (0.00549 instead of 4.3e-5).
     - high
     - A glitched piece is thrown away from the glitched clock on; the run goes on from the
       rerun's end state, each piece checked before the next.
     - dc_mean at ff_hot; the clean-run check's tests
     - met: dc_mean 5.2e-4 at ff_hot, 2.0e-4 at tt, 5.2e-4 at ss_cold; model_agree 3.2e-4 / 6.3e-4 / 4.7e-4 at tt / ss_cold / ff_hot (limit 0.005), read from mod_dc since review K4; the check's tests pass
   * - L4
     - A smaller maximum step does not bound the single accepted step in which a latch node of
       2-3 fC flips under the charge tolerance, so a numerical flip can recur.
     - high
     - Rerun with what accepted the step tightened (charge tolerance 1e-17, reltol 1e-5, 10 ps
       steps across the CLK edges and 5 ns after p1 rises); a glitch is the circuit's only if it
       recurs under two such settings.
     - the clean-run check's tests; the glitch rows
     - met: every glitch of the development runs passed its first tight rerun; zero glitches left in CI; the check's tests pass
   * - L5
     - The step rule flags every clipped clock, so the overload case would fail and never give its
       recovery figure.
     - medium
     - Apply the step rule only while neither integrator is within 0.05 FS of its clip; clipped
       clocks are a figure of their own.
     - make overload; the clean-run check's tests
     - make overload on the chopped extracted int1: 74 clipped clocks counted apart, 0 glitches; the tests of the check count a clipped stretch as clipped, not as a glitch
   * - K1
     - An output chopper at OTA1's outputs lets Cc's held charge drag u1 at each toggle, and C2 carries a 0.6 V kick onto the virtual ground at ss_cold with u1 at +1.7 FS.
     - high
     - The output quad sits at the first stage's outputs (d1n, d1p), ahead of the second stage's gates (e1n, e1p) and the Miller network, so OTA1's outputs never reverse.
     - hold row at +-1.7 FS at ss_cold and ff_hot
     - met: chop_hold 0.205 mV at ss_cold and 0.341 mV at ff_hot, u1 at +-0.676 V (the alternating part, offset reversal and DAC coupling, is 2.45 and 3.13 mV); the modulator runs at chop = 1 are clean clock by clock (0 glitches, 0 wrong decisions in every run)
   * - K2
     - Cutting OTA1's current with its gm breaks settling, since half the ss_cold settle is slewing.
     - high
     - OTA1 keeps its tail and second stage; the pair goes from 48u/4u to 48u/2u, which halves its gate on each virtual ground and keeps gm1.
     - settle and noise rows
     - int1_settle 529.6 ns at ss_cold extracted (620.3 before), settle 529.5; chopped noise 10.08 / 9.40 / 11.49 uVrms; ota1_gain 68.70 dB at ff_hot, the least of the three corners (target 66); sndr 80.87 / 80.87 / 80.17 dB (stretch 80)
   * - K3
     - Nothing fails if the chopper does not chop: noise is a formula on a static .noise and the transients are noiseless.
     - high
     - The noise bench reads cha and chb in every phase 2 of its clocked run and applies the chopped formula only if the state is steady and alternates; row chop_alternates; the stuck-divider fault. The offset row at chop = 1 is not enough by itself: over the 40 mismatch samples the held chopper reads -1.14 to 0.93 mV at tt (mean -+ 3 sigma; -1.17 to 0.97 at ff_hot), only just over its 1 mV, so a chopper that does not chop may pass it on another draw, and the alternation check is what catches it.
     - chop_alternates, offset_chop, fault chopper_divider_stuck
     - chop_alternates 1 at every corner and all fifteen crossings; fault chopper_divider_stuck caught on chop_alternates in the sign-off run; offset_chop -0.55 to 0.46 mV at tt, and at most 0.59 mV at ss_cold and ff_hot (make mismatch)
   * - K4
     - The locked model_agree row named the model bench, whose transistor run was to go.
     - high
     - model_agree reads mod_dc.agree; mod_dc runs the block parameters and the model at 1/11 FS beside its transistor run; decisions_model and glitches_model are gone.
     - signoff lock; model_agree
     - model_agree from mod_dc: 3.2e-4 / 6.3e-4 / 4.7e-4 at tt / ss_cold / ff_hot; decisions_dc and glitches_dc 0 at every corner
   * - K5
     - The CI budget priced the new runs at the old cost.
     - medium
     - One chopped ss_cold run timed first; the pacer covers the chopper's gap at a 300 ps bound; eight modulator runs remain.
     - CPU time printed by .ci/run
     - .ci/run on a clean clone: 211.8 CPU-minutes and 35.5 minutes with the test-mode runs at ss_cold (1f06527), over both budgets; 195.3 and 31.7 once they moved to make test-mode (9917a0f), and 183.7 and 29.6 in the run of 4aded36; one chopped mod_dc at ss_cold alone: 16.0 minutes for the conversion and about 2.5 for its block runs
   * - V1
     - The settle step overshoots by a quarter of the step and then creeps its last 0.8%.
     - medium
     - Traced (note: int1's settling step, the overshoot and its tail): C2 kicks the lightly loaded outputs the wrong way by about twice the step, and the second stage's class-A pull-up (10 uA a side) then slews the rising output while the other falls, so the output common mode dips 180 mV and the differential overshoots on recovery; the slow tail is the common mode's relaxation, partly turned differential on the extracted nets. The mend, a class-AB second stage, goes with the second-stage change for OTA1's headroom and is not built.
     - settle bench with int1's nodes written, at tt, schematic and extracted; the same with the second stage doubled on the schematic
     - cause shown: overshoot 22.3% schematic and 26.0% extracted, none with the second stage doubled (0.1% at 330 against 368 ns); mend open (pending settle-overshoot); int1_settle met with margin (see K2)
   * - V2
     - The drawn int1's two halves were not mirror images.
     - medium
     - layout/int1.py draws int1 mirror-symmetric about its centre line, with the chopper quads beside the pair and the d1 nets, and make netlist prints every twin pair's extracted totals.
     - make netlist (layout/twin_caps.py)
     - every twin pair within 10%: vgp/vgn 1.07, bp/bn 1.02, outp/outn 1.08, d1n/d1p 1.00, ga/gb 1.00
   * - V3
     - The model's SNDR was one noise seed's draw, scattering by about +-0.7 dB.
     - medium
     - sndr_db from the mean powers of eight fixed seeds; a known-answer test that white input noise of known power lands within 0.3 dB of its SNR.
     - sndr rows; tests of ophrel/sndr.py
     - tests pass; on the chopped extracted int1 sndr 80.87 / 80.87 / 80.17 dB at tt / ss_cold / ff_hot from the mean powers of eight seeds (79.21 dB at tt on the unchopped int1, its seeds alone 78.42 to 79.71)
   * - V4
     - CI took twice its aim, with the model bench duplicating mod_dc's run.
     - medium
     - As K4: one transistor run at 1/11 FS a corner, and the model-moving fault on short runs.
     - CPU time printed by .ci/run
     - as K5: 183.7 CPU-minutes and 29.6 minutes (4aded36), from 241.9 and 64.2 with fourteen modulator runs (be0f73e); the model-moving fault became the stuck chopper divider, caught on chop_alternates

Results are from the sign-off run that .ci/run made on a clean clone of commit 4aded36 (2026-12-25), verdicts SIGNOFF PASS for int1 and ophrel, on the chopped design, unless the row names another run: the recorded runs (make crossings, make mismatch, make overload, make stable-range, make test-mode), the clean-clone run of 1f06527 for the test mode at ss_cold and the CI time with it, bench runs by signoff sim for K1's alternating part and V1, and the unchopped figures kept for comparison.

Checked and not taken: one reviewer of the plan expected the 40 mismatch samples of the offset
row to run at every corner in CI. The sign-off command runs a row with samples at the typical
corner only, so the samples at ss_cold and ff_hot are a recorded run (make mismatch).
