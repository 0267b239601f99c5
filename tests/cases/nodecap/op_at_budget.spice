* op wiring exactly its 5 fF budget from two capacitors whose float sum lies above 5
.subckt op_at_budget VDD VSS CLK PHIC OUTP OUTN
Cx op VDD 0.3f
C0 op VSS 4.7f
C1 on VSS 4f
C2 dp VSS 2f
C3 dn VSS 2f
C4 tail VSS 2f
C5 CLK VSS 5f
C6 PHIC VSS 2f
C7 OUTP VSS 1f
C8 OUTN VSS 1f
.ends op_at_budget
