mod_tt: whole modulator in transistors, DC input of -1/2 of full scale
.include blocks/sdm.sp
.param x=-0.5 xt=0 tcm=0 test=0 tsel0=0 tsel1=0 tsel_t=1 nclk=256
.include benches/mod_common.inc
.end
