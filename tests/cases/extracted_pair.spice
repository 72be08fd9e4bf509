* a hand-written extraction of a pair in Magic's form
.subckt pair CA BA E CB BB VCC VSS
X0 CA BA E VSS npn13g2 nx=1
X1 CB BB E VSS npn13g2 nx=1
X2 net_1 VSS VSS VSS npn13g2 nx=1
Cw0 CA CB 1e-16
.ends
.subckt other A B
X0 A B B B npn13g2 nx=1
.ends
