* bg_temp.sp   Brokaw cell over temperature with its summer load
.param vdd=3.3

.include ../spice/brokaw.sp

vdd    vdd 0 {vdd}

* bias cell and summer load
.include bg_fixture.sp

xbg    vdd 0 vbg vbg ib brokaw

* temperature as a node
btemp  temperature 0 v=temper
rtemp  temperature 0 1meg

.options method=gear reltol=1e-4

.control
dc temp 0 125 1
let vce1 = v(xbg.c1) - v(xbg.ve)
let vce2 = v(xbg.c2) - v(xbg.e2)
wrdata bg_temp.txt v(temperature) v(vbg) v(xbg.ve) v(xbg.c1) v(xbg.c2) vce1 vce2

* figures only in the working state; index 27 is 27 C
let vbg_27_v = v(vbg)[27]
let ve_27_v = v(xbg.ve)[27]
let c1_27_v = v(xbg.c1)[27]
let c2_27_v = v(xbg.c2)[27]
let vbg_bow_mv = 1000 * (vecmax(v(vbg)) - vecmin(v(vbg)))
let vce_max_v = vecmax(vce1)
if vecmax(vce2) > vce_max_v
  let vce_max_v = vecmax(vce2)
end
if vecmin(v(vbg)) > 1.0
  if vecmax(v(vbg)) < 1.4
    echo "vbg_27_v = $&vbg_27_v"
    echo "ve_27_v = $&ve_27_v"
    echo "c1_27_v = $&c1_27_v"
    echo "c2_27_v = $&c2_27_v"
    echo "vbg_bow_mv = $&vbg_bow_mv"
    echo "vce_max_v = $&vce_max_v"
  end
end
.endc
.end
