* the common source node has a device but no capacitor
.subckt no_tail VDD VSS CLK PHIC OUTP OUTN
X0 tail CLK VSS VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
C0 op VSS 4f
C1 on VSS 4f
C2 dp VSS 2f
C3 dn VSS 2f
C4 CLK VSS 5f
C5 PHIC VSS 2f
C6 OUTP VSS 1f
C7 OUTN VSS 1f
.ends no_tail
