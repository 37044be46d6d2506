mod_test: test mode in transistors, inputs tied to common mode, then a 1/11 tester level
* the signal inputs stay at -1/2 of full scale to show that test mode isolates them; the tester
* level sits at the low end of the common-mode tolerance (vcm - 25 mV), the worse end for OTA1's input
.include blocks/sdm.sp
.param x=-0.5 xt={1/11} tcm=-25m test=1 tsel0=0 tsel1=1 tsel_t=509.5u nclk=512
.include benches/mod_common.inc
.end
