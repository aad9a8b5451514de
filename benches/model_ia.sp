* model_ia.sp   instrumentation amplifier gain, offset and noise over temperature
.include ../spice/bias.sp
.include ../spice/ia.sp

vdd    vdd 0 {vdd}
xbias  vdd 0 ib1 ib2 ib_ia1 ib_ia2 ib5 ib6 ib7 bias

* Step selects the input moved (0 none, 1 the drop by 30 mV, 2 VREFX by 10 mV),
* so one DC sweep over step and temperature gives gain, offset and reference weight.
vstep  step 0 0
rstep  step 0 1meg
bref   vrefx_source 0 v = 1.25 + 0.01 * (abs(v(step) - 2) < 0.5)
rref   vrefx_source vrefx 10
vrtdn  rtdn 0 1.25
bdrop  rtdp_source rtdn v = 0.12 + 0.03 * (abs(v(step) - 1) < 0.5)
vin    rtdp_source rtdp dc 0 ac 0

* amplifier and the summer input as its load
xia    vdd 0 vrefx rtdp rtdn via ib_ia1 ib_ia2 v1 v1 via ia
rsum   via vs 19k
vs     vs 0 0.925

* temperature as a node
btemp  temperature 0 v = temper
rtemp  temperature 0 1meg

.control
set num_threads=1
noise v(via) vin dec 20 0.05 20k
setplot noise1
wrdata ia_noise.txt inoise_spectrum
save v(temperature) v(via) v(rtdp) v(rtdn) v(vrefx) v(vrefx_source)
dc vstep 0 2 1 temp 0 125 5
wrdata ia_weights.txt v(temperature) v(via) v(rtdp) v(rtdn) v(vrefx) v(vrefx_source)
.endc
.end
