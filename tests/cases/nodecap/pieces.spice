* R and C extraction: op and on in pieces, a capacitor between two pieces of op, a coupling capacitor
.subckt pieces VDD VSS CLK PHIC OUTP OUTN
X0 op__a_10_20t1 on__a_10_n20t2 dp__a_40_20t0 VSS__label0xt1 sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.1 ps=1.2 w=0.5 l=0.15
R0 op__a_10_20n0 op__a_10_20t1 12.5
R1 op__a_10_20n0 op 8.25
R2 on__a_10_n20n0 on__a_10_n20t2 12.5
R3 VSS VSS__label0xt1 3.1
R4 VSS VSS__label0xt2 3.1
C0 op__a_10_20n0 VSS__label0xt2 1.5f
C1 op__a_10_20t1 VSS 1f
C2 op VDD__label1xt0 0.5f
C3 op__a_10_20n0 op__a_10_20t1 7f
C4 op__a_10_20t1 on__a_10_n20n0 0.25f
C5 on__a_10_n20n0 VSS__label0xt1 2f
C6 dp__a_40_20t0 VSS 2f
C7 dn VSS 2f
C8 tail VSS 2f
C9 CLK__label71xt0 VSS 2.5f
C10 CLK VSS__label0xt2 2.5f
C11 PHIC VSS 2f
C12 OUTP VSS 1f
C13 OUTN VSS 1f
.ends pieces
