* hbt_pair_2, cut off while it was written
.subckt hbt_pair_2 CA BA E VSS CB BB VCC
Q1 Q1_C VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
Q2 CA BA npn13G2 Nx=1 le=0.9u
