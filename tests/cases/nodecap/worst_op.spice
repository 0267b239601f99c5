* OP 1.4 and ON 1.2 times their budget, OUTP heavier than OUTN
.subckt worst_op VDD VSS CLK PHIC OUTP OUTN
C0 op VSS 7f
C1 on VSS 6f
C2 dp VSS 2f
C3 dn VSS 2f
C4 tail VSS 2f
C5 CLK VSS 5f
C6 PHIC VSS 2f
C7 OUTP VSS 2f
C8 OUTN VSS 1f
.ends worst_op
