* OUTP has no capacitor, so the buffer energy can't be estimated
.subckt no_outp VDD VSS CLK PHIC OUTP OUTN
C0 op VSS 4f
C1 on VSS 4f
C2 dp VSS 2f
C3 dn VSS 2f
C4 tail VSS 2f
C5 CLK VSS 5f
C6 PHIC VSS 2f
C7 OUTN VSS 1f
.ends no_outp
