* repeated_parameter, a device with ad given twice
.subckt repeated_parameter A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1197 ps=1.41 w=0.42 l=0.15 ad=0.2
.ends repeated_parameter
