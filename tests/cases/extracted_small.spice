* kt_small, two devices and four capacitors, continuation lines included
.subckt kt_small A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1197
+ ps=1.41 w=0.42 l=0.15
X1 B G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7
+ as=0.2394 ps=2.82 w=0.42 l=0.15
C0 A B 1.5f
C1 A VSS 250a
C2 B
+ VSS 2.25e-15
C3 G VSS 0.001p
.ends kt_small
