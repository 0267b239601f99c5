* a device whose drain is on op has no ad
.subckt no_ad VDD VSS CLK PHIC OUTP OUTN
X0 op on dp VSS sky130_fd_pr__nfet_01v8 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
C0 op VSS 4f
C1 on VSS 4f
C2 dp VSS 2f
C3 dn VSS 2f
C4 tail VSS 2f
C5 CLK VSS 5f
C6 PHIC VSS 2f
C7 OUTP VSS 1f
C8 OUTN VSS 1f
.ends no_ad
