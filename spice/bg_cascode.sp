* ==============================================================================
* bg_cascode.sp   Collector cascodes with gate referred to VBG
* ==============================================================================

.subckt bg_cascode VDD VSS VBG P1 P2 C1 C2 IB

* gate bias, VBG plus one diode
xmpg   G   IB  VDD VDD sg13_hv_pmos w=12u l=2u ng=1   $ 10 uA copy of the bias diode
xmdg   G   G   VBG VSS sg13_hv_nmos w=2u  l=1u ng=1   $ 1/20 of a cascode, so the collectors sit near VBG

* collector cascodes
xmc1   P1  G   C1  VSS sg13_hv_nmos w=40u l=1u ng=20  $ 20 units of xmdg at 200 uA, same density
xmc2   P2  G   C2  VSS sg13_hv_nmos w=40u l=1u ng=20  $ matches xmc1

.ends bg_cascode
