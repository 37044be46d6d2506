.subckt ota1 vdd vss inp inn outp outn ib cmc vbcm
* bias reference, unit 4u/1u = 1.25 uA
xm0 ib ib vdd vdd sg13_lv_pmos w=16u l=1u ng=4
* tail: 16 units, 20 uA, ~17 uA at ss_cold for slewing
xm1 tail ib vdd vdd sg13_lv_pmos w=64u l=1u ng=16
* pair: bulk to source for headroom at vcmi 0.3 V; wl 72 um2 for offset and flicker
* l = 3u: the pair's own gds sets the first-stage gain
xm2a d1n inp tail tail sg13_lv_pmos w=24u l=3u ng=6
xm2b d1p inn tail tail sg13_lv_pmos w=24u l=3u ng=6
* first-stage loads: long, low gm, 9 replica units of 1.5u/4u
xm3a s3n vbcm vss vss sg13_lv_nmos w=13.5u l=4u ng=9
xm3b s3p vbcm vss vss sg13_lv_nmos w=13.5u l=4u ng=9
* load cascodes, wide for low vdsat: the loads alone give only ~30 dB
xm4a d1n vbc s3n vss sg13_lv_nmos w=18u l=0.5u ng=9
xm4b d1p vbc s3p vss sg13_lv_nmos w=18u l=0.5u ng=9

* common-mode control: cmc up injects more into the first stage, so the outputs fall
xm8 dcm cmc vss vss sg13_lv_nmos w=3u l=4u ng=2
xm9 dcm dcm vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xm9a d1n dcm vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xm9b d1p dcm vdd vdd sg13_lv_pmos w=4u l=2u ng=1

* replica of cmc's nominal level and of the load gates
xm10 vbcm ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xm11 vbcm vbcm vss vss sg13_lv_nmos w=1.5u l=4u ng=1
* cascode bias: a load unit at 1/3 density keeps the load just above vdsat
xm12 vbc ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xm13 vbc vbc xbc vss sg13_lv_nmos w=2u l=0.5u ng=1
xm14 xbc xbc vss vss sg13_lv_nmos w=4.5u l=4u ng=3

* second stage: 10 uA a side; w/l 1.5 trades the loads' headroom hot against swing cold
xm6a outp d1n vss vss sg13_lv_nmos w=3u l=2u ng=1
xm6b outn d1p vss vss sg13_lv_nmos w=3u l=2u ng=1
xm7a outp ib vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xm7b outn ib vdd vdd sg13_lv_pmos w=32u l=1u ng=8

* miller: cc 3 pF a side, nulling resistor ~ 1.5/gm6
xcca za outp cap_cmim w=44.5u l=44.5u
xccb zb outn cap_cmim w=44.5u l=44.5u
xrza za d1n vss rppd w=0.5u l=30u
xrzb zb d1p vss rppd w=0.5u l=30u
.ends
