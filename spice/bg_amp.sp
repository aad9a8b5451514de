* ==============================================================================
* bg_amp.sp   Two-stage Miller amplifier of the Brokaw cell
* ==============================================================================

.subckt bg_amp VDD VSS P1 P2 X OUT IB

* collector loads
xrl1   VDD P1  VSS rppd w=8u l=144u b=0                $ 4.7 kohm (0.95 V drop), so the cascodes and tail keep headroom at 3.0 V and 125 C in the high-VBG mismatch samples; wide for 1/f
xrl2   VDD P2  VSS rppd w=8u l=144u b=0                $ matches xrl1

* bias
xmpib  IB  IB  VDD VDD sg13_hv_pmos w=12u l=2u ng=1    $ 10 uA at about 0.3 V overdrive
xmpn   ND  IB  VDD VDD sg13_hv_pmos w=12u l=2u ng=1    $ 1:1 copy of xmpib
xmnd   ND  ND  VSS VSS sg13_hv_nmos w=8u  l=4u ng=1    $ long L, unit of tail and sink

* first stage
xmtail S   ND  VSS VSS sg13_hv_nmos w=16u l=4u ng=2    $ 20 uA tail
xma    X   P1  S   VSS sg13_hv_nmos w=84u l=28u ng=6   $ W/L 3 and 2350 um2, gm about 60 uS for low noise
xmb    Y   P2  S   VSS sg13_hv_nmos w=84u l=28u ng=6   $ matches xma
xmlb   Y   Y   VDD VDD sg13_hv_pmos w=72u l=40u ng=6   $ 2880 um2 at Vov 0.8 V, low gm keeps its noise small
xmla   X   Y   VDD VDD sg13_hv_pmos w=72u l=40u ng=6   $ matches xmlb

* output stage
xmo    OUT X   VDD VDD sg13_hv_pmos w=80u l=2u ng=8    $ about 100 uA plus the load
xmsink OUT ND  VSS VSS sg13_hv_nmos w=80u l=4u ng=10   $ 10 units of xmnd, 100 uA

* Miller compensation
* The top plates face cz. With them on X, the model's series-resistor nodes sat
* on the high-impedance first-stage output and the operating point failed.
xcc1   cz  X   cap_cmim w=99.5u l=49.75u               $ two 7.4 pF plates, 4950 um2 each under MIM.g; about 60 deg at ff_cold
xcc2   cz  X   cap_cmim w=99.5u l=49.75u               $ as xcc1
xrz    cz  OUT VSS rppd w=2u l=85u b=0                 $ about 11 kohm, left-half-plane zero near the output pole

.ends bg_amp
