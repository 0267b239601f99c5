* a net in pieces, as R and C extraction writes it (written for the reader's tests)
.subckt kt_pieces A B VSS
X0 A__a_1_2t3 B__label1xt2 VSS__label0xt1 VSS__label0xt1 sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.2 ps=1.4 w=0.42 l=0.15
X1 A__a_1_2t4 B__label1xt2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=1.2 as=0.05 ps=1.4 w=0.42 l=0.15
C0 A__a_1_2t3 VSS 1.5f
C1 A__a_1_2t4 VSS 0.5f
C2 A__a_1_2t3 A__a_1_2t4 9f
C3 A__a_1_2t4 B__label1xt2 0.25f
R0 A__a_1_2t3 A__a_1_2t4 12.5
.ends kt_pieces
