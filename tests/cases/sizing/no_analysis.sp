* kurtile runner case: a deck that prints a value and quits before any analysis
V1 in 0 1
R1 in 0 1k
.control
set num_threads=1
echo "vout = 1.0"
quit
.endc
.end
