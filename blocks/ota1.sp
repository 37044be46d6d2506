.subckt ota1 vdd vss inp inn outp outn ib cmc vbcm cha chab chb chbb
* bias reference, unit 4u/1u = 1.25 uA
xm0 ib ib vdd vdd sg13_lv_pmos w=16u l=1u ng=4
* tail: 16 units, 20 uA at tt, ~16 uA at ss_cold (bias 4.05 uA) for slewing
xm1 tail ib vdd vdd sg13_lv_pmos w=64u l=1u ng=16
* pair: bulk to source for headroom at vcmi 0.3 v. the chopper moves its flicker to fs/2, so it is
* sized for gm and gate: 48u/2u keeps gm1 (folded thermal noise) and halves the gate on each
* virtual ground (beta 0.5 to ~0.6 in phase 2); 24u/2u settled no faster and folded 9% more noise
xm2a d1n ga tail tail sg13_lv_pmos w=48u l=2u ng=12
xm2b d1p gb tail tail sg13_lv_pmos w=48u l=2u ng=12

* input chopper: cha straight, chb crossed. nmos alone at the virtual grounds' 0.3 v; 1u/0.13u is
* by a hand estimate ~2 kohm at ss_cold against the pair's gate and under 1 fC of injection (not simulated)
xmcia ga cha inp vss sg13_lv_nmos w=1u l=0.13u
xmcib gb cha inn vss sg13_lv_nmos w=1u l=0.13u
xmcic gb chb inp vss sg13_lv_nmos w=1u l=0.13u
xmcid ga chb inn vss sg13_lv_nmos w=1u l=0.13u
* first-stage loads: 9 units of 8u/12u; l = 12u puts gm3 below gm1 (2.2 uV in band each; referred to
* the input, flicker goes as 1/l^2 at a fixed current, not with w), and 72u rather than 27u brings vdsat
* down so that load and cascode fit under vgs6 at ff_hot (27u sat in triode there)
xm3a s3n vbl vss vss sg13_lv_nmos w=72u l=12u ng=9
xm3b s3p vbl vss vss sg13_lv_nmos w=72u l=12u ng=9
* load cascodes, wide for low vdsat: the loads alone give only ~30 dB
xm4a d1n vbc s3n vss sg13_lv_nmos w=18u l=0.5u ng=9
xm4b d1p vbc s3p vss sg13_lv_nmos w=18u l=0.5u ng=9

* common-mode control: cmc up injects more into the first stage, so the outputs fall
* xm8, 4u/2u, sinks ~2.2 uA at cmc = vbcm; short, so cmc can still pull d1 up with the pair off
xm8 dcm cmc vss vss sg13_lv_nmos w=4u l=2u ng=2
* injectors: l = 8u for flicker (0.9 uV in band each); w/l 1.5 outpulls the loads after a power-up excursion
xm9 dcm dcm vdd vdd sg13_lv_pmos w=24u l=8u ng=2
xm9a d1n dcm vdd vdd sg13_lv_pmos w=12u l=8u ng=1
xm9b d1p dcm vdd vdd sg13_lv_pmos w=12u l=8u ng=1

* load gate at 1.25 uA: 8.25u against the loads' 72u sets them at the pair's half plus ~1.2 uA, what
* the injectors give at cmc = vbcm (a whole 8u unit left 1.6 uA to inject and ran OTA1 over 55 uA)
xm10 vbl ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xm11 vbl vbl vss vss sg13_lv_nmos w=8.25u l=12u ng=1
* cmc's nominal level: 2.25u against xm8's 4u, so that at cmc = vbcm the injectors give the ~1.1 uA
* a side the loads take beyond the pair's half (2u left the outputs 21 mV under vcm at tt, 2.25u 13)
xm15 vbcm ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xm16 vbcm vbcm vss vss sg13_lv_nmos w=2.25u l=2u ng=1
* cascode bias: 1.5 load units at 1.25 uA (2/3 density) put s3 ~30 mV above the load's vdsat at
* ff_hot and leave the cascode >= 42 mV at full swing; 1/3 density left the load in triode hot
xm12 vbc ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xm13 vbc vbc xbc vss sg13_lv_nmos w=2u l=0.5u ng=1
xm14 xbc xbc vss vss sg13_lv_nmos w=12u l=12u ng=3

* second stage: 10 uA a side; w/l 1.5 trades the loads' headroom hot against swing cold
xm6a outp e1n vss vss sg13_lv_nmos w=3u l=2u ng=1
xm6b outn e1p vss vss sg13_lv_nmos w=3u l=2u ng=1
xm7a outp ib vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xm7b outn ib vdd vdd sg13_lv_pmos w=32u l=1u ng=8

* miller: cc 3 pF a side, nulling resistor ~ 1.5/gm6
xcca za outp cap_cmim w=44.5u l=44.5u
xccb zb outn cap_cmim w=44.5u l=44.5u
xrza za e1n vss rppd w=0.5u l=30u
xrzb zb e1p vss rppd w=0.5u l=30u

* output chopper: between the first stage (d1) and the second stage's gates with the miller network,
* so the outputs and cc's charge never reverse at a toggle. d1 sits at vgs6, near mid rail, where
* one device alone is off at ss_cold: transmission gates
xmcoan e1n cha d1n vss sg13_lv_nmos w=2u l=0.13u
xmcoap e1n chab d1n vdd sg13_lv_pmos w=4u l=0.13u
xmcobn e1p cha d1p vss sg13_lv_nmos w=2u l=0.13u
xmcobp e1p chab d1p vdd sg13_lv_pmos w=4u l=0.13u
xmcocn e1p chb d1n vss sg13_lv_nmos w=2u l=0.13u
xmcocp e1p chbb d1n vdd sg13_lv_pmos w=4u l=0.13u
xmcodn e1n chb d1p vss sg13_lv_nmos w=2u l=0.13u
xmcodp e1n chbb d1p vdd sg13_lv_pmos w=4u l=0.13u
.ends
