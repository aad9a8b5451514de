* region.sp   VDS - VDSAT of every device meant to be saturated
.param vdd=3.3
.param range_high=1

.include ../spice/paula.sp
.include fixture.sp
.include pins.sp

vdd vdd 0 {vdd}

.control
set num_threads=1

* ==============================================================================
* devices meant to be saturated, by block
* ==============================================================================
* Paths follow the view that signoff simulates. The Brokaw cell is its annotated
* extraction, a flat cell whose device names join the leaf instance and device.
* A listed device that the run lacks is an ngspice error, which voids the run.

* bias
* exempt: xmp2, xmpc2, xmn1, xmd1, xmd2 (diodes); xmpu, xmdet, xmst (start-up)
set nmos = ( xbias.xmn2a xbias.xmn2b xbias.xmn2c xbias.xmn2d )
set nmos = ( $nmos xbias.xmo1 xbias.xmo2 xbias.xmo3 xbias.xmo4 xbias.xmo5 xbias.xmo6 xbias.xmo7 )
set nmos = ( $nmos xbias.xmc1 xbias.xmc2 xbias.xmc3 xbias.xmc4 xbias.xmc5 xbias.xmc6 xbias.xmc7 )
set pmos = ( xbias.xmp1 xbias.xmpc1 xbias.xmp3 )

* excitation amplifier
* exempt: xmp_bias, xmn_bn (diodes)
set nmos = ( $nmos xexc.xamp.xmn_sa xexc.xamp.xmn_sb xexc.xamp.xmn_ca xexc.xamp.xmn_cb )
set pmos = ( $pmos xexc.xamp.xmp_bn xexc.xamp.xmp_tail xexc.xamp.xmp_inp xexc.xamp.xmp_inn )
set pmos = ( $pmos xexc.xamp.xmp_ma xexc.xamp.xmp_mb xexc.xamp.xmp_ca xexc.xamp.xmp_cb )

* excitation source and booster
* exempt: xmp_bias, xmn_bd (diodes)
set nmos = ( $nmos xexc.xsrc.xmn_sink )
set pmos = ( $pmos xexc.xsrc.xmp_src xexc.xsrc.xmp_cas xexc.xsrc.xmp_bm xexc.xsrc.xmp_sense )

* instrumentation amplifiers
* exempt: xmp_bias, xmp_pdiode (diodes)
set nmos = ( $nmos xia.xa1.xmn_ca xia.xa1.xmn_cb xia.xa1.xmn_la xia.xa1.xmn_lb xia.xa1.xmn_out )
set nmos = ( $nmos xia.xa2.xmn_ca xia.xa2.xmn_cb xia.xa2.xmn_la xia.xa2.xmn_lb xia.xa2.xmn_out )
set pmos = ( $pmos xia.xa1.xmp_tail xia.xa1.xmp_out xia.xa1.xmp_inn xia.xa1.xmp_inp xia.xa1.xmp_ca xia.xa1.xmp_cb )
set pmos = ( $pmos xia.xa2.xmp_tail xia.xa2.xmp_out xia.xa2.xmp_inn xia.xa2.xmp_inp xia.xa2.xmp_ca xia.xa2.xmp_cb )

* Brokaw cell
* exempt: xxcasc_xmdg, xxamp_xmpib, xxamp_xmnd, xxamp_xmlb (diodes);
* xxstart_xmpu, xxstart_xmdet, xxstart_xmkick (start-up)
set nmos = ( $nmos xbg.xxcasc_xmc1 xbg.xxcasc_xmc2 xbg.xxamp_xmtail xbg.xxamp_xma xbg.xxamp_xmb xbg.xxamp_xmsink )
set pmos = ( $pmos xbg.xxcasc_xmpg xbg.xxamp_xmpn xbg.xxamp_xmla xbg.xxamp_xmo )

* summer amplifier
* exempt: xmpb, xmna, xmnd (diodes)
set nmos = ( $nmos xcurv.xamp.xmnb xcurv.xamp.xmn2 xcurv.xamp.xmsa xcurv.xamp.xmsb )
set pmos = ( $pmos xcurv.xamp.xmpt xcurv.xamp.xmp2 xcurv.xamp.xmps xcurv.xamp.xmpa xcurv.xamp.xmpbb )

* summer network
* exempt: xmpib, xmpd1, xmpd2, xmpd3 (diodes); xsf2, xsx2, xsb0h to xsb3l (switches);
* xmrp1 to xmrn2, xm0p1 to xm3n3 (RANGE and TRIM buffers, switching)
set pmos = ( $pmos xcurv.xnet.xmprl )

* ==============================================================================
* sweep from 27 C to the run temperature
* ==============================================================================
* A first operating point at either end can fail, so the end is reached by a
* temperature sweep from 27 C, as in the linearity testbenches.
save v(xdut.vbg) v(temperature) i(vdd)
foreach dev $nmos
  save @n.xdut.{$dev}.nsg13_hv_nmos[vds] @n.xdut.{$dev}.nsg13_hv_nmos[vdss]
end
foreach dev $pmos
  save @n.xdut.{$dev}.nsg13_hv_pmos[vds] @n.xdut.{$dev}.nsg13_hv_pmos[vdss]
end

if $temp < 27
  dc temp 27 $temp -1
else
  dc temp 27 $temp 1
end
wrdata region_state.txt v(temperature) v(xdut.vbg) i(vdd)

* ==============================================================================
* last point of the sweep, a line a device
* ==============================================================================
* The model reports VDS and VDSAT of a PMOS as source-drain magnitudes, so one
* difference serves both types.
echo "device type vds vdsat" > region.txt
foreach dev $nmos
  let vds = @n.xdut.{$dev}.nsg13_hv_nmos[vds]
  let vdsat = @n.xdut.{$dev}.nsg13_hv_nmos[vdss]
  let vds_end = vds[length(vds) - 1]
  let vdsat_end = vdsat[length(vdsat) - 1]
  echo "xdut.$dev nmos $&vds_end $&vdsat_end" >> region.txt
end
foreach dev $pmos
  let vds = @n.xdut.{$dev}.nsg13_hv_pmos[vds]
  let vdsat = @n.xdut.{$dev}.nsg13_hv_pmos[vdss]
  let vds_end = vds[length(vds) - 1]
  let vdsat_end = vdsat[length(vdsat) - 1]
  echo "xdut.$dev pmos $&vds_end $&vdsat_end" >> region.txt
end
.endc
.end
