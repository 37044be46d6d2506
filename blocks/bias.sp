.subckt bias vdd vss ib1 ib2 vcmi

* beta multiplier
xmp1 vp vp vdd vdd sg13_lv_pmos w=4u l=2u ng=4
xmp2 vn vp vdd vdd sg13_lv_pmos w=4u l=2u ng=4
xmn1 vx vn vss vss sg13_lv_nmos w=16u l=4u ng=8
xmn1c vn vc vx vss sg13_lv_nmos w=16u l=1u ng=8
xmn2 vp vn rs vss sg13_lv_nmos w=64u l=4u ng=32
xr1 rs vss vss rppd w=0.5u l=82u

* start-up
xms1 su vss vdd vdd sg13_lv_pmos w=0.15u l=40u
xms2 su vn vss vss sg13_lv_nmos w=4u l=1u ng=4
xms3 vp su vss vss sg13_lv_nmos w=0.5u l=1u

* cascode gate
xmcp vc vp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
xmcn vc vc vss vss sg13_lv_nmos w=1u l=4u

* sinks
xmo1 c1 vn vss vss sg13_lv_nmos w=56u l=4u ng=28
xmo1c ib1 vc c1 vss sg13_lv_nmos w=56u l=1u ng=28
xmo2 c2 vn vss vss sg13_lv_nmos w=28u l=4u ng=14
xmo2c ib2 vc c2 vss sg13_lv_nmos w=28u l=1u ng=14

* vcmi: vdd/4 divider and follower
xrd1 vdd d3 vss rppd w=0.5u l=480u
xrd2 d3 d2 vss rppd w=0.5u l=480u
xrd3 d2 vdiv vss rppd w=0.5u l=480u
xrd4 vdiv vss vss rppd w=0.5u l=480u
xmb0 bt vp vdd vdd sg13_lv_pmos w=6u l=2u ng=6
xmb1 bd vdiv bt vdd sg13_lv_pmos w=4u l=1u ng=2
xmb2 vcmi vcmi bt vdd sg13_lv_pmos w=4u l=1u ng=2
xmb3 bd bd vss vss sg13_lv_nmos w=2u l=4u ng=2
xmb4 vcmi bd vss vss sg13_lv_nmos w=2u l=4u ng=2
xcd vcmi vss cap_cmim w=52u l=52u
.ends
