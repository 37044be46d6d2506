.subckt clkgen vdd vss clk d test tsel p1 p1b p2 p2b p1d p1db sin sinb scm scmb st stb dp dpb dn dnb
+ chop cha chab chb chbb

* input buffers, minimum size
xmi1n ckb clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xmi1p ckb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ twice the nmos, for equal edges
xmi2n ck ckb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmi2p ck ckb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmi3n testb test vss vss sg13_lv_nmos w=0.3u l=0.13u
xmi3p testb test vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmi4n tselb tsel vss vss sg13_lv_nmos w=0.3u l=0.13u
xmi4p tselb tsel vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmi5n db d vss vss sg13_lv_nmos w=0.3u l=0.13u
xmi5p db d vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* cross-coupled nor pair, each held off by the other's delayed phase
xmn1na r1 ckb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn1nb r1 f2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn1pa n1s ckb vdd vdd sg13_lv_pmos w=1u l=0.13u  $ two in series: wider than the pull-downs
xmn1pb r1 f2 n1s vdd sg13_lv_pmos w=1u l=0.13u
xmn2na r2 ck vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn2nb r2 f1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn2pa n2s ck vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn2pb r2 f1 n2s vdd sg13_lv_pmos w=1u l=0.13u

* early phases
xmb1an r1b r1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xmb1ap r1b r1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u  $ taper of about 2 to the output stage
xmb1pn p1 r1b vss vss sg13_lv_nmos w=1u l=0.13u
xmb1pp p1 r1b vdd vdd sg13_lv_pmos w=2.5u l=0.13u  $ about 150 ff of switch gates and wire in 1 ns
xmb1nn p1b r1 vss vss sg13_lv_nmos w=1u l=0.13u
xmb1np p1b r1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xmb2an r2b r2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xmb2ap r2b r2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmb2pn p2 r2b vss vss sg13_lv_nmos w=1u l=0.13u
xmb2pp p2 r2b vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xmb2nn p2b r2 vss vss sg13_lv_nmos w=1u l=0.13u
xmb2np p2b r2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u

* delay to the bottom-plate phases: four slow inverters set the early switch to 4-5 ns
xmd10n e1a r1 vss vss sg13_lv_nmos w=0.3u l=1.5u  $ long channel sets the delay, not the load
xmd10p e1a r1 vdd vdd sg13_lv_pmos w=0.6u l=1.5u
xmd11n e1b e1a vss vss sg13_lv_nmos w=0.3u l=1.5u
xmd11p e1b e1a vdd vdd sg13_lv_pmos w=0.6u l=1.5u
xmd12n e1c e1b vss vss sg13_lv_nmos w=0.3u l=1.5u
xmd12p e1c e1b vdd vdd sg13_lv_pmos w=0.6u l=1.5u
xmd13n e1 e1c vss vss sg13_lv_nmos w=0.3u l=1.5u
xmd13p e1 e1c vdd vdd sg13_lv_pmos w=0.6u l=1.5u
xmd20n e2a r2 vss vss sg13_lv_nmos w=0.3u l=1.5u
xmd20p e2a r2 vdd vdd sg13_lv_pmos w=0.6u l=1.5u
xmd21n e2b e2a vss vss sg13_lv_nmos w=0.3u l=1.5u
xmd21p e2b e2a vdd vdd sg13_lv_pmos w=0.6u l=1.5u
xmd22n e2c e2b vss vss sg13_lv_nmos w=0.3u l=1.5u
xmd22p e2c e2b vdd vdd sg13_lv_pmos w=0.6u l=1.5u
xmd23n e2 e2c vss vss sg13_lv_nmos w=0.3u l=1.5u
xmd23p e2 e2c vdd vdd sg13_lv_pmos w=0.6u l=1.5u

* delayed phases and their gated copies
xmg1n0 g1s0 vdd vss vss sg13_lv_nmos w=0.6u l=0.13u  $ tied on: p1d takes the same gate delay as sin, scm, st
xmg1n1 p1db e1 g1s0 vss sg13_lv_nmos w=0.6u l=0.13u
xmg1p0 p1db e1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmg1p1 p1db vdd vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmg1in p1d p1db vss vss sg13_lv_nmos w=0.6u l=0.13u
xmg1ip p1d p1db vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmg2n0 g2s0 testb vss vss sg13_lv_nmos w=0.6u l=0.13u
xmg2n1 sinb e1 g2s0 vss sg13_lv_nmos w=0.6u l=0.13u
xmg2p0 sinb e1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmg2p1 sinb testb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmg2in sin sinb vss vss sg13_lv_nmos w=0.6u l=0.13u
xmg2ip sin sinb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmg3n0 g3s0 tselb vss vss sg13_lv_nmos w=0.6u l=0.13u
xmg3n1 g3s1 test g3s0 vss sg13_lv_nmos w=0.6u l=0.13u
xmg3n2 scmb e1 g3s1 vss sg13_lv_nmos w=0.6u l=0.13u
xmg3p0 scmb e1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmg3p1 scmb test vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmg3p2 scmb tselb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmg3in scm scmb vss vss sg13_lv_nmos w=0.6u l=0.13u
xmg3ip scm scmb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmg4n0 g4s0 tsel vss vss sg13_lv_nmos w=0.6u l=0.13u
xmg4n1 g4s1 test g4s0 vss sg13_lv_nmos w=0.6u l=0.13u
xmg4n2 stb e1 g4s1 vss sg13_lv_nmos w=0.6u l=0.13u
xmg4p0 stb e1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmg4p1 stb test vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmg4p2 stb tsel vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmg4in st stb vss vss sg13_lv_nmos w=0.6u l=0.13u
xmg4ip st stb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmg5n0 g5s0 vdd vss vss sg13_lv_nmos w=0.6u l=0.13u
xmg5n1 p2db e2 g5s0 vss sg13_lv_nmos w=0.6u l=0.13u
xmg5p0 p2db e2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmg5p1 p2db vdd vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmg5in p2d p2db vss vss sg13_lv_nmos w=0.6u l=0.13u
xmg5ip p2d p2db vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmg6n0 g6s0 d vss vss sg13_lv_nmos w=0.6u l=0.13u
xmg6n1 dpb e2 g6s0 vss sg13_lv_nmos w=0.6u l=0.13u
xmg6p0 dpb e2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u  $ one size for all gates: the dac gates, about 100 ff, in 1 ns
xmg6p1 dpb d vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmg6in dp dpb vss vss sg13_lv_nmos w=0.6u l=0.13u
xmg6ip dp dpb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmg7n0 g7s0 db vss vss sg13_lv_nmos w=0.6u l=0.13u
xmg7n1 dnb e2 g7s0 vss sg13_lv_nmos w=0.6u l=0.13u
xmg7p0 dnb e2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmg7p1 dnb db vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmg7in dn dnb vss vss sg13_lv_nmos w=0.6u l=0.13u
xmg7ip dn dnb vdd vdd sg13_lv_pmos w=1.5u l=0.13u

* non-overlap delay, from the delayed phase pins back to the nor pair: a 13-16 ns gap
xmf10n f1a p1d vss vss sg13_lv_nmos w=0.3u l=3u  $ long channel: a few ns a stage at every corner
xmf10p f1a p1d vdd vdd sg13_lv_pmos w=0.6u l=3u
xmf11n f1b f1a vss vss sg13_lv_nmos w=0.3u l=3u
xmf11p f1b f1a vdd vdd sg13_lv_pmos w=0.6u l=3u
xmf12n f1c f1b vss vss sg13_lv_nmos w=0.3u l=3u
xmf12p f1c f1b vdd vdd sg13_lv_pmos w=0.6u l=3u
xmf13n f1 f1c vss vss sg13_lv_nmos w=0.3u l=3u
xmf13p f1 f1c vdd vdd sg13_lv_pmos w=0.6u l=3u
xmf20n f2a p2d vss vss sg13_lv_nmos w=0.3u l=3u
xmf20p f2a p2d vdd vdd sg13_lv_pmos w=0.6u l=3u
xmf21n f2b f2a vss vss sg13_lv_nmos w=0.3u l=3u
xmf21p f2b f2a vdd vdd sg13_lv_pmos w=0.6u l=3u
xmf22n f2c f2b vss vss sg13_lv_nmos w=0.3u l=3u
xmf22p f2c f2b vdd vdd sg13_lv_pmos w=0.6u l=3u
xmf23n f2 f2c vss vss sg13_lv_nmos w=0.3u l=3u
xmf23p f2 f2c vdd vdd sg13_lv_pmos w=0.6u l=3u

* chopper phases, toggling once a clock after p2d falls
xchop vdd vss p2d p2db chop cha chab chb chbb chopgen
.ends

* divide by two on p2d's falling edge, then break-before-make phases for int1's chopper quads; the
* whole toggle fits between p2d falling and p1 rising. chop low holds the straight state (cha)
.subckt chopgen vdd vss p2d p2db chop cha chab chb chbb
xmr1n rst chop vss vss sg13_lv_nmos w=0.3u l=0.13u
xmr1p rst chop vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* master, open while p2d is high
xmt1n m p2d qb vss sg13_lv_nmos w=0.3u l=0.13u
xmt1p m p2db qb vdd sg13_lv_pmos w=0.6u l=0.13u
xmi1n mb m vss vss sg13_lv_nmos w=0.3u l=0.13u
xmi1p mb m vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmi2n mf mb vss vss sg13_lv_nmos w=0.3u l=0.5u  $ long: the feedback yields to the open gate
xmi2p mf mb vdd vdd sg13_lv_pmos w=0.6u l=0.5u
xmt2n m p2db mf vss sg13_lv_nmos w=0.3u l=0.13u
xmt2p m p2d mf vdd sg13_lv_pmos w=0.6u l=0.13u

* slave, open while p2d is low; its nor clears q while chop is low
xmt3n s p2db mb vss sg13_lv_nmos w=0.3u l=0.13u
xmt3p s p2d mb vdd sg13_lv_pmos w=0.6u l=0.13u
xmn3na q s vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn3nb q rst vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn3pa n3s rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmn3pb q s n3s vdd sg13_lv_pmos w=1.2u l=0.13u
xmi4n qb q vss vss sg13_lv_nmos w=0.3u l=0.13u
xmi4p qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmi5n sf q vss vss sg13_lv_nmos w=0.3u l=0.5u
xmi5p sf q vdd vdd sg13_lv_pmos w=0.6u l=0.5u
xmt4n s p2d sf vss sg13_lv_nmos w=0.3u l=0.13u
xmt4p s p2db sf vdd sg13_lv_pmos w=0.6u l=0.13u

* break before make: each side's nor waits for the other side's phase, delayed, to fall
xmnan na q vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnbn na fb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnap nas q vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmnbp na fb nas vdd sg13_lv_pmos w=1.2u l=0.13u
xmncn nb qb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmndn nb fa vss vss sg13_lv_nmos w=0.3u l=0.13u
xmncp nbs qb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmndp nb fa nbs vdd sg13_lv_pmos w=1.2u l=0.13u

* drivers: 8 switch gates of under 10 ff each and wire a phase
xmoan chab na vss vss sg13_lv_nmos w=0.5u l=0.13u
xmoap chab na vdd vdd sg13_lv_pmos w=1u l=0.13u
xmobn cha chab vss vss sg13_lv_nmos w=0.5u l=0.13u
xmobp cha chab vdd vdd sg13_lv_pmos w=1u l=0.13u
xmocn chbb nb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmocp chbb nb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmodn chb chbb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmodp chb chbb vdd vdd sg13_lv_pmos w=1u l=0.13u

* the gap: two long-channel inverters from each phase back to the other side's nor
xmfa1n fa1 cha vss vss sg13_lv_nmos w=0.3u l=1.5u  $ 1.64 ns break-before-make at ff_hot (clkgen bench); l=1u gave 0.90
xmfa1p fa1 cha vdd vdd sg13_lv_pmos w=0.6u l=1.5u
xmfa2n fa fa1 vss vss sg13_lv_nmos w=0.3u l=1.5u
xmfa2p fa fa1 vdd vdd sg13_lv_pmos w=0.6u l=1.5u
xmfb1n fb1 chb vss vss sg13_lv_nmos w=0.3u l=1.5u
xmfb1p fb1 chb vdd vdd sg13_lv_pmos w=0.6u l=1.5u
xmfb2n fb fb1 vss vss sg13_lv_nmos w=0.3u l=1.5u
xmfb2p fb fb1 vdd vdd sg13_lv_pmos w=0.6u l=1.5u
.ends
