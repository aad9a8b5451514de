.. ============================================================================
.. doc/model.rst   PAULA error and noise model
.. ============================================================================

PAULA error and noise model
===========================

1 Description
-------------

``model/frontend.py`` predicts VO against temperature on both ranges from a few
block simulations, and from it the endpoint nonlinearity at every curvature code, the
untrimmed error, the output noise from 0.1 to 10 Hz referred to temperature and the
spot noise at 1 kHz referred to the element. It is written with numpy and holds one class
for each block of the signal path. Every coefficient is a curve against temperature taken
from a simulation of the block at the same corner, so the model follows the corner, the
process cards and any change to a block's netlist.

The ``model`` testbench of ``signoff/paula.toml`` (``benches/model_bench.py``) runs the
block simulations through the sign-off header and netlist, builds the model, and runs the
whole circuit's range-1 sweep in the same folder. It prints ``agree_c``, the largest
difference between the model's and the transistors' range-1 nonlinearity curves, which
the ``model_agreement`` row holds to 0.02 C at every corner, and the model's own figures.
A block simulation that fails or writes no usable result stops the testbench with a
non-zero exit.

2 Equations
-----------

The element follows the Callendar equation with R0 = 100 ohm, A = 3.9083e-3 and
B = -5.775e-7::

    R(T)   = R0 (1 + A T + B T^2)

The excitation holds RTDN at VREFX plus its amplifier's offset, so the current through the
element is set by RSET and the drop is ratiometric to VREFX::

    drop   = (VREFX + Voff(T)) / RSET · R(T)

The instrumentation amplifier is linear about the point of its own simulation (drop0,
VREFX0), with a gain G(T) near 5 and a reference weight k_ref(T) near 1::

    VIA    = VIA0(T) + k_ref(T) (VREFX - VREFX0(T)) - G(T) (drop - drop0)

The summer is linear in its three inputs at each range and code::

    VO     = VO0(T) + c_ia(T) (VIA - VIA0) + c_bg(T) (VBG(T) - VBG0) + c_ref(T) (VREFX - VREFX0(T))

VREFX at the pin is the 1.25 V source less the drop across its 10 ohm series resistance of
the current drawn by the amplifier and the summer, each a curve from its own simulation.
VBG(T) is the Brokaw cell's output from its own sweep, so its curvature enters VO through
c_bg, which the code sets.

The endpoint nonlinearity is the largest distance of VO from the straight line through its
values at the ends of the range, divided by that line's slope. The best code is the code of
least nonlinearity. The untrimmed error is the largest distance of VO from 0.5 V + S·T,
divided by S.

The output noise density adds in power the element's drop and the amplifier's input noise
through c_ia·G, the bandgap's noise through c_bg, and the summer's own output noise. Its
0.1 to 10 Hz rms is divided by the range's slope to give millikelvin, and its density at
1 kHz is divided by c_ia·G to refer it to the element.

3 Block simulations
-------------------

The block decks are listed below. Each reads the blocks of the sign-off netlist, so the
Brokaw cell carries the wiring capacitance of its layout as in every other testbench.

=================== ================================================ ==================
Deck                Result                                           Temperature grid
=================== ================================================ ==================
benches/model_bg    VBG(T), and the VBG noise density                0 to 125 C, 1 C
benches/model_exc   RTDN offset from VREFX, noise of the drop        0 to 125 C, 5 C
benches/model_ia    VIA0, G, k_ref, VREFX current, input noise       0 to 125 C, 5 C
benches/model_sum   VO0, c_ia, c_bg, c_ref at all 16 codes of each   0 to 125 C, 5 C
                    range, VREFX current, summer output noise
=================== ================================================ ==================

The amplifier's and the summer's coefficients come from one DC sweep each, in which a step
source moves one input at a time by 10 or 30 mV about the operating point. The curves are
cubic between grid points, and each noise density is a power law between its points.

4 Model against transistors
---------------------------

The table below gives the model's figures at the held codes (5 on range 1, 7 on range 2)
beside the transistor figures of the same row, both from the schematic blocks with the
Brokaw cell's layout capacitance. The model figures are from the ``model`` testbench
(``signoff sim signoff/paula.toml model --corner C``) and the transistor figures are from
``signoff run signoff/paula.toml``. The lf_noise row is range 1 and the spot_noise row is
range 2, as in the testbenches.

Each cell gives the model first and the transistors second.

================ ======== =================== =================== =================== ===================
Row              Unit     tt                  ss_hot              ss_cold             ff_cold
================ ======== =================== =================== =================== ===================
r1_nonlinearity  C        0.009844 / 0.007293 0.008681 / 0.006302 0.008681 / 0.006302 0.0157 / 0.0125
r2_nonlinearity  C        0.0132 / 0.01681    0.02549 / 0.0217    0.02549 / 0.0217    0.02255 / 0.01595
lf_noise         mC rms   2.431 / 2.432       3.332 / 3.357       2.359 / 2.353       2.173 / 2.168
spot_noise       nV/rtHz  16.7 / 16.67        21.56 / 21.62       16.46 / 16.4        14.96 / 14.91
function_r1      C        1.234 / 1.311       5.112 / 5.035       5.112 / 5.035       5.61 / 5.706
function_r2      C        1.222 / 1.43        6.289 / 6.102       6.289 / 6.102       6.347 / 6.58
model_agreement  C        0.003373            0.003581            0.003581            0.003671
================ ======== =================== =================== =================== ===================

The model reads the range-1 curve to within 0.004 C at every corner, a fifth of the
0.02 C of ``model_agreement``. The ``model`` testbench compares range 1 only, and the
range-2 figures stand beside the row figures of ``lin_r2``, within 0.007 C. The untrimmed
error and the noise figures come from the same model and are compared here row by row, and
no further tuning of the model was made to match them.

5 Curvature codes
-----------------

The model gives the nonlinearity at every code in one run, where the transistor search of
``make trim`` runs the whole circuit sixteen times. The table below is the output of
``python3 benches/model_bench.py codes`` on the model runs at tt, ss_hot and ff_cold made by
``make model_plot``, set as a table. Each figure is the model's endpoint nonlinearity in C,
and the held codes are marked with an asterisk.

===== ========== ========== ========== ========== ========== ==========
Code  R1 tt      R1 ss_hot  R1 ff_cold R2 tt      R2 ss_hot  R2 ff_cold
===== ========== ========== ========== ========== ========== ==========
0     0.0534     0.0528     0.0583     0.1327     0.1425     0.1410
1     0.0444     0.0436     0.0497     0.1143     0.1242     0.1233
2     0.0355     0.0345     0.0410     0.0960     0.1061     0.1056
3     0.0266     0.0255     0.0324     0.0779     0.0882     0.0880
4     0.0180     0.0168     0.0240     0.0601     0.0708     0.0707
5     0.0098\*   0.0087\*   0.0157\*   0.0429     0.0541     0.0537
6     0.0053     0.0073     0.0079     0.0268     0.0388     0.0374
7     0.0127     0.0153     0.0063     0.0132\*   0.0255\*   0.0226\*
8     0.0212     0.0240     0.0137     0.0269     0.0251     0.0151
9     0.0299     0.0331     0.0218     0.0433     0.0409     0.0294
10    0.0389     0.0423     0.0303     0.0607     0.0581     0.0454
11    0.0479     0.0517     0.0388     0.0787     0.0760     0.0622
12    0.0569     0.0610     0.0474     0.0969     0.0943     0.0795
13    0.0660     0.0705     0.0561     0.1153     0.1129     0.0969
14    0.0751     0.0799     0.0647     0.1338     0.1316     0.1145
15    0.0842     0.0894     0.0734     0.1524     0.1506     0.1322
===== ========== ========== ========== ========== ========== ==========

At tt the model's column follows the transistor search of ``doc/trim.rst`` within 0.004 C
at every code of range 1 and within 0.008 C on range 2, with the largest differences at the lowest codes.
The model puts the best range-1 code at 6, where the transistor search chose 5. The two
codes differ by 0.0045 C in the model and by 0.0009 C in the transistors, so the held code
stays at 5. Both agree on code 7 for range 2.

6 Blocks behind a corner's curve
--------------------------------

The model can tell which block carries the difference between a corner's curve and the tt
curve, because each block enters it as its own curves. The table below is the output of
``python3 benches/model_bench.py blocks`` on the runs of ``make model_plot``. Each line
gives the nonlinearity of the ff_cold or ss_hot run at the held codes, with one block's
curves taken from the tt run, and the last line is the tt run.

=============================== ======== ======== ======== ========
Block taken from tt             ff_cold  ff_cold  ss_hot   ss_hot
                                range 1  range 2  range 1  range 2
=============================== ======== ======== ======== ========
none                            0.0157   0.0226   0.0087   0.0255
excitation                      0.0165   0.0241   0.0083   0.0206
amplifier                       0.0157   0.0228   0.0087   0.0254
bandgap                         0.0088   0.0143   0.0106   0.0190
summer                          0.0158   0.0226   0.0083   0.0245
all (the tt run)                0.0098   0.0132   0.0098   0.0132
=============================== ======== ======== ======== ========

With the first two-stage amplifier, range 2 bowed 0.144 C at ff_cold against 0.042 C at tt,
and the amplifier's tt curves alone brought ff_cold down to 0.051 C, because its gain G fell
by 0.20 % from 0 to 125 C there and by 0.10 % at tt (``doc/failures.rst``, 8.1). With the
cascoded first stage, G changes by 0.0017 % at ff_cold and 0.0018 % at tt
(``ia_gain_change``), and the amplifier's tt curves move neither range by more than
0.0002 C. What remains at ff_cold comes mostly from the bandgap, whose tt curve takes range 2
from 0.023 to 0.014 C.

7 Curves in fine steps
----------------------

The testbenches sweep the whole circuit in steps of 1 C, and a record in steps of 0.1 C over
both ranges and several corners would add minutes of transistor simulation to every CI run.
The model serves it instead. The plot below is made by ``make model_plot`` (``python3
benches/model_bench.py plot`` on the model runs at tt, ff_cold and ss_hot), with the model
in steps of 0.1 C and every fifth point of the transistors' range-1 curve for comparison. It
is a model figure.

.. image:: model_nonlinearity.png

8 A planted fault
-----------------

The planted fault ``tests/faults/bandgap_weight_digits.patch`` changes one resistor of the
summer network from 14.43 kohm to 41.43 kohm, so the bandgap's weight is wrong at every
code. The model reads the same faulted netlist and moves with it. The table below compares
the model at tt on a patched copy (``signoff sim signoff/paula.toml model --corner tt``) with
the clean design.

=================================== =========== ==========
Model figure at tt                  Clean       Faulted
=================================== =========== ==========
agree_c (C)                         0.003373    0.002139
range-1 nonlinearity, code 5 (C)    0.009844    0.1509
best range-1 code                   6           15
range-1 untrimmed error (C)         1.234       57.09
range-2 nonlinearity, code 7 (C)    0.01320     0.2927
=================================== =========== ==========

The clean column is the tt run of ``make model_plot`` and the faulted one the same command
on the patched copy.

``model_agreement`` still passes under the fault, because the model and the transistors
are wrong together. The row that fails is ``r1_nonlinearity`` (0.150 C at ff_cold against
0.08 C, in ``signoff run signoff/paula.toml --only faults``).

9 Limits of the model
---------------------

The model is linear in each block's inputs about one operating point per temperature, so
it holds for the small moves of a working circuit and not for a block out of its range. It
has no mismatch, and the mismatch rows stay with the transistor runs of
``lin_r1``, ``lin_r2`` and ``make sweep``. It takes one corner's cards together and does not
predict the crossings of ``doc/crossings.rst``.
