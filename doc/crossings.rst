.. ============================================================================
.. doc/crossings.rst   crossed corners of supply, temperature and kit cards
.. ============================================================================

PAULA at the crossings of its ranges
====================================

1 Corners
---------

The sign-off corners in ``signoff/paula.limits.toml`` move every kit card the same way. The
slow corners pair ss MOS with the wcs cards of rppd, MIM and npn13G2 at 3.0 V, and the fast
corner pairs ff MOS with the bcs cards at 3.6 V. The specification allows any supply from
3.0 to 3.6 V and any die temperature from 0 to 125 C, and the resistor and HBT cards do not
follow the MOS process. ``signoff/crossings.toml`` therefore holds the specification's limits
at seven further pairings of MOS corner, supply and kit cards, each at 0 C and at 125 C. They
are not sign-off corners of the specification, and the locked file is not changed by them.

The 14 corners are listed in Table 1. ss_3v6 and ff_3v0 put each MOS corner at the other end
of the supply, with the cards following the MOS corner. ss_rcbcs and ff_rcwcs set the rppd and
MIM cards against the npn13G2 card, and ss_rcbcs_htyp is ss_rcbcs with the typical npn13G2
card. tt_3v0 and ff_3v0_typ keep the typical cards at 3.0 V. A corner that names no res, cap
or hbt card takes the typical one.

.. table:: Table 1. Crossing corners (``make crossings``, from ``signoff/crossings.toml``)

   ================== === === === === ======= =====
   Corner             MOS res cap hbt VDD (V) T (C)
   ================== === === === === ======= =====
   ss_3v6_cold        ss  wcs wcs wcs 3.6     0
   ss_3v6_hot         ss  wcs wcs wcs 3.6     125
   ff_3v0_cold        ff  bcs bcs bcs 3.0     0
   ff_3v0_hot         ff  bcs bcs bcs 3.0     125
   ss_rcbcs_cold      ss  bcs bcs wcs 3.0     0
   ss_rcbcs_hot       ss  bcs bcs wcs 3.0     125
   ff_rcwcs_cold      ff  wcs wcs bcs 3.6     0
   ff_rcwcs_hot       ff  wcs wcs bcs 3.6     125
   ss_rcbcs_htyp_cold ss  bcs bcs typ 3.0     0
   ss_rcbcs_htyp_hot  ss  bcs bcs typ 3.0     125
   tt_3v0_cold        tt  typ typ typ 3.0     0
   tt_3v0_hot         tt  typ typ typ 3.0     125
   ff_3v0_typ_cold    ff  typ typ typ 3.0     0
   ff_3v0_typ_hot     ff  typ typ typ 3.0     125
   ================== === === === === ======= =====

Every figure of section 3 comes from schematic simulation with estimated wire loads, in
which the Brokaw cell is its schematic devices with the wiring capacitance that Magic
extracts from its layout (``build/extracted/brokaw_annotated.spice``), as in every
whole-circuit run. signoff calls this view the schematic ("met on the schematic"). The
``parts`` study of sections 4.2 and 4.3 takes every cell as its schematic, the Brokaw cell
without that capacitance. The extraction is capacitance only, so the DC figures of both
views agree where their corners meet (ss_rcbcs_3v0 in Tables 16 to 18 against ss_rcbcs_cold
in Tables 7, 9 and 10). The figures of sections 3 to 4.3 are from one run of ``make
crossings`` and one of ``signoff run signoff/crossings.toml`` on the present circuit, at the
held curvature codes 5 (range 1) and 6 (range 2). Section 3.5 also quotes the 200-sample
record of ``make sweep`` (``doc/sweep.rst``), made on the same circuit and view. Section 4.4
and section 5 are records of an earlier circuit and were not repeated.

The circuit is that of ``doc/failures.rst``, section 9, and ``doc/design_review.rst``, section
5 (rows 27 to 33). Since the previous runs of ``make crossings``, the excitation amplifier's
output branch was shortened, the bias cascodes were placed in their own wells, the Brokaw
collector loads went to 4.7 kohm, the second instrumentation amplifier's pull-up to 100 uA,
and the summer's output device was moved into weak inversion behind a level shift. Every
device meant to be saturated now keeps at least 50 mV at every corner and crossing.

2 Method
--------

2.1 Configuration
~~~~~~~~~~~~~~~~~

``signoff/crossings.toml`` is a committed configuration of kind models. It takes the cells,
the spice options and the testbenches of ``signoff/paula.toml``, and its ``[[cell]]`` entry
gives the Brokaw cell's layout and annotated extraction. It includes no locked
``*.limits.toml``, so its limits are its own. The nonlinearity, untrimmed-error, VCE and
phase-margin rows take the specification's limits (``signoff/paula.limits.toml``),
``region_margin`` and ``swing_margin`` those of the own rows of ``signoff/paula.toml``, and
``vce_brokaw_alone`` that of ``vce_sweep``. Its rows are:

- ``r1_nonlinearity``, ``r2_nonlinearity``, ``function_r1``, ``function_r2`` and
  ``vce_sweep``, at the cold corner of each pairing. The linearity testbenches sweep the
  temperature themselves, so a hot run would repeat the cold one.
- ``r2_nonlinearity_mismatch``, range 2 over 16 fixed-seed samples at ss_rcbcs_hot, the
  crossing where range 2 bends most.
- ``startup_state`` and ``vce_startup`` at every corner, with supply ramps of 10 us and 1 ms.
- ``vce_brokaw_alone``, the Brokaw cell alone (``bg_temp``) held to the 1.2 V of
  ``vce_sweep``, because the cell has no row of its own.
- ``region_margin`` and ``swing_margin``, the least VDS − VDSAT of every device meant to be
  saturated (whole circuit on range 2) and of the summer's output devices for VO from 0.2 to
  1.6 V on both ranges, each at least 0.05 V.
- The phase margin of every loop (``pm_excitation``, ``pm_cascode``, ``pm_ia_first``,
  ``pm_ia_second``, ``pm_bandgap``, ``pm_curvature_r1`` and ``pm_curvature_r2``), each at
  least 45 deg.

The rows that the specification sets at tt alone (``supply_current``,
``function_r1_typical`` and ``function_r2_typical``), the noise, settling, supply-shift and
model rows, the stretch rows, the range-1 mismatch row and ``startup_time`` are not in it. The
supply current and the start-up time are therefore recorded here and not judged.

2.2 Runs
~~~~~~~~

CI runs ``signoff run signoff/crossings.toml`` with the other configurations of ``signoff/``
(``make test``). The run ends SIGNOFF OPEN, because the three untrimmed-error rows miss 8 C at
ss_rcbcs and ff_rcwcs (section 4). They stand in ``signoff/pending`` as
``crossings:spec:function_r1``, ``crossings:spec:function_r2`` and
``crossings:spec:startup_state``. Every other row is met.

``make crossings`` runs outside CI and records every figure of every testbench beside the
verdicts. Each testbench of the configuration runs once at each of its corners in its own

.. code-block:: sh

   signoff sim signoff/crossings.toml BENCH --corner CORNER --samples 0 -j 1

with ``--at tramp=10u,1m`` for ``startup``, JOBS runs at a time (``JOBS=5`` for the tables
below). ``lin_r1`` runs only at the seven cold corners that its rows name, and ``lin_r2`` at
those and at ss_rcbcs_hot, the corner of the sampled row. Every other testbench runs at all
14 corners, ``bg_temp`` and ``current`` included. ``bg_temp`` has only
``vce_brokaw_alone``, and ``current`` has no row, so ``signoff run`` skips ``current`` and
``make crossings`` records it. The same target runs the ``parts`` study of section 4.2, whose
configuration ``python3 benches/crossings.py config build/crossings`` writes to
``build/crossings/parts.toml``. Then

.. code-block:: sh

   python3 benches/crossings.py table build/crossings build/crossings/tables.rst

gathers the figures and signoff's verdicts into ``build/crossings/tables.rst``, from which the
tables of sections 1 to 4.3 are copied, except Table 11. This step fails when a run printed no
figure or a row got no verdict, and also when a limit is missed, so ``make crossings`` ends
with an error today. Its runs take no samples, so its summary leaves
``r2_nonlinearity_mismatch`` to ``signoff run``. The logs are kept in
``build/crossings/logs``, one for each study, testbench and corner.

Note that ``lin_r1``, ``lin_r2``, ``bg_temp`` and ``bg_dv`` sweep the temperature themselves,
which overrides the corner's temperature, so the cold and hot corners of a pairing give them
the same figures. The linearity testbenches start at 27 C and sweep down to 0 C and up to the
end of the range. They reset the circuit between the two halves, so both start from the same
first operating point, and carry a ``.nodeset`` of the Brokaw cell's main nodes, which the
first operating point at ff and 3.0 V needs (``doc/failures.rst``, 9.7 and 9.10). The loop
testbenches, ``startup``, ``region``, ``swing`` and ``current`` run at the corner's
temperature. ``lin_r1`` does not record the collectors, so VCE over temperature is given by
``lin_r2`` and ``bg_temp``.

3 Results at the crossings
--------------------------

3.1 Summary
~~~~~~~~~~~

The worst figure of each row over the crossings is given in Table 2, with signoff's verdict
at every corner where the row is judged.

.. table:: Table 2. Worst figure of each row (``make crossings``, every testbench at its corners, ``--samples 0``)

   ======================== ======================= ======== ====== ======================= ==================================================================
   Row                      Figure                  Limit    Worst  Where                   Status
   ======================== ======================= ======== ====== ======================= ==================================================================
   r1_nonlinearity          lin_r1.nonlin_c         ≤ 0.08 C 0.0141 ss_rcbcs_cold           met
   r2_nonlinearity          lin_r2.nonlin_c         ≤ 0.2 C  0.0428 ss_rcbcs_cold           met
   r2_nonlinearity_mismatch lin_r2.nonlin_c         ≤ 0.2 C  none                           16 samples, judged by signoff run only
   function_r1              lin_r1.error_c          ≤ 8 C    13.31  ff_rcwcs_cold           missed at ss_rcbcs_cold, ff_rcwcs_cold
   function_r2              lin_r2.error_c          ≤ 8 C    15.41  ss_rcbcs_cold           missed at ss_rcbcs_cold, ff_rcwcs_cold
   startup_state            startup.error_c         ≤ 8 C    14.82  ss_rcbcs_hot tramp=10u  missed at ss_rcbcs_cold, ss_rcbcs_hot, ff_rcwcs_cold, ff_rcwcs_hot
   vce_sweep                lin_r2.vce_max_v        ≤ 1.2 V  0.8148 ss_rcbcs_cold           met
   vce_startup              startup.vce_max_v       ≤ 1.2 V  0.8221 ss_rcbcs_cold tramp=10u met
   vce_brokaw_alone         bg_temp.vce_max_v       ≤ 1.2 V  0.8148 ss_rcbcs_cold           met
   region_margin            region.margin_v         ≥ 0.05 V 0.0555 ss_rcbcs_cold           met
   swing_margin             swing.margin_v          ≥ 0.05 V 0.0532 ff_3v0_hot              met
   pm_excitation            stab_exc.pm_loop_deg    ≥ 45 deg 83.06  ff_3v0_cold             met
   pm_cascode               stab_exc.pm_booster_deg ≥ 45 deg 88.93  ff_3v0_cold             met
   pm_ia_first              stab_ia.pm_a1_deg       ≥ 45 deg 61.41  ff_3v0_hot              met
   pm_ia_second             stab_ia.pm_a2_deg       ≥ 45 deg 85.61  ff_3v0_cold             met
   pm_bandgap               stab_bg.pm_deg          ≥ 45 deg 65.34  ff_3v0_hot              met
   pm_curvature_r1          stab_sum.pm_r1_deg      ≥ 45 deg 63.06  ff_3v0_hot              met
   pm_curvature_r2          stab_sum.pm_r2_deg      ≥ 45 deg 60.05  ff_3v0_hot              met
   ======================== ======================= ======== ====== ======================= ==================================================================

Every row holds at the crossings except the three on the untrimmed error, which miss 8 C at
the corners where the passive cards and the npn13G2 card sit at opposite ends. Section 4
gives the cause and a fix. ``signoff run signoff/crossings.toml`` gave every row without
samples the same figure at every corner (231 figures, equal within the four digits of these
tables) and the same three misses, and it met ``r2_nonlinearity_mismatch`` with 0.1362 C
(section 3.5).

3.2 Loop stability
~~~~~~~~~~~~~~~~~~

The phase margins of the four feedback loops are given in Tables 3 to 6. Every loop keeps at
least 60 deg against the 45 deg limit, and every least margin is at ff_3v0. The first
amplifier of the instrumentation amplifier has 61.4 deg at ff with 3.0 V and 125 C, where
its low-frequency loop gain is also least (78.2 dB). The summer on range 2 has the least
margin of all, 60.0 deg at the same corner.

.. table:: Table 3. Excitation and booster loops (``make crossings``, ``signoff sim signoff/crossings.toml stab_exc --corner CORNER --samples 0 -j 1``)

   ================== ====================== ========================= ====
   Corner             pm_loop_deg (≥ 45 deg) pm_booster_deg (≥ 45 deg) Rows
   ================== ====================== ========================= ====
   ss_3v6_cold        83.64                  89.19                     met
   ss_3v6_hot         85.31                  89.21                     met
   ff_3v0_cold        83.06                  88.93                     met
   ff_3v0_hot         85.06                  88.96                     met
   ss_rcbcs_cold      83.43                  89.05                     met
   ss_rcbcs_hot       85.23                  89.09                     met
   ff_rcwcs_cold      83.33                  89.12                     met
   ff_rcwcs_hot       85.15                  89.14                     met
   ss_rcbcs_htyp_cold 83.43                  89.05                     met
   ss_rcbcs_htyp_hot  85.23                  89.09                     met
   tt_3v0_cold        83.40                  89.11                     met
   tt_3v0_hot         85.21                  89.14                     met
   ff_3v0_typ_cold    83.22                  89.06                     met
   ff_3v0_typ_hot     85.12                  89.08                     met
   ================== ====================== ========================= ====

.. table:: Table 4. Instrumentation amplifier loops (``make crossings``, ``signoff sim signoff/crossings.toml stab_ia --corner CORNER --samples 0 -j 1``)

   ================== ==================== ========== ==================== ========== ====
   Corner             pm_a1_deg (≥ 45 deg) a1_gain_db pm_a2_deg (≥ 45 deg) a2_gain_db Rows
   ================== ==================== ========== ==================== ========== ====
   ss_3v6_cold        80.35                109.1      89.37                111.4      met
   ss_3v6_hot         74.27                95.61      90.79                102.7      met
   ff_3v0_cold        65.38                103.1      85.61                108.5      met
   ff_3v0_hot         61.41                78.21      98.67                99.32      met
   ss_rcbcs_cold      66.32                102.7      86.00                108.0      met
   ss_rcbcs_hot       62.84                84.73      99.11                98.83      met
   ff_rcwcs_cold      79.59                109.4      89.16                111.8      met
   ff_rcwcs_hot       73.64                92.46      90.48                103.2      met
   ss_rcbcs_htyp_cold 66.32                102.7      86.00                108.0      met
   ss_rcbcs_htyp_hot  62.84                84.73      99.11                98.83      met
   tt_3v0_cold        73.48                106.4      87.17                110.2      met
   tt_3v0_hot         67.66                89.82      91.82                101.2      met
   ff_3v0_typ_cold    72.97                106.5      87.01                110.4      met
   ff_3v0_typ_hot     67.07                86.89      91.63                101.4      met
   ================== ==================== ========== ==================== ========== ====

.. table:: Table 5. Brokaw loop (``make crossings``, ``signoff sim signoff/crossings.toml stab_bg --corner CORNER --samples 0 -j 1``)

   ================== ======== ================= ====
   Corner             vbg_op_v pm_deg (≥ 45 deg) Rows
   ================== ======== ================= ====
   ss_3v6_cold        1.0534   74.97             met
   ss_3v6_hot         1.0571   74.53             met
   ff_3v0_cold        1.0426   65.35             met
   ff_3v0_hot         1.0421   65.34             met
   ss_rcbcs_cold      1.0604   66.89             met
   ss_rcbcs_hot       1.0674   66.78             met
   ff_rcwcs_cold      1.0366   73.91             met
   ff_rcwcs_hot       1.0330   73.66             met
   ss_rcbcs_htyp_cold 1.0506   66.60             met
   ss_rcbcs_htyp_hot  1.0534   66.43             met
   tt_3v0_cold        1.0472   70.66             met
   tt_3v0_hot         1.0483   70.40             met
   ff_3v0_typ_cold    1.0472   70.19             met
   ff_3v0_typ_hot     1.0483   70.06             met
   ================== ======== ================= ====

.. table:: Table 6. Curvature summer on both ranges, 10 pF load (``make crossings``, ``signoff sim signoff/crossings.toml stab_sum --corner CORNER --samples 0 -j 1``)

   ================== ==================== ==================== ====
   Corner             pm_r1_deg (≥ 45 deg) pm_r2_deg (≥ 45 deg) Rows
   ================== ==================== ==================== ====
   ss_3v6_cold        72.31                70.80                met
   ss_3v6_hot         71.88                69.44                met
   ff_3v0_cold        63.25                61.49                met
   ff_3v0_hot         63.06                60.05                met
   ss_rcbcs_cold      64.40                62.52                met
   ss_rcbcs_hot       64.18                61.12                met
   ff_rcwcs_cold      71.16                69.81                met
   ff_rcwcs_hot       70.77                68.40                met
   ss_rcbcs_htyp_cold 64.40                62.52                met
   ss_rcbcs_htyp_hot  64.18                61.12                met
   tt_3v0_cold        67.77                66.35                met
   tt_3v0_hot         67.45                64.89                met
   ff_3v0_typ_cold    67.19                65.84                met
   ff_3v0_typ_hot     66.88                64.35                met
   ================== ==================== ==================== ====

3.3 Brokaw cell alone
~~~~~~~~~~~~~~~~~~~~~

The Brokaw cell with its bias cell and summer load, swept from 0 to 125 C, is summarized in
Table 7. The values named 27 are at 27 C, and ``vbg_bow_mv`` is the span of VBG over the
sweep. With the 4.7 kohm loads the collectors sit at 1.029 to 1.065 V at 27 C, and no npn13G2
sees more than 0.815 V from collector to emitter against the 1.2 V limit. VBG bows most at
ss_rcbcs (7.0 mV), where the two card shifts of section 4.2 add.

.. table:: Table 7. Brokaw cell alone, 0 to 125 C (``make crossings``, ``signoff sim signoff/crossings.toml bg_temp --corner CORNER --samples 0 -j 1``)

   ================== ======== ======= ======= ======= ========== =================== ====
   Corner             vbg_27_v ve_27_v c1_27_v c2_27_v vbg_bow_mv vce_max_v (≤ 1.2 V) Rows
   ================== ======== ======= ======= ======= ========== =================== ====
   ss_3v6_cold        1.0547   0.2769  1.0502  1.0502  3.612      0.8035              met
   ss_3v6_hot         1.0547   0.2769  1.0502  1.0502  3.612      0.8035              met
   ff_3v0_cold        1.0429   0.2746  1.0414  1.0414  0.9102     0.7974              met
   ff_3v0_hot         1.0429   0.2746  1.0414  1.0414  0.9102     0.7974              met
   ss_rcbcs_cold      1.0624   0.2787  1.0646  1.0646  6.967      0.8148              met
   ss_rcbcs_hot       1.0624   0.2787  1.0646  1.0646  6.967      0.8148              met
   ff_rcwcs_cold      1.0362   0.2736  1.0290  1.0291  3.589      0.7873              met
   ff_rcwcs_hot       1.0362   0.2736  1.0290  1.0291  3.589      0.7873              met
   ss_rcbcs_htyp_cold 1.0517   0.2767  1.0550  1.0551  2.813      0.8081              met
   ss_rcbcs_htyp_hot  1.0517   0.2767  1.0550  1.0551  2.813      0.8081              met
   tt_3v0_cold        1.0479   0.2759  1.0404  1.0404  1.331      0.7953              met
   tt_3v0_hot         1.0479   0.2759  1.0404  1.0404  1.331      0.7953              met
   ff_3v0_typ_cold    1.0479   0.2759  1.0380  1.0380  1.337      0.7930              met
   ff_3v0_typ_hot     1.0479   0.2759  1.0380  1.0380  1.337      0.7930              met
   ================== ======== ======= ======= ======= ========== =================== ====

3.4 Start-up
~~~~~~~~~~~~

Table 8 gives the start-up on range 1 after a supply ramp of 10 us and of 1 ms. VO settles
within 10 us of the end of the ramp and VCE stays below 0.823 V at every crossing. The start-up
time has no row here (section 2.1). Both ramps reach the same state, and its error misses 8 C
at ss_rcbcs and ff_rcwcs (section 4).

.. table:: Table 8. Start-up (``make crossings``, ``signoff sim signoff/crossings.toml startup --corner CORNER --samples 0 -j 1 --at tramp=10u,1m``)

   ================== ===== ===== =============== =================== ====================
   Corner             tramp vo_us error_c (≤ 8 C) vce_max_v (≤ 1.2 V) Rows
   ================== ===== ===== =============== =================== ====================
   ss_3v6_cold        10u   8.186 3.691           0.8127              met
   ss_3v6_cold        1m    1.677 3.691           0.8036              met
   ss_3v6_hot         10u   9.368 5.453           0.6755              met
   ss_3v6_hot         1m    1.671 5.453           0.6651              met
   ff_3v0_cold        10u   5.280 4.620           0.8062              met
   ff_3v0_cold        1m    1.168 4.620           0.7975              met
   ff_3v0_hot         10u   6.515 6.307           0.6599              met
   ff_3v0_hot         1m    1.172 6.307           0.6554              met
   ss_rcbcs_cold      10u   6.200 10.28           0.8221              missed startup_state
   ss_rcbcs_cold      1m    1.118 10.28           0.8148              missed startup_state
   ss_rcbcs_hot       10u   6.850 14.82           0.6823              missed startup_state
   ss_rcbcs_hot       1m    1.159 14.82           0.6807              missed startup_state
   ff_rcwcs_cold      10u   8.158 10.39           0.7963              missed startup_state
   ff_rcwcs_cold      1m    1.521 10.39           0.7874              missed startup_state
   ff_rcwcs_hot       10u   9.795 14.66           0.6517              missed startup_state
   ff_rcwcs_hot       1m    1.667 14.66           0.6403              missed startup_state
   ss_rcbcs_htyp_cold 10u   6.638 2.112           0.8153              met
   ss_rcbcs_htyp_cold 1m    1.232 2.112           0.8081              met
   ss_rcbcs_htyp_hot  10u   7.002 3.197           0.6725              met
   ss_rcbcs_htyp_hot  1m    1.160 3.197           0.6710              met
   tt_3v0_cold        10u   7.748 1.174           0.8027              met
   tt_3v0_cold        1m    1.454 1.174           0.7953              met
   tt_3v0_hot         10u   8.383 1.497           0.6569              met
   tt_3v0_hot         1m    1.520 1.497           0.6524              met
   ff_3v0_typ_cold    10u   6.740 1.180           0.8010              met
   ff_3v0_typ_cold    1m    1.470 1.180           0.7931              met
   ff_3v0_typ_hot     10u   8.220 1.516           0.6551              met
   ff_3v0_typ_hot     1m    1.526 1.516           0.6490              met
   ================== ===== ===== =============== =================== ====================

3.5 Linearity and untrimmed error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The linearity sweeps of both ranges are given in Tables 9 and 10. The endpoint nonlinearity
holds at every crossing, at most 0.0141 C on range 1 and 0.0428 C on range 2, both at
ss_rcbcs. Range 2 read 0.152 C there in the earlier run of ``make crossings``, before the
changes of ``doc/failures.rst``, section 9, of which the excitation amplifier's output
branch (9.1) alone brought it to 0.068 C. The untrimmed error misses 8 C on both ranges at
ss_rcbcs and ff_rcwcs, where VO at 0 C sits at 0.397 V and 0.604 V on range 1 against 0.5 V.
With the typical npn13G2 card (ss_rcbcs_htyp) the same MOS corner, supply and passive cards
give 2.8 C and 3.4 C.

.. table:: Table 9. Range 1, 0 to 85 C (``make crossings``, ``signoff sim signoff/crossings.toml lin_r1 --corner CORNER --samples 0 -j 1``)

   ================== =================== =============== ======= ==================
   Corner             nonlin_c (≤ 0.08 C) error_c (≤ 8 C) vo_0c_v Rows
   ================== =================== =============== ======= ==================
   ss_3v6_cold        0.0069              4.862           0.4631  met
   ff_3v0_cold        0.0124              5.827           0.5462  met
   ss_rcbcs_cold      0.0141              13.30           0.3972  missed function_r1
   ff_rcwcs_cold      0.0088              13.31           0.6039  missed function_r1
   ss_rcbcs_htyp_cold 0.0128              2.790           0.4789  met
   tt_3v0_cold        0.0055              1.436           0.5117  met
   ff_3v0_typ_cold    0.0046              1.448           0.5118  met
   ================== =================== =============== ======= ==================

At ss_rcbcs_hot no row of ``lin_r2`` is judged without samples, and that run is kept for
its figures.

.. table:: Table 10. Range 2, 0 to 125 C (``make crossings``, ``signoff sim signoff/crossings.toml lin_r2 --corner CORNER --samples 0 -j 1``)

   ================== ================== =============== ======= =================== ==================
   Corner             nonlin_c (≤ 0.2 C) error_c (≤ 8 C) vo_0c_v vce_max_v (≤ 1.2 V) Rows
   ================== ================== =============== ======= =================== ==================
   ss_3v6_cold        0.0174             5.622           0.4787  0.8035              met
   ff_3v0_cold        0.0327             6.531           0.5215  0.7974              met
   ss_rcbcs_cold      0.0428             15.41           0.4442  0.8148              missed function_r2
   ss_rcbcs_hot       0.0428             15.41           0.4442  0.8148              no row
   ff_rcwcs_cold      0.0293             15.28           0.5518  0.7873              missed function_r2
   ss_rcbcs_htyp_cold 0.0381             3.351           0.4865  0.8081              met
   tt_3v0_cold        0.0173             1.567           0.5038  0.7953              met
   ff_3v0_typ_cold    0.0122             1.603           0.5038  0.7930              met
   ================== ================== =============== ======= =================== ==================

Range 2 over mismatch at ss_rcbcs_hot is judged by ``signoff run`` alone, with signoff's
samples 1 to 16 (seeds 1 to 16). Every sample is within 0.2 C (Table 11), the worst at
0.1362 C (sample 14), and their mean is 0.066 C. ``make sweep`` ran 200 samples with the same
seeds there before the ``.nodeset`` was added, and its first 16 agree with Table 11 within
1e-6 C. All 200 are within 0.2 C, with a mean of 0.052 C, a sigma of 0.031 C and the worst at
0.1878 C (sample 70, ``doc/sweep.rst``).

.. table:: Table 11. Range 2 over mismatch at ss_rcbcs_hot (``signoff run signoff/crossings.toml``, row ``r2_nonlinearity_mismatch``, ``build/runs/crossings/spec/values.csv``)

   ====== ==================
   Sample nonlin_c (≤ 0.2 C)
   ====== ==================
   1      0.0518
   2      0.0480
   3      0.0891
   4      0.0947
   5      0.0703
   6      0.0208
   7      0.1255
   8      0.1005
   9      0.0273
   10     0.0792
   11     0.0213
   12     0.0302
   13     0.0468
   14     0.1362
   15     0.0379
   16     0.0808
   ====== ==================

3.6 Operating regions
~~~~~~~~~~~~~~~~~~~~~

The least VDS − VDSAT of every device meant to be saturated, whole circuit on range 2 at the
corner's temperature, is given in Table 12, and that of the summer's output devices for VO
from 0.2 to 1.6 V on both ranges in Table 13. The least margin is 55.5 mV at ss_rcbcs_cold
and ss_rcbcs_htyp_cold, set by the PMOS source of the switch gate rail in the summer's network
(``xmprl``). At every other corner the least device is in the instrumentation amplifier. The
summer's output devices keep at least 53.2 mV, least at ff_3v0_hot with VO at 0.2 V.

.. table:: Table 12. Regions of the whole circuit (``make crossings``, ``signoff sim signoff/crossings.toml region --corner CORNER --samples 0 -j 1``)

   ================== =================== ====
   Corner             margin_v (≥ 0.05 V) Rows
   ================== =================== ====
   ss_3v6_cold        0.0925              met
   ss_3v6_hot         0.0867              met
   ff_3v0_cold        0.0987              met
   ff_3v0_hot         0.0766              met
   ss_rcbcs_cold      0.0555              met
   ss_rcbcs_hot       0.0647              met
   ff_rcwcs_cold      0.0870              met
   ff_rcwcs_hot       0.0799              met
   ss_rcbcs_htyp_cold 0.0555              met
   ss_rcbcs_htyp_hot  0.0647              met
   tt_3v0_cold        0.0938              met
   tt_3v0_hot         0.0831              met
   ff_3v0_typ_cold    0.0909              met
   ff_3v0_typ_hot     0.0806              met
   ================== =================== ====

.. table:: Table 13. Summer output devices over VO from 0.2 to 1.6 V (``make crossings``, ``signoff sim signoff/crossings.toml swing --corner CORNER --samples 0 -j 1``)

   ================== =================== ====
   Corner             margin_v (≥ 0.05 V) Rows
   ================== =================== ====
   ss_3v6_cold        0.1019              met
   ss_3v6_hot         0.0560              met
   ff_3v0_cold        0.1002              met
   ff_3v0_hot         0.0532              met
   ss_rcbcs_cold      0.0989              met
   ss_rcbcs_hot       0.0534              met
   ff_rcwcs_cold      0.1029              met
   ff_rcwcs_hot       0.0563              met
   ss_rcbcs_htyp_cold 0.0989              met
   ss_rcbcs_htyp_hot  0.0534              met
   tt_3v0_cold        0.0988              met
   tt_3v0_hot         0.0571              met
   ff_3v0_typ_cold    0.0993              met
   ff_3v0_typ_hot     0.0579              met
   ================== =================== ====

3.7 Supply current
~~~~~~~~~~~~~~~~~~

The supply current with the excitation, from the ``current`` transient, is given in Table 14.
The 3.8 mA row is set at tt, 3.3 V and 27 C alone, so these figures are recorded and not
judged. The current is highest at 125 C, at most 4.03 mA at ss_rcbcs_hot.

.. table:: Table 14. Supply current (``make crossings``, ``signoff sim signoff/crossings.toml current --corner CORNER --samples 0 -j 1``)

   ================== ====== ======
   Corner             idd_ma Rows
   ================== ====== ======
   ss_3v6_cold        2.654  no row
   ss_3v6_hot         3.256  no row
   ff_3v0_cold        3.102  no row
   ff_3v0_hot         3.891  no row
   ss_rcbcs_cold      3.197  no row
   ss_rcbcs_hot       4.034  no row
   ff_rcwcs_cold      2.587  no row
   ff_rcwcs_hot       3.158  no row
   ss_rcbcs_htyp_cold 3.193  no row
   ss_rcbcs_htyp_hot  4.029  no row
   tt_3v0_cold        2.839  no row
   tt_3v0_hot         3.522  no row
   ff_3v0_typ_cold    2.803  no row
   ff_3v0_typ_hot     3.468  no row
   ================== ====== ======

4 Untrimmed error where passive and HBT cards cross
---------------------------------------------------

4.1 Finding
~~~~~~~~~~~

The untrimmed error of both ranges (``function_r1``, ``function_r2``, judged at the cold
corner) and the error of VO after start-up (``startup_state``, at both temperatures) miss
their 8 C limit at ss_rcbcs and ff_rcwcs. The worst figures are 13.3 C on range 1
(ff_rcwcs_cold), 15.4 C on range 2 (ss_rcbcs_cold) and 14.8 C after start-up
(ss_rcbcs_hot), the same in ``make crossings`` and ``signoff run`` (Table 2). The circuit works
at these corners. Its nonlinearity, margins, regions and VCE hold, and it starts within
10 us. Only the pedestal and the slope of VO are out.

4.2 Cause
~~~~~~~~~

VO follows VBG through the whole bandgap weight of the summer, which is Rf1 over the fixed
bandgap resistor and the trim units on VBG. At the held range-1 code 5 it is about 8.9 from
the values in ``sum_network.sp``. VBG moves with two kit cards. The npn13G2 cards scale IS by
1.26 (bcs) and 0.74 (wcs), which moves the VBE of the core's small side. The rppd cards move
the sheet resistance by about 10%, and the core current with it, which moves VBE the other
way (bcs lowers the resistance and raises VBG, where the bcs npn13G2 card lowers it). The
locked corners move both cards together, so their shifts of VBG partly cancel. At the
crossings they add.

The ``parts`` study of ``make crossings`` runs the Brokaw cell and both ranges with one card
moved at a time at tt MOS and 3.3 V, and then with the locked and the crossed pairings. Its
configuration takes every cell as its schematic, the Brokaw cell included (section 1). Its
corners are listed in Table 15 and its figures in Tables 16 to 18. The testbenches sweep the
temperature themselves, so 27 C only names the run.

.. table:: Table 15. Corners of the parts study (``make crossings``, ``build/crossings/parts.toml`` from ``python3 benches/crossings.py config build/crossings``)

   ============ === === === === ======= =====
   Corner       MOS res cap hbt VDD (V) T (C)
   ============ === === === === ======= =====
   typical      tt  typ typ typ 3.3     27
   res_bcs      tt  bcs bcs typ 3.3     27
   res_wcs      tt  wcs wcs typ 3.3     27
   hbt_bcs      tt  typ typ bcs 3.3     27
   hbt_wcs      tt  typ typ wcs 3.3     27
   ss_wcs_3v0   ss  wcs wcs wcs 3.0     27
   ff_bcs_3v6   ff  bcs bcs bcs 3.6     27
   ss_rcbcs_3v0 ss  bcs bcs wcs 3.0     27
   ff_rcwcs_3v6 ff  wcs wcs bcs 3.6     27
   ============ === === === === ======= =====

.. table:: Table 16. Brokaw cell alone, one card at a time (``make crossings``, ``signoff sim build/crossings/parts.toml bg_temp --corner CORNER --samples 0 -j 1``)

   ============ ======== ======= ======= ======= ========== =================== ====
   Corner       vbg_27_v ve_27_v c1_27_v c2_27_v vbg_bow_mv vce_max_v (≤ 1.2 V) Rows
   ============ ======== ======= ======= ======= ========== =================== ====
   typical      1.0479   0.2759  1.0447  1.0447  1.322      0.7994              met
   res_bcs      1.0517   0.2766  1.0565  1.0565  2.797      0.8095              met
   res_wcs      1.0446   0.2752  1.0350  1.0350  0.8979     0.7910              met
   hbt_bcs      1.0394   0.2741  1.0371  1.0371  2.180      0.7942              met
   hbt_wcs      1.0583   0.2777  1.0541  1.0542  5.185      0.8063              met
   ss_wcs_3v0   1.0547   0.2769  1.0422  1.0422  3.639      0.7958              met
   ff_bcs_3v6   1.0429   0.2746  1.0495  1.0495  0.9386     0.8052              met
   ss_rcbcs_3v0 1.0624   0.2787  1.0646  1.0646  6.967      0.8148              met
   ff_rcwcs_3v6 1.0362   0.2736  1.0290  1.0291  3.589      0.7873              met
   ============ ======== ======= ======= ======= ========== =================== ====

.. table:: Table 17. Range 1, one card at a time (``make crossings``, ``signoff sim build/crossings/parts.toml lin_r1 --corner CORNER --samples 0 -j 1``)

   ============ =================== =============== ======= ==================
   Corner       nonlin_c (≤ 0.08 C) error_c (≤ 8 C) vo_0c_v Rows
   ============ =================== =============== ======= ==================
   typical      0.0044              1.460           0.5119  met
   res_bcs      0.0104              2.754           0.4791  met
   res_wcs      0.0079              5.153           0.5405  met
   hbt_bcs      0.0047              9.803           0.5769  missed function_r1
   hbt_wcs      0.0055              8.781           0.4325  missed function_r1
   ss_wcs_3v0   0.0057              4.901           0.4629  met
   ff_bcs_3v6   0.0101              5.875           0.5465  met
   ss_rcbcs_3v0 0.0141              13.30           0.3972  missed function_r1
   ff_rcwcs_3v6 0.0088              13.31           0.6039  missed function_r1
   ============ =================== =============== ======= ==================

.. table:: Table 18. Range 2, one card at a time (``make crossings``, ``signoff sim build/crossings/parts.toml lin_r2 --corner CORNER --samples 0 -j 1``)

   ============ ================== =============== ======= =================== ==================
   Corner       nonlin_c (≤ 0.2 C) error_c (≤ 8 C) vo_0c_v vce_max_v (≤ 1.2 V) Rows
   ============ ================== =============== ======= =================== ==================
   typical      0.0126             1.605           0.5039  0.7994              met
   res_bcs      0.0276             3.284           0.4867  0.8095              met
   res_wcs      0.0222             5.893           0.5189  0.7910              met
   hbt_bcs      0.0126             11.16           0.5376  0.7942              missed function_r2
   hbt_wcs      0.0158             10.15           0.4627  0.8063              missed function_r2
   ss_wcs_3v0   0.0137             5.680           0.4786  0.7958              met
   ff_bcs_3v6   0.0242             6.603           0.5216  0.8052              met
   ss_rcbcs_3v0 0.0428             15.41           0.4442  0.8148              missed function_r2
   ff_rcwcs_3v6 0.0293             15.28           0.5518  0.7873              missed function_r2
   ============ ================== =============== ======= =================== ==================

The npn13G2 card alone moves VBG by −8.5 mV (bcs) and +10.4 mV (wcs), and VO at 0 C on
range 1 by +65 mV and −79 mV, so the HBT card alone already misses 8 C on both ranges at
typical MOS, resistors and supply. The rppd card alone moves VBG by +3.8 mV (bcs) and
−3.3 mV (wcs). Each pairing gives the sum of its two single shifts within 0.3 mV, so the MOS
corner and the supply add little. The crossings of Table 1 agree: tt_3v0 and ff_3v0_typ give
at most 1.6 C on both ranges, and ss_rcbcs_htyp, with the bcs rppd card alone, at most 3.4 C
(Tables 9 and 10). At ss_rcbcs_3v0 the two shifts add to +14.5 mV, and VO at 0 C falls to
0.397 V. Note that the locked pairings already leave range 2 at 5.7 C (ss_wcs_3v0) and 6.6 C
(ff_bcs_3v6).

Centring cannot recover the limit. VBG spans 26 mV over these corners, and VO at 0 C on
range 1 spans 0.207 V, which is ±10.3 C about any centre. The limit can therefore not be met
at every pairing of the kit cards while the curvature stage takes VBG itself.

4.3 Proposed fix
~~~~~~~~~~~~~~~~

The curvature term can be taken from the difference of two VBEs in place of VBG. The core's
small side runs at its PTAT current ΔVBE/R2. A second stack of four npn13G2 units, matched to
the small side, with its emitters on a copy of VE, runs at a fixed current VREFX/R3 from one
rppd unit. The difference of the two VBEs is VT·ln(ΔVBE·R3/(R2·VREFX)), in which IS cancels
and the sheet resistance cancels in R3/R2. It keeps the T·ln T curvature of a VBE, with the
opposite sign. A difference amplifier then forms

   VC = VX + g·(V(stack) − VBG + β·VE)

which replaces VBG at the summer input and at the trim units. The term β·VE takes out the
difference's own PTAT slope, g matches its curvature to VBG's so the held codes stay, and VX
is a tap of VREFX.

The ``bg_dv`` testbench shows the device limit of this scheme at block level, with an ideal
current copy and an ideal 1.25 V reference (Table 19). The difference keeps the size of VBG's
curvature over range 1 (about 0.32 mV), while its spread over the nine corners falls from
26 mV to 0.51 mV.

.. table:: Table 19. VBG against the VBE difference (``make crossings``, ``signoff sim build/crossings/parts.toml bg_dv --corner CORNER --samples 0 -j 1``)

   ============ ======== ============= ======== ============ ======
   Corner       vbg_27_v vbg_bow_r1_mv dv_27_mv dv_bow_r1_mv Rows
   ============ ======== ============= ======== ============ ======
   typical      1.0479   0.3233        -0.1887  -0.3166      no row
   res_bcs      1.0517   0.3151        -0.1176  -0.3169      no row
   res_wcs      1.0446   0.3306        -0.2472  -0.3162      no row
   hbt_bcs      1.0394   0.3226        -0.3684  -0.3202      no row
   hbt_wcs      1.0583   0.3216        -0.0008  -0.3131      no row
   ss_wcs_3v0   1.0547   0.3279        -0.0767  -0.3132      no row
   ff_bcs_3v6   1.0429   0.3137        -0.3217  -0.3210      no row
   ss_rcbcs_3v0 1.0624   0.3128        0.0979   -0.3133      no row
   ff_rcwcs_3v6 1.0362   0.3304        -0.4103  -0.3196      no row
   ============ ======== ============= ======== ============ ======

A transistor version needs a VREFX-to-current converter with a PMOS copy into the stack, a VE
buffer and a difference amplifier, which add current, offset and noise that the ideal parts
hide. A 1% error of the current copy moves the difference by 0.26 mV, which is about 0.3 C at
VO. The stack's own VBE noise and the amplifier's noise add to that of the core, so the spot
and 0.1 to 10 Hz noise rows and the 3.8 mA row must be run again. The change is a new block
beside ``brokaw`` and an input change of ``sum_network``, and is not made in ``spice/`` yet.

4.4 Whole-circuit trial with VC (record of an earlier circuit)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trial of this section was made on an earlier circuit and was not repeated. It ran before
the instrumentation amplifier's first stage was cascoded (``doc/failures.rst``, 8.1), at the
held codes of that time, 7 (range 1) and 12 (range 2), and before every change of section 9
there. Every cell was its schematic, the Brokaw cell included. Its figures show what VC does
to the untrimmed error, not what the present circuit gives, and g, β and VX would have to be
fitted again.

The whole circuit was run with VC in a scratch copy of ``spice/`` and ``benches/``, which is
not kept in the project. The reference copy, the VE buffer, the current copy and the
difference amplifier were ideal parts, and the lines below replaced the Brokaw instance in
``paula.sp``. The Brokaw cell there is the same cell with VE brought out through a 0 V source
as a sixth pin.

.. code-block:: spice

   xbg    VDD VSS vbg vbg ib_bg veo brokaw_ve
   ezref  zref VSS VREFX VSS 1
   xrz    zref zsense VSS rppd w=4u l=90u b=0
   vzsense zsense VSS 0
   evebuf vebuf VSS veo VSS 1
   fz     VSS cz vzsense 1
   xqz_1  cz cz vebuf VSS npn13G2 Nx=1
   xqz_2  cz cz vebuf VSS npn13G2 Nx=1
   xqz_3  cz cz vebuf VSS npn13G2 Nx=1
   xqz_4  cz cz vebuf VSS npn13G2 Nx=1
   bvc    vc VSS v = 0.8087510*v(VREFX) + 1.164563*(v(cz) - v(vbg) + 0.119881*v(veo))
   xcurv  VDD VSS VREFX via vc RANGE TRIM3 TRIM2 TRIM1 TRIM0 VO ib_sum ib_net curvature

g and β were fitted to the tt runs of ``bg_dv`` and ``bg_temp``, and VX was then raised
1.8 mV to centre VO at 0 C at tt. ``lin_r1`` and ``lin_r2`` ran at the corners of Table 15,
``startup`` at the eight crossings of that time (ss_3v6, ff_3v0, ss_rcbcs and ff_rcwcs at
0 C and 125 C) with both ramps, and ``lin_r1`` and ``lin_r2`` once more with 16 mismatch
samples at ff_bcs_3v6 (the cards and supply of ff_cold). Table 20 compares the worst figures
with those of the unchanged circuit of that time.

.. table:: Table 20. Worst figures of the circuit of that time and of its scratch copy with VC (record not repeated, ``signoff sim`` on copies of the crossings and parts configurations of that time with the decks in the scratch copy, all cells schematic)

   =========================== ======== ====================== ======================
   Row or figure               Limit    Circuit of that time   Scratch copy with VC
   =========================== ======== ====================== ======================
   function_r1                 ≤ 8 C    14.71 at ss_rcbcs_3v0  1.254 at ff_rcwcs_3v6
   function_r2                 ≤ 8 C    19.10 at ss_rcbcs_3v0  1.504 at ss_wcs_3v0
   function_r1_typical         ≤ 2.5 C  1.062 at typical       0.9254 at typical
   function_r2_typical         ≤ 2.5 C  1.375 at typical       1.105 at typical
   startup_state               ≤ 8 C    16.71 at ss_rcbcs_hot  1.254 at ff_rcwcs_cold
   r1_nonlinearity             ≤ 0.08 C 0.0328 at ff_bcs_3v6   0.0223 at ff_bcs_3v6
   r2_nonlinearity             ≤ 0.2 C  0.1820 at ss_rcbcs_3v0 0.1120 at ff_bcs_3v6
   r1_nonlinearity_mismatch    ≤ 0.08 C 0.0445 at sample 15    0.0289
   r2_nonlinearity_mismatch    ≤ 0.2 C  0.1746 at sample 15    0.1312
   lin_r1.error_c over samples no row   20.31 at sample 5      6.670 at sample 9
   lin_r2.error_c over samples no row   26.11 at sample 5      8.753 at sample 9
   =========================== ======== ====================== ======================

With VC the untrimmed error stayed within 1.5 C at every corner and pairing, and the held
codes kept the nonlinearity of both ranges. The untrimmed error over mismatch at ff_cold fell
to 6.7 C on range 1 and 8.8 C on range 2 (sample 9), from 20.3 C and 26.1 C (sample 5). The
ideal current copy carries no mismatch, so only the npn13G2 units and the rest of the chain
scatter there.

5 Mismatch at ff_cold
---------------------

``make mismatch_ff`` runs 16 mismatch samples of ``lin_r1`` and ``lin_r2`` at the locked
ff_cold corner (``signoff sim build/mismatch_ff/mismatch_ff.toml lin_r1 lin_r2 --samples 16
-j 2``), with both mismatch rows moved there and every cell as its schematic. It was last run
on the earlier circuit of section 4.4 and was not repeated, so its figures are a record of
that circuit only. Both rows held there, with 0.0445 C on range 1 and 0.1746 C on
range 2 (sample 15), and the untrimmed error exceeded 8 C in 9 of the 16 samples on range 1
and 10 on range 2, up to 20.3 C and 26.1 C (sample 5). On the present circuit the locked
mismatch rows take their 16 samples at all four sign-off corners in ``signoff run
signoff/paula.toml``, and ``make sweep`` records 200 samples at tt, ff_cold and
ss_rcbcs_hot (``doc/sweep.rst``).

6 Commands
----------

The two targets run outside CI, and ``signoff run`` of the configuration runs in CI. Their
runs and run times are listed in Table 21.

.. table:: Table 21. Commands

   ====================================== ========================================================== ==== ==================================
   Command                                Configurations                                             Runs Time (min)
   ====================================== ========================================================== ==== ==================================
   ``make crossings``                     ``signoff/crossings.toml``, ``build/crossings/parts.toml`` 177  8.7 with ``JOBS=5``
   ``signoff run signoff/crossings.toml`` ``signoff/crossings.toml``                                 156  5.3
   ``make mismatch_ff``                   ``build/mismatch_ff/mismatch_ff.toml``                     32   2.2 with two jobs, earlier circuit
   ====================================== ========================================================== ==== ==================================
