* sense.sp   VO at 0 C against VREFX and VDD on both ranges
.param vdd=3.3
.param range_high=0

.include ../spice/paula.sp
.include fixture.sp
.include pins.sp

vdd vdd 0 {vdd}

.include brokaw_start.sp

.control
* Every run is a temperature sweep from 27 C to 0 C, because signoff sets .temp
* and refuses a deck that changes it, and a first operating point at 0 C can fail
* at ff and 3.0 V. The figures take the 0 C point. RANGE and TRIM follow each VDD
* step, as from logic on the same supply.

* VREFX 1.24 to 1.26 V at the corner supply, range 1 (dc1), then range 2 (dc2)
dc vref 1.24 1.26 0.01 temp 27 0 -27
alterparam range_high = 1
reset
dc vref 1.24 1.26 0.01 temp 27 0 -27

* VDD 3.0, 3.3 and 3.6 V, range 2 (dc3 to dc5)
alterparam vdd = 3.0
reset
dc temp 27 0 -27
alterparam vdd = 3.3
reset
dc temp 27 0 -27
alterparam vdd = 3.6
reset
dc temp 27 0 -27

* VDD 3.0, 3.3 and 3.6 V, range 1 (dc6 to dc8)
alterparam range_high = 0
alterparam vdd = 3.0
reset
dc temp 27 0 -27
alterparam vdd = 3.3
reset
dc temp 27 0 -27
alterparam vdd = 3.6
reset
dc temp 27 0 -27

* working state in every run
let vbg_low = vecmin(dc1.v(xdut.vbg))
let vbg_high = vecmax(dc1.v(xdut.vbg))
let vbg_low = vecmin(dc2.v(xdut.vbg)) lt vbg_low ? vecmin(dc2.v(xdut.vbg)) : vbg_low
let vbg_high = vecmax(dc2.v(xdut.vbg)) gt vbg_high ? vecmax(dc2.v(xdut.vbg)) : vbg_high
let vbg_low = dc3.v(xdut.vbg)[1] lt vbg_low ? dc3.v(xdut.vbg)[1] : vbg_low
let vbg_high = dc3.v(xdut.vbg)[1] gt vbg_high ? dc3.v(xdut.vbg)[1] : vbg_high
let vbg_low = dc4.v(xdut.vbg)[1] lt vbg_low ? dc4.v(xdut.vbg)[1] : vbg_low
let vbg_high = dc4.v(xdut.vbg)[1] gt vbg_high ? dc4.v(xdut.vbg)[1] : vbg_high
let vbg_low = dc5.v(xdut.vbg)[1] lt vbg_low ? dc5.v(xdut.vbg)[1] : vbg_low
let vbg_high = dc5.v(xdut.vbg)[1] gt vbg_high ? dc5.v(xdut.vbg)[1] : vbg_high
let vbg_low = dc6.v(xdut.vbg)[1] lt vbg_low ? dc6.v(xdut.vbg)[1] : vbg_low
let vbg_high = dc6.v(xdut.vbg)[1] gt vbg_high ? dc6.v(xdut.vbg)[1] : vbg_high
let vbg_low = dc7.v(xdut.vbg)[1] lt vbg_low ? dc7.v(xdut.vbg)[1] : vbg_low
let vbg_high = dc7.v(xdut.vbg)[1] gt vbg_high ? dc7.v(xdut.vbg)[1] : vbg_high
let vbg_low = dc8.v(xdut.vbg)[1] lt vbg_low ? dc8.v(xdut.vbg)[1] : vbg_low
let vbg_high = dc8.v(xdut.vbg)[1] gt vbg_high ? dc8.v(xdut.vbg)[1] : vbg_high

* figures; slopes of 10 and 5 mV/C turn millivolts into C
let vo_r1_v = dc1.v(vo)[4]
let vo_r2_v = dc2.v(vo)[4]
let vref_r1_mv_v = 1000 * (dc1.v(vo)[5] - dc1.v(vo)[3]) / 0.02
let vref_r2_mv_v = 1000 * (dc2.v(vo)[5] - dc2.v(vo)[3]) / 0.02
let vref_r1_c_v = vref_r1_mv_v / 10
let vref_r2_c_v = vref_r2_mv_v / 5
let vdd_r1_mv_v = 1000 * (dc8.v(vo)[1] - dc6.v(vo)[1]) / 0.6
let vdd_r2_mv_v = 1000 * (dc5.v(vo)[1] - dc3.v(vo)[1]) / 0.6
let vdd_r1_c_v = vdd_r1_mv_v / 10
let vdd_r2_c_v = vdd_r2_mv_v / 5
let vdd_bow_r1_mv = 1000 * (dc7.v(vo)[1] - (dc6.v(vo)[1] + dc8.v(vo)[1]) / 2)
let vdd_bow_r2_mv = 1000 * (dc4.v(vo)[1] - (dc3.v(vo)[1] + dc5.v(vo)[1]) / 2)

if vbg_low > 1.0
  if vbg_high < 1.4
    echo "vo_r1_v = $&vo_r1_v"
    echo "vref_r1_mv_v = $&vref_r1_mv_v"
    echo "vref_r1_c_v = $&vref_r1_c_v"
    echo "vdd_r1_mv_v = $&vdd_r1_mv_v"
    echo "vdd_r1_c_v = $&vdd_r1_c_v"
    echo "vdd_bow_r1_mv = $&vdd_bow_r1_mv"
    echo "vo_r2_v = $&vo_r2_v"
    echo "vref_r2_mv_v = $&vref_r2_mv_v"
    echo "vref_r2_c_v = $&vref_r2_c_v"
    echo "vdd_r2_mv_v = $&vdd_r2_mv_v"
    echo "vdd_r2_c_v = $&vdd_r2_c_v"
    echo "vdd_bow_r2_mv = $&vdd_bow_r2_mv"
  end
end
.endc
.end
