.. ============================================================================
.. doc/crossings.rst   blocks at the crossings of the supply and temperature ranges
.. ============================================================================

PAULA at the crossings of its ranges
====================================

1 Corners
---------

The sign-off corners in ``signoff/paula.limits.toml`` move every kit card the same way. The
slow corners pair ss MOS with the wcs cards of rppd, MIM and npn13G2 at 3.0 V, and the fast
corner pairs ff MOS with the bcs cards at 3.6 V. The specification allows any supply from
3.0 to 3.6 V and any die temperature from 0 to 125 C, and the resistor and HBT cards do not
follow the MOS process, so each block was also run at the eight crossings listed below. They
are not sign-off corners, and the locked file is not changed by them.

The crossing corners are listed in Table 1.

.. table:: Table 1. Crossing corners (``make crossings``, ``python3 benches/crossings.py config build/crossings``)

   ============= === === === === ======= =====
   Corner        MOS res cap hbt VDD (V) T (C)
   ============= === === === === ======= =====
   ss_3v6_cold   ss  wcs wcs wcs 3.6     0
   ss_3v6_hot    ss  wcs wcs wcs 3.6     125
   ff_3v0_cold   ff  bcs bcs bcs 3.0     0
   ff_3v0_hot    ff  bcs bcs bcs 3.0     125
   ss_rcbcs_cold ss  bcs bcs wcs 3.0     0
   ss_rcbcs_hot  ss  bcs bcs wcs 3.0     125
   ff_rcwcs_cold ff  wcs wcs bcs 3.6     0
   ff_rcwcs_hot  ff  wcs wcs bcs 3.6     125
   ============= === === === === ======= =====

Every figure in this document comes from schematic simulation with estimated wire loads, at
the held curvature codes 5 (range 1) and 7 (range 2). The generated configuration lists
the Brokaw cell as its schematic, without the drawn cell's wiring capacitance, and the
tables are from a run of ``make crossings`` and ``make mismatch_ff`` on the circuit as it
now stands.

2 Method
--------

``make crossings`` writes ``build/crossings/crossings.toml``, a configuration of kind models.
It takes the cells, the spice options and the testbenches from ``signoff/paula.toml`` and the
rows from ``signoff/paula.limits.toml``, both read with tomllib. It has no ``include``, so no
locked corner enters it. Only the rows that hold at every corner are kept. The rows set to tt
alone (``supply_current``, ``function_r1_typical``, ``function_r2_typical``), the mismatch
rows and the stretch rows are left out, so ``current.idd_ma`` is recorded and not judged. The
Brokaw cell alone has no row of its own, and the configuration adds ``vce_brokaw_alone`` on
``bg_temp.vce_max_v`` with the 1.2 V limit of ``vce_sweep``. The same step writes
``build/crossings/parts.toml`` for the study of section 4.2. signoff sim accepted the
configuration and all eight corners as written, with res, cap and hbt set apart in each
corner, so no key or corner form had to be changed.

Each testbench runs once at each corner in its own
``signoff sim build/crossings/crossings.toml BENCH --corner CORNER --samples 0 -j 1``, and
``startup`` runs with ``--at tramp=10u,1m``. Two runs go at a time (``make -j 2`` inside
the target). signoff judges each row at
that corner, and ``python3 benches/crossings.py table`` gathers the figures and the verdicts
into ``build/crossings/tables.rst``, from which the tables below are copied. This step fails
when a run printed no figure or a row got no verdict, and also when a limit is missed, so
``make crossings`` ends with an error today (section 4). The logs are kept in
``build/crossings/logs``, one for each study, testbench and corner.

Note that ``lin_r1``, ``lin_r2``, ``bg_temp`` and ``bg_dv`` sweep the temperature themselves,
which overrides the corner's temperature, so their cold and hot runs give the same figures.
The loop testbenches, ``startup`` and ``current`` run at the corner's temperature.
``lin_r1`` does not record the collectors, so VCE over temperature is given by ``lin_r2``
and ``bg_temp``.

3 Results at the crossings
--------------------------

3.1 Summary
~~~~~~~~~~~

The worst figure of each row over the eight crossings is given in Table 2, with signoff's
verdict at every corner.

.. table:: Table 2. Worst figure of each row (``make crossings``, all testbenches at all eight corners)

   ================ ======================= ======== ====== ======================= ==================================================================
   Row              Figure                  Limit    Worst  Where                   Status
   ================ ======================= ======== ====== ======================= ==================================================================
   r1_nonlinearity  lin_r1.nonlin_c         ≤ 0.08 C 0.0227 ss_rcbcs_cold           met
   r2_nonlinearity  lin_r2.nonlin_c         ≤ 0.2 C  0.1523 ss_rcbcs_cold           met
   function_r1      lin_r1.error_c          ≤ 8 C    13.48  ss_rcbcs_cold           missed at ss_rcbcs_cold, ss_rcbcs_hot, ff_rcwcs_cold, ff_rcwcs_hot
   function_r2      lin_r2.error_c          ≤ 8 C    16.33  ss_rcbcs_cold           missed at ss_rcbcs_cold, ss_rcbcs_hot, ff_rcwcs_cold, ff_rcwcs_hot
   startup_time     startup.vo_us           ≤ 200 us 7.839  ss_rcbcs_cold tramp=10u met
   startup_state    startup.error_c         ≤ 8 C    15.21  ss_rcbcs_hot tramp=10u  missed at ss_rcbcs_cold, ss_rcbcs_hot, ff_rcwcs_cold, ff_rcwcs_hot
   vce_startup      startup.vce_max_v       ≤ 1.2 V  0.8150 ss_rcbcs_cold tramp=10u met
   vce_sweep        lin_r2.vce_max_v        ≤ 1.2 V  0.8107 ss_rcbcs_cold           met
   pm_excitation    stab_exc.pm_loop_deg    ≥ 45 deg 84.09  ff_3v0_cold             met
   pm_cascode       stab_exc.pm_booster_deg ≥ 45 deg 88.93  ff_3v0_cold             met
   pm_ia_first      stab_ia.pm_a1_deg       ≥ 45 deg 62.81  ff_3v0_hot              met
   pm_ia_second     stab_ia.pm_a2_deg       ≥ 45 deg 89.48  ff_3v0_cold             met
   pm_bandgap       stab_bg.pm_deg          ≥ 45 deg 60.41  ff_3v0_cold             met
   pm_curvature_r1  stab_sum.pm_r1_deg      ≥ 45 deg 62.12  ff_3v0_cold             met
   pm_curvature_r2  stab_sum.pm_r2_deg      ≥ 45 deg 56.48  ff_3v0_hot              met
   vce_brokaw_alone bg_temp.vce_max_v       ≤ 1.2 V  0.8107 ss_rcbcs_cold           met
   ================ ======================= ======== ====== ======================= ==================================================================

Every row holds at the crossings except the three on the untrimmed error, which miss 8 C at
the four corners where the passive cards and the npn13G2 card sit at opposite ends. Section 4
gives the cause and a fix.

3.2 Loop stability
~~~~~~~~~~~~~~~~~~

The phase margins of the four feedback loops are given in Tables 3 to 6. Every loop keeps
at least 56 deg against the 45 deg limit. The first amplifier of the instrumentation
amplifier has the least margin at ff with 3.0 V and 125 C (62.8 deg), where its
low-frequency loop gain is also least (78.3 dB), and the margins of the Brokaw loop and of
the summer are least at ff_3v0 too. The hot runs at ff_3v0 and ss_rcbcs are the two cases of
the amplifier's gain when hot that the locked corners do not hold.

.. table:: Table 3. Excitation and booster loops (``make crossings``, ``signoff sim build/crossings/crossings.toml stab_exc --corner CORNER --samples 0``)

   ============= ====================== ========================= ====
   Corner        pm_loop_deg (≥ 45 deg) pm_booster_deg (≥ 45 deg) Rows
   ============= ====================== ========================= ====
   ss_3v6_cold   84.66                  89.19                     met
   ss_3v6_hot    85.94                  89.21                     met
   ff_3v0_cold   84.09                  88.93                     met
   ff_3v0_hot    85.75                  88.96                     met
   ss_rcbcs_cold 84.48                  89.05                     met
   ss_rcbcs_hot  85.90                  89.09                     met
   ff_rcwcs_cold 84.33                  89.12                     met
   ff_rcwcs_hot  85.80                  89.14                     met
   ============= ====================== ========================= ====

.. table:: Table 4. Instrumentation amplifier loops (``make crossings``, ``signoff sim build/crossings/crossings.toml stab_ia --corner CORNER --samples 0``)

   ============= ==================== ========== ==================== ========== ====
   Corner        pm_a1_deg (≥ 45 deg) a1_gain_db pm_a2_deg (≥ 45 deg) a2_gain_db Rows
   ============= ==================== ========== ==================== ========== ====
   ss_3v6_cold   81.49                109.1      93.27                114.5      met
   ss_3v6_hot    75.13                95.62      93.10                103.3      met
   ff_3v0_cold   66.89                103.1      89.48                112.2      met
   ff_3v0_hot    62.81                78.25      96.77                100.6      met
   ss_rcbcs_cold 67.92                102.7      89.82                111.4      met
   ss_rcbcs_hot  64.19                84.75      98.95                99.48      met
   ff_rcwcs_cold 80.64                109.4      93.08                115.1      met
   ff_rcwcs_hot  74.53                92.47      92.93                104.5      met
   ============= ==================== ========== ==================== ========== ====

.. table:: Table 5. Brokaw loop (``make crossings``, ``signoff sim build/crossings/crossings.toml stab_bg --corner CORNER --samples 0``)

   ============= ======== ================= ====
   Corner        vbg_op_v pm_deg (≥ 45 deg) Rows
   ============= ======== ================= ====
   ss_3v6_cold   1.0534   71.63             met
   ss_3v6_hot    1.0571   72.00             met
   ff_3v0_cold   1.0426   60.41             met
   ff_3v0_hot    1.0421   60.75             met
   ss_rcbcs_cold 1.0604   62.98             met
   ss_rcbcs_hot  1.0675   61.89             met
   ff_rcwcs_cold 1.0366   69.46             met
   ff_rcwcs_hot  1.0330   70.30             met
   ============= ======== ================= ====

.. table:: Table 6. Curvature summer on both ranges, 10 pF load (``make crossings``, ``signoff sim build/crossings/crossings.toml stab_sum --corner CORNER --samples 0``)

   ============= ==================== ==================== ====
   Corner        pm_r1_deg (≥ 45 deg) pm_r2_deg (≥ 45 deg) Rows
   ============= ==================== ==================== ====
   ss_3v6_cold   70.75                65.72                met
   ss_3v6_hot    71.12                65.23                met
   ff_3v0_cold   62.12                56.94                met
   ff_3v0_hot    62.74                56.48                met
   ss_rcbcs_cold 63.60                58.17                met
   ss_rcbcs_hot  64.11                57.62                met
   ff_rcwcs_cold 69.37                64.61                met
   ff_rcwcs_hot  69.84                64.20                met
   ============= ==================== ==================== ====

3.3 Brokaw cell alone
~~~~~~~~~~~~~~~~~~~~~

The Brokaw cell with its bias cell and summer load, swept from 0 to 125 C, is summarized in
Table 7. The values named 27 are at 27 C, and ``vbg_bow_mv`` is the span of VBG over the
sweep. No npn13G2 sees more than 0.82 V from collector to emitter against the 1.2 V limit.

.. table:: Table 7. Brokaw cell alone, 0 to 125 C (``make crossings``, ``signoff sim build/crossings/crossings.toml bg_temp --corner CORNER --samples 0``)

   ============= ======== ======= ======= ======= ========== =================== ====
   Corner        vbg_27_v ve_27_v c1_27_v c2_27_v vbg_bow_mv vce_max_v (≤ 1.2 V) Rows
   ============= ======== ======= ======= ======= ========== =================== ====
   ss_3v6_cold   1.0547   0.2769  1.0476  1.0476  3.618      0.8012              met
   ss_3v6_hot    1.0547   0.2769  1.0476  1.0476  3.618      0.8012              met
   ff_3v0_cold   1.0429   0.2746  1.0380  1.0380  0.8668     0.7945              met
   ff_3v0_hot    1.0429   0.2746  1.0380  1.0380  0.8668     0.7945              met
   ss_rcbcs_cold 1.0624   0.2787  1.0599  1.0599  7.047      0.8107              met
   ss_rcbcs_hot  1.0624   0.2787  1.0599  1.0599  7.047      0.8107              met
   ff_rcwcs_cold 1.0362   0.2736  1.0268  1.0268  3.583      0.7853              met
   ff_rcwcs_hot  1.0362   0.2736  1.0268  1.0268  3.583      0.7853              met
   ============= ======== ======= ======= ======= ========== =================== ====

3.4 Start-up
~~~~~~~~~~~~

Table 8 gives the start-up on range 1 after a supply ramp of 10 us and of 1 ms. VO settles
within 8 us of the end of the ramp and VCE stays below 0.82 V at every crossing. The error
of VO once started misses 8 C at ss_rcbcs and ff_rcwcs (section 4).

.. table:: Table 8. Start-up (``make crossings``, ``signoff sim build/crossings/crossings.toml startup --corner CORNER --samples 0 --at tramp=10u,1m``)

   ============= ===== ================ =============== =================== ====================
   Corner        tramp vo_us (≤ 200 us) error_c (≤ 8 C) vce_max_v (≤ 1.2 V) Rows
   ============= ===== ================ =============== =================== ====================
   ss_3v6_cold   10u   5.882            3.771           0.8079              met
   ss_3v6_cold   1m    1.405            3.771           0.8012              met
   ss_3v6_hot    10u   5.869            5.610           0.6654              met
   ss_3v6_hot    1m    1.555            5.610           0.6612              met
   ff_3v0_cold   10u   5.587            4.514           0.8056              met
   ff_3v0_cold   1m    0.9822           4.514           0.7945              met
   ff_3v0_hot    10u   4.946            6.052           0.6452              met
   ff_3v0_hot    1m    1.013            6.052           0.6437              met
   ss_rcbcs_cold 10u   7.839            10.36           0.8150              missed startup_state
   ss_rcbcs_cold 1m    1.026            10.36           0.8107              missed startup_state
   ss_rcbcs_hot  10u   6.342            15.21           0.6618              missed startup_state
   ss_rcbcs_hot  1m    1.016            15.21           0.6613              missed startup_state
   ff_rcwcs_cold 10u   5.143            10.30           0.7937              missed startup_state
   ff_rcwcs_cold 1m    1.351            10.30           0.7853              missed startup_state
   ff_rcwcs_hot  10u   5.080            14.50           0.6424              missed startup_state
   ff_rcwcs_hot  1m    1.497            14.50           0.6370              missed startup_state
   ============= ===== ================ =============== =================== ====================

3.5 Linearity and untrimmed error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The linearity sweeps of both ranges are given in Tables 9 and 10. The endpoint nonlinearity
holds at every crossing. Range 2 has the least margin at ss_rcbcs, at 0.152 C against 0.2 C.
The untrimmed error misses 8 C on both ranges at ss_rcbcs and ff_rcwcs, where VO at 0 C sits
at 0.396 V and 0.603 V on range 1 against 0.5 V.

.. table:: Table 9. Range 1, 0 to 85 C (``make crossings``, ``signoff sim build/crossings/crossings.toml lin_r1 --corner CORNER --samples 0``)

   ============= =================== =============== ======= ==================
   Corner        nonlin_c (≤ 0.08 C) error_c (≤ 8 C) vo_0c_v Rows
   ============= =================== =============== ======= ==================
   ss_3v6_cold   0.0060              4.987           0.4623  met
   ss_3v6_hot    0.0060              4.987           0.4623  met
   ff_3v0_cold   0.0176              5.647           0.5451  met
   ff_3v0_hot    0.0176              5.647           0.5451  met
   ss_rcbcs_cold 0.0227              13.48           0.3964  missed function_r1
   ss_rcbcs_hot  0.0227              13.48           0.3964  missed function_r1
   ff_rcwcs_cold 0.0067              13.18           0.6030  missed function_r1
   ff_rcwcs_hot  0.0067              13.18           0.6030  missed function_r1
   ============= =================== =============== ======= ==================

.. table:: Table 10. Range 2, 0 to 125 C (``make crossings``, ``signoff sim build/crossings/crossings.toml lin_r2 --corner CORNER --samples 0``)

   ============= ================== =============== ======= =================== ==================
   Corner        nonlin_c (≤ 0.2 C) error_c (≤ 8 C) vo_0c_v vce_max_v (≤ 1.2 V) Rows
   ============= ================== =============== ======= =================== ==================
   ss_3v6_cold   0.0267             6.006           0.4777  0.8012              met
   ss_3v6_hot    0.0267             6.006           0.4777  0.8012              met
   ff_3v0_cold   0.0468             6.454           0.5217  0.7945              met
   ff_3v0_hot    0.0468             6.454           0.5217  0.7945              met
   ss_rcbcs_cold 0.1523             16.33           0.4420  0.8107              missed function_r2
   ss_rcbcs_hot  0.1523             16.33           0.4420  0.8107              missed function_r2
   ff_rcwcs_cold 0.0400             15.56           0.5531  0.7853              missed function_r2
   ff_rcwcs_hot  0.0400             15.56           0.5531  0.7853              missed function_r2
   ============= ================== =============== ======= =================== ==================

3.6 Supply current
~~~~~~~~~~~~~~~~~~

The supply current with the excitation, from the ``current`` transient, is given in Table 11.
The 3.8 mA row is set at tt, 3.3 V and 27 C alone, so these figures are recorded and not
judged. The current is highest at 125 C.

.. table:: Table 11. Supply current (``make crossings``, ``signoff sim build/crossings/crossings.toml current --corner CORNER --samples 0``)

   ============= ====== ======
   Corner        idd_ma Rows
   ============= ====== ======
   ss_3v6_cold   3.114  no row
   ss_3v6_hot    3.876  no row
   ff_3v0_cold   3.690  no row
   ff_3v0_hot    4.692  no row
   ss_rcbcs_cold 3.800  no row
   ss_rcbcs_hot  4.835  no row
   ff_rcwcs_cold 3.027  no row
   ff_rcwcs_hot  3.749  no row
   ============= ====== ======

4 Untrimmed error where passive and HBT cards cross
---------------------------------------------------

4.1 Finding
~~~~~~~~~~~

The untrimmed error of both ranges (``function_r1``, ``function_r2``) and the error of VO
after start-up (``startup_state``) miss their 8 C limit at ss_rcbcs and ff_rcwcs, at both
temperatures. The worst figures are 13.5 C on range 1, 16.3 C on range 2 and 15.2 C after
start-up (Table 2). The circuit works at these corners, and its nonlinearity, margins, start-up
time and VCE all hold. Only the pedestal and the slope of VO are out.

4.2 Cause
~~~~~~~~~

VO follows VBG through the whole bandgap weight of the summer, which is Rf1 over the fixed
bandgap resistor and the trim units on VBG. At the held range-1 code 5 it is about 8.9 from the
values in ``sum_network.sp``. VBG moves with two kit cards. The npn13G2 cards scale IS by 1.26
(bcs) and 0.74 (wcs), which moves the VBE of the core's small side. The rppd cards move the
sheet resistance by about 10%, and the core current with it, which moves VBE the other way
(bcs lowers the resistance and raises VBG, where the bcs npn13G2 card lowers it). The locked
corners move both cards together, so their shifts of VBG partly cancel. At the crossings they
add.

The ``parts`` study of ``make crossings`` runs the Brokaw cell and both ranges with one card
moved at a time at tt MOS, 3.3 V, and then with the locked and the crossed pairings. Its
corners are listed in Table 12 and its figures in Tables 13 to 15.

.. table:: Table 12. Corners of the parts study (``make crossings``, ``python3 benches/crossings.py config build/crossings``)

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

.. table:: Table 13. Brokaw cell alone, one card at a time (``make crossings``, ``signoff sim build/crossings/parts.toml bg_temp --corner CORNER --samples 0``)

   ============ ======== ======= ======= ======= ========== =================== ====
   Corner       vbg_27_v ve_27_v c1_27_v c2_27_v vbg_bow_mv vce_max_v (≤ 1.2 V) Rows
   ============ ======== ======= ======= ======= ========== =================== ====
   typical      1.0479   0.2759  1.0418  1.0418  1.327      0.7968              met
   res_bcs      1.0517   0.2766  1.0534  1.0535  2.813      0.8068              met
   res_wcs      1.0445   0.2752  1.0323  1.0323  0.8905     0.7885              met
   hbt_bcs      1.0394   0.2741  1.0343  1.0343  2.170      0.7916              met
   hbt_wcs      1.0583   0.2777  1.0513  1.0513  5.197      0.8036              met
   ss_wcs_3v0   1.0547   0.2769  1.0385  1.0385  3.675      0.7925              met
   ff_bcs_3v6   1.0429   0.2746  1.0470  1.0470  0.9335     0.8030              met
   ss_rcbcs_3v0 1.0624   0.2787  1.0599  1.0599  7.047      0.8107              met
   ff_rcwcs_3v6 1.0362   0.2736  1.0268  1.0268  3.583      0.7853              met
   ============ ======== ======= ======= ======= ========== =================== ====

.. table:: Table 14. Range 1, one card at a time (``make crossings``, ``signoff sim build/crossings/parts.toml lin_r1 --corner CORNER --samples 0``)

   ============ =================== =============== ======= ==================
   Corner       nonlin_c (≤ 0.08 C) error_c (≤ 8 C) vo_0c_v Rows
   ============ =================== =============== ======= ==================
   typical      0.0073              1.311           0.5110  met
   res_bcs      0.0133              2.924           0.4781  met
   res_wcs      0.0058              5.021           0.5397  met
   hbt_bcs      0.0079              9.654           0.5760  missed function_r1
   hbt_wcs      0.0078              8.929           0.4316  missed function_r1
   ss_wcs_3v0   0.0063              5.035           0.4621  met
   ff_bcs_3v6   0.0125              5.706           0.5454  met
   ss_rcbcs_3v0 0.0227              13.48           0.3964  missed function_r1
   ff_rcwcs_3v6 0.0067              13.18           0.6030  missed function_r1
   ============ =================== =============== ======= ==================

.. table:: Table 15. Range 2, one card at a time (``make crossings``, ``signoff sim build/crossings/parts.toml lin_r2 --corner CORNER --samples 0``)

   ============ ================== =============== ======= =================== ==================
   Corner       nonlin_c (≤ 0.2 C) error_c (≤ 8 C) vo_0c_v vce_max_v (≤ 1.2 V) Rows
   ============ ================== =============== ======= =================== ==================
   typical      0.0168             1.430           0.5036  0.7968              met
   res_bcs      0.0252             3.640           0.4858  0.8068              met
   res_wcs      0.0307             5.874           0.5191  0.7885              met
   hbt_bcs      0.0155             11.29           0.5384  0.7916              missed function_r2
   hbt_wcs      0.0154             10.71           0.4611  0.8036              missed function_r2
   ss_wcs_3v0   0.0217             6.102           0.4776  0.7925              met
   ff_bcs_3v6   0.0160             6.580           0.5219  0.8030              met
   ss_rcbcs_3v0 0.1523             16.33           0.4420  0.8107              missed function_r2
   ff_rcwcs_3v6 0.0400             15.56           0.5531  0.7853              missed function_r2
   ============ ================== =============== ======= =================== ==================

The npn13G2 card alone moves VBG by −8.5 mV (bcs) and +10.4 mV (wcs), and VO at 0 C on
range 1 by +69 mV and −85 mV, so the HBT card alone already misses 8 C on both ranges at
typical MOS, resistors and supply. The rppd card alone moves VBG by +3.8 mV (bcs) and −3.4 mV
(wcs). Each pairing gives the sum of its two single shifts within 0.3 mV, so the MOS corner
and the supply add little. At ss_rcbcs_3v0 the two shifts add to +14.5 mV, and VO at 0 C
falls to 0.396 V. Note that the locked pairings already leave range 2 at 6.1 C (ss_wcs_3v0)
and 6.6 C (ff_bcs_3v6).

Centring cannot recover the limit, because VBG spans 26 mV over these corners, which is about
0.22 V at VO, or ±11 C about any centre. The limit can therefore not be met at every pairing
of the kit cards while the curvature stage takes VBG itself.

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
current copy and an ideal 1.25 V reference (Table 16). The difference keeps the size of VBG's
curvature over range 1 (about 0.32 mV) while its spread over the nine corners falls from
26 mV to 0.51 mV.

.. table:: Table 16. VBG against the VBE difference (``make crossings``, ``signoff sim build/crossings/parts.toml bg_dv --corner CORNER --samples 0``)

   ============ ======== ============= ======== ============ ======
   Corner       vbg_27_v vbg_bow_r1_mv dv_27_mv dv_bow_r1_mv Rows
   ============ ======== ============= ======== ============ ======
   typical      1.0479   0.3227        -0.1877  -0.3168      no row
   res_bcs      1.0517   0.3143        -0.1165  -0.3171      no row
   res_wcs      1.0445   0.3301        -0.2462  -0.3164      no row
   hbt_bcs      1.0394   0.3221        -0.3674  -0.3204      no row
   hbt_wcs      1.0583   0.3210        0.0002   -0.3133      no row
   ss_wcs_3v0   1.0547   0.3260        -0.0751  -0.3138      no row
   ff_bcs_3v6   1.0429   0.3134        -0.3210  -0.3211      no row
   ss_rcbcs_3v0 1.0624   0.3083        0.1004   -0.3146      no row
   ff_rcwcs_3v6 1.0362   0.3302        -0.4096  -0.3197      no row
   ============ ======== ============= ======== ============ ======

The whole circuit was then run with VC in a scratch copy of ``spice/`` and ``benches/``,
which is not kept in the project. The reference copy, the VE buffer, the current copy and the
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
1.8 mV to centre VO at 0 C at tt. The scratch runs used the configurations of
``make crossings`` with the decks pointed at the scratch copy. ``lin_r1`` and ``lin_r2`` ran at
the corners of Table 12, ``startup`` at those of Table 1 with both ramps, and ``lin_r1`` and
``lin_r2`` once more with 16 mismatch samples at ff_bcs_3v6 (the cards and supply of ff_cold).
Table 17 compares the worst figures with those of the circuit of that time. Tables 17 to 19
were made before the instrumentation amplifier's first stage was cascoded and the held codes
moved to 5 and 7 (``doc/failures.rst``, 8.1 to 8.3), and were not run again. Tables 1 to 16
are from the present circuit.

.. table:: Table 17. Worst figures of the present circuit (Tables 2, 14, 15, 18 and 19) and of the scratch copy with VC (``signoff sim`` on a copy of ``build/crossings/parts.toml`` and ``crossings.toml`` with the decks in the scratch copy, not kept in the project)

   =========================== ======== ====================== ======================
   Row or figure               Limit    Present                Scratch copy with VC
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

With VC the untrimmed error stays within 1.5 C at every corner and pairing, and the held
codes keep the nonlinearity of both ranges. The untrimmed error over mismatch at ff_cold falls
to 6.7 C on range 1 and 8.8 C on range 2 (sample 9), from 20.5 C and 26.3 C (sample 5). The
ideal current copy carries no mismatch, so only the npn13G2 units and the rest of the chain
scatter there.

A transistor version needs a VREFX-to-current converter with a PMOS copy into the stack, a VE
buffer and a difference amplifier, which add current, offset and noise that the ideal parts
hide. A 1% error of the current copy moves the difference by 0.26 mV, which is about 0.3 C at
VO. The stack's own VBE noise and the amplifier's noise add to that of the core, so the spot
and 0.1 to 10 Hz noise rows and the 3.8 mA row must be run again. The change is a new block
beside ``brokaw`` and an input change of ``sum_network``, and is not made in ``spice/`` yet.

5 Mismatch at ff_cold
---------------------

signoff sim runs mismatch samples at a corner other than tt. ``signoff help spec`` gives a
row's samples "at the typical corner or its corners", so a mismatch row with
``corners = ["ff_cold"]`` runs its samples there. ``signoff sim signoff/paula.toml lin_r1
--corner ff_cold --samples 16`` does the same, but it also judges the rows set to tt alone at
ff_cold, where they miss by construction, so it was not used. ``make mismatch_ff`` writes
``build/mismatch_ff/mismatch_ff.toml`` with the locked ff_cold corner and the two mismatch rows,
both read from ``signoff/paula.limits.toml`` with tomllib and moved to ff_cold, and runs
``signoff sim build/mismatch_ff/mismatch_ff.toml lin_r1 lin_r2 --samples 16 -j 2``. The
samples use seeds 1 to 16, as signoff gives them at tt. The rows are judged by signoff, and
``python3 benches/crossings.py samples`` reads the figures of every sample.

The verdicts of both mismatch rows are given in Table 18.

.. table:: Table 18. Mismatch rows at ff_cold (``make mismatch_ff``, ``signoff sim build/mismatch_ff/mismatch_ff.toml lin_r1 lin_r2 --samples 16``)

   ======================== =============== ======== ====== ========= ======
   Row                      Figure          Limit    Worst  Where     Status
   ======================== =============== ======== ====== ========= ======
   r1_nonlinearity_mismatch lin_r1.nonlin_c ≤ 0.08 C 0.0445 sample 15 met
   r2_nonlinearity_mismatch lin_r2.nonlin_c ≤ 0.2 C  0.1746 sample 15 met
   ======================== =============== ======== ====== ========= ======

Both rows held on the earlier circuit. Range 2 reached 0.175 C against 0.2 C, where
ff_bcs_3v6 then gave 0.140 C without mismatch. The figures of every sample are given in
Table 19. The locked mismatch rows now take their 16 samples at all four corners in
``signoff run signoff/paula.toml`` itself, and ``make sweep`` records 200 samples at ff_cold
(``doc/sweep.rst``).

.. table:: Table 19. Figures of each sample at ff_cold (``make mismatch_ff``, ``signoff sim build/mismatch_ff/mismatch_ff.toml lin_r1 lin_r2 --samples 16``)

   ====== =============== ============== ============== =============== ============== ============== ================
   Sample lin_r1.nonlin_c lin_r1.error_c lin_r1.vo_0c_v lin_r2.nonlin_c lin_r2.error_c lin_r2.vo_0c_v lin_r2.vce_max_v
   ====== =============== ============== ============== =============== ============== ============== ================
   1      0.0252          11.66          0.5904         0.1161          14.98          0.5520         0.7933
   2      0.0282          9.137          0.5714         0.1312          11.68          0.5408         0.8131
   3      0.0439          0.9057         0.4964         0.1661          1.368          0.4976         0.8036
   4      0.0406          0.5605         0.5027         0.1621          1.317          0.5003         0.8076
   5      0.0204          20.31          0.6570         0.1088          26.11          0.5904         0.7966
   6      0.0272          10.33          0.5829         0.1227          13.15          0.5477         0.8048
   7      0.0257          10.29          0.5807         0.1184          13.17          0.5463         0.8072
   8      0.0183          17.76          0.6371         0.1046          22.85          0.5791         0.7960
   9      0.0187          15.58          0.6213         0.1013          20.03          0.5699         0.8089
   10     0.0307          8.178          0.5652         0.1349          10.29          0.5369         0.7944
   11     0.0335          7.404          0.5591         0.1461          9.533          0.5343         0.8025
   12     0.0366          0.7279         0.4982         0.1531          1.244          0.4983         0.7941
   13     0.0366          3.863          0.5341         0.1531          4.682          0.5190         0.8037
   14     0.0245          14.38          0.6126         0.1188          18.47          0.5650         0.8007
   15     0.0445          2.086          0.4897         0.1746          3.172          0.4929         0.8007
   16     0.0353          4.915          0.5416         0.1448          5.999          0.5231         0.8023
   ====== =============== ============== ============== =============== ============== ============== ================

The untrimmed error is no mismatch row of the specification, because the function rows are
judged at the corners alone, so it is recorded here against the 8 C of those rows. It exceeds
8 C in 9 of the 16 samples on range 1 and in 10 on range 2, and reaches 20.3 C and 26.1 C at
sample 5. Its cause is that of section 4, the IS mismatch of the core units reaching VO through
the bandgap weight, and the fix of section 4.3 reduces it.

6 Commands
----------

The two targets run outside CI. Their runs and run times on two ngspice jobs are listed in
Table 20.

.. table:: Table 20. Targets

   ==================== ================================================================== ==== ==========
   Target               Configurations                                                     Runs Time (min)
   ==================== ================================================================== ==== ==========
   ``make crossings``   ``build/crossings/crossings.toml``, ``build/crossings/parts.toml`` 108  7.7
   ``make mismatch_ff`` ``build/mismatch_ff/mismatch_ff.toml``                             32   2.2
   ==================== ================================================================== ==== ==========
