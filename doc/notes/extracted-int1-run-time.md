# Modulator runs on the extracted int1 ran at half speed

Seen: the first sign-off run with int1's layout key (a clean clone of commit 2413420, ten
simulations on the 8 cores) took about 17 s a clock in every modulator run: mod_tt and mod_dc at
tt reached clock 64 after 18 minutes, mod_dc at ss_cold after 19.5, and mod_dc at ff_hot only
clock 27 after 18.4 minutes, with two tight reruns. At that pace a conversion takes over an hour
and the ff_hot runs come near the benches' 120-minute time-out. The run was stopped.

Cause: Magic's netlist of the drawn int1 holds one sg13_lv device a finger, because the layout
places each finger as a PCell of its own: 245 transistors (257 with the wider DAC gates),
dummies included, against 59 multi-finger devices in the schematic. Every PSP device is
evaluated at every time point, so the modulator went from about 300 devices to about 500. The
wiring capacitance (about 520 capacitors) adds little.

Fix: `layout/merge_fingers.py` joins the fingers that are in parallel (same model, length, finger
width, gate, bulk and diffusion nets) into one device with ng fingers, the width and the junction
areas summed at the net each belongs to, and leaves out the dummies, as LVS does. The models
configuration simulates that netlist (`extracted`), which signoff checks against the schematic;
`make netlist` writes it after `signoff extract`. On the merged netlist settle at ss_cold reads
620.35 ns against 621.5 on Magic's own, and noise 12.122 against 12.116 uVrms.

The same run then met the latch flip of the note on comparator latch flips at the strobe at the
falling CLK edge instead, with p1 still high: in mod_dc at ff_hot, clocks 23, 27, 29, 32, 36, 49,
54 and 58 each needed a tight rerun, at about four minutes a glitch with the rest of its piece.
Fix: the bulk of every run takes a step of 20 ps from 0.2 ns before to 2.5 ns after each CLK edge,
forced by breakpoints. Rerun from the state saved before clock 17, clocks 17 to 23 came out clean,
clock 23 included, in 74 s of CPU beside eight other simulations.
