* noise_bg.sp   VBG noise of the Brokaw cell with its summer load
.param vdd=3.3

.include ../spice/brokaw.sp

vdd    vdd 0 {vdd}

* bias cell and summer load
.include bg_fixture.sp

xbg    vdd 0 vbg vbg ib brokaw

.control
* 10 points a decade from 100 Hz, so index 10 is 1 kHz
noise v(vbg) vsum dec 10 100 10k
setplot noise1
let vbg_nv = 1e9 * onoise_spectrum[10]
echo "vbg_nv = $&vbg_nv"
.endc
.end
