* stab_bg.sp   loop gain of the Brokaw cell, probe at the bases
.param vdd=3.3

.include ../spice/brokaw.sp

vdd    vdd 0 {vdd}

* bias cell and summer load
.include bg_fixture.sp

* five-pin cell, probe between the amplifier output (VBG) and the bases (VB)
xbg    vdd 0 drv vbg ib brokaw

vloopbg vbg drv dc 0 ac 0
iloopbg 0   drv dc 0 ac 0

.options method=gear reltol=1e-4

.control
op
let vbg_op = v(vbg)
echo "vbg_op_v = $&vbg_op"

* the loop is measured only in its working state
if vbg_op > 1.0
  if vbg_op < 1.4
    alter vloopbg ac = 1
    alter iloopbg ac = 0
    ac dec 20 1 1e9
    wrdata bg_v.txt v(drv) v(vbg)
    alter vloopbg ac = 0
    alter iloopbg ac = 1
    ac dec 20 1 1e9
    wrdata bg_i.txt i(vloopbg)
  end
end
.endc
.end
