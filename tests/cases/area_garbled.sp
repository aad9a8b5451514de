* area_garbled.sp   a width that is not a number
.subckt area_garbled A B VSS
xm1 A B VSS VSS sg13_hv_nmos w=4x7 l=1u ng=2
.ends area_garbled
