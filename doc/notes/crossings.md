# Crossings: what failed and why

The crossings run (`make crossings`, recorded in the crossings record of the runs folder) took the
short benches of every block to twelve corners beyond the three of sign-off. Every row of the
specification held wherever its bench produced a figure. What missed:

## OTA1 swing at 85 C and 1.08 V

Seen: with the outputs at vcm - 0.34 V (0.20 V, the -1.7 FS end), xm6 is 51 to 73 mV inside
triode at every hot corner of low supply (ss_hot -51, ss_hot_bcs -72, sf_hot -63, fs_hot -58,
ff_hot_low -73 mV), and 7 to 16 mV above its vdss at the cold ones (ss_cold_bcs, sf_cold,
fs_cold). xm7 keeps 42 to 48 mV at the high output there.

Cause: the constant-gm bias raises OTA1's currents hot (ib1 5.1 uA at ss_hot against 4.05 at
ss_cold, 7.2 at ff_hot), so xm6 carries 10 to 14 uA at a 0.20 V output with its mobility at its
lowest; the trade between xm6's vdss and the room under vgs6 for the loads and cascodes is in the
note on OTA1 headroom. With xm6's vdss of about 0.26 V hot, OTA1 keeps 50 mV of margin only
above about 0.31 V, that is about +-0.23 V a side, 1.15 FS, at 1.08 V and 85 C.

Not mended: no sizing of xm6 met the target at both slow-cold and fast-hot corners. A second
stage whose current does not rise hot, or a level shift between the first stage and xm6, would;
it is open. The modulator runs at ss_cold and ff_hot do not cover this case. ota1_gain still
reads 66.2 to 70.3 dB at these corners, because its bench swings the outputs by 0.1 V only.

## OTA1 input range at sf_hot

Seen: ota1_range at sf_hot gave 57.2 dB with the input common mode at vcmi - 50 mV (row 60 dB),
and 69.0 dB at vcmi + 50 mV. The DC headroom bench puts the pair 9 mV inside triode there.

Cause: slow NMOS and fast PMOS at 85 C lift d1 (vgs6) and lower the pair's source
(vcmi - 50 mV plus a small |vgs2|), so the pair's vds is shortest at this corner.

Not mended: raising vcmi by about 40 mV (the bias block's divider) would give the pair that much
more room, and the tail, xm1, would keep at least 45 mV (its least is 85 mV, at ss_hot_bcs). It
moves every integrator figure, so it is left for a change with its own run at every corner.

## The gain benches' settling check

Seen: ota1_gain and ota1_range gave no figure at ss_hot and ff_cold_high, and ota1_range none at
ss_cold_bcs, failing their own check that the virtual grounds have settled. At ss_hot the input
delta moved by 0.87 then 1.26 uV a 100 ns (of 61 uV, the gain as measured 70.3 dB); at
ff_cold_high by +0.19 then -0.27 uV (of about 35 uV, 75.1 dB).

Cause: at ff_cold_high the steps change sign, the solver's jitter at a high gain, which the check
(a step over 0.5% of the delta must shrink geometrically) takes for a tail. At ss_hot the delta
drifts the same way in both steps. Run for 20 clocks in place of 12 (`--at nclk=20`), it still moves
by 1.16 then 0.74 uV a 100 ns at the end of phase 2 (69.9 dB as measured), so the drift repeats
within each phase rather than settling from clock to clock. Its cause is not found.

Fix, for the jitter: steps of opposite sign, each under 2% of the delta (0.17 dB), leave the
measured gain, in both benches. With it ota1_gain reads 75.05 dB at ff_cold_high, ota1_range passes
at ff_cold_high, ss_cold_bcs and tt_bcs, and the figures at tt, ss_cold and ff_hot are unchanged
(73.67 / 73.68 / 71.23 dB). ss_hot (both benches) and sf_hot (ota1_range) still fail: their steps
keep one sign.
