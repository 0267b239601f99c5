* PHIC wiring 2.999 fF, just under its 3 fF budget
.subckt phic_under VDD VSS CLK PHIC OUTP OUTN
C0 op VSS 4f
C1 on VSS 4f
C2 dp VSS 2f
C3 dn VSS 2f
C4 tail VSS 2f
C5 CLK VSS 5f
C6 PHIC VSS 2.999f
C7 OUTP VSS 1f
C8 OUTN VSS 1f
.ends phic_under
