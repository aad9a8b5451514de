* ==============================================================================
* sum_amp.sp   two-stage Miller amplifier of the curvature summer
* ==============================================================================

.subckt sum_amp VDD VSS INP INN OUT IB

* bias mirror
xmpb   IB   IB   VDD  VDD  sg13_hv_pmos w=10u  l=2u ng=1    $ 10 uA diode, Vov about 0.3 V
xmpt   tail IB   VDD  VDD  sg13_hv_pmos w=200u l=2u ng=20   $ 20x copy, 200 uA tail
xmp2   OUT  IB   VDD  VDD  sg13_hv_pmos w=390u l=2u ng=39   $ 39x copy, 390 uA output stage

* input pair
xmpa   na   INN  tail VDD  sg13_hv_pmos w=3000u l=6u ng=60  $ 18000 um2 at 100 uA for 1/f and thermal noise at 1 kHz
xmpbb  nb   INP  tail VDD  sg13_hv_pmos w=3000u l=6u ng=60  $ matches xmpa

* mirror load
* Source resistors cut the loads' transconductance fivefold, because their
* flicker noise otherwise dominates the amplifier at 1 kHz.
xmna   na   na   sa   VSS  sg13_hv_nmos w=320u l=5u ng=32  $ 1600 um2 for 1/f, Vgs about 0.9 V
xmnb   nb   na   sb   VSS  sg13_hv_nmos w=320u l=5u ng=32  $ matches xmna
xrsa   sa   VSS  VSS  rppd w=8u l=122u b=0                  $ 4 kohm, gm*R about 4, 8u wide for 1/f
xrsb   sb   VSS  VSS  rppd w=8u l=122u b=0                  $ matches xrsa

* output stage
xmn2   OUT  nb   VSS  VSS  sg13_hv_nmos w=30u l=1u ng=3    $ 390 uA near the load Vgs, offset under 0.1 mV

* compensation
xrz    OUT  nz   VSS  rppd w=2u l=8u b=0                    $ about 1 kohm, zero beyond p2
xcc1   nz   nb   cap_cmim w=60.09u l=60.09u                   $ two 5.43 pF plates, 3611 um2 each under MIM.g, top plates on nz
xcc2   nz   nb   cap_cmim w=60.09u l=60.09u                   $ as xcc1

* wire estimates
cw_tail  tail 0 50f   $ wire estimate
cw_nb    nb   0 20f   $ wire estimate
cw_out   OUT  0 30f   $ wire estimate

.ends sum_amp
