* OP 1.2 and ON 1.4 times their budget, OUTN heavier than OUTP
.subckt worst_on VDD VSS CLK PHIC OUTP OUTN
C0 op VSS 6f
C1 on VSS 7f
C2 dp VSS 2f
C3 dn VSS 2f
C4 tail VSS 2f
C5 CLK VSS 5f
C6 PHIC VSS 2f
C7 OUTP VSS 1f
C8 OUTN VSS 2f
.ends worst_on
