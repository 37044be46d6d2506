# Chopper divider oscillated in phase 2

The first cut of chopgen (blocks/clkgen.sp) fed the slave latch's hold gate from an inverter of
qb, which is q itself. With the slave closed in phase 2, the loop s, q, qb, sf had three
inversions and rang at about 2 GHz, so the int1 settle bench crawled (a 10 us run stopped after
ten minutes) and the chopper phases toggled through every phase 2.

Fix: the hold inverter (xmi5) takes q, so sf is the complement of q and the held loop has two
inversions. The settle bench then ran in 20 s at tt, and the chopper toggles once a clock, between
1381 and 1385 ns of the bench's clock, after p2d falls.
