# ota1_gain: the held operating point sat on a rail

Seen: ota1_gain printed -91 dB at every corner, with OTA1's outputs at vdd.

Cause: the pair's gate leakage (0.1-0.3 nA) through the 1 Tohm holds moved the virtual grounds by
volts, and the node meant to hold cmc at the outputs' mean was a divider.

Fix: the holds are 100 Mohm for the op and AC runs only (1 Gohm on the output-sense pair, which would
otherwise load the outputs). A first op measures each hold's leakage shift, the held node's error
less that of the node its battery sits on, and removes it before the checked op. The held op now
agrees with the clocked transient within 0.4 mV.
