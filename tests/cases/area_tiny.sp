* area_tiny.sp   one of each kit device and a wire estimate
.subckt leaf A B VSS
xm1 A B VSS VSS sg13_hv_nmos w=4u l=1u ng=2
xr1 A B VSS rppd w=2u l=10u b=0
xc1 A B cap_cmim w=10u l=20u
xq1 A B VSS VSS npn13G2 Nx=1
cw  A VSS 10f
.ends leaf

.subckt area_tiny A B VSS
x1 A B VSS leaf
.ends area_tiny
