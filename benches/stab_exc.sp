* stab_exc.sp   loop gain of the excitation and booster loops
.param vdd=3.3

.include ../spice/exc_amp.sp
.include ../spice/exc_cascode.sp
.include ../spice/ia.sp

vdd    vdd 0 {vdd}

* reference, element and RSET
.include element.sp

* bias sinks
ib1    ib1 0 dc 10u
ib2    ib2 0 dc 10u
ib3    ib3 0 dc 10u
ib4    ib4 0 dc 10u

* excitation built from its leaf cells, probes at both breaks
xamp   vdd 0 rtdn vrefx gate_drive ib1 exc_amp
xsrc   vdd 0 gate_load rtdp ib2 boost_drive boost_load exc_cascode
vlooploop    gate_load  gate_drive  dc 0 ac 0
ilooploop    0 gate_drive dc 0 ac 0
vloopbooster boost_load boost_drive dc 0 ac 0
iloopbooster 0 boost_drive dc 0 ac 0

* amplifier inputs load both element pins
xia    vdd 0 vrefx rtdp rtdn via ib3 ib4 v1 v1 via ia
rsum   via vs 20k
vs     vs 0 0.89

.options method=gear reltol=1e-4

.control
op
alter vlooploop ac = 1
alter ilooploop ac = 0
ac dec 20 1 1e9
wrdata loop_v.txt v(gate_drive) v(gate_load)
alter vlooploop ac = 0
alter ilooploop ac = 1
ac dec 20 1 1e9
wrdata loop_i.txt i(vlooploop)
alter ilooploop ac = 0

alter vloopbooster ac = 1
alter iloopbooster ac = 0
ac dec 20 1 1e9
wrdata booster_v.txt v(boost_drive) v(boost_load)
alter vloopbooster ac = 0
alter iloopbooster ac = 1
ac dec 20 1 1e9
wrdata booster_i.txt i(vloopbooster)
.endc
.end
