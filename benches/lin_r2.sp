* lin_r2.sp   range 2 linearity and npn13G2 VCE, 0 to 125 C in 1 C steps
.param vdd=3.3
.param range_high=1

.include ../spice/paula.sp
.include fixture.sp
.include pins.sp

vdd vdd 0 {vdd}

.include brokaw_start.sp

.control
* The sweep runs from 27 C down to 0 C and again from 27 C up, because a first
* operating point at 0 C can fail at ff and 3.0 V, and one at 28 C failed with
* wcs resistors. The reader sorts the rows and keeps the 27 C point once.
* The circuit is reset between the halves. Started from the 0 C state, the
* second half found a false operating point in some mismatch samples, with the
* npn13G2 self-heating nodes short of their value, and carried it up the sweep.
dc temp 27 0 -1
wrdata lin_r2.txt v(vo) v(xdut.vbg) i(vdd) v(xdut.xbg.c1) v(xdut.xbg.ve) v(xdut.xbg.c2) v(xdut.xbg.e2)
set appendwrite
reset
dc temp 27 125 1
wrdata lin_r2.txt v(vo) v(xdut.vbg) i(vdd) v(xdut.xbg.c1) v(xdut.xbg.ve) v(xdut.xbg.c2) v(xdut.xbg.e2)
.endc
.end
