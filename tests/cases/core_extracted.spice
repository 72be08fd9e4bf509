* a core's extraction reduced to its fast nets, written for the tests of thali.parasitics
.subckt tia_core INP INN OUTP OUTN VCC VSS c1a c1b
X0 OUTP INP VSS rppd l=3.2u w=2u b=0
Cw0 INP VSS 4.0f
Cw1 INN VSS 3.5e-15
Cw2 INP INN 1.2f
Cw3 INP loop_sp 0.5f
Cw4 INP OUTP 0.1f
Cw5 c1a VSS 8f
Cw6 c1b VCC 7f
Cw7 OUTP VSS 9f
Cw8 OUTN VSS 10f
Cw9 c1a c1b 2f
Cw10 INN c1b 0.05f
.ends tia_core
