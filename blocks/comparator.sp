.subckt comparator vdd vss inp inn clk q qb

* tail: one switch, wide so the pair keeps its vgs at vcm 0.54 v
xm0 tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* pair: nmos, vgs ~ 0.54 v at ss_cold; 4u/0.3u for ~5 mv sigma, small kickback
xm1 x1 inp tail vss sg13_lv_nmos w=4u l=0.3u ng=2
xm2 x2 inn tail vss sg13_lv_nmos w=4u l=0.3u ng=2

* latch: a1 falls when inp > inn
xm3 a1 a2 x1 vss sg13_lv_nmos w=1u l=0.13u
xm4 a2 a1 x2 vss sg13_lv_nmos w=1u l=0.13u
xm5 a1 a2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm6 a2 a1 vdd vdd sg13_lv_pmos w=1u l=0.13u

* reset: all four nodes to vdd while clk is low
xm7 a1 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm8 a2 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm9 x1 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm10 x2 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* sr latch: nand pair, holds through phase 2
xm11 q a1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm12 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u
xm13 q a1 n1 vss sg13_lv_nmos w=1u l=0.13u
xm14 n1 qb vss vss sg13_lv_nmos w=1u l=0.13u
xm15 qb a2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm16 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u
xm17 qb a2 n2 vss sg13_lv_nmos w=1u l=0.13u
xm18 n2 q vss vss sg13_lv_nmos w=1u l=0.13u
.ends
