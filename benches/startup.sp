* startup.sp   supply ramp to the working state
.param vdd=3.3
.param tramp=10u
.param range_high=0

.include ../spice/paula.sp
.include fixture.sp
.include pins.sp

* supply ramp, with its end time as a node
vdd    vdd 0 pwl(0 0 {tramp} {vdd})
vramp  ramp_time 0 {tramp}
rramp  ramp_time 0 1meg

.tran 0.2u {tramp+400u}

.control
run
wrdata startup.txt v(vo) v(xdut.vbg) v(temperature) v(ramp_time) v(xdut.xbg.c1) v(xdut.xbg.ve) v(xdut.xbg.c2) v(xdut.xbg.e2)
.endc
.end
