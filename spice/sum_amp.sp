* ==============================================================================
* sum_amp.sp   two-stage Miller amplifier of the curvature summer
* ==============================================================================

.subckt sum_amp VDD VSS INP INN OUT IB

* bias mirror
xmpb   IB   IB   VDD  VDD  sg13_hv_pmos w=10u  l=2u ng=1    $ 10 uA diode, Vov about 0.3 V
xmpt   tail IB   VDD  VDD  sg13_hv_pmos w=200u l=2u ng=20   $ 20x copy, 200 uA tail
xmp2   OUT  IB   VDD  VDD  sg13_hv_pmos w=100u l=2u ng=10   $ 10x copy, 100 uA output stage, the load takes under 30 uA
xmps   nd   IB   VDD  VDD  sg13_hv_pmos w=10u  l=2u ng=1    $ 1x copy for the shift sinks
xmnd   nd   nd   dd   VSS  sg13_hv_nmos w=80u  l=8u ng=8    $ sink diode, two units of xmsa at 10 uA
xrdd   dd   VSS  VSS  rppd w=1u l=38u b=0                    $ 10 kohm, two units of xrda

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

* level shift
* The first-stage output sits near 1.2 V, a load Vgs plus 0.4 V across the
* source resistor, while the output device runs in weak inversion near 0.6 V.
* A 5 uA sink pulls the gate 0.6 V below nb through 120 kohm. The shift tracks
* the 0.4 V across the source resistors, because both are rppd carrying a copy
* of IB. The same branch on na keeps the mirror balanced. The sinks' noise
* current reaches the first-stage output, so they are long, degenerated and
* run at 5 uA.
xrla   na   ga   VSS  rppd w=1u l=458u b=0                  $ 120 kohm, matches xrlb
xrlb   nb   g2   VSS  rppd w=1u l=458u b=0                  $ 120 kohm, systematic offset under 0.1 mV
xmsa   ga   nd   da   VSS  sg13_hv_nmos w=40u  l=8u ng=4    $ 5 uA, 320 um2 for 1/f, Vdsat about 0.2 V
xmsb   g2   nd   db   VSS  sg13_hv_nmos w=40u  l=8u ng=4    $ matches xmsa
xrda   da   VSS  VSS  rppd w=1u l=76u b=0                    $ 20 kohm, halves the sink's noise current
xrdb   db   VSS  VSS  rppd w=1u l=76u b=0                    $ matches xrda
xcb    g2   nb   cap_cmim w=57.7u l=57.7u                     $ 5 pF across xrlb, leaves a close pole-zero pair near 0.3 MHz

* output stage
xmn2   OUT  g2   VSS  VSS  sg13_hv_nmos w=1200u l=1u ng=60  $ weak inversion, Vdsat 0.145 V at 150 uA and 125 C, saturated from VO = 0.2 V

* compensation
xrz    OUT  nz   VSS  rppd w=2u l=8u b=0                    $ about 1 kohm, zero beyond p2
xcc1   nz   g2   cap_cmim w=60.09u l=60.09u                   $ two 5.43 pF plates, 3611 um2 each under MIM.g, top plates on nz
xcc2   nz   g2   cap_cmim w=60.09u l=60.09u                   $ as xcc1

* wire estimates
cw_tail  tail 0 50f   $ wire estimate
cw_nb    nb   0 20f   $ wire estimate
cw_g2    g2   0 20f   $ wire estimate
cw_out   OUT  0 30f   $ wire estimate

.ends sum_amp
