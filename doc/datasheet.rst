.. ============================================================================
.. doc/datasheet.rst   PAULA datasheet
.. ============================================================================

PAULA Pt-100 linearizing front end
==================================

1 Description
-------------

PAULA reads a Pt-100 element that shares its package and temperature and drives
VO = 0.5 V + S·T into 10 pF and 100 kohm, with S = 10 mV/C on range 1 (0 to 85 C) and
5 mV/C on range 2 (0 to 125 C). A 1 mA excitation runs through the element and the external
RSET, so the element's drop is ratiometric to VREFX. A two-op-amp instrumentation amplifier
with a gain of 5 reads the drop, and an inverting summer adds it to a trimmed share of a
Brokaw bandgap voltage and to VREFX. The bandgap's own curvature cancels the quadratic term
of the element, and a 4-bit code per range sets its weight. The circuit is built on IHP
SG13G2 with sg13_hv MOS devices, npn13G2 and rppd resistors.

The Brokaw cell is drawn (``layout/README.rst``). Every whole-circuit figure in this
datasheet comes from a simulation of the schematic blocks with estimated wire loads and
of the Brokaw cell as its schematic devices with the wiring capacitance extracted from
its layout, in the testbench named beside it. Figures of the Brokaw cell alone
(``signoff/brokaw.toml``) are from its extracted layout. The model figures of section 5
are predictions of the Python error-and-noise model (``model/frontend.py``) from block
simulations at each corner, and are marked as such. The drawn cell measures
217.8 x 444.0 um (96 685 um2), and the whole circuit is estimated at 1.09 mm2 from its
device areas (section 7).

2 Pins and operating conditions
-------------------------------

The pins of the top cell ``paula`` are listed below.

=============== ========= ==================================================================
Pin             Direction Function
=============== ========= ==================================================================
VDD, VSS        supply    3.0 to 3.6 V
VREFX           input     1.25 V reference, loaded by about 300 uA
RTDP            output    excitation into the element, and the amplifier's sense input
RTDN            input     element return and top of RSET, held at VREFX
RANGE           input     low selects range 1, high selects range 2 (static CMOS level)
TRIM3 to TRIM0  input     curvature code, binary (static CMOS level)
VO              output    0.5 V plus S·T into 10 pF and 100 kohm
=============== ========= ==================================================================

The operating conditions are listed below. Every testbench applies them through the
fixture in ``benches/fixture.sp``.

===================== =======================================================================
Condition             Value
===================== =======================================================================
Supply VDD            3.0 to 3.6 V
Die temperature       0 to 125 C, shared with the element
Element               Pt-100, Callendar equation (R0 = 100 ohm, A = 3.9083e-3, B = -5.775e-7)
RSET                  1.25 kohm, external, zero TC
VREFX                 1.25 V through 10 ohm
RANGE, TRIM3 to TRIM0 static levels of 0 V or VDD through 1 kohm
VO load               10 pF in parallel with 100 kohm
===================== =======================================================================

The sign-off corners of ``signoff/paula.limits.toml`` are listed below. The mismatch
rows take 16 fixed-seed samples at tt.

======= === =================== ======= =====
Corner  MOS rppd, MIM, npn13G2  VDD (V) T (C)
======= === =================== ======= =====
tt      tt  typical             3.3     27
ss_hot  ss  wcs                 3.0     125
ss_cold ss  wcs                 3.0     0
ff_cold ff  bcs                 3.6     0
======= === =================== ======= =====

3 Blocks
--------

Each block is one hand-written subcircuit in ``spice/``, listed below. Leaf cells hold only
devices and levels hold only instances.

=============== ======= ==============================================================
Cell            Kind    Content
=============== ======= ==============================================================
``exc_amp``     leaf    folded-cascode amplifier holding RTDN at VREFX
``exc_cascode`` leaf    1 mA PMOS source (800u/6u) with a regulated cascode
``excitation``  level   the two above
``ia_amp``      leaf    two-stage amplifier, 24000 um2 PMOS input devices at 100 uA
``ia_network``  leaf    nine equal 1 kohm rppd units, gain 5
``ia``          level   two ``ia_amp`` and the network
``bg_core``     leaf    4:32 npn13G2 array, R1/R2 = 22/9 from one rppd unit
``bg_amp``      leaf    rppd collector loads, NMOS pair, PMOS output, two 7.4 pF Miller plates
``bg_cascode``  leaf    NMOS collector cascodes, gate at VBG plus one VGS
``bg_startup``  leaf    pulls the amplifier's first stage low until VBG rises
``brokaw``      level   the four above
``sum_amp``     leaf    two-stage Miller amplifier, 18000 um2 PMOS input devices
``sum_network`` leaf    rppd summer, VS divider, trim tap, switches, gate rail
``curvature``   level   the two above
``bias``        leaf    beta multiplier, seven 10 uA sinks
``paula``       level   the whole circuit
=============== ======= ==============================================================

The Brokaw core carries about 200 uA a side: ``bg_temp`` gives VE = 0.276 V across
R1 = 0.66 kohm at tt and VBG = 1.048 V (``signoff sim signoff/brokaw.toml bg_temp``,
extracted cell, which gives the same DC figures as the schematic).

4 Curvature stage
-----------------

The summer's non-inverting input sits at VS, a tap of a 5 kohm rppd string from VREFX, and
its inverting input is the summing node. Range 1 uses Rf1 = 100 kohm. Range 2 adds a second
100 kohm branch in parallel, switched at the summing-node end, and a resistor from VREFX to
the summing node that holds the pedestal at 0.5 V.

The bandgap weight is a fixed resistor plus four binary trim units. Each unit is switched
between VBG and a tap VTAP of the same string, never left open, so the code changes the
curvature weight and hardly moves the pedestal (section 10). Note that the unused units
still load the summing node, which raises the summer's noise gain to about 17 on range 1
(1 + Rf1/R_IA + the whole bandgap weight, from the resistor values). VTAP sits a few
millivolts below VBG on purpose, because the units parked on VTAP pull the string and this
offset cancels the linear part of that pull.

The switches are sg13_hv NMOS devices whose on-resistance is under 0.2% of the branch
they carry. Their gates run from a rail of three PMOS diodes fed from a bias current,
so the on-resistance does not follow VDD, and VO moves by less than 0.04 C across 3.0 to
3.6 V (``supply_shift`` in section 5.2). RANGE and TRIM pass through one inverter on VDD
and then an inverter pair on the rail.

5 Results
---------

The results cover every row of ``signoff/paula.limits.toml``, the own rows of
``signoff/paula.toml``, the drawn cell's row of ``signoff/brokaw.limits.toml`` and the
best curvature codes.

5.1 Runs
~~~~~~~~

The runs that made the figures are listed below. In every whole-circuit run the blocks
other than the Brokaw cell are schematics with estimated wire loads. *Extracted* means
the Brokaw cell as its schematic devices with the wiring capacitance that Magic extracts
from its layout (``layout/annotate.py``). That extraction holds no resistance, so the DC
rows give the same figures in the schematic and extracted columns.

=== ============================================================================ ==============================================
Run Command                                                                      Column
=== ============================================================================ ==============================================
S   ``signoff run`` of a copy of ``signoff/paula.toml`` without its ``[[cell]]`` schematic
E   ``signoff run signoff/paula.toml``                                           typical and extracted
D   ``make datasheet`` (``signoff sim build/datasheet/datasheet.toml``)          extracted, repeated at tt and the corner named
B   ``signoff run signoff/brokaw.toml``, the cell alone from Magic's extraction  typical and extracted
C   ``signoff sim signoff/brokaw.toml stab_bg`` before the cell was drawn        schematic
T   ``make trim`` at tt (``doc/trim.rst``)                                       extracted
M   ``signoff sim signoff/paula.toml model --corner CORNER --samples 0``         model, at each of the four corners
=== ============================================================================ ==============================================

5.2 Figures
~~~~~~~~~~~

The table below gives each row's limit, its typical figure (tt, extracted) and its worst
figure over the four corners or the 16 mismatch samples, with the corner beside it. The
figures of runs S, E, B and C are those of ``README.md``, section 2. Run D repeats the rows
marked D at tt and at the corner named, with the same figures to the digits shown.

The model columns hold what the model predicts in run M. The bench simulates the blocks at
the corner, with the Brokaw cell annotated from its layout as in run E, fits the model to
them and then predicts the nonlinearity and untrimmed error at the held codes, its own best
code and the noise of both ranges. ``lf_noise`` is range 1 (``lf_r1_mc``). ``spot_noise``
is the worse range, which in the model is range 2 (``spot_r2_nv``) at every corner. The
model's DC figures are equal at ss_hot and ss_cold, because the block testbenches sweep
temperature themselves, so "ss" stands for both and a worst DC figure is named ss_hot.
``model_agreement`` is the largest difference between the model's range-1 nonlinearity
curve and that of the whole circuit, which the same bench simulates at the same corner.
A row that the model does not predict reads n/a. The model's equations, its block
testbenches and its table of codes are in ``doc/model.rst``.

======================== =================== ======= ================================= ================================= ========= ===================== ==========
Row                      Limit               Typical Schematic, worst                  Extracted, worst                  Model, tt Model, worst          Run
======================== =================== ======= ================================= ================================= ========= ===================== ==========
r1_nonlinearity          ≤ 0.08 C            0.01067 0.03284 (ff_cold)                 0.03284 (ff_cold)                 0.01258   0.03642 (ff_cold)     S, E, D, M
r1_nonlinearity_mismatch ≤ 0.08 C            0.01954 0.01954 (tt sample 15)            0.01954 (tt sample 15)            n/a       n/a                   S, E
r1_nonlinearity_stretch  ≤ 0.03 C, stretch   0.01067 0.03284 (ff_cold)                 0.03284 (ff_cold)                 0.01258   0.03642 (ff_cold)     S, E, D, M
r2_nonlinearity          ≤ 0.2 C             0.04042 0.1399 (ff_cold)                  0.1399 (ff_cold)                  0.04189   0.1436 (ff_cold)      S, E, D, M
r2_nonlinearity_mismatch ≤ 0.2 C             0.06787 0.06787 (tt sample 8)             0.06787 (tt sample 8)             n/a       n/a                   S, E
best code, range 1       no row              7       not run                           7 (tt)                            8         11 (ff_cold), 7 (ss)  T, M
best code, range 2       no row              12      not run                           12 (tt)                           12        15 (ff_cold), 10 (ss) T, M
lf_noise                 ≤ 15 mC rms         2.458   3.394 (ss_hot)                    3.394 (ss_hot)                    2.458     3.375 (ss_hot)        S, E, D, M
lf_noise_stretch         ≤ 6 mC rms, stretch 2.458   3.394 (ss_hot)                    3.394 (ss_hot)                    2.458     3.375 (ss_hot)        S, E, D, M
spot_noise               ≤ 25 nV/rtHz        17.08   22.2 (ss_hot)                     22.2 (ss_hot)                     17.12     22.15 (ss_hot)        S, E, D, M
range_settling           ≤ 200 us            1.451   1.742 (ss_hot temp=125)           1.713 (ss_hot temp=125)           n/a       n/a                   S, E
supply_shift             ≤ 0.3 C             0.03284 0.03639 (ff_cold temp=25)         0.03639 (ff_cold temp=25)         n/a       n/a                   S, E
supply_current           ≤ 3.8 mA            3.533   3.533 (tt)                        3.533 (tt)                        n/a       n/a                   S, E, D
function_r1_typical      ≤ 2.5 C             1.062   1.062 (tt)                        1.062 (tt)                        1.143     1.143 (tt)            S, E, D, M
function_r2_typical      ≤ 2.5 C             1.375   1.375 (tt)                        1.375 (tt)                        1.221     1.221 (tt)            S, E, D, M
function_r1              ≤ 8 C               1.062   5.711 (ff_cold)                   5.711 (ff_cold)                   1.143     5.785 (ss_hot)        S, E, D, M
function_r2              ≤ 8 C               1.375   7.28 (ss_hot)                     7.28 (ss_hot)                     1.221     7.486 (ss_hot)        S, E, M
startup_time             ≤ 200 us            5.436   9.072 (ss_cold tramp=10u)         9.335 (ss_cold tramp=10u)         n/a       n/a                   S, E
startup_state            ≤ 8 C               1.022   6.515 (ss_hot tramp=10u)          6.515 (ss_hot tramp=10u)          n/a       n/a                   S, E
vce_startup              ≤ 1.2 V             0.7736  0.8248 (ff_cold tramp=10u)        0.8294 (ff_cold tramp=10u)        n/a       n/a                   S, E
vce_sweep                ≤ 1.2 V             0.7968  0.803 (ff_cold)                   0.803 (ff_cold)                   n/a       n/a                   S, E, D
pm_excitation            ≥ 45 deg            84.4    83.69 (ff_cold)                   83.69 (ff_cold)                   n/a       n/a                   S, E
pm_cascode               ≥ 45 deg            89.07   88.88 (ff_cold)                   88.88 (ff_cold)                   n/a       n/a                   S, E
pm_ia_first              ≥ 45 deg            65.42   57.57 (ff_cold)                   57.57 (ff_cold)                   n/a       n/a                   S, E
pm_ia_second             ≥ 45 deg            90.25   87.56 (ff_cold)                   87.56 (ff_cold)                   n/a       n/a                   S, E
pm_bandgap               ≥ 45 deg            65.42   60.09 (ff_cold)                   58.46 (ff_cold)                   n/a       n/a                   S, E
pm_curvature_r1          ≥ 45 deg            66.5    62.41 (ff_cold)                   62.41 (ff_cold)                   n/a       n/a                   S, E
pm_curvature_r2          ≥ 45 deg            61.41   57.01 (ff_cold)                   57.01 (ff_cold)                   n/a       n/a                   S, E
model_agreement          ≤ 0.02 C            n/a     n/a                               n/a                               0.002666  0.004112 (ff_cold)    M
startup_time_hot         ≤ 200 us            6.036   9.072 (ss_hot temp=0 tramp=10u)   9.335 (ss_hot temp=0 tramp=10u)   n/a       n/a                   S, E
startup_state_hot        ≤ 8 C               1.009   6.515 (ss_hot temp=125 tramp=10u) 6.515 (ss_hot temp=125 tramp=10u) n/a       n/a                   S, E
vce_startup_hot          ≤ 1.2 V             0.8077  0.8248 (ff_cold temp=0 tramp=10u) 0.8294 (ff_cold temp=0 tramp=10u) n/a       n/a                   S, E
pm_bandgap_drawn         ≥ 45 deg            65.79   59.92 (ff_cold)                   58.93 (ff_cold)                   n/a       n/a                   B, C
======================== =================== ======= ================================= ================================= ========= ===================== ==========

At tt and at the transistors' worst corner, the model's figures lie within 4 mC of the
transistors on nonlinearity, within 0.21 C on untrimmed error and within 1% on noise.
Note that the model puts the largest range-1 untrimmed error at ss (5.785 C), and the
transistors at ff_cold (5.711 C). The model's best code on range 1 at tt is 8, where the
held code is 7. The model puts 12.6 mC at code 7 and 9.0 mC at code 8, and the
transistors 10.7 mC and 11.3 mC (section 10), so the two codes lie within 4 mC of each
other in both.

Every binding row is met as sign-off judges it. The range-1 stretch row (0.03 C) is missed
at ff_cold by 2.8 mC, and stretch rows gate nothing. The longer mismatch record of
``make sweep`` (200 samples at tt and ff_cold, ``doc/sweep.rst``) meets both nonlinearity
limits at tt in every sample, but range 2 misses 0.2 C in 8 samples at ff_cold (worst
0.2375 C), and VO at 0 C spreads with a sigma of 71 mV on range 1 and 41 mV on range 2,
so the untrimmed error exceeds 8 C in 43 to 58 % of the samples. Both stand as open items
in ``signoff/pending``. Run E was repeated with the model bench in place
(``signoff run signoff/paula.toml -j 2``, 15 min on two cores). It gave the extracted
column and the ``model_agreement`` figures above to the digits shown, caught both planted
circuit faults and ended SIGNOFF PASS. Run B was repeated as well. It gave the same
``pm_bandgap_drawn`` figure and ended SIGNOFF PASS.

6 Curves
--------

VO and its endpoint nonlinearity over temperature at tt and ff_cold are plotted below,
at the held codes. The residual is VO less the straight line through its two end
points, divided by the range's slope. The curves are from runs D of ``lin_r1`` and
``lin_r2`` (``make datasheet``, extracted).

.. image:: vo_corners.png
   :width: 576

The output noise density of both ranges at tt (27 C) and ss_hot (125 C) is plotted below
from 0.1 Hz to 100 kHz (``noise_spectrum`` testbench, ``make datasheet``, extracted). The
testbench is the ``noise`` testbench with a wider sweep, and its integrated figures agree
with ``lf_noise`` and ``spot_noise`` in section 5.2. The 0.1 to 10 Hz band is shaded.

.. image:: noise_spectrum.png
   :width: 432

7 Area
------

The Brokaw cell is the only drawn part. It measures 217.8 x 444.0 um, 96 685 um2
(``brokaw.area_um2`` of ``signoff run signoff/brokaw.toml``), and is plotted below from
the GDS of ``make layout`` (``make picture``). The npn13G2 array and its rppd bank lie at
the bottom, and the amplifier, cascodes and start-up branch above them
(``layout/README.rst``).

.. image:: brokaw_layout.png
   :width: 320

The area of the whole circuit is an estimate, because the other blocks are not drawn.
``layout/area.py`` sums the footprints of the kit devices in the schematic netlists
(``make datasheet``, written to ``build/datasheet/area.txt``), without guard rings, wells,
spacing or wiring. The MOS footprint includes the contacted diffusion between fingers, the
rppd footprint the heads at both ends, and the npn13G2 footprint is the outline of the kit
cell.

The device area of each block of ``paula`` is given below in um2.

===== ========== ======= ====== ======= ======= =======
Block Cell       MOS     rppd   MIM     npn13G2 Total
===== ========== ======= ====== ======= ======= =======
xbias bias       1 365   214    0       0       1 579
xexc  excitation 7 601   17 182 24 794  0       49 576
xia   ia         158 002 9 011  72 962  0       239 975
xbg   brokaw     11 567  14 140 9 900   1 715   37 323
xcurv curvature  44 799  36 105 12 873  0       93 777
total            223 334 76 651 120 529 1 715   422 229
===== ========== ======= ====== ======= ======= =======

The drawn Brokaw cell is 2.59 times the device area of its own schematic. With that
ratio applied to the other blocks, the whole circuit is estimated at 1.09 mm2
(1 093 800 um2), against 0.42 mm2 of devices alone. The instrumentation amplifier holds
more than half of the device area, in its 24 000 um2 PMOS input devices and its two 54 pF
Miller capacitors. The Brokaw cell's ratio is set by many small devices and a ring of dummy
transistors, so it probably overstates the blocks that consist of a few large devices.

8 Supply current
----------------

The supply current with the excitation, from the ``current`` transient on range 1, is given
below at the four sign-off corners and at the eight crossings of ``doc/crossings.rst``
(Table 1 there), which pair the MOS process with the other supply or with the opposite
corner of the rppd, MIM and npn13G2 cards (``make datasheet``, ``signoff sim
build/datasheet/datasheet.toml current --corner CORNER --samples 0``, extracted). The
3.8 mA row applies at tt alone, where the current is 3.53 mA.

========================= ====================
Corner                    IDD (mA)
========================= ====================
tt                        3.533
ss_cold                   3.073
ss_hot                    3.833
ff_cold                   3.736
largest, sign-off corners 3.833 (ss_hot)
ss_3v6_cold               3.114
ss_3v6_hot                3.877
ff_3v0_cold               3.691
ff_3v0_hot                4.693
ss_rcbcs_cold             3.800
ss_rcbcs_hot              4.835
ff_rcwcs_cold             3.028
ff_rcwcs_hot              3.750
largest, crossings        4.835 (ss_rcbcs_hot)
========================= ====================

The current rises with temperature at every pairing, by 0.72 to 1.04 mA from 0 to 125 C.
At 125 C it is 4.69 to 4.84 mA where the rppd cards are at bcs, and 3.75 to 3.88 mA where
they are at wcs. The crossings give the
same figures as the schematic runs of ``make crossings`` to the digits shown, because the
extracted wiring capacitance does not move a DC current.

9 Sensitivity to VREFX and VDD
------------------------------

The ``sense`` testbench (``benches/sense.sp``) takes VO at 0 C on both ranges at the held
codes. It steps VREFX to 1.24, 1.25 and 1.26 V at the corner's supply, and VDD to 3.0,
3.3 and 3.6 V with VREFX at 1.25 V. Each sensitivity is the slope between the end points,
in mV at VO and in C, the latter divided by the range's slope (10 or 5 mV/C). The
testbench forces 0 C, so ss_hot would repeat ss_cold and is not run. The table step
checks that VO at 1.25 V agrees with ``lin_r1`` and ``lin_r2`` at the same corner within
1 mV.

The sensitivities are given below (``make datasheet``, ``signoff sim
build/datasheet/datasheet.toml sense --corner CORNER --samples 0``, extracted).

======= ===== ============= ============ =========== ========== =========
Corner  Range VO at 0 C (V) VREFX (mV/V) VREFX (C/V) VDD (mV/V) VDD (C/V)
======= ===== ============= ============ =========== ========== =========
tt      1     0.5101        7849         784.9       0.453      0.0453
tt      2     0.5053        4727         945.4       0.259      0.0518
ss_cold 1     0.4578        7852         785.2       0.411      0.0411
ss_cold 2     0.4750        4729         945.8       0.234      0.0469
ff_cold 1     0.5470        7845         784.5       0.502      0.0502
ff_cold 2     0.5267        4725         944.9       0.287      0.0575
======= ===== ============= ============ =========== ========== =========

VO is not ratiometric to VREFX, because the bandgap terms of the summer do not follow it.
A change of VREFX moves VO by 0.78 C/mV on range 1 and 0.95 C/mV on range 2 at every
corner. The endpoint trim removes a fixed VREFX error, but a change of VREFX after the trim
is not removed, so VREFX must hold within about 0.1 mV to keep VO within 0.1 C. The supply
moves VO by at most 0.058 C/V, which is 0.035 C over 3.0 to 3.6 V, in line with
``supply_shift`` in section 5.2. VO is straight in VDD to within 0.011 mV (``vdd_bow_r1_mv``
and ``vdd_bow_r2_mv`` in the logs).

10 Trim
-------

The curvature code of each range is chosen once at tt, as the code of least endpoint
nonlinearity, and is held at every corner and mismatch sample. The held codes are 7 on
range 1 and 12 on range 2, set in ``benches/codes.sp``. The search over all 16 codes is
given below (``make trim``, which runs ``signoff sim signoff/paula.toml lin_r1 --corner tt
--samples 0 --at code=0,...,15`` and the same for ``lin_r2``, extracted). The untrimmed
error at each code and the method are in ``doc/trim.rst``.

============ =================== ================ =================== ================
Code         R1 nonlinearity (C) R1 VO at 0 C (V) R2 nonlinearity (C) R2 VO at 0 C (V)
============ =================== ================ =================== ================
0            0.0682              0.5125           0.2241              0.5028
1            0.0594              0.5117           0.2065              0.5027
2            0.0506              0.5111           0.1890              0.5026
3            0.0420              0.5107           0.1717              0.5026
4            0.0335              0.5103           0.1547              0.5027
5            0.0253              0.5101           0.1381              0.5028
6            0.0176              0.5101           0.1218              0.5029
7 (held)     0.0107              0.5101           0.1062              0.5032
8            0.0113              0.5102           0.0911              0.5035
9            0.0187              0.5105           0.0769              0.5039
10           0.0268              0.5110           0.0636              0.5043
11           0.0353              0.5115           0.0514              0.5048
12 (held)    0.0439              0.5122           0.0404              0.5053
13           0.0527              0.5130           0.0514              0.5060
14           0.0616              0.5139           0.0669              0.5067
15           0.0705              0.5149           0.0831              0.5074
============ =================== ================ =================== ================

Neither held code is an end code. VO at 0 C moves by less than 5 mV across all 16 codes
on either range, because every trim unit is switched between VBG and VTAP. A code other
than the held one therefore changes the curvature and moves the pedestal by less than
0.5 C on range 1 and 1 C on range 2.

11 Element open and shorted
---------------------------

The ``element_fault`` testbench (``benches/element_fault.sp`` with
``benches/fault_fixture.sp``) replaces the element by a fixed 1 Gohm (open) or 0.1 ohm
(shorted) and keeps the rest of the fixture. It takes one operating point on each range at
the held codes and the corner's temperature, and prints a figure only when VBG stays within
1.0 to 1.4 V in every case. VO and the supply current are given below (``make datasheet``,
``signoff sim build/datasheet/datasheet.toml element_fault --corner CORNER --samples 0``,
extracted).

======= ======= =========== =========== ============== ============== ============= ================
Corner  VDD (V) open R1 (V) open R2 (V) shorted R1 (V) shorted R2 (V) IDD open (mA) IDD shorted (mA)
======= ======= =========== =========== ============== ============== ============= ================
tt      3.300   3.280       2.415       0.059          0.062          2.161         3.521
ss_cold 3.000   2.982       2.398       0.047          0.049          1.774         3.061
ss_hot  3.000   2.981       2.338       0.111          0.116          2.406         3.822
ff_cold 3.600   3.579       2.445       0.051          0.053          2.332         3.724
======= ======= =========== =========== ============== ============== ============= ================

With the element open, the excitation drives RTDP to VDD and VO goes high, to about
20 mV below VDD on range 1 and to 2.34 to 2.45 V on range 2. With the element shorted, VO
falls to 47 to 116 mV. Both lie well outside the output span of 0.5 to 1.35 V (range 1)
and 0.5 to 1.125 V (range 2), so a reading of VO tells either fault from a temperature.
The supply current falls to 1.77 to 2.41 mA with the element open and stays at 3.06 to
3.82 mA with it shorted. The device voltages in these states were not checked.
