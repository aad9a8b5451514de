.. ============================================================================
.. doc/design_review.rst   plan review findings and the runs that cover them
.. ============================================================================

Design review
=============

1 Architecture review
---------------------

The architecture was reviewed before any design work, by hand calculation on the kit's model files.
Each finding below gives its failing case, its severity, the fix taken into the design and
the run that covers it, with the result on the first-cut schematic. Figures are schematic
and come from ``signoff run signoff/paula.toml`` (the whole sign-off run) unless another
command is named. ``make review`` repeats the runs that are not rows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 1
     - VBG taken as 1.20 V. The card gives about 1.05 V, and with VS = 1.0 V VO at 0 C would
       read about 100 C high.
     - serious
     - VS is a tap of VREFX solved from the simulated VBG and weights, about 0.73·VREFX.
     - ``make review`` (``bg_temp`` at every corner): VBG at 27 C is 1.0450 V (tt),
       1.0512 V (ss), 1.0407 V (ff), bow over 0 to 125 C 0.92, 2.14 and 2.00 mV, VCE at most
       0.812 V. ``lin_r1.error_c`` at tt is 1.06 C against 2.5 C.
   * - 2
     - R_X2 solved with half of range 1's bandgap weight leaves VO at 0 C on range 2 at
       0.444 V, an error of −11 C.
     - serious
     - R_X2 is solved with range 2's own held code.
     - ``lin_r2.error_c`` at tt with code 9 is 1.37 C against 2.5 C.
   * - 3
     - Each trim code moves the pedestal by ΔW·(VBG − VS), 6 to 12 C a step.
     - serious
     - Each trim unit switches between VBG and the VTAP tap.
     - ``make trim``: VO at 0 C is 0.5132, 0.5101 and 0.5132 V at codes 0, 5 (held) and 15
       on range 1 and 0.5051, 0.5053 and 0.5084 V at codes 0, 9 (held) and 15 on range 2.
       ``error_c`` stays between 1.01 and 2.10 C at every code (``doc/trim.rst``).
   * - 4
     - Switches carrying branch current with gates driven from VDD shift VO by 4.6 to
       5.8 mV across 3.0 to 3.6 V.
     - serious
     - Every switch is under 0.2% of its branch and its gate runs from a 2.46 V rail of
       PMOS diodes fed by a bias current.
     - ``make review``: ``supply`` at tt gives ``shift_c`` 0.020 C at code 0 and 0.030 C at
       code 15 on range 1, and ``shift_r2_c`` 0.025 C on range 2. The whole run's worst
       ``shift_c`` is 0.026 C (ff_cold) against 0.3 C.
   * - 5
     - A fixed cascode gate lets VCE reach 1.26 V at 10% of the core current in a 1 ms
       ramp, and a VDD-derived gate moves the collectors with the supply.
     - serious
     - Cascode gate at VBG plus one NMOS VGS. The diode is fed from a 10 uA bias copy
       rather than a copy of the core current, because the collector loads are resistors.
     - ``startup`` at both ramps: largest VCE 0.813 V (ff_cold, 10 us). ``make review``:
       without ``bg_startup`` the cell still starts from a 10 us ramp at every corner (VBG
       1.045 V at tt), because the cascode diode current lifts VBG. ``supply`` with
       selft=0 (``benches/selft_off.sh``): VBG moves 7.6 uV and VO 0.009 C across 3.0 to
       3.6 V, against 24.6 uV and 0.023 C with self-heating. The collectors move 8.1 mV.
   * - 6
     - At ss_hot the sg13_hv PMOS flicker noise and a 40 uA gain network bring the spot
       noise to 24.4 to 25.5 nV/rtHz.
     - serious
     - Gain network of nine equal 1 kohm rppd units, input devices of 24000 um2 at
       100 uA a side, resistors 4 um or wider.
     - ``make review``: ``noise_ia`` at ss_hot gives 8.73 nV/rtHz for one ``ia_amp`` and
       13.6 nV/rtHz for the whole amplifier. ``noise_share`` on range 2 at ss_hot gives
       the Brokaw core 20.3%, the summer network 18.1%, each ``ia_amp`` 12.5%, ``bg_amp``
       11.6%, ``sum_amp`` 10.2%, ``exc_amp`` 8.0% and the gain network 5.8% of the output
       noise power. ``spot_nv`` is 24.15 nV/rtHz at ss_hot against 25.
   * - 7
     - A bandgap weight of 8.5 leaves the best code three steps off the trim centre.
     - moderate
     - The span was centred on the simulated curvature.
     - ``make trim`` picks codes 5 and 9, neither an end code. The weight in use is about
       8.3 on range 1, more than the 7.0 estimate, so the fixed part was raised.
   * - 8
     - A core of 2 × 50 uA gives 40 to 45 nV/rtHz at VBG.
     - moderate
     - 114 uA a side.
     - ``make review`` (``noise_bg``, the Brokaw cell with its summer load): VBG noise at
       1 kHz is 28.8 nV/rtHz at tt and 37.6 nV/rtHz at ss_hot, against 33 budgeted. In the
       whole circuit at ss_hot the core and ``bg_amp`` give 32% of the output noise power,
       and the whole spot-noise row is met.
   * - 9
     - The untrimmed error at the ss corners had no budget and reached −8.8 C on range 2.
     - moderate
     - tt centred about 1 C toward the slow corner.
     - ``lin_r1.error_c`` 4.52 C at both ss and ff_cold, ``lin_r2.error_c`` 5.66 C (ss) and
       5.62 C (ff_cold), against 8 C. VBG at ss is 1.0512 V.
   * - 10
     - Both ranges read 0.5 V at 0 C, so the settling bench sees no step at cold corners.
     - minor
     - ``settle`` runs at 0 C and 125 C at every corner and prints the step.
     - ``settle`` at ss_cold, 0 C: ``step_mv`` 13.4 mV and ``t_us`` 1.96 us. The worst
       ``t_us`` is 2.62 us (ss_hot, 125 C).

2 Second review
---------------

A second reading of the architecture and the specification raised two further cases, and both
held for it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 11
     - Only ``bg_core`` was to be drawn. The amplifier, cascodes and start-up branch of the
       Brokaw cell would have no layout, LVS or extracted parasitics, so the loop's margin
       and start-up would never be shown with their real wiring.
     - serious
     - The drawn cell is the whole level ``brokaw`` with ``bg_core`` at its centre, and it
       takes the configuration of kind analog (``layout/README.rst``).
     - Not built yet. The layout and its configuration stand in ``signoff/pending``.
   * - 12
     - The start-up rows varied only the ramp, so they never ran ff at 3.6 V and 125 C,
       where a lower Vth raises the collectors early in the ramp.
     - moderate
     - Own rows ``startup_time_hot``, ``startup_state_hot`` and ``vce_startup_hot`` run both
       ramps at 0 C and 125 C at every corner.
     - At ff, 3.6 V, 125 C the largest VCE is 0.681 V (10 us ramp) and 0.679 V (1 ms).
       The worst over all 16 runs is 0.813 V (ff, 0 C, 10 us) against 1.2 V.

3 Review of the drawn Brokaw cell
---------------------------------

A reading of the landed netlists, of the waveforms of a whole ``signoff run`` and of runs
at more corners raised the cases below before the cell was drawn. Each entry gives the
fix and the run that covers it. Whole-circuit figures are from ``signoff run
signoff/paula.toml`` with the Brokaw cell as its schematic devices and its extracted
wiring capacitance, and cell figures from ``signoff run signoff/brokaw.toml`` on Magic's
extraction, unless another command is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 13
     - Spot noise 24.15 nV/rtHz at ss_hot on range 2 against 25, a 3.4% margin, with the
       output still in its 1/f region near 1 kHz.
     - moderate
     - Core current from 114 to 200 uA a side (R1/R2 = 22/9), ``bg_amp`` loads 5.5 kohm at
       1.1 V (4.7 kohm since row 29), VS divider widened to 16 um and ``sum_amp`` source resistors to 8 um, summer
       retuned, codes 7 and 12 (``doc/failures.rst``, 5.1 to 5.4).
     - ``spot_nv`` 22.20 nV/rtHz at ss_hot, 17.08 at tt. The first attempt gave 22.63 and
       the second 22.20, against a 22.5 target. Supply current at tt 3.53 mA against the
       3.6 mA allowed for the repair.
   * - 14
     - The 58 pF Miller capacitor of ``bg_amp`` (200 x 200 um) was about two thirds of the
       cell's device area while the loop had 82 to 91 deg of margin.
     - moderate
     - 14.9 pF as two 99.5 x 49.75 um plates (MIM.g) with their top plates on the zero
       resistor's node, zero resistor 11 kohm (``doc/failures.rst``, 5.5 to 5.7).
     - ``pm_bandgap_drawn`` 58.9 deg at ff_cold on the extracted cell, 65.8 at tt;
       ``pm_bandgap`` 58.5 deg at ff_cold in the whole circuit. Start-up rows met: largest
       ``vo_us`` 9.3 us, ``vce_max_v`` 0.829 V.
   * - 15
     - The comment beside ``r_bgfix`` gave a fixed weight of 4.9, but Rf1/r_bgfix is 6.93.
     - minor
     - Every weight comment in ``sum_network`` was checked against its values and mended.
     - Reading of ``spice/sum_network.sp``.
   * - 16
     - Capacitance-only extraction hides the emitter-path wiring resistance (review item 11).
     - serious
     - E2, VE and R1-return straps drawn wide with via arrays.
     - ``layout/README.rst``, section 3: 0.172, 0.140 and 0.093 ohm typical, 0.230, 0.216
       and 0.126 ohm at the kit's maxima, each under 0.3 ohm, computed from the geometry.
   * - 17
     - VSS shared between R1's foot and the amplifier currents (review item 12).
     - moderate
     - R1's return, the core's substrate ties and the periphery's VSS each reach the VSS
       pin on their own strap.
     - ``layout/README.rst``, section 3; LVS match of the drawn cell.
   * - 18
     - The locked row needs ``cell = "brokaw"`` with the loop broken at the bases
       (review item 14).
     - minor
     - Pin VB brought out of ``brokaw``; ``stab_bg``, ``bg_temp``, ``noise_bg`` and
       ``paula.sp`` use the five-pin cell; ``signoff/brokaw.toml`` written first.
     - ``signoff run signoff/brokaw.toml`` on the schematic before drawing: 84.2 deg at
       ff_cold before the repairs, 59.9 after. SIGNOFF PASS on the drawn cell.
   * - 19
     - At the crossings where the rppd and npn13G2 cards sit at opposite corners, VBG
       spreads 26 mV and the untrimmed error reaches 14.7 C (range 1), 19.1 C (range 2)
       and 16.7 C after start-up, against 8 C.
     - serious for the untrimmed error only
     - Not fixed. A VBE-difference input to the summer, which cancels IS and the sheet
       resistance, is proposed with a study testbench (``bg_dv``). The case stands in
       ``signoff/pending`` (now under ``crossings:spec``, row 28).
     - ``make crossings`` (``doc/crossings.rst``) on the circuit of that time: every other
       row held at all eight crossings of then (nonlinearity at most 0.038 and 0.182 C,
       margins at least 55 deg, VCE at most 0.815 V). ``make mismatch_ff``: 16 samples at
       ff_cold gave 0.045 C and 0.175 C against 0.08 and 0.2 C. On the present circuit
       ``signoff run signoff/crossings.toml`` misses 13.3 C, 15.4 C and 14.8 C at these
       crossings and holds every other row.
   * - 20
     - With Magic's flat extraction of the cell in the whole circuit, ngspice finds no
       operating point at tt and ff_cold.
     - serious
     - The whole-circuit testbenches use the schematic devices of the cell with every
       extracted wiring capacitor (``layout/annotate.py``); the cell alone keeps Magic's
       extraction (``doc/failures.rst``, 6.1).
     - Whole ``signoff run`` converges at every corner and sample with no transient
       fallback; the annotation keeps 2.76 of Magic's 4.59 pF.
   * - 21
     - Once the layout exists, the pending reason of the kit-rule script (no layout yet)
       is no longer true (review item 13).
     - moderate
     - The row keeps its true reason: signoff's drc runs the kit deck whose front-end
       part holds LU.b and whose back-end part holds the wide-line spacing rules, and the
       project writes no second checker of a check that signoff makes.
     - ``signoff/pending`` read; the drawn cell's DRC passes that deck.

4 Review of the amplifier's gain over temperature
-------------------------------------------------

A third reading, of the instrumentation amplifier's load, of the mismatch rows at every
corner and of the next drawn cells, raised the cases below. Figures are schematic, with the
Brokaw cell as its schematic devices and its extracted wiring capacitance, from ``signoff
run signoff/paula.toml`` at the held codes 5 and 7, unless another command is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 22
     - The first amplifier drives Rf1 + Rg1 in parallel with Rg2, about 0.71 kohm, and
       sources 175 to 260 uA, so its output stage gains about 3. Its closed-loop gain fell
       0.20 % from 0 to 125 C at ff_cold, and the locked corners never ran ff hot.
     - serious
     - Telescopic cascode on both sides of the first stage, with no added branch current
       (``doc/failures.rst``, 8.1 to 8.4). Own rows ``ia_gain_change`` (model, every
       corner), ``pm_ia_first_ends`` and ``pm_ia_second_ends`` (``stab_ia`` at 0 and
       125 C, printing each amplifier's low-frequency loop gain).
     - ``ia_gain_change`` 0.0018 % at most against 0.01 %. ``pm_ia_first_ends`` 62.7 deg
       at ff_cold and 125 C, with a loop gain of 78.6 dB there (``doc/failures.rst``, 8.4).
       ``make crossings`` on the circuit of that time: 62.8 deg and 78.3 dB at ff_3v0_hot,
       64.2 deg and 84.8 dB at ss_rcbcs_hot; on the present circuit 61.4 deg and 78.2 dB,
       and 62.8 deg and 84.7 dB (``doc/crossings.rst``, Table 4).
   * - 23
     - Rounding the summer's resistors to whole units moves the pedestal, which the trim
       cannot move back (16 of the third review).
     - serious
     - Not built yet. It belongs to the drawn summer: round first, solve the VS divider and
       the tail of R_X2 again from the rounded values, and search the codes again.
     - Closed by the step that draws ``curvature``, with ``lin_r1`` and ``lin_r2`` on the
       rounded schematic at all four corners.
   * - 24
     - Wiring resistance in the ``ia`` network, which capacitance-only extraction cannot
       see. One ohm in series with Rg2 changes G by about 0.04 % over 0 to 125 C (17 of the
       third review).
     - serious
     - Not built yet. It belongs to the drawn amplifier: branch metal in the ratio of the
       units, Kelvin connections at N1 and N2, each branch's unbalanced resistance under
       0.3 ohm from the drawn geometry.
     - Closed by the step that draws ``ia``, with the figures in ``layout/README.rst`` and
       one ``lin_r2`` run with them added to a copy of the network.
   * - 25
     - MIM.g allows 5625 um² in one cap_cmim, and each plate adds an inner node behind
       55 mohm, which stopped Newton when two or more sat on a first-stage output (18 of
       the third review).
     - serious
     - Every capacitor over the limit is split into plates with its top electrodes on the
       low-impedance node: ``ia_amp`` five 74 x 74 um plates facing OUT, ``exc_cascode``
       three facing RTDP, ``exc_amp`` two facing VDD, ``sum_amp`` two facing the zero
       resistor. ``ia`` brings its amplifier outputs out as pins, joined to V1 and VIA one
       level up, and ``stab_ia`` probes between them.
     - The whole run converges at every corner and every sample, none of them through the
       transient fallback of ngspice. In the first run with the new amplifier three tt
       samples of the linearity testbenches needed the fallback, and the testbench start at
       27 C removed them (``doc/failures.rst``, 8.5). ``stab_ia`` on the cell's pins agrees with the former leaf-cell bench
       within 0.002 deg and 0.001 dB at the four corners, and the split capacitors move
       ``stab_exc`` and ``stab_sum`` by under 0.002 deg (``signoff sim``, before and after).
   * - 26
     - The range-2 budget summed to 0.17 C on guessed terms, and closed only if the
       mismatch term fell with the amplifier fix (19 of the third review).
     - minor
     - Gain-change target 0.01 %, and the measured terms are entered.
     - ``make sweep`` with 200 samples: range 2 at ff_cold within 0.2 C in 197 samples,
       worst 0.1217 C, and 3 samples without a figure. At the ss_rcbcs crossing 39 of 198
       samples exceed 0.2 C (worst 0.4186 C) on a nominal 0.152 C that the crossed rppd and
       npn13G2 cards set. Both stand in ``signoff/pending`` (``doc/failures.rst``, 7.1).

5 Review of the regions at every corner and crossing
----------------------------------------------------

An operating-point scan of every MOS at nine corners and crossings, at 0 C and 125 C,
and a reading of the netlists against it raised the cases below. The ``region`` testbench
and its row ``region_margin`` (at least 50 mV of VDS − VDSAT for every device meant to be
saturated, at 0 C and 125 C at every corner) cover most of them, the ``swing`` testbench
and its row ``swing_margin`` the summer's output. The crossings are the corners of
``signoff/crossings.toml``, which CI runs with the other configurations. Figures are
schematic with the Brokaw cell annotated from its layout, from ``signoff run
signoff/paula.toml`` and ``signoff run signoff/crossings.toml``, at the held codes 5 and
6, unless another command is named. The failures met on the way are in
``doc/failures.rst``, section 9.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 27
     - ``exc_amp`` at 3.0 V and 125 C: the loop pins its output at VDD − VSG of the 1 mA
       source, about 1.50 V, while the fold nodes rise from 1.05 to 1.45 V, so the
       output-side NMOS cascode had −160 mV at ss_rcbcs and the PMOS cascode bias sink
       −547 mV. Moving the cascode gate alone could not pass (20 of the fourth review).
     - serious
     - Fold sinks of W/L 8 over 15 kohm instead of W/L 2 over 30 kohm, cascodes 40u/1u,
       and both cascode gates taken from resistor-shifted copies of the sink and mirror
       gates instead of W/L 0.5 diodes (``doc/failures.rst``, 9.1).
     - Least ``exc_amp`` margin 121.6 mV (``xmp_ca``, ff_cold, 125 C). The output window
       at ss_rcbcs_hot is 1.20 to 2.04 V around 1.50 V (hand run). ``region_margin`` is
       met at every corner and crossing.
   * - 28
     - At ss with bcs rppd and the wcs npn13G2 card and 3.0 V, the same cascode let RTDN
       bend by 0.26 mV, and range 2 read 0.152 C; 39 of 198 mismatch samples there
       exceeded 0.2 C (21 of the fourth review).
     - serious
     - 27, and the crossing kept as rows of ``signoff/crossings.toml``: both nonlinearity
       rows at every pairing and range 2 over 16 samples at ss_rcbcs_hot.
     - Range 2 without mismatch 0.043 C at ss_rcbcs and at most 0.043 C at every
       crossing; 0.136 C at most over the 16 samples at ss_rcbcs_hot. ``make sweep``:
       200 of 200 samples within 0.2 C at ss_rcbcs_hot, worst 0.188 C (``doc/sweep.rst``).
   * - 29
     - The Brokaw cascodes and tail had −11 and −6 mV at ss_rcbcs_hot, because the load
       drop is an rppd ratio that no kit corner moves; every handle is inside the drawn
       cell (22 of the fourth review).
     - serious
     - Collector loads 4.7 kohm instead of 5.5 kohm, redrawn in the same step
       (``doc/failures.rst``, 9.3). ``signoff/brokaw.toml`` passes DRC, LVS, pex, the
       locked margin and its layout fault. The region testbench reads the devices of the
       annotated extraction and fails on a device it cannot find.
     - Cascodes 204 mV and tail 157 mV at ss_rcbcs_hot (``signoff sim``).
       ``pm_bandgap_drawn`` 65.7 deg at ff_cold. Spot noise 21.6 nV/rtHz at ss_hot.
   * - 30
     - The bias block's K side had 35 mV at ss_rcbcs_hot, with the PMOS cascodes' bulks
       on VDD (23 of the fourth review).
     - minor
     - ``xmpc1`` and ``xmpc2`` in their own wells tied to their sources
       (``doc/failures.rst``, 9.2).
     - 477 mV at ss_rcbcs_hot.
   * - 31
     - The second amplifier's output device carried the first amplifier's 350 uA pull-up
       and had 44 mV at ss_rcbcs_hot (24 of the fourth review).
     - minor
     - A parameter sets the pull-up per instance, 100 uA for the second amplifier
       (``doc/failures.rst``, 9.4).
     - 159 mV at ss_rcbcs_hot. ``pm_ia_second_ends`` 85.6 deg at ff_cold. Supply current
       at tt 2.98 mA instead of 3.53 mA.
   * - 32
     - The summer's output device had 38 mV with VO at 0.44 V, but mismatch spreads VO at
       0 C by 71 mV and the crossings put it at 0.40 V. Sample 173, the worst of every
       mismatch set, carried the largest untrimmed error (25 of the fourth review).
     - serious
     - A 100 uA output stage with a 1200u/1u output device in weak inversion behind a
       tracking level shift (``doc/failures.rst``, 9.5). The ``swing`` testbench drives
       VO from 0.2 to 1.6 V on the curvature level alone and is a row. Sample 173 is
       explained in ``doc/failures.rst``, 9.8.
     - ``swing_margin`` 53.1 mV at ff_cold and 125 C, met at every corner and crossing.
       ``pm_curvature_r2`` 61.7 deg at ff_cold.
   * - 33
     - ``make sweep`` found two DC states near 27 C in 5 of 1000 samples and at one trim
       code (26 of the fourth review).
     - serious
     - None in the design: the second state is a false operating point of ngspice, with
       the npn13G2 self-heating nodes short of their value, shown by supply ramps and by
       tighter tolerances (``doc/failures.rst``, 9.7). The linearity testbenches reset the
       circuit between their two sweeps.
     - Both ramps of the ``startup`` testbench settle to the first state in all four
       samples. The double-start check of ``make sweep`` is given in ``doc/sweep.rst``.
