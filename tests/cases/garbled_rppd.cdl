* tia_feedback, cut off while it was written
.subckt tia_feedback OUTP INP OUTN INN VSS
R1 VSS R1_B VSS rppd w=2u l=3.2u b=0
R2 OUTP A_1
