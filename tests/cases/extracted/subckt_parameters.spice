* subckt_parameters, a subcircuit line with a parameter
.subckt subckt_parameters A B G VSS scale=2
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1197 ps=1.41 w=0.42 l=0.15
.ends subckt_parameters
