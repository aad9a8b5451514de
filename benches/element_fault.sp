* element_fault.sp   VO with the element open and shorted, both ranges
.param vdd=3.3
.param range_high=0
.param element_ohm=1G

.include ../spice/paula.sp
.include fault_fixture.sp
.include pins.sp

vdd vdd 0 {vdd}

.control
* open on range 1 and 2 (op1, op2), then shorted on range 2 and 1 (op3, op4)
op
alterparam range_high = 1
reset
op
alterparam element_ohm = 0.1
reset
op
alterparam range_high = 0
reset
op

* working state in every run
let vbg_low = op1.v(xdut.vbg)
let vbg_high = op1.v(xdut.vbg)
let vbg_low = op2.v(xdut.vbg) lt vbg_low ? op2.v(xdut.vbg) : vbg_low
let vbg_high = op2.v(xdut.vbg) gt vbg_high ? op2.v(xdut.vbg) : vbg_high
let vbg_low = op3.v(xdut.vbg) lt vbg_low ? op3.v(xdut.vbg) : vbg_low
let vbg_high = op3.v(xdut.vbg) gt vbg_high ? op3.v(xdut.vbg) : vbg_high
let vbg_low = op4.v(xdut.vbg) lt vbg_low ? op4.v(xdut.vbg) : vbg_low
let vbg_high = op4.v(xdut.vbg) gt vbg_high ? op4.v(xdut.vbg) : vbg_high

* figures
let vo_open_r1_v = op1.v(vo)
let vo_open_r2_v = op2.v(vo)
let vo_short_r1_v = op4.v(vo)
let vo_short_r2_v = op3.v(vo)
let via_open_v = op1.v(xdut.via)
let via_short_v = op4.v(xdut.via)
let rtdp_open_v = op1.v(rtdp)
let idd_open_ma = -1000 * op1.i(vdd)
let idd_short_ma = -1000 * op4.i(vdd)
let vdd_v = op1.v(vdd)

if vbg_low > 1.0
  if vbg_high < 1.4
    echo "vdd_v = $&vdd_v"
    echo "vo_open_r1_v = $&vo_open_r1_v"
    echo "vo_open_r2_v = $&vo_open_r2_v"
    echo "vo_short_r1_v = $&vo_short_r1_v"
    echo "vo_short_r2_v = $&vo_short_r2_v"
    echo "via_open_v = $&via_open_v"
    echo "via_short_v = $&via_short_v"
    echo "rtdp_open_v = $&rtdp_open_v"
    echo "idd_open_ma = $&idd_open_ma"
    echo "idd_short_ma = $&idd_short_ma"
  end
end
.endc
.end
