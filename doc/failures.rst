.. ============================================================================
.. doc/failures.rst   design failures met, with cause and fix
.. ============================================================================

Design failures
===============

Each failure met while the first cut was designed is listed with its cause and fix. The
figures in sections 1 to 3 are from hand runs of each block's own testbenches at tt, made
while designing and not kept. Those in section 4 are from ``signoff sim`` runs of the
testbenches in ``benches/``. All are schematic.

1 Excitation and instrumentation amplifier
------------------------------------------

1.1 Instrumentation amplifier noise 61 nV/rtHz
   The NMOS loads (30u/12u) and a 400u/15u input pair in strong inversion (gm 0.17 mS)
   set the noise. The pair is now 2400u/5u in weak inversion at 50 uA a side and the
   loads are 160u/40u, which gives 14.2 nV/rtHz at tt.

1.2 Excitation amplifier noise at the element
   RTDN noise reaches the amplifier input scaled by 100/1250, and the 1/f noise of the
   fold sinks and PMOS mirror of ``exc_amp`` added 22 nV/rtHz there. The sinks (30 kohm)
   and the mirror (20 kohm) are now degenerated with rppd, which gives 3.9 nV/rtHz.

1.3 Booster loop margin 18 deg
   The cascode acts as a follower and its gate had almost no capacitance, so the booster
   loop crossed at 110 MHz. A 3 pF cap_cmim from BOUT to VDD gives 89 deg.

1.4 Excitation loop margin 25 deg with the amplifier attached
   A bootstrapped 12000 um2 input gate of ``ia_amp`` looks like a negative resistance
   from 0.3 to 4 MHz on RTDP and RTDN. The loop was slowed to a 0.8 MHz crossover
   (20 uA tail, 15 pF at G, 19 pF Miller from G to RTDP), which gives 85 deg.

1.5 First amplifier margin 31 to 45 deg
   The long-L load mirror of ``ia_amp`` puts a pole near 2 MHz. 27 pF of Miller
   capacitance with a 2 kohm nulling resistor gives 67 deg at tt and 61 deg at ff.

1.6 Instrumentation amplifier offset 0.31 mV
   A1 sources 175 uA and A2 sinks 145 uA, so their output devices differed by 0.2 V in
   VGS against a first-stage gain near 700. A wider output device (160u/1u) and longer
   loads bring it to 17 uV at tt and 50 uV at ss 125 C.

2 Brokaw cell and bias
----------------------

2.1 VBG rose 9.5 mV over 0 to 125 C
   R1/R2 = 14/5 gave too large a PTAT term. R1/R2 = 13/5 leaves a bow of 0.84 mV over
   0 to 125 C in the cell alone.

2.2 Bias current fell 19% from 3.3 V to 3.0 V
   The stacked 8u PMOS cascode diodes of ``bias`` left the K-side node at 0.35 V, in
   triode. The PMOS devices were widened to 32u, which puts that node at 1.03 V.

2.3 NMOS cascode of the bias K side had no effect
   Its 2.05 V gate put its source above its drain, so it sat in triode. It was removed,
   and the NMOS pair was lengthened to 4u instead. The sink current now moves 1.6% across
   3.0 to 3.6 V.

2.4 VBG at 0.945 V
   The IB pin of ``bg_amp`` was not the node of its PMOS bias diode, so the output sink
   carried no current and only the summer load held VBG. IB is now the diode node.

2.5 VBG noise 765 nV/rtHz at 1 kHz
   The first amplifier sensed the collectors through PMOS diode loads and 1/16 copies, and
   the 1/f noise of those small copies reached VBG undivided, because the core's
   differential transconductance is only about 0.35 mS. The collectors now have 7 kohm
   rppd loads and the amplifier has a 2250 um2 NMOS pair and a 2000 um2 PMOS mirror, which
   gives 34 nV/rtHz.

2.6 Brokaw loop margin 47 deg
   The enlarged mirror moved its pole below 1 MHz. The Miller capacitor was raised from
   20 to 29 pF and its zero resistor from 4 to 8 kohm, which gives 68 deg.

3 Curvature stage
-----------------

3.1 Switch gate rail stuck at VDD
   A stack of NMOS diodes was to make the 2.5 V switch gate rail. Body effect in the
   shared substrate raised the stack above VDD, so the rail sat at VDD with its mirror in
   triode. The stack is now three PMOS diodes, each with its bulk on its own source. The
   rail sits at 2.46 V and moves 1.4 mV across 3.0 to 3.6 V.

3.2 Pedestal moved with the trim code
   The trim units parked on VTAP draw up to 6 uA from the VS divider string and pulled VS
   with the code, so VO at 0 C rose 22 mV from code 0 to code 15. VTAP is now set about
   10 mV below VBG, which cancels the linear part of that pull. The remaining spread is
   4 mV.

3.3 Summer noise 725 nV/rtHz at VO
   The 1/f noise of the NMOS mirror loads of ``sum_amp`` was 87% of the total at 1 kHz.
   The loads now have 8 kohm rppd source resistors and 800 um2 of gate, and the input
   pair is 9000 um2 a device, which gives 257 nV/rtHz at VO on range 1.

3.4 Range 2 phase margin 39 deg
   The gate capacitance of the enlarged input pair on SUM made a pole with the input
   resistors near the loop crossover. A 1.5 pF cap_cmim across Rf1 and another across the
   range 2 branch give 76 deg on range 1 and 64 deg on range 2.

3.5 Range 2 stability run made on range 1
   In ``stab_sum`` the control block read the supply value from the current plot, which
   the AC runs had replaced, so RANGE stayed low. The value is now copied into a control
   variable right after the operating point.

4 Whole circuit
---------------

4.1 Trim span missed the curvature
   At the first join both ranges wanted more bandgap weight than code 15 gave (range 1
   about code 12 to 13 with the weight centred on 7.0, range 2 beyond 15), because the
   simulated VBG bows less than the estimate and range 2 wants about 15% more weight than
   half of range 1's. The fixed part of the weight was raised from 4.9 to 6.93 and VS,
   VTAP and R_X2 were solved again, which puts the best codes at 5 and 9.

4.2 Pedestal 48 mV high at the first join
   The summer was tuned against VBG = 1.05 V and an ideal amplifier, and the cell gives
   1.045 V. VS was lowered by about 3 mV, R_IA trimmed by 0.2% for the range 1 slope and
   the range 2 feedback branch and R_X2 solved again.

4.3 Noise analysis aborted
   The element's series source ``vsense`` had no AC value, and ngspice's noise analysis
   refuses an input source without one. The source now carries ``ac 1``.

4.4 Settling bench found the circuit off
   The RANGE and TRIM switch edges kick VBG down to 0.83 V for a few nanoseconds, and the
   working-state check looked at every point after the first edge. The check now judges
   VBG in 5 us windows before each edge and at the end of the run.

4.5 Mismatch sample 7 failed its temperature sweep
   The operating point at 0 C stalled on the npn13G2 self-heating node. Raising ngspice's
   iteration limits (``itl1=1000 itl2=500``) lets every sample converge.

4.6 Spot noise 29.4 nV/rtHz at ss_hot
   The amplifiers of the instrumentation amplifier, the summer and the Brokaw loop shared
   most of the noise at 1 kHz. Their input pairs were doubled in current and gate area
   (``ia_amp`` 4800u/5u at 100 uA a side, ``sum_amp`` 3000u/6u at 100 uA a side) and the
   ``bg_amp`` pair was made wider (84u/28u) for more transconductance, with the Miller
   capacitors doubled. The worst figure is now 24.2 nV/rtHz.

4.7 Source resistors in the Brokaw amplifier loads
   30 kohm under the PMOS loads of ``bg_amp`` made the whole-circuit operating point fail
   at every corner. They were removed, and long narrow loads (72u/40u) lower the load
   transconductance instead.

4.8 Noise shares counted twice
   ngspice lists each device's total noise next to its parts (``_flicker``, ``_thermal``
   and others), and ``noise_share.py`` first added both, so every share was about half
   its size. It now keeps a device's total and drops its parts, with a test for it.

5 Brokaw cell before drawing
----------------------------

The figures in this section are from ``signoff sim`` and ``signoff run`` of the
schematic, at the corner named.

5.1 Spot noise 24.15 nV/rtHz at ss_hot, first attempt
   ``noise_share`` on range 2 gave the Brokaw core 20% of the output noise power, the
   summer network 18% and ``bg_amp`` 12%. The core current was raised from 114 to 200 uA
   a side (R2 from 13 to 22 unit segments) and the ``bg_amp`` collector loads were made
   5.5 kohm at 1.1 V, so that the core's gain sits further above the amplifier's input
   noise. Before the summer was retuned this gave 22.31 nV/rtHz. After the retune and
   the new held codes (7 and 12, item 5.4), which give range 2 more bandgap weight, the
   whole run gave 22.63 nV/rtHz at ss_hot, which misses the 22.5 nV/rtHz target. The
   supply current at tt rose from 3.34 to 3.53 mA.

5.2 Spot noise, second attempt
   ``noise_share`` then showed flicker noise in the VS divider (``xrtop``, ``xrmid``,
   ``xrbot``) of 40, 31 and 30 nV/rtHz at VO, and in the source resistors of the
   ``sum_amp`` mirror. The divider resistors were widened from 8 to 16 um and the
   source resistors from 4 to 8 um at the same values, which quarters and halves their
   1/f noise power. The whole run gives 22.20 nV/rtHz at ss_hot (range 2), 17.08 at tt.
   The widening moved VS by 1.5 mV through the resistor heads, so the summer was
   retuned again.

5.3 VBG rose 19 mV and bowed 8.1 mV at 200 uA a side
   At the higher current density VBE rises by about VT ln 1.75 and its slope falls, so
   R1/R2 = 13/5 gave too much PTAT term. R1/R2 = 22/9 (2.44) with 4 x 90 um segments
   puts VBG at 1.048 V at 27 C with a bow of 1.33 mV over 0 to 125 C (``bg_temp``, tt).

5.4 Held codes moved from 5 and 9 to 7 and 12
   The new core bows with another shape, so ``make trim`` after the change picked codes
   7 (0.0107 C) and 12 (0.0404 C). Neither is an end code. The summer was then retuned
   so that VO at both ends of each range at tt equals its value before the change.

5.5 Parallel MIM units broke the DC operating point
   The Miller capacitor of ``bg_amp`` was first cut to 11 cap_cmim units of 30 x 30 um
   (14.9 pF), which gives 60 deg at ff_cold. With them the whole circuit's operating
   point failed at 0 C on tt (gmin and source stepping failed, then the transient
   operating point stopped with "timestep too small"). Hand runs of the operating point
   at tt, ss and ff and at 0, 27 and 125 C showed that every cap_cmim unit adds a node
   that is joined to the circuit only through the model's 55 mohm series resistor, and
   that two or more such nodes on the first-stage output make ngspice's Newton iteration
   run into NaN, after which every fallback fails. The same capacitance as ideal
   capacitors, or as one cap_cmim, converged at all nine points. Where a fallback did
   converge, its VO could be 0.5 to 1.6 mV off the Newton solution. The option
   ``rshunt=1e12`` helped below 125 C but left the hot points failing, so it is not
   used. With ideal resistors in place of every rppd the same circuit converged at all
   nine points in seconds, and removing only the rppd model's end-contact resistance
   did the same, so the trouble lies in how those internal nodes and the MIM nodes
   combine in the Newton start.

5.6 One Miller plate breaks MIM.g
   A single 99.5 x 99.5 um plate converged everywhere, but the kit's rule MIM.g allows
   at most 5625 um2 of MIM in one device. The capacitor is now two plates of
   99.5 x 49.75 um with their top plates (and so the model's series-resistor nodes) on
   cz, the node between the plates and the zero resistor, and their bottom plates on
   X. In that orientation the whole ``signoff run`` converged at every corner and
   mismatch sample without a transient fallback, with the same figures as the single
   plate.

5.7 Brokaw loop margin with a smaller Miller capacitor
   With 14.9 pF and the old 8 kohm zero resistor the margin at ff_cold was 53 deg. A
   sweep of the zero resistor on ``stab_bg``, made with the 11 units of item 5.5, gave 56.5, 59.5, 59.9 and 56.1 deg at 70,
   80, 90 and 100 um of a 2 um rppd, and a second crossover above 4 MHz beyond 110 um.
   With the two plates, 85 um (11 kohm) gives 59.9 deg at ff_cold, 66.5 at tt and 72.2 at ss_hot.

6 Drawn Brokaw cell
-------------------

6.1 No operating point with the flat extracted cell
   With Magic's extraction of ``brokaw`` in the whole circuit, ``lin_r1`` and ``lin_r2``
   failed at tt and ff_cold and ``noise`` at ss_hot ("Transient op failed, timestep too
   small"), while the cell alone (``stab_bg``, ``bg_temp``) converged at every corner.
   Hand runs of the whole circuit's operating point at tt, ss and ff and at 0, 27 and
   125 C failed at six of nine points. Dropping the floating rppd body nodes, deleting
   the 28 dummy units, merging the parallel R1 and R2 segments, and the options
   ``rshunt``, ``gmin``, ``gminfactor``, ``noopiter``, ``pivrel`` and ``optran`` each left
   three or more points failing, and at ss 0 C one run settled in a false state with VO
   at 0.15 V. A transient from a supply ramp reached the working state, but ngspice
   cannot start a DC sweep from it. The extraction is capacitance only, so its DC
   equations differ from the schematic's only in junction areas, split fingers and
   device order. The whole-circuit testbenches therefore use the schematic devices of
   the cell with the extracted wiring capacitance (``layout/annotate.py``), with which
   the whole ``signoff run`` converges without a transient fallback. The cell alone is
   still simulated from Magic's own extraction.

   A later check solved the whole circuit's operating point by hand from the ``lin_r1``
   decks of ``signoff sim`` at tt, ss_cold and ff_cold, at 0 and 27 C, once with the
   annotated cell and once with Magic's flat netlist in its place. Summed by model, L and
   terminal nets, the two hold the same MOS, rppd, MIM and HBT content, and the flat one
   adds the 28 npn13G2 and two rppd dummies with every terminal on VSS. The annotated
   cell converged at all six points, but only after gmin stepping. The flat cell
   converged at ss_cold and ff_cold at 0 C and failed at the other four points ("Transient
   op failed, timestep too small"). A ``.nodeset`` of the 144 annotated nets let it
   converge without stepping in under 1 s at 0 C at every corner, within 0.05 uV of the
   annotated VO (0.51008564 against 0.51008567 V at tt). At 27 C the same start failed at
   tt and needed gmin stepping at ss_cold and ff_cold. The outcome follows the order of the
   device lines and repeats exactly for a given order. Of 11 orders, 1 converged at tt,
   9 at ff_cold and all 11 at ss_cold at 0 C, but 3 of those at ss_cold settled with VO
   near 0.15 V. The DC solution is therefore the same, and the fault is in the operating
   point search of ngspice. A converged flat operating point is no proof of the right
   state, so the whole-circuit testbenches keep the annotated view.

6.2 EXTBlock too close in the resistor bank
   With the rppd generator's default segment spacing of 0.48 um, the EXTBlock that
   ``layout/extblock.py`` grows 0.18 um around each segment left 0.12 um between
   neighbours against 0.31 um (EXTB.b). The bank is drawn with ``res_spacing 0.7``.

7 Records outside sign-off
--------------------------

7.1 Range 2 over mismatch at ff_cold and at the ss_rcbcs crossing
   The first ``make sweep`` gave 192 of 200 samples within 0.2 C at ff_cold, worst
   0.2375 C, because the instrumentation amplifier's gain fell 0.20 % from 0 to 125 C
   there. With the cascoded first stage (8.1), 197 of 200 samples are within 0.2 C, worst
   0.1217 C, and three gave no figure: sample 81 found no operating point at 27 C, sample
   153 found two operating points at 27 C that differ (8.6), and sample 193 settled with VBG
   at 0.996 to 1.012 V, under the 1.0 V window that the reader takes as a working cell, as
   it did with the earlier start. At the ss_rcbcs crossing, which pairs ss MOS and 3.0 V
   with bcs rppd and MIM cards and the wcs npn13G2 card, range 2 starts at 0.152 C without
   mismatch, and 39 of 198 samples exceed 0.2 C, worst 0.4186 C (sample 173, also the worst
   at ff_cold). The ``parts`` study of ``make crossings`` of that time gave range 2 0.025 C
   with the bcs rppd card alone and 0.015 C with the wcs npn13G2 card alone, so the bow
   came from the two cards together. The model was not run at this corner, so the bow was
   not split by block. Section 9 found and mended the cause (9.1), and the item is closed
   there.

7.2 Untrimmed error over mismatch
   ``make sweep`` gives the untrimmed error within 8 C in 125 and 109 of 200 samples of
   range 1 at tt and ff_cold and in 94 of 197 of range 2 at ff_cold, because VO at 0 C spreads with a sigma of
   71 mV on range 1 and 36 mV on range 2. ``make spread`` splits that spread by block
   (``doc/spread.rst``) and puts 99.7 % of it in VBG, which the per-instance IS draw of the
   npn13G2 array explains. Sign-off holds the untrimmed error at the corners without
   mismatch, where it is met. No fix has been tried, and the item stands in
   ``signoff/pending``.

7.3 The summer's block deck under mismatch
   In ``make spread`` (16 samples at tt), the ``model`` testbench's summer deck
   (``benches/model_sum.sp``) settled at 0 C in a false state with internal nodes of the
   amplifier tens of volts outside the rails in range 1 of sample 6 and range 2 of sample
   16, while the whole-circuit samples were normal. A ``.nodeset`` of the amplifier's bias
   nodes mended sample 6 in a hand run, but over the 16 samples of ``signoff sim
   signoff/paula.toml model --corner tt --samples 16`` it moved the nominal
   ``model_agreement`` figure from 0.0027 to 0.0149 C and left one sample at 1.09 C, so it
   was not kept. The deck is unchanged, and ``doc/spread.rst`` lists the samples it leaves
   out. No sign-off row runs the model over mismatch.

8 Instrumentation amplifier gain over temperature
------------------------------------------------

8.1 Closed-loop gain fell 0.20 % from 0 to 125 C
   The first ``ia_amp`` drives Rf1 + Rg1 in parallel with Rg2, about 0.71 kohm, so its
   common-source output stage gains about 3, and its closed-loop gain fell 0.20 % from 0
   to 125 C at ff_cold (0.10 % at tt), most of it above 75 C. Range 2 read 0.144 C at
   ff_cold without mismatch. The first stage was given a telescopic cascode on both sides
   of the pair: 400/1 um PMOS cascodes under the pair with their gate taken from the tail
   through a diode and an rppd divider, and a self-biased cascoded NMOS mirror (640/40 um
   under 1280/4 um, 2.1 kohm shift). The output device went from 160 to 60 um, so its gate
   stays above the floor of the cascoded load at ff and 125 C. No branch current was
   added. ``model.ia_gain_change_pct`` fell to 0.0017 to 0.0018 % at the four corners
   (``signoff sim ... model``, schematic). The Miller capacitor became five 74 x 74 um
   plates (41 pF) with a 2.9 kohm nulling resistor.

8.2 Miller plates on the resistor node lost mismatch samples
   With the five plates' top electrodes on the node between the plates and the nulling
   resistor, 16-sample runs of ``lin_r1`` and ``lin_r2`` at ss_hot and ss_cold lost three
   samples ("Transient op failed, timestep too small", Newton at NaN at 0 C), where the
   previous amplifier had converged in all 16. Each plate model puts its 55 mohm inner
   node on its first terminal, so five such nodes sat on a node of the first stage's
   Miller path. One plate of the same value converged in the failing deck, and so did
   five plates with their top electrodes on OUT and the resistor moved between the
   first-stage output and the plates. That wiring was kept, and all 16 samples of both
   testbenches then converged at every corner, with margins within 0.1 deg.

8.3 Range 2 over 0.08 C with the held code
   With code 12 held from the old amplifier, ``lin_r2`` read 0.086 to 0.102 C at the four
   corners, because the code had been chosen to cancel part of the old amplifier's gain
   fall. ``make trim`` moved the held codes to 5 (range 1) and 7 (range 2).

8.4 Loop gain at ff and 125 C below 90 dB
   ``stab_ia`` gives the first amplifier a low-frequency loop gain of 78.6 dB at ff_cold and
   125 C, about 80.6 dB of open-loop gain against 90 dB planned. The testbench biases the
   cell from ideal 10 uA sinks, so the output device carries only 67 uA into 0.71 kohm and
   its stage gains about 0.45, while the first stage gives about 87 dB. The on-chip
   reference gives 15 uA there, and a hand run with that bias gave 95.3 dB. Wider and
   longer NMOS cascodes with a 50 um output device reached only 83.2 dB at 10 uA in a hand
   run, and were not kept. The gain change of 8.1, which the 90 dB was to secure, is met.

8.5 No operating point at ff and 3.0 V with the cascoded amplifier
   With the new amplifier, ``lin_r2`` at the crossing ff_3v0 (``make crossings``) and
   ``sense`` at ff_cold (``make datasheet``) found no operating point at 0 C ("Transient op
   failed, timestep too small"), after gmin and source stepping had failed. The same run at
   3.3 V on range 1 failed too, while 3.6 V passed. A first 200-sample ``make sweep`` lost
   three samples at tt the same way, and on range 2 at ff_cold one sample settled with
   VBG at 0.996 to 1.012 V, under the 1.0 V that the readers take as a working cell. In hand runs of the failing
   ``sense`` deck, ``.nodeset`` of the amplifiers' inner nodes, of the Brokaw cell's, of the
   bias block's or of the summer's alone did not help, and neither did ``gminsteps``,
   ``srcsteps`` or ``noopiter``. A ``.nodeset`` of every net from an operating point of the
   same corner converged, but one from tt did not. A first operating point at 27 C
   converged in 9 s, and a sweep from there down to 0 C reached the 0 C point. The
   testbenches were mended, not the design: ``lin_r1``, ``lin_r2`` and ``sense`` now start
   at 27 C and sweep outward, and the readers sort the rows by temperature. ``lin_r2`` at tt
   moved by 0.00006 C, and at ff_3v0 it now converges. A first version started the upward
   sweep afresh at 28 C, which failed for ``lin_r2`` with wcs resistors at tt (``make
   crossings``, part res_wcs). Both sweeps now start at 27 C, where the same operating point
   is found twice, and the readers keep that point once and fail if its two values differ.

8.6 Two operating points 0.9 mV apart at VO
   With the 27 C start, ``sense`` at ss_cold gave range 2 a VDD sensitivity of 0.336 C/V
   against 0.036 to 0.048 C/V everywhere else (``make datasheet``). Hand runs of the same
   deck found that at 3.6 V the operating point at 27 C converged only through the
   transient fallback of ngspice, and the sweep down from it reached VO = 0.478567 V at
   0 C, where a first operating point at 0 C gives 0.477673 V (VBG 1.053247 against
   1.053447 V). At 3.0 and 3.3 V both starts agree within 0.1 uV. With the direct points the
   sensitivity is 0.038 C/V. Which of the two states the circuit takes is not settled: the
   fallback's state satisfies the DC equations within ngspice's tolerances, and the same
   kind of difference, 1.7 mV of VBG between two wirings that are equal at DC, was seen in
   a mismatch sample of ``lin_r1`` (8.2). signoff marks every run that used the fallback,
   and a whole ``signoff run`` lists them. The linearity testbenches find the 27 C point
   twice, and their reader fails when the two differ. In the final ``make sweep`` that
   happened in samples 65 and 123 of range 2 at tt, where VO at 27 C differs by 7.3 and
   9.8 mV and VBG by 1.6 and 2.2 mV, in sample 153 at ff_cold and 167 at ss_rcbcs, and in
   the sweep's own code search of range 1 at code 12 at tt without mismatch. The whole
   ``signoff run`` met none of them. The circuit therefore has two DC states near 27 C in
   some cases, which differ mainly in VBG, and the testbenches now report that instead of
   taking one of them. No fix has been tried yet.

9 Regions at every corner and crossing
---------------------------------------

The ``region`` testbench (``benches/region.sp``) lists by name every device meant to be
saturated and prints the least VDS − VDSAT of them at 0 C and 125 C. Its first run, on the
circuit of section 8, found 16 devices under 50 mV at the locked corners and crossings of
``signoff/crossings.toml``, the least −547 mV (``exc_amp`` ``xmn_bp`` at ss_rcbcs_hot),
and the ``swing`` testbench found the summer's output device at −548 mV with VO at 0.2 V
(ff_cold, 125 C). Figures in this section are schematic, with the Brokaw cell annotated
from its layout, from ``signoff sim`` runs of ``region``, ``swing`` and the rows named.

9.1 Excitation output branch in triode at 3.0 V and 125 C
   The output-side NMOS cascode ``xmn_cb`` of ``exc_amp`` had −160 mV at ss_rcbcs_hot,
   and the PMOS cascode bias sink ``xmn_bp`` −547 mV. The fold sinks ran at W/L 2 (VDSAT
   0.55 V when hot) over 30 kohm, and both cascode gates came from diodes of W/L 0.5 whose
   VGS grows with temperature, while the loop pins the output at VDD − VSG of the 1 mA
   source, 1.50 V at 3.0 V. The sinks are now 32u/4u over 15 kohm with their bias diode
   at half their size over 30 kohm, and the cascodes 40u/1u in weak inversion. The NMOS
   cascode gate is the sink gate shifted by 30 kohm, and the PMOS cascode gate is taken
   from the mirror gate through 22.5 kohm, as in ``ia_amp``, so both diode branches and
   20 uA are gone. A first attempt with 20 kohm in the PMOS shift left ``xmp_ma`` at
   97.6 mV at ff_rcwcs_cold and ``xmp_ca`` at 163 mV at ff_cold and 125 C, and 22.5 kohm
   evens them to 124.4 and 121.6 mV. The output window, in which both output cascodes
   keep 50 mV, is 1.20 to 2.04 V around 1.50 V at ss_rcbcs_hot and 0.84 to 2.92 V around
   2.27 V at ff_cold and 0 C (hand runs with a source in series with the 1 mA source's
   gate, swept with the loop closed). Spot noise at ss_hot fell from 21.62 to
   21.58 nV/rtHz, and range 2 at ss_rcbcs without mismatch from 0.152 to 0.068 C.

9.2 Bias K side at 35 mV
   The PMOS cascodes ``xmpc1`` and ``xmpc2`` of the beta multiplier had their bulks on
   VDD, about 0.4 V of body effect that the K side ``xmn2a`` to ``xmn2d`` paid for. Both now
   sit in their own wells tied to their sources, and the K side has 477 mV at
   ss_rcbcs_hot. The bias current rises 0.9 % at tt and 1.5 % at 3.0 V and 125 C, because
   the two NMOS sides now sit at closer VDS, and it moves 1.2 % instead of 1.6 % from 3.0
   to 3.6 V.

9.3 Brokaw cascodes and tail at 3.0 V and 125 C
   The collector cascodes had −11 mV and the amplifier tail −6 mV at ss_rcbcs_hot,
   because the load drop is an rppd ratio (VT ln 8 RL/R2, 1.46 V at 125 C) that no kit
   corner moves. Attempt 1 shortened the collector loads from 168 to 154 um (5.5 to
   5.0 kohm), which raises the load nodes by about 130 mV when hot, and redrew them with
   their lower heads in place, so the guard-ring straps still meet. The least Brokaw
   margin was then 91.9 mV (tail, ss_rcbcs_hot) and the spot noise at ss_hot rose from
   21.62 to 21.72 nV/rtHz on its own. It held the corners but not the mismatch samples of
   high VBG: the old sample 173 of ``make sweep`` (9.8), rerun with its draw order
   restored, still had the cascodes at −50 mV and the tail at −16 mV at ss_rcbcs_hot and
   read 0.209 C on range 2. Each millivolt of VBG from the npn13G2 array's IS draw adds
   about 4 mV to the load drop (the PTAT current grows with it) and 1 mV to the
   collectors. Attempt 2 shortened the loads to 144 um (4.7 kohm): the cascodes have
   204 mV and the tail 157 mV at ss_rcbcs_hot, the old sample 173 keeps 48 and 59 mV and
   reads 0.174 C, the spot noise at ss_hot is 21.60 nV/rtHz and ``pm_bandgap_drawn``
   65.7 deg at ff_cold. A trial that edited only the annotated netlist voided every run,
   because signoff compares it with the schematic, so trials change the schematic and
   rebuild the cell.

9.4 Second amplifier's output device at 44 mV
   Both amplifiers of ``ia`` had the 350 uA pull-up that the first needs to source 175 to
   260 uA into the network, so the second one's output device sank about 550 uA at
   VIA = 0.51 V. A local parameter ``nout`` sets the pull-up per instance, 35 units for the
   first and 10 for the second. The device has 159 mV at ss_rcbcs_hot, ``pm_ia_second``
   is 85.5 deg or more at both temperature ends, and the supply current at tt fell by
   0.54 mA. The parameter was first written with ``params:`` on the ``.subckt`` line,
   which ``layout/area.py`` could not read, and it now also takes an instance's setting.

9.5 Summer output device in triode below VO = 0.44 V
   ``sum_amp``'s output device ran 390 uA at VDSAT about 0.4 V, so it needed VO above
   0.45 V. Attempt 1 cut the class-A current to 100 uA and widened the device to 200u,
   400u and 800u by 1u with its gate on the first-stage output: the margin at VO = 0.2 V
   reached 15, 39 and 51 mV, but a weak-inversion gate pulled that node 0.6 V below the
   mirror's other side, and the systematic offset grew to −7 to −42 mV when hot. Attempt
   2 put a level shift (60 kohm and a 10 uA sink, and the same branch on the diode side)
   between the first-stage output and a 1200u/1u device. The offset stayed under 0.07 mV
   and the margin reached 53 mV, but with the Miller plates on the shifted gate the loop
   had 34 deg, on the first-stage output 43.7 deg, and 53.9 deg with 5 pF across the
   shift; 20u/4u sinks on 20 kohm fell into triode at ff_3v0 hot and cost 12 dB of loop
   gain, and 40u/4u sinks on 10 kohm raised the spot noise to 21.75 nV/rtHz. Attempt 3 is
   kept: 5 uA sinks of 40u/8u on 20 kohm and a 120 kohm shift, Miller plates on the
   shifted gate and 5 pF across the shift. The least margin is 52.9 mV (ff_cold,
   125 C, VO = 0.2 V), the offset at most 0.1 mV, ``pm_curvature_r2`` 60.3 deg or more
   and the spot noise at ss_hot 21.61 nV/rtHz.

9.6 Device figures lost after a reset
   The first ``swing`` deck ran range 2 after ``alterparam`` and ``reset``, and wrote the
   device figures of range 1's last point at every point of range 2, because the reset
   drops the saved device parameters and ngspice then reads the instance's present value.
   The deck now saves them again after each reset.

9.7 Two DC states near 27 C are a false operating point
   The linearity testbenches find the 27 C point twice, first at the start of the sweep
   down to 0 C and again at the start of the sweep up to the end of the range, and 8.6
   left open why the two differed in samples 65 and 123 of range 2 at tt, 153 at ff_cold
   and 167 at ss_rcbcs. Hand runs of those samples (the testbench decks with the sample's
   seed) compared every node of the two starts. They differ in the Brokaw cell's npn13G2
   self-heating nodes, which rise 0.27 to 0.45 K in the second start against 0.45 to
   0.55 K in the first, and in what follows from them: VE and E2 by 1.4 to 1.7 mV, VBG by
   0.7 to 2.2 mV, the Brokaw amplifier's nodes by up to 5.7 mV and VO by 3.2 to 9.8 mV. The
   first start is self-consistent (a small-side unit dissipates 40 uW at 52 uA and 0.77 V,
   which its thermal resistance of about 11 kK/W turns into 0.45 K), the second is not.
   Both supply ramps of the ``startup`` testbench (10 us and 1 ms, then 1 ms more at
   27 C) settle to the first start's VO and VBG within 1 uV in all four samples, and with
   reltol 1e-6 both starts give that state in samples 65, 123 and 153 (167 needed 1e-5,
   because its first operating point failed at 1e-6). The second start is therefore a
   false operating point of ngspice: started from the 0 C state, Newton stops with the
   self-heating nodes short of their value within reltol 1e-4, and the sweep carries the
   error up to 125 C (VO 0.4 to 0.65 mV off there). It is not a state of the circuit, so
   the design is unchanged. The linearity testbenches now reset the circuit between the
   two halves, so both start from the same first operating point, which stays within
   0.025 mV of the reltol 1e-6 sweep. Tightening reltol in the testbenches instead failed
   sample 167's first operating point, and tightening it for every run stopped the
   ``startup`` transient at ss_3v6_cold ("timestep too small" in an npn13G2). Code 12 of
   range 1 at tt gave no second state in the hand run of this section. After the changes
   of this section, ``make sweep`` ran its double-start check on every sample of the five
   sets, 1000 in all, and on the 32 codes of its code search, and none of them failed it
   (``doc/sweep.rst``). The sample numbers of 8.6 name other circuits there (9.9).

9.8 Sample 173, the worst of every mismatch set
   Sample 173 read 0.4186 C on range 2 at ss_rcbcs in the earlier ``make sweep``, and its
   untrimmed error was 55 C. A hand run of the sample (the testbench deck with seed 173, on
   the circuit of section 8) shows why. Its npn13G2 draws raise the PTAT term, so VBG sits
   at 1.089 V at 0 C, about 40 mV above the nominal cell, and rises 21 mV over 0 to 125 C
   where the nominal cell bows under 1 mV. That moves VO at 0 C to 0.31 V, which put the
   summer's output device 108 mV into triode at 0 C, and the larger core current with the
   higher collectors put the Brokaw cascodes 181 mV and the amplifier tail 108 mV into
   triode at 125 C, beside the excitation cascode of 9.1. The bend of VO came from all
   three. The same draws on the present circuit (the deck with dummy devices that restore
   the draw order of 9.9) give 0.174 C with VO at 0 C still at 0.32 V, every device at
   48 mV or more at 125 C and the summer's output device saturated at 0 C. The untrimmed
   error of 53 C is the npn13G2 array's spread of 7.2, which this work does not change.

9.9 Sample numbers name other circuits after a device count changes
   After the changes of 9.1 the locked mismatch row of range 2 read 0.117 C at ss_hot
   against 0.056 C before. ngspice draws the mismatch of each device in netlist order, so
   the four MOS devices and ten resistors that left ``exc_amp`` shift the draws of every
   later block, and a given sample number is another circuit. A scratch copy with dummy
   devices in their place gave 0.050 C at ss_hot, close to the earlier
   figure in every sample. The design did not become more sensitive. Every mismatch
   figure in these documents is therefore a new draw.

9.10 First operating point at ff and 3.0 V on range 1
   With the loads of 9.3 at 4.7 kohm, ``lin_r1`` at the crossing ff_3v0 found no
   operating point at 27 C: the npn13G2 self-heating received NaN in the first Newton
   steps, and gmin stepping, source stepping and the transient fallback all failed. A
   ``.nodeset`` of the Brokaw cell's main nodes (VBG, VE, E2 and both collectors at their
   typical levels, ``benches/brokaw_start.sp``, which both linearity testbenches and
   ``sense`` include) guides that first point, and so did
   ``gmin=1e-10`` or ``rshunt=1e12`` in hand runs. The nodeset is kept, because it leaves
   the options of every other testbench alone. Both linearity testbenches at the four
   corners with their 16 samples each, and range 2 at every crossing with its 16 samples
   at ss_rcbcs_hot, give the same figures with and without it to within 1e-6 C
   (``signoff sim`` of copies of the configurations with the changed testbenches, 191
   figures compared), so ``doc/sweep.rst``, which ran before it, stands.
