.subckt comparator vdd vss inp inn clk q qb

* strongarm: a1 falls when inp > inn
xm0 tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2  $ wide, so the pair keeps its vgs at vcm 0.54 v (ss_cold)
xm1 x1 inp tail vss sg13_lv_nmos w=4u l=0.3u ng=2  $ 3.6 mv sigma a device; the loop shapes this offset
xm2 x2 inn tail vss sg13_lv_nmos w=4u l=0.3u ng=2
xm3 a1 a2 x1 vss sg13_lv_nmos w=1u l=0.13u  $ short, for regeneration in about a nanosecond
xm4 a2 a1 x2 vss sg13_lv_nmos w=1u l=0.13u
xm5 a1 a2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm6 a2 a1 vdd vdd sg13_lv_pmos w=1u l=0.13u

* reset to vdd while clk is low; phase 2 leaves about 950 ns, so small
xm7 a1 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm8 a2 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm9 x1 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm10 x2 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* buffers: a1 and a2 see one small inverter each, the same load whatever the latch holds,
* so the last decision and the load on q leave no hysteresis
xm11 s1 a1 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ minimum: the only load on a1 besides the latch
xm12 s1 a1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm13 s2 a2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xm14 s2 a2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm15 b1 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ taper of about 2 to the latch gates
xm16 b1 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm17 b2 s2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm18 b2 s2 vdd vdd sg13_lv_pmos w=1u l=0.13u

* nand sr latch: b1 low sets q; holds d through phase 2
xm19 q b1 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ drives d's gates and wire, about 35 ff, in a nanosecond
xm20 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u
xm21 q qb n1 vss sg13_lv_nmos w=1u l=0.13u
xm22 n1 b1 vss vss sg13_lv_nmos w=1u l=0.13u
xm23 qb b2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm24 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u
xm25 qb q n2 vss sg13_lv_nmos w=1u l=0.13u
xm26 n2 b2 vss vss sg13_lv_nmos w=1u l=0.13u
.ends
