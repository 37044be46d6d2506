mod_dc: whole modulator in transistors, DC input of 1/11 of full scale
.include blocks/sdm.sp
.param x={1/11} xt=0 tcm=0 test=0 tsel0=0 tsel1=0 tsel_t=1 nclk=256
.include benches/mod_common.inc
.end
