* area_include.sp   an include that is not there
.include area_absent.sp
.subckt area_include A B VSS
xr A B VSS rppd w=2u l=10u b=0
.ends area_include
