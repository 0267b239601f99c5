* suffixes, values with scale suffixes and units
.subckt suffixes A B VSS
C0 A B 2.5fF
C1 A VSS 0.5P
C2 B VSS 300a
R0 A B 1meg
R1 A VSS 2.2K
R2 B VSS 10
.ends suffixes
