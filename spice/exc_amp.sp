* ==============================================================================
* exc_amp.sp   folded-cascode amplifier of the excitation loop
* ==============================================================================

* The fold sinks and the mirror load are degenerated with rppd, so their 1/f
* noise current stays small against the input pair. The bias diodes repeat the
* same resistor units to keep the current ratios exact.

.subckt exc_amp VDD VSS INP INN OUT IB

* bias input
xmp_bias   IB    IB    VDD   VDD   sg13_hv_pmos w=8u   l=2u  ng=1    $ 10 uA unit
xmp_bn     nbias IB    VDD   VDD   sg13_hv_pmos w=8u   l=2u  ng=1    $ 10 uA into the sink bias
xmp_bc     ncas  IB    VDD   VDD   sg13_hv_pmos w=8u   l=2u  ng=1    $ 10 uA into the cascode bias

* NMOS sink bias, 10 uA over 60 kohm
xmn_bn     nbias nbias nbr   VSS   sg13_hv_nmos w=4u   l=4u  ng=1    $ half of a fold sink
xr_bn1     nbr   nbr1  VSS   rppd w=4u l=230u b=0                    $ 15 kohm unit
xr_bn2     nbr1  nbr2  VSS   rppd w=4u l=230u b=0                    $ 15 kohm unit
xr_bn3     nbr2  nbr3  VSS   rppd w=4u l=230u b=0                    $ 15 kohm unit
xr_bn4     nbr3  VSS   VSS   rppd w=4u l=230u b=0                    $ 15 kohm unit

* NMOS cascode gate, one VGS above a copy of the sink drop
xmn_bc     ncas  ncas  ncr   VSS   sg13_hv_nmos w=2u   l=4u  ng=1    $ weak diode, leaves 0.3 V across the sink device
xr_bc1     ncr   ncr1  VSS   rppd w=4u l=230u b=0                    $ 15 kohm unit
xr_bc2     ncr1  ncr2  VSS   rppd w=4u l=230u b=0                    $ 15 kohm unit
xr_bc3     ncr2  ncr3  VSS   rppd w=4u l=230u b=0                    $ 15 kohm unit
xr_bc4     ncr3  VSS   VSS   rppd w=4u l=230u b=0                    $ 15 kohm unit

* PMOS cascode gate
xmn_bp     pcas  nbias nbr_p VSS   sg13_hv_nmos w=4u   l=4u  ng=1    $ copy of xmn_bn, 10 uA
xr_bp1     nbr_p nbp1  VSS   rppd w=4u l=230u b=0                    $ 15 kohm unit
xr_bp2     nbp1  nbp2  VSS   rppd w=4u l=230u b=0                    $ 15 kohm unit
xr_bp3     nbp2  nbp3  VSS   rppd w=4u l=230u b=0                    $ 15 kohm unit
xr_bp4     nbp3  VSS   VSS   rppd w=4u l=230u b=0                    $ 15 kohm unit
xmp_bp     pcas  pcas  VDD   VDD   sg13_hv_pmos w=2u   l=4u  ng=1    $ weak diode sets the PMOS cascode gate

* input pair
xmp_tail   tail  IB    VDD   VDD   sg13_hv_pmos w=16u  l=2u  ng=2    $ 20 uA, low gm keeps the loop slow
xmp_inp    folda INP   tail  tail  sg13_hv_pmos w=200u l=2u  ng=10   $ weak inversion for gm, 400 um2 for 1/f
xmp_inn    foldb INN   tail  tail  sg13_hv_pmos w=200u l=2u  ng=10   $ matches xmp_inp

* fold sinks, 20 uA over 30 kohm
xmn_sa     folda nbias sa    VSS   sg13_hv_nmos w=8u   l=4u  ng=2    $ 20 uA, twice xmn_bn
xr_sa1     sa    sa1   VSS   rppd w=4u l=230u b=0                    $ 30 kohm degeneration for low noise current
xr_sa2     sa1   VSS   VSS   rppd w=4u l=230u b=0                    $ 15 kohm unit
xmn_sb     foldb nbias sb    VSS   sg13_hv_nmos w=8u   l=4u  ng=2    $ matches xmn_sa
xr_sb1     sb    sb1   VSS   rppd w=4u l=230u b=0                    $ 15 kohm unit
xr_sb2     sb1   VSS   VSS   rppd w=4u l=230u b=0                    $ 15 kohm unit

* NMOS cascodes
xmn_ca     mira  ncas  folda VSS   sg13_hv_nmos w=10u  l=1u  ng=2    $ Vov about 0.2 V at 10 uA
xmn_cb     OUT   ncas  foldb VSS   sg13_hv_nmos w=10u  l=1u  ng=2    $ matches xmn_ca

* PMOS cascode mirror load, 10 uA over 20 kohm
xr_ma      VDD   ra    VSS   rppd w=4u l=300u b=0                    $ 20 kohm degeneration for low noise current
xmp_ma     pa    mira  ra    ra    sg13_hv_pmos w=40u  l=2u  ng=4    $ wide, so the output rests near the source gate level
xr_mb      VDD   rb    VSS   rppd w=4u l=300u b=0                    $ matches xr_ma
xmp_mb     pb    mira  rb    rb    sg13_hv_pmos w=40u  l=2u  ng=4    $ matches xmp_ma
xmp_ca     mira  pcas  pa    pa    sg13_hv_pmos w=10u  l=1u  ng=2    $ Vov about 0.2 V at 10 uA
xmp_cb     OUT   pcas  pb    pb    sg13_hv_pmos w=10u  l=1u  ng=2    $ matches xmp_ca

* dominant pole
xc_comp1   VDD   OUT   cap_cmim w=70.695u l=70.695u                  $ two 7.51 pF plates, 4998 um2 each under MIM.g, referred to VDD for supply rejection
xc_comp2   VDD   OUT   cap_cmim w=70.695u l=70.695u                  $ as xc_comp1

* wire estimates
cw_out     OUT   VSS   20f                                           $ wire estimate
cw_tail    tail  VSS   10f                                           $ wire estimate
cw_mira    mira  VSS   10f                                           $ wire estimate

.ends exc_amp
