# noise bench: the held circuit found a second operating point

Seen: the first noise deck converged with OTA1's pair off and its outputs at vdd.

Causes: holds taken from the outputs through teraohm resistors are positive common-mode feedback,
and leakage (about 80 pA at the virtual grounds, 40 pA at cmc) moves a 1 Tohm hold by volts. The
node meant to hold cmc at the outputs' mean was a divider, not a mean. A `setplot` and an early
`save` list left `.noise` with no output.

Fix: the virtual grounds are held from their own output through 10 Gohm plus a battery
(differential) and from a source at their transient level through 1 Gohm (common mode); cmc through
1 Gohm from both outputs. Every hold is noiseless (`noisy=0`), so its value sets only loading; each
is trimmed until the held operating point matches the clocked transient within 20 mV, else the bench
fails. The in-band loop gain stays above 50 dB, so OTA1's noise still reaches C1 with gain 1.
