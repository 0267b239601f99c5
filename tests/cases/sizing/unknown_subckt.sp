* kurtile runner case: a call of a subcircuit that the deck never defines
R1 in 0 1k
X1 in out kt_undefined_cell
.control
set num_threads=1
tran 5p 1n
meas tran vfin find v(in) at=0.5n
.endc
.end
