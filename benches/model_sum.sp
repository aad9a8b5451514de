* model_sum.sp   summer response to its inputs over temperature, every code
.param range_high=0

.include ../spice/bias.sp
.include ../spice/curvature.sp
.include pins.sp

vdd    vdd 0 {vdd}
xbias  vdd 0 ib1 ib2 ib3 ib4 ib5 ib_sum ib_net bias

* Step selects the input moved by 10 mV (0 none, 1 VIA, 2 VBG, 3 VREFX), so one
* DC sweep over step and temperature gives every weight from one operating point.
vstep  step 0 0
rstep  step 0 1meg
bref   vrefx_source 0 v = 1.25 + 0.01 * (abs(v(step) - 3) < 0.5)
rref   vrefx_source vrefx 10
bvia   via_source 0 v = 0.62 + 0.01 * (abs(v(step) - 1) < 0.5)
vvia   via_source via dc 0 ac 0
bvbg   vbg 0 v = 1.05 + 0.01 * (abs(v(step) - 2) < 0.5)

* temperature as a node
btemp  temperature 0 v = temper
rtemp  temperature 0 1meg

* control pins through 1 kohm
rrange range_source range 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

* summer and output load
xcurv  vdd 0 vrefx via vbg range trim3 trim2 trim1 trim0 vo ib_sum ib_net curvature
cload  vo 0 10p
rload  vo 0 100k

.control
set num_threads=1

* output noise with ideal inputs, at the corner temperature and the held code
noise v(vo) vvia dec 20 0.05 20k
setplot noise1
wrdata sum_noise.txt onoise_spectrum
save v(temperature) v(vo) v(vrefx) v(vrefx_source)

* operating point, then each input moved in turn, at every code
foreach trim 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $trim
  reset
  dc vstep 0 3 1 temp 0 125 5
  set file = "sum_weights_$trim"
  wrdata $file v(temperature) v(vo) v(vrefx) v(vrefx_source)
end
.endc
.end
