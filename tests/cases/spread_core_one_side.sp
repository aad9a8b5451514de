.subckt bg_core C1 C2 B VE E2 VSS
xq1_1  C1 B VE VSS npn13G2 Nx=1
xq1_2  C1 B VE VSS npn13G2 Nx=1
.ends bg_core
