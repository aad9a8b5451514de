* bg_dv.sp   curvature and spread of VBG against a VBE difference
.param vdd=3.3

.include ../spice/brokaw.sp

vdd    vdd 0 {vdd}

* bias cell and summer load
.include bg_fixture.sp

xbg    vdd 0 vbg vbg ib brokaw

* ==============================================================================
* fixed-current stack
* ==============================================================================
* Four npn13G2 units, matched to the small side, carry VREFX over one rppd unit
* (about 210 uA at 27 C, the small side's current). The copy is an ideal CCCS and
* the reference an ideal 1.25 V, so the stack shows the device limit only.
vrefz  refz 0 1.25
xrz    refz sensez 0 rppd w=4u l=90u b=0
vsensez sensez 0 0
fz     0 cz vsensez 1
xqz_1  cz cz 0 0 npn13G2 Nx=1
xqz_2  cz cz 0 0 npn13G2 Nx=1
xqz_3  cz cz 0 0 npn13G2 Nx=1
xqz_4  cz cz 0 0 npn13G2 Nx=1

* temperature as a node
btemp  temperature 0 v=temper
rtemp  temperature 0 1meg

.options method=gear reltol=1e-4

.control
dc temp 0 125 1

* small-side VBE at its PTAT current less the stack's VBE at fixed current
let dv = v(vbg) - v(xbg.ve) - v(cz)
let temperature = v(temperature)
wrdata bg_dv.txt temperature v(vbg) dv

* endpoint bow over range 1, signed as the larger excursion; index 85 is 85 C
let span = temperature[0,85]
let vbg_r1 = v(vbg)[0,85]
let dv_r1 = dv[0,85]
let vbg_rest = vbg_r1 - vbg_r1[0] - (vbg_r1[85] - vbg_r1[0]) * span / 85
let dv_rest = dv_r1 - dv_r1[0] - (dv_r1[85] - dv_r1[0]) * span / 85
let vbg_bow_r1_mv = 1000 * vecmax(vbg_rest)
if -vecmin(vbg_rest) > vecmax(vbg_rest)
  let vbg_bow_r1_mv = 1000 * vecmin(vbg_rest)
end
let dv_bow_r1_mv = 1000 * vecmax(dv_rest)
if -vecmin(dv_rest) > vecmax(dv_rest)
  let dv_bow_r1_mv = 1000 * vecmin(dv_rest)
end

* figures only in the working state; index 27 is 27 C
let vbg_27_v = v(vbg)[27]
let dv_27_mv = 1000 * dv[27]
if vecmin(v(vbg)) > 1.0
  if vecmax(v(vbg)) < 1.4
    echo "vbg_27_v = $&vbg_27_v"
    echo "vbg_bow_r1_mv = $&vbg_bow_r1_mv"
    echo "dv_27_mv = $&dv_27_mv"
    echo "dv_bow_r1_mv = $&dv_bow_r1_mv"
  end
end
.endc
.end
