# The chopped int1 redrawn mirror-symmetric

What changed: `layout/int1.py` draws the chopped OTA1 (input chopper quad beside the pair in a row
of its own, output chopper quad in the OTA rows beside the d1 nets) and draws the whole of int1
mirror-symmetric about its centre line. The design review's finding V2 (bp/bn 245/172 fF, d1n/d1p
62/84, outp/outn 233/208, vgp/vgn 200/217) asked each differential pair within 10% of its twin.

- Each net's twin and each device's mirror image come from the schematic: starting from the port
  pairs (outp/outn, inp/inn, tinp/tinn, vrefp/vrefn), two devices of one kind and size are twins
  where the known nets of one meet the twins of the other's. A resize needs no edit of the plan.
- Each row holds its left half, the self-symmetric bias devices on the axis, and the mirror image
  of the left half. Interleaved pairs (loads, cascodes, output sources, input pair) are split into
  two halves, each the mirror of the other with A for B, each half's letters chosen for the least
  centroid offset from its finger places (0 um for the pair and xm7, 0.7 um for the loads; 6.6 um
  for the cascodes, whose odd 9 fingers sit far from the axis).
- Two spines of trunks, mirrored: a net of one half has its trunk on its side, a shared net one
  on each side, each as near the axis as the rows it passes allow; the virtual grounds and the C1
  top plates are placed last, outside every trunk they run beside, so no clock track crosses them.
- A twin pair with terminals in both halves takes two tracks, low and high: the left twin runs low
  on the left and high on the right, its mirror image the reverse, joined on the axis by a jog one
  layer up (left twin) and two layers up (right twin). Each twin then sees what the other sees.
- The capacitor array's risers are mirrored too (the left riser of every column carries the vgp
  side), and the Miller and CMFB capacitors sit beside the array, one of each twin a side.

Symmetry (`make netlist`, Magic's extraction; total fF, ratio; the last column is as committed):

| pair | first mirrored cut | with crossovers | loads apart, trunks near |
|---|---|---|---|
| vgp/vgn | 212/203, 1.04 | 212/201, 1.06 | 177/166, 1.07 |
| tp/tn | 118/117, 1.01 | 117/114, 1.03 | 95/92, 1.04 |
| bp/bn | 226/279, 1.23 | 220/217, 1.01 | 183/180, 1.02 |
| outp/outn | 307/302, 1.02 | 315/298, 1.06 | 239/221, 1.08 |
| d1n/d1p | 141/159, 1.13 | 150/150, 1.00 | 114/114, 1.00 |
| e1n/e1p | 99/105, 1.06 | 97/97, 1.00 | 54/54, 1.00 |
| ga/gb | 114/96, 1.20 | 106/106, 1.00 | 82/82, 1.00 |
| za/zb | 57/58, 1.01 | 57/57, 1.00 | 35/35, 1.00 |
| s3n/s3p | 64/82, 1.28 | 81/81, 1.00 | 86/86, 1.00 |

vgp/vgn and outp/outn keep 7-8% in the capacitor channel, whose Metal4 tracks are not crossed over.

Failures met:

- The first mirrored cut ordered each row's tracks left nets, shared nets, right nets. The twins
  then had different neighbours (ga next to the tail tap, 68 against 44 fF; bp and bn each next to
  another reference) and four pairs missed 10%. Fix: the crossovers above.
- The first crossovers put each jog's horizontal half a track above its low track: an outer pair's
  jog came 0.15 um from the next pair's via pads (M3.b, M4.b). Fix: the horizontal runs along the
  low track, on the jog's own layer, so nested jogs stay a track apart.
- `klayout -zz -r` ends with status 0 on `raise SystemExit("message")` and prints nothing, so a
  plan that could not be drawn passed `make layout` silently and left no GDS. The script now
  writes its message to stderr and exits with status 1.
- With the loads (20 fingers of 12 um) in the OTA's nmos row, that row set both spines 275 um from
  the axis and every trunked net ran there: d1 150 fF a side (62/84 in the unchopped drawing),
  outp 315/298 (233/208), e1 97, the pair's gates 106. `settle` at ss_cold gave 631 ns (622
  before the chopper), and `stab1`, loaded with that wiring, gave ota1_pm 59.68 degrees at ff_hot,
  under its 60 (63.91 with the unchopped drawing's loads, which had none on e1 or the pair's
  gates). Fix: the loads in a row of their own at the bottom, and each trunk placed as near the
  axis as the rows it passes allow, outside the trunks placed before it where their spans
  overlap. d1 fell to 114 fF, outp to 239/221, e1 to 54, ga/gb to 82; ota1_pm at ff_hot 61.45
  degrees.

Result (`signoff run signoff/int1.toml`): DRC clean, LVS matched, the planted crossed-C2 fault caught
by LVS, int1_settle 472.9 ns at tt, 616.5 ns at ss_cold and 355.7 ns at ff_hot (limit 700; the
600 ns design target is still missed at ss_cold, by 16.5 ns). Wiring total 3081 fF.
