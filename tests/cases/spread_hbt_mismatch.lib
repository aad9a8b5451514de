* a four terminal regular npn13G2 device
.subckt npn13G2 c b e bn
.param Nx=1 dtemp=0
+mm_ok=1

.param qarea='agauss(1, 0.1, (mm_ok != 1 ? 0 : 1))'
Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1 area=qarea
.ends npn13G2
