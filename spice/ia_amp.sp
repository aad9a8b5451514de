* ==============================================================================
* ia_amp.sp   telescopic two-stage amplifier of the instrumentation amplifier
* ==============================================================================

.subckt ia_amp VDD VSS INP INN OUT IB

* pull-up in units of 10 uA, set per instance
.param nout = 35

* bias input and PMOS sources
xmp_bias   IB     IB     VDD    VDD    sg13_hv_pmos w=16u   l=1u  ng=1    $ 10 uA unit, low Vdsat for input headroom
xmp_tail   tail   IB     VDD    VDD    sg13_hv_pmos w=320u  l=1u  ng=20   $ 200 uA
xmp_out    OUT    IB     VDD    VDD    sg13_hv_pmos w={16u*nout} l=1u ng={nout} $ nout units of 10 uA

* PMOS cascode gate
* The gate is taken from the tail and not from a fixed level, so the pair keeps
* the same drain-source voltage over the whole input common-mode range. The
* branch draws about 5 uA out of the tail and adds no supply current.
xmp_pdiode pdiode pdiode tail   tail   sg13_hv_pmos w=20u   l=1u  ng=1    $ one cascode finger at 5 uA, tracks the cascode VSG
xr_pshift  pdiode pcas   VSS    rppd w=1u l=200u b=0                      $ 52 kohm, about 0.3 V across the pair
xr_preturn pcas   VSS    VSS    rppd w=1u l=700u b=0                      $ 181 kohm return to VSS

* input pair
xmp_inn    pair_n INN    tail   tail   sg13_hv_pmos w=4800u l=5u  ng=240  $ 24000 um2 at 100 uA, near weak inversion for low 1/f and thermal noise
xmp_inp    pair_p INP    tail   tail   sg13_hv_pmos w=4800u l=5u  ng=240  $ matches xmp_inn

* PMOS cascodes
xmp_ca     ncas   pcas   pair_n pair_n sg13_hv_pmos w=400u  l=1u  ng=20   $ weak inversion, Vdsat about 0.17 V
xmp_cb     first  pcas   pair_p pair_p sg13_hv_pmos w=400u  l=1u  ng=20   $ matches xmp_ca

* self-biased cascoded NMOS load
xr_nshift  ncas   mir    VSS    rppd w=4u l=32u b=0                       $ 2.1 kohm, holds the load devices just above Vdsat
xmn_ca     mir    ncas   sink_a VSS    sg13_hv_nmos w=1280u l=4u  ng=64   $ wide for a low Vdsat, long for gain
xmn_cb     first  ncas   sink_b VSS    sg13_hv_nmos w=1280u l=4u  ng=64   $ matches xmn_ca
xmn_la     sink_a mir    VSS    VSS    sg13_hv_nmos w=640u  l=40u ng=32   $ Vov 0.38 V at tt, low gm keeps the load noise small
xmn_lb     sink_b mir    VSS    VSS    sg13_hv_nmos w=640u  l=40u ng=32   $ matches xmn_la

* output stage
* With a plain 10 uA bias at ff and 125 C, the first amplifier's output device
* carries under 70 uA and its gate sets the floor of the cascoded load. The
* device is kept narrow to raise that gate level. The second amplifier's
* smaller pull-up keeps it near 0.3 mA, so it stays saturated with OUT at 0.5 V.
xmn_out    OUT    first  VSS    VSS    sg13_hv_nmos w=60u   l=1u  ng=6    $ gate 0.63 V at 67 uA, ff and 125 C

* Miller compensation
* The plate model puts an inner node behind 55 mohm on its first terminal. With
* those nodes on the resistor side of the plates, Newton went to NaN in a
* mismatch sample at ss and 0 C, so the top plates face OUT and the nulling
* resistor sits between the plates and the first-stage output.
xc_comp1   OUT    zero   cap_cmim w=74u l=74u                             $ 8.2 pF, 5476 um2 under MIM.g
xc_comp2   OUT    zero   cap_cmim w=74u l=74u                             $ as xc_comp1
xc_comp3   OUT    zero   cap_cmim w=74u l=74u                             $ as xc_comp1
xc_comp4   OUT    zero   cap_cmim w=74u l=74u                             $ as xc_comp1
xc_comp5   OUT    zero   cap_cmim w=74u l=74u                             $ as xc_comp1, 41 pF in all
xr_zero    first  zero   VSS    rppd w=4u l=45u b=0                       $ 2.9 kohm, left-half-plane zero for about 60 deg at ff and 125 C

* wire estimates
cw_out     OUT    VSS    30f                                              $ wire estimate
cw_first   first  VSS    10f                                              $ wire estimate
cw_tail    tail   VSS    20f                                              $ wire estimate

.ends ia_amp
