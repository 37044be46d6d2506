# noise bench: the chopped transient stopped on a small timestep

Seen: with the chopper quads in OTA1 and the chopper running (chop = 1), the noise bench's clocked
transient stopped at tt with "timestep too small" 432 ns into clock 4 (p2d and dp rising), so the
levels for the holds were never measured. The chopper itself had alternated in every phase 2 up to
there.

Cause: the deck kept ngspice's default reltol (1e-3) with gear; the other int1 benches that run a
clocked transient already use 1e-4.

Fix: `reltol=1e-4` in the deck's options, as in those benches. The run takes about 20 s at tt.

At ss_cold on the extracted int1 the same transient stopped again with "timestep too small",
at 10.244 us, 1.3 ns after p2d starts to rise in clock 4 (clean-clone run of commit 458bc4b).
The transient's step bound went from 5 ns to 2 ns, with a 0.5 ns print step; the bench then ran
at ss_cold (9.40 uVrms chopped, 13.86 unchopped) and gave the same figures to four digits at tt and
ff_hot (10.08 and 11.49 uVrms).
