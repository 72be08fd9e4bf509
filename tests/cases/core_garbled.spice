* garbled: a capacitor card without its value
.subckt tia_core INP VSS
Cw0 INP VSS
.ends tia_core
