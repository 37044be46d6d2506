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

* nand sr latch, holds d through phase 2. a1 and a2 gate the bottom nmos, whose source is vss,
* so each sees the same load whatever the latch holds (no hysteresis from the last decision)
xm11 q a1 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ drives d's gates and wire, about 30 ff, in a nanosecond
xm12 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u
xm13 q qb n1 vss sg13_lv_nmos w=1u l=0.13u
xm14 n1 a1 vss vss sg13_lv_nmos w=1u l=0.13u
xm15 qb a2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm16 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u
xm17 qb q n2 vss sg13_lv_nmos w=1u l=0.13u
xm18 n2 a2 vss vss sg13_lv_nmos w=1u l=0.13u
.ends
