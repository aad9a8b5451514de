* ==============================================================================
* paula.sp   PAULA top level, Pt-100 linearizing front end
* ==============================================================================

.include bias.sp
.include excitation.sp
.include ia.sp
.include brokaw.sp
.include curvature.sp

.subckt paula VDD VSS VREFX RTDP RTDN RANGE TRIM3 TRIM2 TRIM1 TRIM0 VO

* bias currents, 10 uA each
xbias  VDD VSS ib_exc ib_boost ib_ia1 ib_ia2 ib_bg ib_sum ib_net bias

* signal chain
xexc   VDD VSS VREFX RTDN RTDP ib_exc ib_boost excitation
xia    VDD VSS VREFX RTDP RTDN via ib_ia1 ib_ia2 v1 v1 via ia
xbg    VDD VSS vbg vbg ib_bg brokaw
xcurv  VDD VSS VREFX via vbg RANGE TRIM3 TRIM2 TRIM1 TRIM0 VO ib_sum ib_net curvature

.ends paula
