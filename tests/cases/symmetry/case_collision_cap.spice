* case_collision_cap, a capacitor on op beside the capacitors on OP
.subckt case_collision_cap OP ON INP INN CLK VDD VSS
X0 DP INP TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.2175 pd=2.58 as=0.2175 ps=2.58 w=1.5 l=0.15
X1 DN INN TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.2175 pd=2.58 as=0.2175 ps=2.58 w=1.5 l=0.15
X2 OP ON DP VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.84 l=0.15
X3 ON OP DN VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.84 l=0.15
X4 OP ON VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.84 l=0.15
X5 ON OP VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.84 l=0.15
X6 OP CLK VDD VDD sky130_fd_pr__pfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15
X7 ON CLK VDD VDD sky130_fd_pr__pfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15
X8 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2175 pd=2.58 as=0.2175 ps=2.58 w=1.5 l=0.15
C0 OP ON 1.2345e-15
C1 OP VSS 2.3456e-15
C2 ON VSS 2.3456e-15
C3 OP VDD 8.765e-16
C4 ON VDD 8.765e-16
C5 OP DP 1.234e-16
C6 ON DN 1.234e-16
C7 DP DN 5.432e-16
C8 DP VSS 1.8765e-15
C9 DN VSS 1.8765e-15
C10 DP TAIL 6.543e-16
C11 DN TAIL 6.543e-16
C12 CLK VSS 3.21e-16
C13 op VSS 1e-17
.ends case_collision_cap
