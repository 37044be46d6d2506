# Drawn int1 settles slower than its 600 ns design target at ss_cold

Seen: `settle` on the extracted int1 (drawn by `layout/int1.py`, LVS-matched against a copy of the
schematic without its estimated wire loads) gave 607 ns at tt and 669 ns at ss_cold in the first
cut, against 432 and 566 ns on the schematic; the limit is 700 ns, the design target 600 ns.

Cause: the wiring capacitance was about ten times the schematic's 20 fF estimates: 244 fF on each
virtual ground (79 fF of it between vgp and vgn), 266 fF on each first-stage output d1n/d1p (122 fF
between them) and 310-350 fF on each output (102 fF between outp and outn). The tracks of each
channel and the trunks of the spine were in name order, so each differential pair ran side by side
over whole rows, 0.36 um apart.

Fix: tracks and trunks are ordered with the n nets on one side and the p nets on the other, and
the pitches widened (gate and drain tracks 1.0 um, trunks 1.4 um, capacitor channel 2.0 um); the
load row now starts with the second stage, the nulling resistors and the cascodes next to the
spine, and the ota's pmos row with the injectors and the output sources, so that d1n, d1p, outp
and outn run short. The couplings fell to 28 fF (vgp-vgn), 1 fF (d1n-d1p) and 8 fF (outp-outn);
d1n/d1p carry 62/84 fF, vgp/vgn 200/218 fF, outp/outn 233/208 fF, and the wiring total fell from
3311 to 2504 fF. `signoff run signoff/int1.toml` (settle on the extracted netlist) then gave
480 ns at tt, 622 ns at ss_cold (308 ns of it slewing, on one sim run) and 365 ns at ff_hot: the
limit holds with 11% margin at ss_cold; the 600 ns target is still missed there by 22 ns.

Where the rest goes (ss_cold, `signoff sim` of settle with the project's own copy of the extracted
netlist, not committed): without the wiring capacitance on vgp and vgn it settles in 610 ns, without
that on outp and outn in 601 ns; the schematic gives 566 ns. Much of outp's and outn's is the
bottom plates of C2 and the Miller capacitors over the substrate, which the drawing cannot avoid
with the top plates on the virtual grounds and za, zb.

Open: the load row is still 450 um long (each of its 20 fingers is 12 um long), and vgn runs
beside the pair's tap strip (54 fF to the tail, vgp 35 fF). A two-row pair and load, and the
pair's gate tracks shielded from the tap, are the next steps.
