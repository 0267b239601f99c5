* kurtile runner case: a resistor line without its value, which ngspice ignores with a warning
V1 in 0 pulse(0 1 1n 1p 1p 5n 10n)
R1 in out
C1 out 0 1p
.control
set num_threads=1
tran 5p 4n
meas tran vfin find v(out) at=3n
.endc
.end
