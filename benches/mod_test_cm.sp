mod_test_cm: test mode in transistors, tsel = 0: inputs tied to common mode
* the signal inputs stay at -1/2 of full scale to show that test mode isolates them
.include blocks/sdm.sp
.param x=-0.5 xt={1/11} tcm=-25m test=1 tsel0=0 tsel1=0 tsel_t=1 nclk=256
.include benches/mod_common.inc
.end
