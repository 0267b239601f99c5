* OP 6 fF (1.2 times its budget) and DP 3.9 fF (1.3 times its budget)
.subckt worst_dp VDD VSS CLK PHIC OUTP OUTN
C0 op VSS 6f
C1 on VSS 4f
C2 dp VSS 3.9f
C3 dn VSS 2f
C4 tail VSS 2f
C5 CLK VSS 5f
C6 PHIC VSS 2f
C7 OUTP VSS 1f
C8 OUTN VSS 1f
.ends worst_dp
