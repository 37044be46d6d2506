.subckt ota2 vdd vss inp inn outp outn ib cmc vbcm
* bias reference, unit 4u/1u = 1.25 uA as in ota1; 2.5 uA from ib2
xm0 ib ib vdd vdd sg13_lv_pmos w=8u l=1u ng=2
* tail: 4 units, 5 ua; 2.5 ua a side slews cc 0.75 pf at 3.3 v/us
xm1 tail ib vdd vdd sg13_lv_pmos w=16u l=1u ng=4
* pair: bulk to source for headroom at vcmi 0.3 v
xm2a d1n inp tail tail sg13_lv_pmos w=8u l=2u ng=2
xm2b d1p inn tail tail sg13_lv_pmos w=8u l=2u ng=2
* first-stage loads: 5 replica units of 0.75u/4u at 0.625 ua
xm3a s3n vbcm vss vss sg13_lv_nmos w=3.75u l=4u ng=5
xm3b s3p vbcm vss vss sg13_lv_nmos w=3.75u l=4u ng=5
* load cascodes
xm4a d1n vbc s3n vss sg13_lv_nmos w=2.5u l=0.5u ng=5
xm4b d1p vbc s3p vss sg13_lv_nmos w=2.5u l=0.5u ng=5
* common-mode control: cmc up injects more into the first stage, so the output falls
xm8 dcm cmc vss vss sg13_lv_nmos w=0.75u l=4u ng=1
xm9 dcm dcm vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xm9a d1n dcm vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xm9b d1p dcm vdd vdd sg13_lv_pmos w=2u l=2u ng=1
* replica of cmc's nominal level and of the load gates, half unit
xm10 vbcm ib vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xm11 vbcm vbcm vss vss sg13_lv_nmos w=0.75u l=4u ng=1
* cascode bias, half unit
xm12 vbc ib vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xm13 vbc vbc xbc vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xm14 xbc xbc vss vss sg13_lv_nmos w=1.5u l=4u ng=2
* second stage: 2.5 ua a side
xm6a outp d1n vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xm6b outn d1p vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xm7a outp ib vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xm7b outn ib vdd vdd sg13_lv_pmos w=8u l=1u ng=2
* miller: cc 0.75 pf a side, so that int2 settles 15% inside its 700 ns at ss_cold (1 pf took 644 ns);
* rz ~ 91 kohm puts the zero past the ugf for pm >= 69 deg at ff_hot (73 kohm left 65 deg)
xcca za outp cap_cmim w=22.5u l=22.5u
xccb zb outn cap_cmim w=22.5u l=22.5u
xrza za d1n vss rppd w=0.5u l=175u
xrzb zb d1p vss rppd w=0.5u l=175u
.ends
