rc noise known answer: 10 kohm and 1 pF at 300.15 K must give kT/C
v1 in 0 dc 0 ac 1
r1 in out 10k
c1 out 0 1p
.options temp=27 tnom=27
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
noise v(out) v1 dec 40 0.5 1e11
setplot noise1
wrdata rc_noise.txt onoise_spectrum
.endc
.end
