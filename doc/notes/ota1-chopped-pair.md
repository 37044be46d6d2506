# OTA1's pair behind the chopper

With the chopper moving the pair's flicker to fs/2, the pair is sized for gm and gate
capacitance. Settle and noise at the two extreme corners, on the schematic (signoff sim
--schematic, unchopped noise figures of the bench before its chopped estimate existed):

| pair a side | settle ss_cold | folded noise ff_hot | band ff_hot (unchopped) |
|---|---|---|---|
| 48u/4u (before) | 571 ns | about 9.5 uV | 8.4 uV |
| 24u/2u | 492 ns | 10.77 uV | 16.8 uV |
| 48u/2u (chosen) | 493 ns | 9.91 uV | 11.3 uV |

Both shorter pairs take about 80 ns off settling at ss_cold. The smaller one adds 9% to the folded
thermal term, which the chopper cannot remove, so 48u/2u is kept. Its chopped estimate on the
extracted int1 is 10.08 uVrms at tt (unchopped 14.51). At ff_hot the folded term alone leaves the
12 uV stretch close: about 9.9 uV folded and 6.55 uV sampling.
