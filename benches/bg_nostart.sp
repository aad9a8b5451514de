* bg_nostart.sp   Brokaw cell with its start-up branch left out
.param vdd=3.3
.param tramp=10u

.include ../spice/bg_core.sp
.include ../spice/bg_amp.sp
.include ../spice/bg_cascode.sp

* supply ramp from zero, so the run starts in the zero-current state
vdd    vdd 0 pwl(0 0 {tramp} {vdd})

* bias cell and summer load
.include bg_fixture.sp

* the level brokaw without bg_startup
xcore  c1  c2  vbg ve  e2  0   bg_core
xcasc  vdd 0   vbg p1  p2  c1  c2  ib bg_cascode
xamp   vdd 0   p1  p2  x   vbg ib bg_amp

.control
tran 0.1u 300u
let vbg_ramp_v = v(vbg)[length(v(vbg)) - 1]
* R1 of bg_core is about 655 ohm (9 segments of 5.9 kohm), so VE/R1 is the current of both sides
let core_ua = 1e6 * (v(ve)[length(v(ve)) - 1]) / 655
echo "vbg_ramp_v = $&vbg_ramp_v"
echo "core_ramp_ua = $&core_ua"
.endc
.end
