* swing.sp   summer output devices over VO from 0.2 to 1.6 V
.param vdd=3.3
.param range_high=0

.include ../spice/bias.sp
.include ../spice/curvature.sp
.include pins.sp

vdd    vdd 0 {vdd}
xbias  vdd 0 ib1 ib2 ib3 ib4 ib5 ib_sum ib_net bias

* inputs through their source impedance
vref   vrefx_source 0 1.25
rref   vrefx_source vrefx 10
vvia   via_source 0 0.75
rvia   via_source via 10
vbg    vbg_source 0 1.05
rbg    vbg_source vbg 3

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

* VIA from 0.25 to 0.95 V carries VO past 0.2 and 1.6 V on both ranges. The
* device figures are saved again after each reset, which otherwise leaves them
* at the values of the first sweep.
foreach range 1 2
  let high = $range - 1
  alterparam range_high = $&high
  reset
  save v(vo)
  save @n.xcurv.xamp.xmn2.nsg13_hv_nmos[vds] @n.xcurv.xamp.xmn2.nsg13_hv_nmos[vdss]
  save @n.xcurv.xamp.xmp2.nsg13_hv_pmos[vds] @n.xcurv.xamp.xmp2.nsg13_hv_pmos[vdss]
  dc vvia 0.25 0.95 0.002
  set file = "swing_r{$range}.txt"
  wrdata $file v(vo) @n.xcurv.xamp.xmn2.nsg13_hv_nmos[vds] @n.xcurv.xamp.xmn2.nsg13_hv_nmos[vdss] @n.xcurv.xamp.xmp2.nsg13_hv_pmos[vds] @n.xcurv.xamp.xmp2.nsg13_hv_pmos[vdss]
end
.endc
.end
