# Review table

Each finding of the design review of the plan is answered by a testbench, a row of the sign-off
configuration or a recorded run. The results are those of the sign-off run that `.ci/run` made on a clean
clone of commit 1452bf7 (2026-12-23) unless the last column names another run. Every
figure comes from the schematic, since nothing is drawn or extracted yet.

| id | finding | test or run | result |
|---|---|---|---|
| R1 | OTA1's noise referred to the input with the wrong gain | noise row at every corner (benches/noise.py, density across C1 in phase 2); known-answer tests of the estimate on an R-C (kT/C and 2kT/C differential, tests/test_noise.py) | met: 13.05 / 12.31 / 14.58 uVrms at tt / ss_cold / ff_hot (limit 16); the 12 uVrms stretch is missed; known-answer tests pass |
| R2 | slewing budget gave each Cc the whole tail current | settle row at every corner, slewing and linear parts printed; the bench takes its bias from the bias block | met: 570.4 ns at ss_cold (285.5 ns slewing, 284.9 ns linear), 435.1 at tt, 331.3 at ff_hot (limit 700) |
| R3 | AC and noise benches have no DC operating point | noise bench holds the virtual grounds and cmc with noiseless resistors trimmed to the clocked transient and fails beyond 20 mV; stab1 and stab2 likewise; ota1_gain and ota1_range take the gain from the clocked transient alone, with no held point | noise and stab benches pass their operating-point checks at every corner; the held ota1_gain bench had landed on a second DC solution, so it now uses the transient alone |
| R4 | phase margin sized for the wrong phase | stab1 and stab2 print both phases, differential and common mode, and the rows take the worse | met: OTA1 70.2 deg worst (ff_hot), common mode 55.1; OTA2 72.0 and 82.3 (limits 60 and 45); for OTA1 at ff_hot phase 1 gives 70.2 and phase 2 71.4 |
| R5 | OTA1 gain budgeted at typical | ota1_gain row at every corner, biased by the bias block | met: 71.23 dB at ff_hot, 73.67 at tt and ss_cold (limit 60, design 66 at ff_hot) |
| R6 | input common mode moves the virtual ground | ota1_range bench and the project's ota1_input_range row (60 dB at vcmi - 50 mV and + 50 mV) at every corner, recorded by `make range` in docs/runs/ota1_range.txt; mod_test_dc at a tester common mode of vcm - 25 mV | met at every corner: 68.2 dB (vcmi - 50 mV, ff_hot) worst, range_ok 1; mod_test_dc met |
| R7 | test mode never ran on transistors | mod_test_cm (tsel = 0) and mod_test_dc (tsel = 1, 1/11 FS through 1 kohm) on the whole modulator at every corner | met at every corner: test_offset_mode 0, test_level_mode at most 0.000115 (limit 0.01), no wrong comparator decision |
| R8 | count crosses from CLK to sclk unsynchronised | logic bench and flow slack rows | not built yet (test logic and flow are pending) |
| R9 | stable range and overload recovery unknown | model DC sweep to +-1.1 FS and a transistor overload case at ss_cold, as make targets | not built yet (model and make targets are pending) |
| R10 | switch on-resistance checked at the wrong point | `make ron`: switch_ron at vcm, 1.08 V and ss_cold, and the largest value over vcm +- 0.2 V, recorded in docs/runs/switch_ron.txt | sampling gate 13.5 kohm (target 20), DAC gate 4.55 kohm (target 5), both largest at vcm; no gate boost needed |
| R11 | CI time not budgeted | the time of one modulator run at ss_cold, in the README | not met: mod_dc at ss_cold took 26.7 minutes in CI beside seven other simulations (20.8 beside two) against 8 core-minutes; CI took 49 minutes; the tries are in the note on the modulator run time |
| T1 | second test-mode reading with sclk stopped reads stale bits | logic bench reading two counts with sclk stopped between them | not built yet (test logic is pending) |
| T2 | sclk edge of the first sdo bit undefined | reading sequence in the test-logic description; logic bench reads the MSB on the falling edge after rising edge 3 | rule written; logic bench not built yet |
