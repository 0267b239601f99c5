* devices on the nodes with unequal drain and source, and one off them whose model is not read
.subckt hand_device VDD VSS CLK PHIC OUTP OUTN
X0 op on dp VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.1 ps=1.2 w=0.5 l=0.15
X1 on CLK VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15 nf=2 m=2
X2 VSS PHIC tail VSS sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.6 as=0 ps=0 w=1 l=0.18
X3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.15 pd=1.6 as=0.15 ps=1.6 w=1 l=0.15
C0 op VSS 4f
C1 on VSS 4f
C2 dp VSS 2f
C3 dn VSS 2f
C4 tail VSS 2f
C5 CLK VSS 5f
C6 PHIC VSS 2f
C7 OUTP VSS 1f
C8 OUTN VSS 1f
.ends hand_device
