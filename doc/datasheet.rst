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
``ia_amp``      leaf    telescopic first stage, 24000 um2 PMOS inputs, five 8.2 pF plates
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
is the worse range, which in the model is range 2 (``spot_r2_nv``) at every corner.
``ia_gain_change`` is the model's own figure from its amplifier curves. The
model's DC figures are equal at ss_hot and ss_cold, because the block testbenches sweep
temperature themselves, so "ss" stands for both and a worst DC figure is named ss_hot.
``model_agreement`` is the largest difference between the model's range-1 nonlinearity
curve and that of the whole circuit, which the same bench simulates at the same corner.
A row that the model does not predict reads n/a. The model's equations, its block
testbenches and its table of codes are in ``doc/model.rst``.

======================== =================== ======== ================================== ================================== ========= =================== ==========
Row                      Limit               Typical  Schematic, worst                   Extracted, worst                   Model, tt Model, worst        Run
======================== =================== ======== ================================== ================================== ========= =================== ==========
r1_nonlinearity          ≤ 0.08 C            0.007293 0.0125 (ff_cold)                   0.0125 (ff_cold)                   0.009844  0.0157 (ff_cold)    S, E, D, M
r1_nonlinearity_mismatch ≤ 0.08 C            0.02021  0.02728 (ff_cold sample 8)         0.02728 (ff_cold sample 8)         n/a       n/a                 S, E
r1_nonlinearity_stretch  ≤ 0.03 C, stretch   0.007293 0.0125 (ff_cold)                   0.0125 (ff_cold)                   0.009844  0.0157 (ff_cold)    S, E, D, M
r2_nonlinearity          ≤ 0.2 C             0.01681  0.0217 (ss_hot)                    0.0217 (ss_hot)                    0.0132    0.02549 (ss_hot)    S, E, D, M
r2_nonlinearity_mismatch ≤ 0.2 C             0.03606  0.05625 (ss_hot sample 8)          0.05625 (ss_hot sample 8)          n/a       n/a                 S, E
best code, range 1       no row              5        not run                            5 (tt)                             6         7 (ff_cold), 6 (ss) T, M
best code, range 2       no row              7        not run                            7 (tt)                             7         8 (ff_cold, ss)     T, M
lf_noise                 ≤ 15 mC rms         2.432    3.357 (ss_hot)                     3.357 (ss_hot)                     2.431     3.332 (ss_hot)      S, E, D, M
lf_noise_stretch         ≤ 6 mC rms, stretch 2.432    3.357 (ss_hot)                     3.357 (ss_hot)                     2.431     3.332 (ss_hot)      S, E, D, M
spot_noise               ≤ 25 nV/rtHz        16.67    21.62 (ss_hot)                     21.62 (ss_hot)                     16.7      21.56 (ss_hot)      S, E, D, M
range_settling           ≤ 200 us            1.384    1.584 (ss_hot temp=125)            1.544 (ss_hot temp=125)            n/a       n/a                 S, E
supply_shift             ≤ 0.3 C             0.02942  0.03286 (ff_cold temp=25)          0.03286 (ff_cold temp=25)          n/a       n/a                 S, E
supply_current           ≤ 3.8 mA            3.533    3.533 (tt)                         3.533 (tt)                         n/a       n/a                 S, E, D
function_r1_typical      ≤ 2.5 C             1.311    1.311 (tt)                         1.311 (tt)                         1.234     1.234 (tt)          S, E, D, M
function_r2_typical      ≤ 2.5 C             1.43     1.43 (tt)                          1.43 (tt)                          1.222     1.222 (tt)          S, E, D, M
function_r1              ≤ 8 C               1.311    5.706 (ff_cold)                    5.706 (ff_cold)                    1.234     5.61 (ff_cold)      S, E, D, M
function_r2              ≤ 8 C               1.43     6.58 (ff_cold)                     6.58 (ff_cold)                     1.222     6.347 (ff_cold)     S, E, M
startup_time             ≤ 200 us            6.075    9.079 (ss_cold tramp=10u)          9.35 (ss_cold tramp=10u)           n/a       n/a                 S, E
startup_state            ≤ 8 C               1.345    5.702 (ss_hot tramp=10u)           5.702 (ss_hot tramp=10u)           n/a       n/a                 S, E
vce_startup              ≤ 1.2 V             0.8077   0.8248 (ff_cold tramp=10u)         0.8295 (ff_cold tramp=10u)         n/a       n/a                 S, E
vce_sweep                ≤ 1.2 V             0.7968   0.803 (ff_cold)                    0.803 (ff_cold)                    n/a       n/a                 S, E, D
pm_excitation            ≥ 45 deg            84.79    84.09 (ff_cold)                    84.09 (ff_cold)                    n/a       n/a                 S, E
pm_cascode               ≥ 45 deg            89.08    88.88 (ff_cold)                    88.88 (ff_cold)                    n/a       n/a                 S, E
pm_ia_first              ≥ 45 deg            68.7     66.9 (ff_cold)                     66.9 (ff_cold)                     n/a       n/a                 S, E
pm_ia_second             ≥ 45 deg            91       89.44 (ff_cold)                    89.44 (ff_cold)                    n/a       n/a                 S, E
pm_bandgap               ≥ 45 deg            65.42    60.09 (ff_cold)                    58.46 (ff_cold)                    n/a       n/a                 S, E
pm_curvature_r1          ≥ 45 deg            66.5     62.41 (ff_cold)                    62.41 (ff_cold)                    n/a       n/a                 S, E
pm_curvature_r2          ≥ 45 deg            61.41    57.01 (ff_cold)                    57.01 (ff_cold)                    n/a       n/a                 S, E
model_agreement          ≤ 0.02 C            n/a      n/a                                n/a                                0.003373  0.003671 (ff_cold)  M
startup_time_hot         ≤ 200 us            6.075    9.079 (ss_hot temp=0 tramp=10u)    9.35 (ss_hot temp=0 tramp=10u)     n/a       n/a                 S, E
startup_state_hot        ≤ 8 C               1.345    6.172 (ff_cold temp=125 tramp=10u) 6.172 (ff_cold temp=125 tramp=10u) n/a       n/a                 S, E
vce_startup_hot          ≤ 1.2 V             0.8077   0.8248 (ff_cold temp=0 tramp=10u)  0.8295 (ff_cold temp=0 tramp=10u)  n/a       n/a                 S, E
pm_ia_first_ends         ≥ 50 deg            68.7     62.72 (ff_cold temp=125)           62.72 (ff_cold temp=125)           n/a       n/a                 S, E
pm_ia_second_ends        ≥ 50 deg            91       89.44 (ff_cold temp=0)             89.44 (ff_cold temp=0)             n/a       n/a                 S, E
ia_gain_change           ≤ 0.01 %            n/a      n/a                                n/a                                0.0018    0.0018 (tt)         M
pm_bandgap_drawn         ≥ 45 deg            65.79    59.92 (ff_cold)                    58.93 (ff_cold)                    n/a       n/a                 B, C
======================== =================== ======== ================================== ================================== ========= =================== ==========

At tt and at the transistors' worst corner, the model's figures lie within 7 mC of the
transistors on nonlinearity, within 0.24 C on untrimmed error and within 1% on noise. The
model's best code on range 1 at tt is 6, where the held code is 5. The model puts 9.8 mC at
code 5 and 5.3 mC at code 6, and the transistors 7.3 mC and 8.2 mC (section 10), so the two
codes lie within 5 mC of each other in both.

Every row, stretch rows included, is met as sign-off judges it, with its 16 mismatch samples
at each of the four corners. The 200-sample record of ``make sweep`` is summarized in
``doc/sweep.rst`` and in section 5.3. Run E also caught both planted circuit faults and
ended SIGNOFF PASS. Run S ended SIGNOFF PASS. Runs B and C were not repeated, because the
Brokaw cell and its testbenches did not change, and CI repeats run B.

5.3 Mismatch record
~~~~~~~~~~~~~~~~~~~

``make sweep`` runs 200 fixed-seed mismatch samples of the linearity testbenches, outside
CI. Its record is ``doc/sweep.rst``, and the main figures are given below (extracted).

======================== ========== ======= ================= ======================= ====================
Set                      Limit      Samples With a figure     Within the limit        Worst
======================== ========== ======= ================= ======================= ====================
lin_r1 at tt             0.08 C     200     200               200                     0.0417 C (sample 173)
lin_r1 at ff_cold        0.08 C     200     200               200                     0.0520 C (sample 173)
lin_r2 at tt             0.2 C      200     196               196                     0.1105 C (sample 173)
lin_r2 at ff_cold        0.2 C      200     197               197                     0.1217 C (sample 173)
lin_r2 at ss_rcbcs       0.2 C      200     198               159                     0.4186 C (sample 173)
======================== ========== ======= ================= ======================= ====================

The samples without a figure and the untrimmed error over the same samples are listed in
``doc/sweep.rst`` and in ``signoff/pending``.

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
xexc  excitation 7 601   17 182 24 782  0       49 564
xia   ia         234 177 11 197 54 760  0       300 134
xbg   brokaw     11 567  14 140 9 900   1 715   37 323
xcurv curvature  44 799  36 105 12 870  0       93 773
total            299 509 78 837 102 311 1 715   482 373
===== ========== ======= ====== ======= ======= =======

The drawn Brokaw cell is 2.59 times the device area of its own schematic. With that
ratio applied to the other blocks, the whole circuit is estimated at 1.25 mm2
(1 249 600 um2), against 0.48 mm2 of devices alone. The instrumentation amplifier holds
more than half of the device area, in its 24 000 um2 PMOS input devices, the cascoded loads
of its first stages and its two 41 pF Miller capacitors. The Brokaw cell's ratio is set by
many small devices and a ring of dummy transistors, so it probably overstates the blocks that consist of a few large devices.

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
ss_cold                   3.072
ss_hot                    3.832
ff_cold                   3.736
largest, sign-off corners 3.832 (ss_hot)
ss_3v6_cold               3.114
ss_3v6_hot                3.876
ff_3v0_cold               3.690
ff_3v0_hot                4.692
ss_rcbcs_cold             3.800
ss_rcbcs_hot              4.835
ff_rcwcs_cold             3.027
ff_rcwcs_hot              3.749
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
tt      1     0.5110        7380         738.0       0.402      0.0402
tt      2     0.5036        4137         827.3       0.213      0.0426
ss_cold 1     0.4621        7383         738.3       0.361      0.0361
ss_cold 2     0.4776        4138         827.7       1.680      0.3361
ff_cold 1     0.5454        7376         737.6       0.449      0.0449
ff_cold 2     0.5219        4134         826.9       0.238      0.0476
======= ===== ============= ============ =========== ========== =========
.. largest VREFX sensitivity: 827.7 C/V at ss_cold range 2
.. largest VDD sensitivity: 0.3361 C/V at ss_cold range 2

VO is not ratiometric to VREFX, because the bandgap terms of the summer do not follow it.
A change of VREFX moves VO by 0.74 C/mV on range 1 and 0.83 C/mV on range 2 at every
corner. The endpoint trim removes a fixed VREFX error, but a change of VREFX after the trim
is not removed, so VREFX must hold within about 0.1 mV to keep VO within 0.1 C. The supply
moves VO by at most 0.048 C/V, which is 0.029 C over 3.0 to 3.6 V, in line with
``supply_shift`` in section 5.2, except on range 2 at ss_cold. There the 3.6 V run found its
27 C start only through the transient fallback of ngspice and reached a state 0.9 mV from
the direct 0 C solution (``doc/failures.rst``, 8.6). With the direct solution the figure is
0.038 C/V. Elsewhere VO is straight in VDD to within 0.01 mV (``vdd_bow_r1_mv`` and
``vdd_bow_r2_mv`` in the logs).

10 Trim
-------

The curvature code of each range is chosen once at tt, as the code of least endpoint
nonlinearity, and is held at every corner and mismatch sample. The held codes are 5 on
range 1 and 7 on range 2, set in ``benches/codes.sp``. The search over all 16 codes is
given below (``make trim``, which runs ``signoff sim signoff/paula.toml lin_r1 --corner tt
--samples 0 --at code=0,...,15`` and the same for ``lin_r2``, extracted). The untrimmed
error at each code and the method are in ``doc/trim.rst``.

============ =================== ================ =================== ================
Code         R1 nonlinearity (C) R1 VO at 0 C (V) R2 nonlinearity (C) R2 VO at 0 C (V)
============ =================== ================ =================== ================
0            0.0499              0.5133           0.1255              0.5032
1            0.0410              0.5126           0.1072              0.5031
2            0.0322              0.5120           0.0890              0.5030
3            0.0235              0.5115           0.0711              0.5030
4            0.0150              0.5112           0.0535              0.5031
5 (R1 held)  0.0073              0.5110           0.0366              0.5032
6            0.0082              0.5109           0.0212              0.5034
7 (R2 held)  0.0159              0.5109           0.0169              0.5036
8            0.0244              0.5111           0.0320              0.5039
9            0.0331              0.5114           0.0487              0.5043
10           0.0420              0.5118           0.0663              0.5047
11           0.0509              0.5123           0.0842              0.5052
12           0.0599              0.5130           0.1024              0.5058
13           0.0689              0.5138           0.1207              0.5064
14           0.0780              0.5147           0.1391              0.5071
15           0.0870              0.5158           0.1575              0.5078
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
tt      3.300   3.280       2.309       0.059          0.062          2.158         3.521
ss_cold 3.000   2.982       2.316       0.047          0.049          1.772         3.061
ss_hot  3.000   2.981       2.175       0.112          0.116          2.404         3.822
ff_cold 3.600   3.580       2.345       0.051          0.053          2.330         3.724
======= ======= =========== =========== ============== ============== ============= ================

With the element open, the excitation drives RTDP to VDD and VO goes high, to about
20 mV below VDD on range 1 and to 2.18 to 2.35 V on range 2. With the element shorted, VO
falls to 47 to 116 mV. Both lie well outside the output span of 0.5 to 1.35 V (range 1)
and 0.5 to 1.125 V (range 2), so a reading of VO tells either fault from a temperature.
The supply current falls to 1.77 to 2.40 mA with the element open and stays at 3.06 to
3.82 mA with it shorted. The device voltages in these states were not checked.
