* model_exc.sp   excitation into the element over temperature, and its noise
.include ../spice/bias.sp
.include ../spice/excitation.sp

vdd    vdd 0 {vdd}
xbias  vdd 0 ib_exc ib_boost ib3 ib4 ib5 ib6 ib7 bias

* reference, element and RSET as in the whole-circuit fixture
.include element.sp

xexc   vdd 0 vrefx rtdn rtdp ib_exc ib_boost excitation

.control
set num_threads=1
noise v(rtdp, rtdn) vsense dec 20 0.05 20k
setplot noise1
wrdata exc_noise.txt onoise_spectrum
save v(rtdp) v(rtdn) v(vrefx) v(vrefx_source)
dc temp 0 125 5
wrdata exc_temp.txt v(rtdp) v(rtdn) v(vrefx) v(vrefx_source)
.endc
.end
