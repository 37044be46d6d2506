failing_bench: a deck whose check fails after its simulation
.include blocks/bias.sp
r1 a 0 1k
v1 a 0 {vdd}
.control
op
echo "dc_gain_db = 70"
echo "failing_bench: the check failed"
quit 1
.endc
.end
