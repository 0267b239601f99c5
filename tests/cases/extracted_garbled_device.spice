* kt_small with a garbled drain area
.subckt kt_small A B VSS
X0 A VSS B VSS sky130_fd_pr__nfet_01v8 ad=0.11.76 pd=1.4 as=0.1197 ps=1.41 w=0.42 l=0.15
.ends kt_small
