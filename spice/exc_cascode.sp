* ==============================================================================
* exc_cascode.sp   1 mA excitation source with regulated cascode
* ==============================================================================

.subckt exc_cascode VDD VSS G RTDP IB BOUT BG

* current source and cascode
xmp_src    x     G     VDD   VDD   sg13_hv_pmos w=800u l=6u  ng=40   $ 4800 um2, Vov near 0.75 V for low gm and good matching
xmp_cas    RTDP  BG    x     x     sg13_hv_pmos w=600u l=1u  ng=30   $ Vov about 0.3 V to keep 1.6 V headroom

* booster bias
xmp_bias   IB    IB    VDD   VDD   sg13_hv_pmos w=8u   l=2u  ng=1    $ 10 uA unit
xmp_bm     nb    IB    VDD   VDD   sg13_hv_pmos w=16u  l=2u  ng=2    $ 20 uA
xmn_bd     nb    nb    VSS   VSS   sg13_hv_nmos w=8u   l=4u  ng=2    $ 20 uA diode, long L for matching
xmn_sink   BOUT  nb    VSS   VSS   sg13_hv_nmos w=8u   l=4u  ng=2    $ 20 uA load of the booster

* booster
xmp_sense  BOUT  x     VDD   VDD   sg13_hv_pmos w=20u  l=2u  ng=2    $ VSG near 1.0 V leaves the source device saturated

* Miller capacitor around the source and cascode
* It lowers the loop crossover below the region where the amplifier inputs on
* RTDP and RTDN show a negative resistance, with less area than a gate capacitor.
* The top plates face RTDP to keep the model's series-resistor nodes off the
* high-impedance gate node. Two or more of them there can stop the operating point.
xc_miller1 RTDP  G     cap_cmim w=65.22u l=65.22u                    $ three 6.39 pF plates, 4254 um2 each under MIM.g, 19.17 pF in all
xc_miller2 RTDP  G     cap_cmim w=65.22u l=65.22u                    $ as xc_miller1
xc_miller3 RTDP  G     cap_cmim w=65.22u l=65.22u                    $ as xc_miller1

* booster pole, referred to VDD like the cascode gate
xc_boost   VDD   BOUT  cap_cmim w=45u l=45u                          $ 3 pF

* wire estimates
cw_x       x     VSS   50f                                           $ wire estimate
cw_bout    BOUT  VSS   10f                                           $ wire estimate
cw_rtdp    RTDP  VSS   100f                                          $ wire estimate, pad route

.ends exc_cascode
