* no_on, latch output ON absent
.subckt no_on OP INP INN CLK VDD VSS
X0 DP INP TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.2175 pd=2.58 as=0.2175 ps=2.58 w=1.5 l=0.15
X1 DN INN TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.2175 pd=2.58 as=0.2175 ps=2.58 w=1.5 l=0.15
X2 OP OP DP VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.84 l=0.15
X4 OP OP VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.84 l=0.15
X6 OP CLK VDD VDD sky130_fd_pr__pfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15
X8 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2175 pd=2.58 as=0.2175 ps=2.58 w=1.5 l=0.15
C0 OP VSS 2.3456e-15
C1 OP VDD 8.765e-16
C2 DP DN 5.432e-16
C3 DP VSS 1.8765e-15
C4 DN VSS 1.8765e-15
C5 DP TAIL 6.543e-16
C6 DN TAIL 6.543e-16
C7 CLK VSS 3.21e-16
.ends no_on
