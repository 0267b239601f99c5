* a resistor whose piece names lie on two nets
.subckt resistor_two_nets VDD VSS CLK PHIC OUTP OUTN
R0 op__a_10_20n0 on__a_10_n20n0 25.0
Cx op__a_10_20n0 VSS 0.1f
Cy on__a_10_n20n0 VSS 0.1f
C0 op VSS 4f
C1 on VSS 4f
C2 dp VSS 2f
C3 dn VSS 2f
C4 tail VSS 2f
C5 CLK VSS 5f
C6 PHIC VSS 2f
C7 OUTP VSS 1f
C8 OUTN VSS 1f
.ends resistor_two_nets
