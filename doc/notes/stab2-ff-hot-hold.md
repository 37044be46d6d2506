# stab2 at ff_hot: held operating point 0.12 V off the transient

Seen: at ff_hot the AC bench's operating point put OTA2's outputs 0.12 V away from the clocked
transient's, and the R3 check failed the bench.

Cause: hot junction leakage at cmc flows through the 2.5 Gohm hold resistor; the CMFB's gain turns
the few-mV error at cmc into 0.12 V at the outputs.

Fix: the cmc hold source is trimmed three times by the output common-mode error against the
transient; the two now agree within 5.3 mV.
