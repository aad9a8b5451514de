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
SG13G2 with sg13_hv MOS devices, npn13G2 and rppd resistors. Every device meant to be
saturated keeps at least 50 mV of VDS − VDSAT at every sign-off corner and crossing, at
0 C and at 125 C (rows ``region_margin`` and ``swing_margin``, sections 5.2 and 5.4).

The Brokaw cell is drawn (``layout/README.rst``). Every whole-circuit figure in this
datasheet comes from a simulation of the schematic blocks with estimated wire loads and
of the Brokaw cell as its schematic devices with the wiring capacitance extracted from
its layout, unless its run is named as schematic. Figures of the Brokaw cell alone
(``signoff/brokaw.toml``) are from its extracted layout. The model figures of section 5
are predictions of the Python error-and-noise model (``model/frontend.py``) from block
simulations at each corner, and are marked as such. The drawn cell measures
217.8 x 444.0 um (96 685 um2), and the whole circuit is estimated at 1.26 mm2 from its
device areas (section 7).

2 Pins and operating conditions
-------------------------------

The pins of the top cell ``paula`` are listed below.

=============== ========= ==================================================================
Pin             Direction Function
=============== ========= ==================================================================
VDD, VSS        supply    3.0 to 3.6 V
VREFX           input     1.25 V reference, loaded by about 0.2 mA
RTDP            output    excitation into the element, and the amplifier's sense input
RTDN            input     element return and top of RSET, held at VREFX
RANGE           input     low selects range 1, high selects range 2 (static CMOS level)
TRIM3 to TRIM0  input     curvature code, binary (static CMOS level)
VO              output    0.5 V plus S·T into 10 pF and 100 kohm
=============== ========= ==================================================================

The VREFX load follows from the resistor values. The 5 kohm divider of the summer takes
250 uA, and the instrumentation amplifier's network returns 50 to 74 uA through its 2 kohm
leg, in proportion to the element's drop.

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
rows take 16 fixed-seed samples at each of them. The crossings of the supply, temperature
and kit cards are listed in section 5.4.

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

=============== ======= ===========================================================================
Cell            Kind    Content
=============== ======= ===========================================================================
``exc_amp``     leaf    folded-cascode amplifier holding RTDN at VREFX, 20 uA PMOS pair, 32u/4u
                        fold sinks over 15 kohm, 40u/1u cascodes with resistor-shifted gates
``exc_cascode`` leaf    1 mA PMOS source (800u/6u) with a regulated cascode
``excitation``  level   the two above
``ia_amp``      leaf    telescopic first stage, 24000 um2 PMOS inputs, five 8.2 pF plates,
                        pull-up of ``nout`` 10 uA units set per instance
``ia_network``  leaf    nine equal 1 kohm rppd units, gain 5
``ia``          level   two ``ia_amp`` with 350 uA and 100 uA pull-ups, and the network
``bg_core``     leaf    4:32 npn13G2 array, R1/R2 = 22/9 from one rppd unit
``bg_amp``      leaf    4.7 kohm rppd collector loads (8u/144u), NMOS pair, PMOS output,
                        two 7.4 pF Miller plates
``bg_cascode``  leaf    NMOS collector cascodes, gate at VBG plus one VGS
``bg_startup``  leaf    pulls the amplifier's first stage low until VBG rises
``brokaw``      level   the four above
``sum_amp``     leaf    two-stage Miller amplifier, 18000 um2 PMOS input devices, 100 uA output
                        stage on a 1200u/1u NMOS behind a level shift
``sum_network`` leaf    rppd summer, VS divider, trim tap, switches, gate rail
``curvature``   level   the two above
``bias``        leaf    beta multiplier with its PMOS cascodes in their own wells, seven 10 uA
                        sinks
``paula``       level   the whole circuit
=============== ======= ===========================================================================

The Brokaw core carries about 200 uA a side, which drops about 0.95 V across each
collector load. At tt, 3.3 V and 27 C the ``bg_temp`` testbench gives VE = 0.276 V across
R1 = 0.66 kohm and VBG = 1.048 V (run X of section 5.1, its typical corner, schematic), and
the whole circuit gives the same VBG in ``lin_r1`` of run E.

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

The summer's output stage runs 100 uA into a 1200u/1u NMOS device in weak inversion,
which stays saturated with VO down to 0.2 V (``swing_margin``). Its gate is taken from the
first-stage output through a 120 kohm level shift with a 5 uA sink, and the same branch on
the other side of the mirror keeps the pair balanced. The shift tracks the drop across the
mirror's source resistors, because both are rppd carrying a copy of the bias current, so
the systematic offset stays under 0.1 mV. The Miller plates sit on the shifted gate, with
5 pF across the shift (``doc/failures.rst``, 9.5).

5 Results
---------

The results cover every row of ``signoff/paula.limits.toml``, the own rows of
``signoff/paula.toml``, the drawn cell's row of ``signoff/brokaw.limits.toml``, the best
curvature codes and the rows of ``signoff/crossings.toml``.

5.1 Runs
~~~~~~~~

The runs that made the figures are listed below. In every whole-circuit run the blocks
other than the Brokaw cell are schematics with estimated wire loads. *Extracted* means
the Brokaw cell as its schematic devices with the wiring capacitance that Magic extracts
from its layout (``layout/annotate.py``). That extraction holds no resistance, so the DC
rows give the same figures in the schematic and extracted views.

=== ==================================================================== ====================================
Run Command                                                              View
=== ==================================================================== ====================================
E   ``signoff run signoff/paula.toml`` (``build/runs/paula``)            extracted, and the model
S   ``signoff run`` of a copy of ``signoff/paula.toml`` without its      schematic
    ``[[cell]]`` entry and its faults (``build/runs/schematic``)
B   ``signoff run signoff/brokaw.toml`` (``build/runs/brokaw``)          the cell alone, Magic's extraction
C   ``signoff sim signoff/brokaw.toml stab_bg --schematic``              the cell alone, schematic
D   ``make datasheet``, which runs ``signoff sim                         extracted
    build/datasheet/datasheet.toml BENCH --corner CORNER --samples 0``
W   ``make sweep`` (``doc/sweep.rst``), 200 mismatch samples and the     extracted
    code search at tt
X   ``make crossings``, each testbench of ``signoff/crossings.toml`` at  extracted, parts study schematic
    each of its corners, and the parts study of
    ``build/crossings/parts.toml`` (``build/crossings/tables.rst``)
=== ==================================================================== ====================================

Runs E, S and W were made before the linearity testbenches got a ``.nodeset`` of the
Brokaw cell's main nodes, which moves their figures by at most 1e-6 C
(``doc/failures.rst``, 9.10). Runs D and X were made with it.

5.2 Figures
~~~~~~~~~~~

The table below gives each row's limit, its figure at tt and its worst figure over the
four corners or the 16 mismatch samples at each, with the place beside it. The schematic
columns are run S, and the extracted and model columns are run E, except in the three
rows described below. A figure taken with ``temp``, ``tramp`` or a sample in its place
comes from the run with that setting. The figures of runs E and S are those of
``README.md``, section 2, and ``python3 benches/results.py datasheet build/runs/paula
build/runs/schematic`` writes the table without the three rows added here.

The model columns hold what the model predicts in run E. The ``model`` testbench simulates
the blocks at the corner, with the Brokaw cell annotated from its layout, fits the model to
them and then predicts the nonlinearity and untrimmed error at the held codes, its own best
code and the noise of both ranges. ``lf_noise`` is range 1 (``lf_r1_mc``). ``spot_noise``
is the worse range, which in the model is range 2 (``spot_r2_nv``) at every corner. The
model's DC figures are equal at ss_hot and ss_cold, because the block testbenches sweep
temperature themselves, so a worst DC figure at ss is named ss_hot. ``model_agreement`` is
the largest difference between the model's range-1 nonlinearity curve and that of the whole
circuit, which the same testbench simulates at the same corner, so it stands in the
transistor columns. ``ia_gain_change`` is the model's own figure from its amplifier curves
in every column. A row that the model does not predict reads n/a. The model's equations,
its block testbenches and its table of codes are in ``doc/model.rst``.

The best-code rows give the code of least endpoint nonlinearity. The transistor figure is
the code search of run W at tt (section 10), and the model figure is the model's own best
code (``code_r1``, ``code_r2``) at each corner of run E. ``pm_bandgap_drawn`` is the Brokaw
loop of the drawn cell alone with its bias and summer load. Its extracted figures are run B,
on Magic's own extraction of the cell, and its schematic figures are run C.

======================== ==================== ============================= ================================== ============================= ================================== ========= ================
Row                      Limit                tt, schematic                 Worst, schematic                   tt, Brokaw extracted          Worst, Brokaw extracted            tt, model Worst, model
======================== ==================== ============================= ================================== ============================= ================================== ========= ================
r1_nonlinearity          ≤ 0.08 C             0.0044                        0.0101 (ff_cold)                   0.0044                        0.0101 (ff_cold)                   0.0053    0.0115 (ff_cold)
r1_nonlinearity_mismatch ≤ 0.08 C             0.0340 (tt sample 14)         0.0436 (ff_cold sample 14)         0.0340 (tt sample 14)         0.0436 (ff_cold sample 14)         n/a       n/a
r1_nonlinearity_stretch  ≤ 0.03 C (stretch)   0.0044                        0.0101 (ff_cold)                   0.0044                        0.0101 (ff_cold)                   0.0053    0.0115 (ff_cold)
r2_nonlinearity          ≤ 0.2 C              0.0126                        0.0242 (ff_cold)                   0.0126                        0.0242 (ff_cold)                   0.0141    0.0264 (ff_cold)
r2_nonlinearity_mismatch ≤ 0.2 C              0.0810 (tt sample 14)         0.1007 (ff_cold sample 14)         0.0810 (tt sample 14)         0.1007 (ff_cold sample 14)         n/a       n/a
best code, range 1       no row               not run                       not run                            5                             not run                            5         6 (ff_cold)
best code, range 2       no row               not run                       not run                            6                             not run                            6         7 (ff_cold)
lf_noise                 ≤ 15 mC rms          2.445                         3.363 (ss_hot)                     2.445                         3.363 (ss_hot)                     2.447     3.345 (ss_hot)
lf_noise_stretch         ≤ 6 mC rms (stretch) 2.445                         3.363 (ss_hot)                     2.445                         3.363 (ss_hot)                     2.447     3.345 (ss_hot)
spot_noise               ≤ 25 nV/rtHz         16.69                         21.60 (ss_hot)                     16.69                         21.60 (ss_hot)                     16.73     21.56 (ss_hot)
range_settling           ≤ 200 us             2.764 (tt temp=125)           3.245 (ss_hot temp=125)            2.786 (tt temp=125)           3.282 (ss_hot temp=125)            n/a       n/a
supply_shift             ≤ 0.3 C              0.0295 (tt temp=25)           0.0327 (ff_cold temp=25)           0.0296 (tt temp=25)           0.0327 (ff_cold temp=25)           n/a       n/a
supply_current           ≤ 3.8 mA             2.982                         2.982 (tt)                         2.982                         2.982 (tt)                         n/a       n/a
function_r1_typical      ≤ 2.5 C              1.460                         1.460 (tt)                         1.460                         1.460 (tt)                         1.374     1.374
function_r2_typical      ≤ 2.5 C              1.605                         1.605 (tt)                         1.605                         1.605 (tt)                         1.405     1.405
function_r1              ≤ 8 C                1.460                         5.875 (ff_cold)                    1.460                         5.875 (ff_cold)                    1.374     5.780 (ff_cold)
function_r2              ≤ 8 C                1.605                         6.603 (ff_cold)                    1.605                         6.603 (ff_cold)                    1.405     6.380 (ff_cold)
startup_time             ≤ 200 us             7.121 (tt tramp=10u)          9.989 (ss_hot tramp=10u)           7.291 (tt tramp=10u)          10.21 (ss_hot tramp=10u)           n/a       n/a
startup_state            ≤ 8 C                1.272 (tt tramp=10u)          5.509 (ss_hot tramp=10u)           1.272 (tt tramp=10u)          5.509 (ss_hot tramp=10u)           n/a       n/a
vce_startup              ≤ 1.2 V              0.7781 (tt tramp=10u)         0.8193 (ff_cold tramp=10u)         0.7784 (tt tramp=10u)         0.8242 (ff_cold tramp=10u)         n/a       n/a
vce_sweep                ≤ 1.2 V              0.7994                        0.8052 (ff_cold)                   0.7994                        0.8052 (ff_cold)                   n/a       n/a
pm_excitation            ≥ 45 deg             83.91                         83.06 (ff_cold)                    83.91                         83.06 (ff_cold)                    n/a       n/a
pm_cascode               ≥ 45 deg             89.08                         88.88 (ff_cold)                    89.08                         88.88 (ff_cold)                    n/a       n/a
pm_ia_first              ≥ 45 deg             72.29                         65.40 (ff_cold)                    72.29                         65.40 (ff_cold)                    n/a       n/a
pm_ia_second             ≥ 45 deg             87.57                         85.58 (ff_cold)                    87.57                         85.58 (ff_cold)                    n/a       n/a
pm_bandgap               ≥ 45 deg             71.32                         66.30 (ff_cold)                    70.63                         65.34 (ff_cold)                    n/a       n/a
pm_curvature_r1          ≥ 45 deg             68.00                         63.64 (ff_cold)                    68.00                         63.64 (ff_cold)                    n/a       n/a
pm_curvature_r2          ≥ 45 deg             66.23                         61.70 (ff_cold)                    66.23                         61.70 (ff_cold)                    n/a       n/a
model_agreement          ≤ 0.02 C             0.0014                        0.0016 (ff_cold)                   0.0014                        0.0016 (ff_cold)                   n/a       n/a
startup_time_hot         ≤ 200 us             7.802 (tt temp=125 tramp=10u) 9.989 (ss_hot temp=125 tramp=10u)  8.076 (tt temp=125 tramp=10u) 10.21 (ss_hot temp=125 tramp=10u)  n/a       n/a
startup_state_hot        ≤ 8 C                1.534 (tt temp=125 tramp=10u) 6.377 (ff_cold temp=125 tramp=10u) 1.534 (tt temp=125 tramp=10u) 6.377 (ff_cold temp=125 tramp=10u) n/a       n/a
vce_startup_hot          ≤ 1.2 V              0.8086 (tt temp=0 tramp=10u)  0.8193 (ff_cold temp=0 tramp=10u)  0.8089 (tt temp=0 tramp=10u)  0.8242 (ff_cold temp=0 tramp=10u)  n/a       n/a
pm_ia_first_ends         ≥ 50 deg             67.67 (tt temp=125)           61.34 (ff_cold temp=125)           67.67 (tt temp=125)           61.34 (ff_cold temp=125)           n/a       n/a
pm_ia_second_ends        ≥ 50 deg             87.17 (tt temp=0)             85.58 (ff_cold temp=0)             87.17 (tt temp=0)             85.58 (ff_cold temp=0)             n/a       n/a
region_margin            ≥ 0.05 V             none                          none                               0.0822 (tt temp=125)          0.0749 (ff_cold temp=125)          n/a       n/a
swing_margin             ≥ 0.05 V             0.0570 (tt temp=125)          0.0531 (ff_cold temp=125)          0.0570 (tt temp=125)          0.0531 (ff_cold temp=125)          n/a       n/a
ia_gain_change           ≤ 0.01 %             0.0018                        0.0018 (tt)                        0.0018                        0.0018 (tt)                        0.0018    0.0018 (tt)
pm_bandgap_drawn         ≥ 45 deg             71.32                         66.30 (ff_cold)                    70.91                         65.69 (ff_cold)                    n/a       n/a
======================== ==================== ============================= ================================== ============================= ================================== ========= ================

The model lies within 2.3 mC of the transistors on nonlinearity, within 0.23 C on untrimmed
error and within 1% on noise, at each of the four corners. It picks the held codes at tt
and ss. At ff_cold it prefers one code more on each range, where it puts range 1 at 4.4 mC
with code 6 against 11.5 mC with the held code 5, and range 2 at 12.9 mC with code 7 against
26.4 mC with code 6. The held codes meet both nonlinearity rows there with room.

Run E met every row, stretch rows included, at every corner and mismatch sample, caught
both planted circuit faults and ended SIGNOFF PASS. Run S met every row but
``region_margin``, which has no figure there. The ``region`` testbench names the devices of
the annotated Brokaw cell, and a device that the schematic view lacks voids the run, so run
S ended SIGNOFF FAIL on that row alone. Run B ended SIGNOFF PASS with DRC, LVS, the
extraction (4548 fF of wiring capacitance) and its planted layout fault.

5.3 Mismatch record
~~~~~~~~~~~~~~~~~~~

Run W takes 200 fixed-seed mismatch samples of the linearity testbenches, outside CI. Its
record is ``doc/sweep.rst``, and the main figures are given below. The last column counts
the samples whose untrimmed error stays within the 8 C of ``function_r1`` and
``function_r2``.

====================== ====== ======= ============== ================ ===================== ======================
Set                    Limit  Samples With a figure  Within the limit Worst                 Untrimmed within 8 C
====================== ====== ======= ============== ================ ===================== ======================
lin_r1 at tt           0.08 C 200     200            200              0.0505 C (sample 70)  114
lin_r1 at ff_cold      0.08 C 200     200            200              0.0609 C (sample 70)  104
lin_r2 at tt           0.2 C  200     200            200              0.1169 C (sample 70)  98
lin_r2 at ff_cold      0.2 C  200     200            200              0.1378 C (sample 70)  93
lin_r2 at ss_rcbcs_hot 0.2 C  200     200            200              0.1878 C (sample 70)  44
====================== ====== ======= ============== ================ ===================== ======================

Every sample of every set meets its nonlinearity limit. The untrimmed error is judged by
sign-off at the corners without mismatch, where it is met. Over the samples it follows VO
at 0 C, which spreads with a sigma of 76 mV on range 1 and 39 mV on range 2 at tt.
``doc/spread.rst``, a run of 16 samples on an earlier circuit, traces almost all of that
spread to the IS mismatch of the npn13G2 array. The spread is an open item of
``signoff/pending``.

5.4 Crossings
~~~~~~~~~~~~~

``signoff/crossings.toml`` holds the specification's limits at the crossings listed below,
which pair the MOS corners and the supply ends against the rppd, MIM and npn13G2 cards. Each
pairing is run at 0 C (name ending in ``_cold``) and at 125 C (``_hot``). CI runs the
configuration with ``signoff run``.

============= === ============= ======= =======
Pairing       MOS rppd and MIM  npn13G2 VDD (V)
============= === ============= ======= =======
ss_3v6        ss  wcs           wcs     3.6
ff_3v0        ff  bcs           bcs     3.0
ss_rcbcs      ss  bcs           wcs     3.0
ff_rcwcs      ff  wcs           bcs     3.6
ss_rcbcs_htyp ss  bcs           typical 3.0
tt_3v0        tt  typical       typical 3.0
ff_3v0_typ    ff  typical       typical 3.0
============= === ============= ======= =======

The worst figure of each row over the 14 crossings is given below (run X, extracted). The
linearity testbenches sweep the temperature themselves, so their rows take the cold corner
of each pairing.

================ ======== ====== ======================= ==============================================
Row              Limit    Worst  Where                   Status
================ ======== ====== ======================= ==============================================
r1_nonlinearity  ≤ 0.08 C 0.0141 ss_rcbcs_cold           met
r2_nonlinearity  ≤ 0.2 C  0.0428 ss_rcbcs_cold           met
function_r1      ≤ 8 C    13.31  ff_rcwcs_cold           missed at ss_rcbcs_cold and ff_rcwcs_cold
function_r2      ≤ 8 C    15.41  ss_rcbcs_cold           missed at ss_rcbcs_cold and ff_rcwcs_cold
startup_state    ≤ 8 C    14.82  ss_rcbcs_hot tramp=10u  missed at ss_rcbcs and ff_rcwcs, 0 and 125 C
vce_sweep        ≤ 1.2 V  0.8148 ss_rcbcs_cold           met
vce_startup      ≤ 1.2 V  0.8221 ss_rcbcs_cold tramp=10u met
vce_brokaw_alone ≤ 1.2 V  0.8148 ss_rcbcs_cold           met
region_margin    ≥ 0.05 V 0.0555 ss_rcbcs_cold           met
swing_margin     ≥ 0.05 V 0.0532 ff_3v0_hot              met
pm_excitation    ≥ 45 deg 83.06  ff_3v0_cold             met
pm_cascode       ≥ 45 deg 88.93  ff_3v0_cold             met
pm_ia_first      ≥ 45 deg 61.41  ff_3v0_hot              met
pm_ia_second     ≥ 45 deg 85.61  ff_3v0_cold             met
pm_bandgap       ≥ 45 deg 65.34  ff_3v0_hot              met
pm_curvature_r1  ≥ 45 deg 63.06  ff_3v0_hot              met
pm_curvature_r2  ≥ 45 deg 60.05  ff_3v0_hot              met
================ ======== ====== ======================= ==============================================

The three rows on the untrimmed error miss 8 C where the rppd and npn13G2 cards sit at
opposite corners. The summer takes VBG itself, so the shifts of VBG from the two cards add
there. ``doc/crossings.rst``, section 4, gives the cause. These rows stand in ``signoff/pending``, and every other row holds. The
configuration also holds range 2 over 16 mismatch samples at ss_rcbcs_hot
(``r2_nonlinearity_mismatch``), which only ``signoff run`` judges, and the 200 samples of
run W there stay within 0.19 C (section 5.3).

6 Curves
--------

VO and its endpoint nonlinearity over temperature at tt and ff_cold are plotted below,
at the held codes. The residual is VO less the straight line through its two end
points, divided by the range's slope. The curves are from the ``lin_r1`` and ``lin_r2``
runs of run D (extracted), whose figures equal those of run E to the digits of section 5.2.

.. image:: vo_corners.png
   :width: 576

The output noise density of both ranges at tt (27 C) and ss_hot (125 C) is plotted below
from 0.1 Hz to 100 kHz (``noise_spectrum`` testbench, run D, extracted). The testbench is
the ``noise`` testbench with a wider sweep, and its integrated figures agree with
``lf_noise`` and ``spot_noise`` of run E to the digits of section 5.2. The 0.1 to 10 Hz
band is shaded.

.. image:: noise_spectrum.png
   :width: 432

7 Area
------

The Brokaw cell is the only drawn part. It measures 217.8 x 444.0 um, 96 685 um2
(``brokaw.area_um2`` of run B), and is plotted below from the GDS of ``make layout``
(``make picture``). The npn13G2 array and its rppd bank lie at the bottom, and the
amplifier, cascodes and start-up branch above them (``layout/README.rst``).

.. image:: brokaw_layout.png
   :width: 320

The area of the whole circuit is an estimate, because the other blocks are not drawn.
``layout/area.py`` sums the footprints of the kit devices in the schematic netlists
(run D, written to ``build/datasheet/area.txt``), without guard rings, wells, spacing or
wiring. The MOS footprint includes the contacted diffusion between fingers, the rppd
footprint the heads at both ends, and the npn13G2 footprint is the outline of the kit
cell.

The device area of each block of ``paula`` is given below in um2.

===== ========== ======= ====== ======= ======= =======
Block Cell       MOS     rppd   MIM     npn13G2 Total
===== ========== ======= ====== ======= ======= =======
xbias bias       1 365   214    0       0       1 579
xexc  excitation 7 981   9 328  24 782  0       42 090
xia   ia         233 625 11 197 54 760  0       299 582
xbg   brokaw     11 567  13 756 9 900   1 715   36 939
xcurv curvature  47 107  37 215 16 199  0       100 521
total            301 645 71 709 105 641 1 715   480 710
===== ========== ======= ====== ======= ======= =======

The drawn Brokaw cell is 2.62 times the device area of its own schematic. With that
ratio applied to the other blocks, the whole circuit is estimated at 1.258 mm2, against
0.48 mm2 of devices alone. The instrumentation amplifier holds 62% of the device area, in
its 24 000 um2 PMOS input devices, the cascoded loads of its first stages and its two
41 pF Miller capacitors. The Brokaw cell's ratio is set by many small devices and a ring
of dummy transistors, so it probably overstates the blocks that consist of a few large
devices.

8 Supply current
----------------

The supply current with the excitation, from the ``current`` transient on range 1, is given
below at the four sign-off corners and at the 14 crossings of section 5.4 (run D,
``signoff sim build/datasheet/datasheet.toml current --corner CORNER --samples 0``,
extracted). The 3.8 mA row applies at tt alone, where the current is 2.98 mA.

========================= ====================
Corner                    IDD (mA)
========================= ====================
tt                        2.982
ss_cold                   2.630
ss_hot                    3.231
ff_cold                   3.130
largest, sign-off corners 3.231 (ss_hot)
ss_3v6_cold               2.654
ss_3v6_hot                3.256
ff_3v0_cold               3.102
ff_3v0_hot                3.891
ss_rcbcs_cold             3.197
ss_rcbcs_hot              4.034
ff_rcwcs_cold             2.587
ff_rcwcs_hot              3.158
ss_rcbcs_htyp_cold        3.193
ss_rcbcs_htyp_hot         4.029
tt_3v0_cold               2.839
tt_3v0_hot                3.522
ff_3v0_typ_cold           2.803
ff_3v0_typ_hot            3.468
largest, crossings        4.034 (ss_rcbcs_hot)
========================= ====================

The current rises with temperature at every pairing, by 0.57 to 0.84 mA from 0 to 125 C.
At 125 C it is 3.89 to 4.03 mA where the rppd cards are at bcs, 3.47 to 3.52 mA where
they are typical and 3.16 to 3.26 mA where they are at wcs. Run X gives the same figures
at the crossings to the digits shown.

9 Sensitivity to VREFX and VDD
------------------------------

The ``sense`` testbench (``benches/sense.sp``) takes VO at 0 C on both ranges at the held
codes. It steps VREFX to 1.24, 1.25 and 1.26 V at the corner's supply, and VDD to 3.0,
3.3 and 3.6 V with VREFX at 1.25 V. Each sensitivity is the slope between the end points,
in mV at VO and in C, the latter divided by the range's slope (10 or 5 mV/C). Every run
sweeps from 27 C down to 0 C and takes the 0 C point, so ss_hot would repeat ss_cold and is
not run. The testbench guides the Brokaw cell's first operating point with the same
``.nodeset`` as the linearity testbenches. The table step of run D checks that VO at
1.25 V agrees within 1 mV with ``lin_r1`` and ``lin_r2`` of the same run at tt and ff_cold.

The sensitivities are given below (run D, ``signoff sim build/datasheet/datasheet.toml
sense --corner CORNER --samples 0``, extracted).

======= ===== ============= ============ =========== ========== =========
Corner  Range VO at 0 C (V) VREFX (mV/V) VREFX (C/V) VDD (mV/V) VDD (C/V)
======= ===== ============= ============ =========== ========== =========
tt      1     0.5119        7383         738.3       0.432      0.0432
tt      2     0.5039        4019         803.9       0.224      0.0449
ss_cold 1     0.4629        7386         738.6       0.394      0.0394
ss_cold 2     0.4786        4021         804.2       0.205      0.0409
ff_cold 1     0.5465        7379         737.9       0.478      0.0478
ff_cold 2     0.5216        4017         803.5       0.248      0.0496
======= ===== ============= ============ =========== ========== =========

VO is not ratiometric to VREFX, because the bandgap terms of the summer do not follow it.
A change of VREFX moves VO by 0.74 C/mV on range 1 and 0.80 C/mV on range 2 at every
corner. The endpoint trim removes a fixed VREFX error, but a change of VREFX after the trim
is not removed, so VREFX must hold within about 0.1 mV to keep VO within 0.1 C. The supply
moves VO by at most 0.050 C/V (ff_cold, range 2), which is 0.030 C over 3.0 to 3.6 V, in
line with ``supply_shift`` in section 5.2. VO is straight in VDD to within 0.01 mV
(``vdd_bow_r1_mv`` and ``vdd_bow_r2_mv`` in the logs).

10 Trim
-------

The curvature code of each range is chosen once at tt, as the code of least endpoint
nonlinearity, and is held at every corner and mismatch sample. The held codes are 5 on
range 1 and 6 on range 2, set in ``benches/codes.sp``. The search over all 16 codes is
given below (run W, which runs ``signoff sim signoff/paula.toml lin_r1 --corner tt
--samples 0 --at code=0,...,15`` and the same for ``lin_r2``, extracted). The error
columns are the untrimmed error against 0.5 V + S·T.

=========== =================== ============ ================ =================== ============ ================
Code        R1 nonlinearity (C) R1 error (C) R1 VO at 0 C (V) R2 nonlinearity (C) R2 error (C) R2 VO at 0 C (V)
=========== =================== ============ ================ =================== ============ ================
0           0.0466              1.847        0.5142           0.1150              1.712        0.5038
1           0.0376              1.745        0.5135           0.0967              1.662        0.5036
2           0.0288              1.655        0.5129           0.0785              1.625        0.5035
3           0.0201              1.577        0.5124           0.0606              1.601        0.5035
4           0.0117              1.512        0.5121           0.0431              1.590        0.5036
5 (R1 held) 0.0044              1.460        0.5119           0.0267              1.591        0.5037
6 (R2 held) 0.0104              1.420        0.5118           0.0126              1.605        0.5039
7           0.0214              1.391        0.5119           0.0245              1.631        0.5041
8           0.0273              1.379        0.5120           0.0409              1.670        0.5044
9           0.0362              1.377        0.5123           0.0583              1.722        0.5048
10          0.0451              1.387        0.5127           0.0763              1.786        0.5052
11          0.0541              1.410        0.5132           0.0945              1.863        0.5057
12          0.0632              1.446        0.5139           0.1129              1.952        0.5063
13          0.0722              1.494        0.5147           0.1313              2.054        0.5069
14          0.0813              1.562        0.5156           0.1499              2.169        0.5076
15          0.0904              1.667        0.5167           0.1684              2.297        0.5083
=========== =================== ============ ================ =================== ============ ================

Neither held code is an end code. VO at 0 C moves by less than 5 mV across all 16 codes
on either range, because every trim unit is switched between VBG and VTAP. A code other
than the held one therefore changes the curvature and moves the pedestal by less than
0.5 C on range 1 and 1 C on range 2. Code 7 of range 1 lies 2.5 mC above the line through
its neighbours, in this search and in that of ``make trim`` (``doc/trim.rst``), which gives
the same figures.

11 Element open and shorted
---------------------------

The ``element_fault`` testbench (``benches/element_fault.sp`` with
``benches/fault_fixture.sp``) replaces the element by a fixed 1 Gohm (open) or 0.1 ohm
(shorted) and keeps the rest of the fixture. It takes one operating point on each range at
the held codes and the corner's temperature, and prints a figure only when VBG stays within
1.0 to 1.4 V in every case. VO and the supply current are given below (run D,
``signoff sim build/datasheet/datasheet.toml element_fault --corner CORNER --samples 0``,
extracted).

======= ======= =========== =========== ============== ============== ============= ================
Corner  VDD (V) open R1 (V) open R2 (V) shorted R1 (V) shorted R2 (V) IDD open (mA) IDD shorted (mA)
======= ======= =========== =========== ============== ============== ============= ================
tt      3.300   3.212       2.371       0.001          0.001          1.901         2.972
ss_cold 3.000   2.918       2.365       0.000          0.001          1.568         2.620
ss_hot  3.000   2.920       2.283       0.001          0.002          2.125         3.222
ff_cold 3.600   3.508       2.400       0.001          0.001          2.044         3.119
======= ======= =========== =========== ============== ============== ============= ================

With the element open, the excitation drives RTDP to VDD and VO goes high, to 80 to 92 mV
below VDD on range 1 and to 2.28 to 2.40 V on range 2. With the element shorted, VO falls
to within 2 mV of VSS. Both lie well outside the output span of 0.5 to 1.35 V (range 1)
and 0.5 to 1.125 V (range 2), so a reading of VO tells either fault from a temperature.
The supply current falls to 1.57 to 2.13 mA with the element open and stays at 2.62 to
3.22 mA with it shorted. The device voltages in these states were not checked.
