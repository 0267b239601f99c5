* OP and op, two nets that differ only in case
.subckt case_collision VDD VSS CLK PHIC OUTP OUTN
Cx OP VSS 0.5f
C0 op VSS 4f
C1 on VSS 4f
C2 dp VSS 2f
C3 dn VSS 2f
C4 tail VSS 2f
C5 CLK VSS 5f
C6 PHIC VSS 2f
C7 OUTP VSS 1f
C8 OUTN VSS 1f
.ends case_collision
