* model_bg.sp   Brokaw cell over temperature and its VBG noise
.include ../spice/brokaw.sp

vdd    vdd 0 {vdd}

* bias cell and summer load
.include bg_fixture.sp

xbg    vdd 0 vbg vbg ib brokaw

.control
set num_threads=1
noise v(vbg) vsum dec 20 0.05 20k
setplot noise1
wrdata bg_noise.txt onoise_spectrum
save v(vbg)
dc temp 0 125 1
wrdata bg_temp.txt v(vbg)
.endc
.end
