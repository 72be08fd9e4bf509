* cell, extracted by Magic
.subckt cell IN OUT VCC VSS
X0 VCC IN net_1 VSS npn13g2 nx=1
X1 net_1 OUT VSS rppd l=3.2u w=2u b=0
X2 OUT VSS cap_cmim l=4u w=4u
X3 OUT IN VSS VSS sg13_lv_nmos w=5u l=0.5u
Cw0 IN VSS 1.2e-15
Cw1 OUT net_1 3.4e-16
Rfloat0 net_1 0 1e15
.ends cell
