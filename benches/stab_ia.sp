* stab_ia.sp   loop gain of the two instrumentation amplifier stages
.param vdd=3.3

.include ../spice/excitation.sp
.include ../spice/ia.sp

vdd    vdd 0 {vdd}

* reference, element and RSET
.include element.sp

* bias sinks
ib1    ib1 0 dc 10u
ib2    ib2 0 dc 10u
ib3    ib3 0 dc 10u
ib4    ib4 0 dc 10u

* excitation into the element
xexc   vdd 0 vrefx rtdn rtdp ib1 ib2 excitation

* amplifier cell, probes between its output pins and the network pins
xia    vdd 0 vrefx rtdp rtdn via ib3 ib4 a1_drive v1 a2_drive ia
vloopa1 v1  a1_drive dc 0 ac 0
iloopa1 0   a1_drive dc 0 ac 0
vloopa2 via a2_drive dc 0 ac 0
iloopa2 0   a2_drive dc 0 ac 0

* summer input
rsum   via vs 20k
vs     vs 0 0.89

.options method=gear reltol=1e-4

.control
set num_threads=1
op
alter vloopa1 ac = 1
alter iloopa1 ac = 0
ac dec 20 1 1e9
wrdata a1_v.txt v(a1_drive) v(v1)
alter vloopa1 ac = 0
alter iloopa1 ac = 1
ac dec 20 1 1e9
wrdata a1_i.txt i(vloopa1)
alter iloopa1 ac = 0

alter vloopa2 ac = 1
alter iloopa2 ac = 0
ac dec 20 1 1e9
wrdata a2_v.txt v(a2_drive) v(via)
alter vloopa2 ac = 0
alter iloopa2 ac = 1
ac dec 20 1 1e9
wrdata a2_i.txt i(vloopa2)
.endc
.end
