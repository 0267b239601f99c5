* kurtile runner case: an RC step whose output crosses half way at RC·ln2 = 0.693 ns after the step
V1 in 0 pulse(0 1 1n 1p 1p 5n 10n)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
tran 5p 4n
meas tran tcross when v(out)=0.5 rise=1
meas tran tnever when v(out)=2 rise=1
.endc
.end
