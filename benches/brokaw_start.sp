* ==============================================================================
* brokaw_start.sp   first operating point hint for the Brokaw cell
* ==============================================================================

* Started from nothing, the first operating point at ff and 3.0 V on range 1
* stopped with the npn13G2 self-heating at NaN. The hint only guides that first
* point and leaves the solution where it was.
.nodeset v(xdut.vbg)=1.05 v(xdut.xbg.ve)=0.28 v(xdut.xbg.e2)=0.33 v(xdut.xbg.c1)=1.05 v(xdut.xbg.c2)=1.05
