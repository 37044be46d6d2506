# The drawn int1 cannot match its schematic while the estimated wire loads stay in it

Seen: with `layout/int1.py` drawing every kit device of int1, ota1 and cmfb, LVS of
`signoff/int1.toml` fails before any comparison: "the schematic holds ideal elements, which can't
be drawn: xnet/xcpvgp, xnet/xcpvgn, xnet/xcpoutp, xnet/xcpoutn, xnet/xcpbp and 1 more".

Cause: the six `cparasitic` cards of int1net (20 fF each on vgp, vgn, outp, outn, bp, bn) are
ideal capacitors in the kit's subcircuit. The architecture (the drawn first integrator) says the
drawn int1 loses them and takes the extracted capacitance instead; the schematic still holds them.

Fix: remove the six cards from int1's schematic when its layout key goes in. With a copy of the
schematic without them (made in the build folder, never committed), DRC and LVS pass: all 91
devices and 27 ports match, and the planted layout fault is caught. Until the cards go, LVS, the
extraction, the int1_settle row on the extracted netlist and the layout fault all fail on
`signoff/int1.toml` as committed.
