* ==============================================================================
* sum_network.sp   summer resistors, range and trim switches, switch rail
* ==============================================================================

.subckt sum_network VDD VSS VREFX VIA VBG RANGE TRIM3 TRIM2 TRIM1 TRIM0 VO SUM VS IB

* ------------------------------------------------------------------------------
* resistor values
* ------------------------------------------------------------------------------
* Ohms at tt, rppd 262 ohm/sq. R_IA, the divider, the fixed bandgap part and
* R_X2 are the values retuned once the blocks are joined.
.param rsh     = 262
.param r_f1    = 100k
.param r_f2p   = 100613
.param r_ia    = 19019.8
.param r_bgfix = 14.43k
.param r_unit  = 44.64k
.param r_x2    = 75892.1
.param r_top   = 835.7
.param r_mid   = 446.707
.param r_bot   = 3717.59

* ------------------------------------------------------------------------------
* VS divider and trim tap
* ------------------------------------------------------------------------------
* VTAP is set about 10 mV below VBG on purpose. The units parked on VTAP load the
* string and pull VS with the code, and this offset cancels the linear part, so
* VO at 0 C stays within 4 mV from code 0 to 15.
xrtop  VREFX VTAP VSS rppd w=16u l={r_top/rsh*16u} b=0  $ 16u wide, its 1/f noise at 250 uA reaches VO
xrmid  VTAP  VS   VSS rppd w=16u l={r_mid/rsh*16u} b=0  $ as xrtop
xrbot  VS    VSS  VSS rppd w=16u l={r_bot/rsh*16u} b=0  $ as xrtop

* ------------------------------------------------------------------------------
* feedback and inputs
* ------------------------------------------------------------------------------
xrf1   VO    SUM  VSS rppd w=4u l={r_f1/rsh*4u} b=0     $ 4u wide for 1/f
xria   VIA   SUM  VSS rppd w=4u l={r_ia/rsh*4u} b=0     $ 4u wide for 1/f
xrbg   VBG   SUM  VSS rppd w=4u l={r_bgfix/rsh*4u} b=0  $ fixed weight 6.93 on range 1

* ------------------------------------------------------------------------------
* range 2 branches
* ------------------------------------------------------------------------------
xrf2   VO    f2   VSS rppd w=4u l={r_f2p/rsh*4u} b=0    $ parallel feedback, Rf2 = 0.502 Rf1
xsf2   f2 range_on SUM VSS sg13_hv_nmos w=80u l=0.5u ng=8  $ 90 ohm, 0.09% of the branch
xrx2   VREFX x2   VSS rppd w=4u l={r_x2/rsh*4u} b=0     $ pedestal input of range 2
xsx2   x2 range_on SUM VSS sg13_hv_nmos w=80u l=0.5u ng=8  $ 90 ohm, 0.12% of the branch

* feedforward caps cancel the pole of the input pair gate at SUM
xcf1   VO    SUM  cap_cmim w=32u l=32u                  $ about 1.5 pF across Rf1
xcf2   VO    f2   cap_cmim w=32u l=32u                  $ about 1.5 pF across the range 2 branch

* ------------------------------------------------------------------------------
* trim units
* ------------------------------------------------------------------------------
* Each unit toggles between VBG and VTAP, so the code moves the curvature
* weight and not the pedestal. Bit n holds 2^(3-n) series units of r_unit.
* The weights are Rf1 over the unit string, on range 1; range 2 halves them.
xsb3h  u3  t3_on  VBG  VSS sg13_hv_nmos w=160u l=0.5u ng=16  $ 45 ohm, 0.1% of 44.6k
xsb3l  u3  t3_off VTAP VSS sg13_hv_nmos w=160u l=0.5u ng=16  $ 45 ohm, 0.1% of 44.6k
xr3a   u3  SUM  VSS rppd w=2u l={r_unit/rsh*2u} b=0   $ bit 3, one unit, weight 2.24

xsb2h  u2  t2_on  VBG  VSS sg13_hv_nmos w=80u l=0.5u ng=8    $ 0.1% of 89k
xsb2l  u2  t2_off VTAP VSS sg13_hv_nmos w=80u l=0.5u ng=8    $ 0.1% of 89k
xr2a   u2  u2a  VSS rppd w=2u l={r_unit/rsh*2u} b=0   $ bit 2, two units in series, weight 1.12
xr2b   u2a SUM  VSS rppd w=2u l={r_unit/rsh*2u} b=0   $ bit 2, two units in series, weight 1.12

xsb1h  u1  t1_on  VBG  VSS sg13_hv_nmos w=40u l=0.5u ng=4    $ 0.1% of 179k
xsb1l  u1  t1_off VTAP VSS sg13_hv_nmos w=40u l=0.5u ng=4    $ 0.1% of 179k
xr1a   u1  u1a  VSS rppd w=2u l={r_unit/rsh*2u} b=0   $ bit 1, four units in series, weight 0.56
xr1b   u1a u1b  VSS rppd w=2u l={r_unit/rsh*2u} b=0   $ bit 1, four units in series, weight 0.56
xr1c   u1b u1c  VSS rppd w=2u l={r_unit/rsh*2u} b=0   $ bit 1, four units in series, weight 0.56
xr1d   u1c SUM  VSS rppd w=2u l={r_unit/rsh*2u} b=0   $ bit 1, four units in series, weight 0.56

xsb0h  u0  t0_on  VBG  VSS sg13_hv_nmos w=20u l=0.5u ng=2    $ 0.1% of 357k
xsb0l  u0  t0_off VTAP VSS sg13_hv_nmos w=20u l=0.5u ng=2    $ 0.1% of 357k
xr0a   u0  u0a  VSS rppd w=2u l={r_unit/rsh*2u} b=0   $ bit 0, eight units in series, weight 0.28
xr0b   u0a u0b  VSS rppd w=2u l={r_unit/rsh*2u} b=0   $ bit 0, eight units in series, weight 0.28
xr0c   u0b u0c  VSS rppd w=2u l={r_unit/rsh*2u} b=0   $ bit 0, eight units in series, weight 0.28
xr0d   u0c u0d  VSS rppd w=2u l={r_unit/rsh*2u} b=0   $ bit 0, eight units in series, weight 0.28
xr0e   u0d u0e  VSS rppd w=2u l={r_unit/rsh*2u} b=0   $ bit 0, eight units in series, weight 0.28
xr0f   u0e u0f  VSS rppd w=2u l={r_unit/rsh*2u} b=0   $ bit 0, eight units in series, weight 0.28
xr0g   u0f u0g  VSS rppd w=2u l={r_unit/rsh*2u} b=0   $ bit 0, eight units in series, weight 0.28
xr0h   u0g SUM  VSS rppd w=2u l={r_unit/rsh*2u} b=0   $ bit 0, eight units in series, weight 0.28

* ------------------------------------------------------------------------------
* switch gate rail
* ------------------------------------------------------------------------------
* The switches sit near 1 V, so their gates run from a diode-stack rail of
* about 2.5 V instead of VDD to keep Ron flat across the supply range.
xmpib  IB   IB   VDD  VDD  sg13_hv_pmos w=20u l=2u ng=2    $ 10 uA diode
xmprl  rail IB   VDD  VDD  sg13_hv_pmos w=40u l=2u ng=4    $ 20 uA into the stack, Vov 0.25 V for headroom at 3.0 V
xmpd3  d2   d2   rail rail sg13_hv_pmos w=80u l=2u ng=8    $ stack diode, own well against body effect
xmpd2  d1   d1   d2   d2   sg13_hv_pmos w=80u l=2u ng=8    $ stack diode, own well
xmpd1  VSS  VSS  d1   d1   sg13_hv_pmos w=80u l=2u ng=8    $ stack diode, own well
xcrail rail VSS  cap_cmim w=60u l=60u                      $ about 5 pF against gate kicks

* ------------------------------------------------------------------------------
* control buffers
* ------------------------------------------------------------------------------
* First inverter on VDD takes the pin level, the pair behind it on the rail.
xmrp1  range_n RANGE VDD  VDD sg13_hv_pmos w=4u l=0.5u ng=1    $ logic size, pin side on VDD
xmrn1  range_n RANGE VSS  VSS sg13_hv_nmos w=2u l=0.5u ng=1    $ logic size, pin side on VDD
xmrp2  range_on range_n rail rail sg13_hv_pmos w=4u l=0.5u ng=1 $ logic size, rail level
xmrn2  range_on range_n VSS  VSS  sg13_hv_nmos w=2u l=0.5u ng=1 $ logic size, rail level

xm3p1  t3_n  TRIM3 VDD  VDD  sg13_hv_pmos w=4u l=0.5u ng=1     $ logic size, pin side on VDD
xm3n1  t3_n  TRIM3 VSS  VSS  sg13_hv_nmos w=2u l=0.5u ng=1     $ logic size, pin side on VDD
xm3p2  t3_on t3_n  rail rail sg13_hv_pmos w=4u l=0.5u ng=1     $ logic size, rail level
xm3n2  t3_on t3_n  VSS  VSS  sg13_hv_nmos w=2u l=0.5u ng=1     $ logic size, rail level
xm3p3  t3_off t3_on rail rail sg13_hv_pmos w=4u l=0.5u ng=1    $ logic size, rail complement
xm3n3  t3_off t3_on VSS  VSS  sg13_hv_nmos w=2u l=0.5u ng=1    $ logic size, rail complement

xm2p1  t2_n  TRIM2 VDD  VDD  sg13_hv_pmos w=4u l=0.5u ng=1     $ logic size, pin side on VDD
xm2n1  t2_n  TRIM2 VSS  VSS  sg13_hv_nmos w=2u l=0.5u ng=1     $ logic size, pin side on VDD
xm2p2  t2_on t2_n  rail rail sg13_hv_pmos w=4u l=0.5u ng=1     $ logic size, rail level
xm2n2  t2_on t2_n  VSS  VSS  sg13_hv_nmos w=2u l=0.5u ng=1     $ logic size, rail level
xm2p3  t2_off t2_on rail rail sg13_hv_pmos w=4u l=0.5u ng=1    $ logic size, rail complement
xm2n3  t2_off t2_on VSS  VSS  sg13_hv_nmos w=2u l=0.5u ng=1    $ logic size, rail complement

xm1p1  t1_n  TRIM1 VDD  VDD  sg13_hv_pmos w=4u l=0.5u ng=1     $ logic size, pin side on VDD
xm1n1  t1_n  TRIM1 VSS  VSS  sg13_hv_nmos w=2u l=0.5u ng=1     $ logic size, pin side on VDD
xm1p2  t1_on t1_n  rail rail sg13_hv_pmos w=4u l=0.5u ng=1     $ logic size, rail level
xm1n2  t1_on t1_n  VSS  VSS  sg13_hv_nmos w=2u l=0.5u ng=1     $ logic size, rail level
xm1p3  t1_off t1_on rail rail sg13_hv_pmos w=4u l=0.5u ng=1    $ logic size, rail complement
xm1n3  t1_off t1_on VSS  VSS  sg13_hv_nmos w=2u l=0.5u ng=1    $ logic size, rail complement

xm0p1  t0_n  TRIM0 VDD  VDD  sg13_hv_pmos w=4u l=0.5u ng=1     $ logic size, pin side on VDD
xm0n1  t0_n  TRIM0 VSS  VSS  sg13_hv_nmos w=2u l=0.5u ng=1     $ logic size, pin side on VDD
xm0p2  t0_on t0_n  rail rail sg13_hv_pmos w=4u l=0.5u ng=1     $ logic size, rail level
xm0n2  t0_on t0_n  VSS  VSS  sg13_hv_nmos w=2u l=0.5u ng=1     $ logic size, rail level
xm0p3  t0_off t0_on rail rail sg13_hv_pmos w=4u l=0.5u ng=1    $ logic size, rail complement
xm0n3  t0_off t0_on VSS  VSS  sg13_hv_nmos w=2u l=0.5u ng=1    $ logic size, rail complement

* ------------------------------------------------------------------------------
* wire estimates
* ------------------------------------------------------------------------------
cw_sum   SUM   0 30f   $ wire estimate
cw_vs    VS    0 20f   $ wire estimate
cw_vtap  VTAP  0 30f   $ wire estimate
cw_rail  rail  0 50f   $ wire estimate
cw_range range_on 0 10f   $ wire estimate

.ends sum_network
