mod_test_dc: test mode in transistors, tsel = 1: a 1/11 tester level through 1 kohm
* tsel rises after power-up, 1 us before the first clock, from the offset setting; the signal
* inputs stay at -1/2 of full scale, and the tester level sits at the low end of the common-mode
* tolerance (vcm - 25 mV), the worse end for OTA1's input
.include blocks/sdm.sp
.param x=-0.5 xt={1/11} tcm=-25m test=1 tsel0=0 tsel1=1 tsel_t=9u nclk=256
.include benches/mod_common.inc
.end
