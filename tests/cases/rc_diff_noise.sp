rc noise known answer, differential: two 10 kohm, 1 pF halves must give 2kT/C
v1 in 0 dc 0 ac 1
r1 in outp 10k
c1 outp 0 1p
r2 in outn 10k
c2 outn 0 1p
.options temp=27 tnom=27
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
noise v(outp,outn) v1 dec 40 0.5 1e11
setplot noise1
wrdata rc_noise.txt onoise_spectrum
.endc
.end
