* kurtile runner case: a printed measure whose value is not a number
V1 in 0 1
R1 in 0 1k
.control
set num_threads=1
tran 5p 1n
echo "vout = 1.2.3"
.endc
.end
