* ==============================================================================
* exc_amp.sp   folded-cascode amplifier of the excitation loop
* ==============================================================================

* The fold sinks and the mirror load are degenerated with rppd, so their 1/f
* noise current stays small against the input pair. The bias diode repeats the
* sink's resistor unit to keep the current ratio exact.

* Each cascode gate is the gate below it shifted by a resistor, so the sinks and
* the mirror keep their drain-source voltage over corners and temperature. Both
* output cascodes then keep 50 mV from 1.2 V to 2.0 V at ss, 3.0 V and 125 C.

.subckt exc_amp VDD VSS INP INN OUT IB

* bias input
xmp_bias   IB    IB    VDD   VDD   sg13_hv_pmos w=8u   l=2u  ng=1    $ 10 uA unit
xmp_bn     ncas  IB    VDD   VDD   sg13_hv_pmos w=8u   l=2u  ng=1    $ 10 uA into the sink bias

* sink bias and NMOS cascode gate
xr_nshift  ncas  nbias VSS   rppd w=4u l=460u b=0                    $ 30 kohm, holds the sinks at 0.39 V against 0.23 V Vdsat at tt
xmn_bn     nbias nbias nbr   VSS   sg13_hv_nmos w=16u  l=4u  ng=2    $ half of a fold sink
xr_bn1     nbr   nbr1  VSS   rppd w=4u l=230u b=0                    $ 15 kohm unit
xr_bn2     nbr1  VSS   VSS   rppd w=4u l=230u b=0                    $ 15 kohm unit

* input pair
xmp_tail   tail  IB    VDD   VDD   sg13_hv_pmos w=16u  l=2u  ng=2    $ 20 uA, low gm keeps the loop slow
xmp_inp    folda INP   tail  tail  sg13_hv_pmos w=200u l=2u  ng=10   $ weak inversion for gm, 400 um2 for 1/f
xmp_inn    foldb INN   tail  tail  sg13_hv_pmos w=200u l=2u  ng=10   $ matches xmp_inp

* fold sinks, 20 uA over 15 kohm
xmn_sa     folda nbias sa    VSS   sg13_hv_nmos w=32u  l=4u  ng=4    $ 20 uA, twice xmn_bn, wide for a low Vdsat and 1/f
xr_sa      sa    VSS   VSS   rppd w=4u l=230u b=0                    $ 15 kohm unit, 0.3 V of degeneration
xmn_sb     foldb nbias sb    VSS   sg13_hv_nmos w=32u  l=4u  ng=4    $ matches xmn_sa
xr_sb      sb    VSS   VSS   rppd w=4u l=230u b=0                    $ 15 kohm unit

* NMOS cascodes
xmn_ca     pcas  ncas  folda VSS   sg13_hv_nmos w=40u  l=1u  ng=4    $ weak inversion, low Vdsat
xmn_cb     OUT   ncas  foldb VSS   sg13_hv_nmos w=40u  l=1u  ng=4    $ matches xmn_ca

* PMOS cascode mirror load, 10 uA over 20 kohm
xr_ma      VDD   ra    VSS   rppd w=4u l=300u b=0                    $ 20 kohm degeneration for low noise current
xmp_ma     pa    mira  ra    ra    sg13_hv_pmos w=40u  l=2u  ng=4    $ wide, so the output rests near the source gate level
xr_mb      VDD   rb    VSS   rppd w=4u l=300u b=0                    $ matches xr_ma
xmp_mb     pb    mira  rb    rb    sg13_hv_pmos w=40u  l=2u  ng=4    $ matches xmp_ma
xmp_ca     mira  pcas  pa    pa    sg13_hv_pmos w=40u  l=1u  ng=4    $ weak inversion, low Vdsat
xmp_cb     OUT   pcas  pb    pb    sg13_hv_pmos w=40u  l=1u  ng=4    $ matches xmp_ca
xr_pshift  mira  pcas  VSS   rppd w=4u l=345u b=0                    $ 22.5 kohm, splits the mirror's VSG between xmp_ma and xmp_ca

* dominant pole
xc_comp1   VDD   OUT   cap_cmim w=70.695u l=70.695u                  $ two 7.51 pF plates, 4998 um2 each under MIM.g, referred to VDD for supply rejection
xc_comp2   VDD   OUT   cap_cmim w=70.695u l=70.695u                  $ as xc_comp1

* wire estimates
cw_out     OUT   VSS   20f                                           $ wire estimate
cw_tail    tail  VSS   10f                                           $ wire estimate
cw_mira    mira  VSS   10f                                           $ wire estimate

.ends exc_amp
