* kurtile deck case: the ports of comparator Q4 around a body of one resistor, for writing decks only
.subckt kt_comparator_q4 VDD VSS CLK PHIC VUP VUN VLP VLN OUTP OUTN
+ TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18 TP19 TP20 TP21 TP22 TP23 TP24 TP25 TP26 TP27 TP28 TP29 TP30 TP31
+ TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20 TN21 TN22 TN23 TN24 TN25 TN26 TN27 TN28 TN29 TN30 TN31
R1 VDD VSS 1k
.ends
