* ==============================================================================
* bias.sp   Beta-multiplier reference with seven 10 uA sinks
* ==============================================================================

.subckt bias VDD VSS IB1 IB2 IB3 IB4 IB5 IB6 IB7

* beta multiplier, K = 4
xmp1   a1  vp  VDD VDD sg13_hv_pmos w=32u l=4u ng=4   $ 10 uA, long L for matching
xmp2   vp  vp  VDD VDD sg13_hv_pmos w=32u l=4u ng=4   $ matches xmp1
xmpc1  vn  vpc a1  a1  sg13_hv_pmos w=32u l=4u ng=4   $ holds xmp1 at the VSD of xmp2, own well
xmpc2  vpc vpc vp  vp  sg13_hv_pmos w=32u l=4u ng=4   $ matches xmpc1
xmn1   vn  vn  VSS VSS sg13_hv_nmos w=8u  l=4u ng=1   $ unit of the 1:4 pair
xmn2a  vpc vn  rs  VSS sg13_hv_nmos w=8u  l=4u ng=1   $ four units for K = 4
xmn2b  vpc vn  rs  VSS sg13_hv_nmos w=8u  l=4u ng=1   $ unit, as xmn1
xmn2c  vpc vn  rs  VSS sg13_hv_nmos w=8u  l=4u ng=1   $ unit, as xmn1
xmn2d  vpc vn  rs  VSS sg13_hv_nmos w=8u  l=4u ng=1   $ unit, as xmn1
xrs    rs  VSS VSS rppd w=2u l=106u b=0               $ 15 kohm sets 10 uA with K = 4

* start-up
xmpu   su  VSS VDD VDD sg13_hv_pmos w=1u  l=80u ng=1  $ about 1.5 uA pull-up, VDD derived
xmdet  su  vn  VSS VSS sg13_hv_nmos w=4u  l=1u ng=1   $ sinks 20 uA once vn is up
xmst   vpc su  VSS VSS sg13_hv_nmos w=1u  l=4u ng=1   $ weak kick on vpc, off in operation

* cascode gate, two diodes from a 10 uA copy
xmp3   vcas vp  VDD VDD sg13_hv_pmos w=32u l=4u ng=4   $ matches xmp2
xmd1   vcas vcas md  VSS sg13_hv_nmos w=4u l=2u ng=1  $ vcas about 2.05 V
xmd2   md   md   VSS VSS sg13_hv_nmos w=4u l=2u ng=1   $ matches xmd1

* outputs, 10 uA each
xmo1   s1  vn   VSS VSS sg13_hv_nmos w=8u l=4u ng=1   $ matches xmn1
xmc1   IB1 vcas s1  VSS sg13_hv_nmos w=4u l=2u ng=1   $ cascode for flat current over VDD
xmo2   s2  vn   VSS VSS sg13_hv_nmos w=8u l=4u ng=1   $ matches xmn1
xmc2   IB2 vcas s2  VSS sg13_hv_nmos w=4u l=2u ng=1   $ as xmc1
xmo3   s3  vn   VSS VSS sg13_hv_nmos w=8u l=4u ng=1   $ matches xmn1
xmc3   IB3 vcas s3  VSS sg13_hv_nmos w=4u l=2u ng=1   $ as xmc1
xmo4   s4  vn   VSS VSS sg13_hv_nmos w=8u l=4u ng=1   $ matches xmn1
xmc4   IB4 vcas s4  VSS sg13_hv_nmos w=4u l=2u ng=1   $ as xmc1
xmo5   s5  vn   VSS VSS sg13_hv_nmos w=8u l=4u ng=1   $ matches xmn1
xmc5   IB5 vcas s5  VSS sg13_hv_nmos w=4u l=2u ng=1   $ as xmc1
xmo6   s6  vn   VSS VSS sg13_hv_nmos w=8u l=4u ng=1   $ matches xmn1
xmc6   IB6 vcas s6  VSS sg13_hv_nmos w=4u l=2u ng=1   $ as xmc1
xmo7   s7  vn   VSS VSS sg13_hv_nmos w=8u l=4u ng=1   $ matches xmn1
xmc7   IB7 vcas s7  VSS sg13_hv_nmos w=4u l=2u ng=1   $ as xmc1

* wire estimates
cw_vn   vn   VSS 40f   $ wire estimate
cw_vp   vp   VSS 20f   $ wire estimate
cw_vpc  vpc  VSS 20f   $ wire estimate
cw_vcas vcas VSS 40f   $ wire estimate
cw_su   su   VSS 5f   $ wire estimate

.ends bias
