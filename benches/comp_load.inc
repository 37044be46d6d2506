* the comparator's load in sdm: q drives d, the clock generator's d inverter and dp gate, and
* the dout buffer
xlg1 vddl q vddl vddl sg13_lv_pmos w=0.6u l=0.13u
xlg2 0 q 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlg3 vddl q vddl vddl sg13_lv_pmos w=1.5u l=0.13u
xlg4 0 q 0 0 sg13_lv_nmos w=0.6u l=0.13u
xbn1 dbuf q 0 0 sg13_lv_nmos w=0.5u l=0.13u
xbp1 dbuf q vddl vddl sg13_lv_pmos w=1u l=0.13u
xbn2 dout dbuf 0 0 sg13_lv_nmos w=1u l=0.13u
xbp2 dout dbuf vddl vddl sg13_lv_pmos w=2u l=0.13u
xwd q 0 cparasitic c=15f
xwo dout 0 cparasitic c=50f
