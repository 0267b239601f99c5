* a coupling capacitor between op and on, and one from op to itself
.subckt coupling VDD VSS CLK PHIC OUTP OUTN
Cx op on 0.75f
Cy op op 3f
C0 op VSS 4f
C1 on VSS 4f
C2 dp VSS 2f
C3 dn VSS 2f
C4 tail VSS 2f
C5 CLK VSS 5f
C6 PHIC VSS 2f
C7 OUTP VSS 1f
C8 OUTN VSS 1f
.ends coupling
