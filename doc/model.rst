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

The table below gives the model's figures at the held codes (7 on range 1, 12 on range 2)
beside the transistor figures of the same row, both from the schematic blocks with the
Brokaw cell's layout capacitance. The model figures are from the ``model`` testbench
(``signoff sim signoff/paula.toml model --corner C``) and the transistor figures are from
``signoff run signoff/paula.toml``. The lf_noise row is range 1 and the spot_noise row is
range 2, as in the testbenches.

Each cell gives the model first and the transistors second.

================ ======== ================= ================= ================= =================
Row              Unit     tt                ss_hot            ss_cold           ff_cold
================ ======== ================= ================= ================= =================
r1_nonlinearity  C        0.01258 / 0.01067 0.00961 / 0.01155 0.00961 / 0.01155 0.03642 / 0.03284
r2_nonlinearity  C        0.04189 / 0.04042 0.05921 / 0.06053 0.05921 / 0.06053 0.1436 / 0.1399
lf_noise         mC rms   2.458 / 2.458     3.375 / 3.394     2.389 / 2.382     2.197 / 2.191
spot_noise       nV/rtHz  17.12 / 17.08     22.15 / 22.20     16.89 / 16.83     15.34 / 15.28
function_r1      C        1.143 / 1.062     5.785 / 5.701     5.785 / 5.701     5.607 / 5.711
function_r2      C        1.221 / 1.375     7.486 / 7.280     7.486 / 7.280     6.889 / 7.147
model_agreement  C        0.00267           0.00205           0.00205           0.00411
================ ======== ================= ================= ================= =================

The model reads the range-1 curve to within 0.005 C at every corner, a quarter of the
0.02 C of ``model_agreement``. The ``model`` testbench compares range 1 only, and the
range-2 figures stand beside the row figures of ``lin_r2``. The untrimmed error and the
noise figures come from the same model and are compared here row by row, and no further
tuning of the model was made to match them.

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
0     0.0711     0.0617     0.0944     0.2289     0.1940     0.3342
1     0.0622     0.0526     0.0858     0.2111     0.1761     0.3172
2     0.0534     0.0436     0.0773     0.1935     0.1584     0.3003
3     0.0447     0.0346     0.0689     0.1761     0.1409     0.2836
4     0.0361     0.0259     0.0606     0.1589     0.1238     0.2670
5     0.0277     0.0176     0.0523     0.1420     0.1072     0.2506
6     0.0198     0.0101     0.0443     0.1255     0.0912     0.2344
7     0.0126\*   0.0096\*   0.0364\*   0.1095     0.0760     0.2185
8     0.0090     0.0174     0.0289     0.0942     0.0619     0.2028
9     0.0164     0.0260     0.0218     0.0796     0.0490     0.1875
10    0.0244     0.0349     0.0154     0.0659     0.0376     0.1724
11    0.0329     0.0440     0.0122     0.0533     0.0433     0.1578
12    0.0416     0.0533     0.0192     0.0419\*   0.0592\*   0.1436\*
13    0.0504     0.0626     0.0266     0.0488     0.0760     0.1299
14    0.0594     0.0720     0.0345     0.0642     0.0935     0.1167
15    0.0684     0.0814     0.0426     0.0804     0.1113     0.1040
===== ========== ========== ========== ========== ========== ==========

At tt the model's column follows the transistor search of ``doc/trim.rst`` within 0.005 C
at every code of both ranges. The model puts the best range-1 code at 8, where the
transistor search chose 7. The two codes differ by 0.0036 C in the model and by 0.0006 C in
the transistors, both inside the model's agreement, so the held code stays at 7.

6 Blocks behind a corner's curve
--------------------------------

Range 2 bows 0.14 C at ff_cold against 0.04 C at tt, on the same code. The model can tell
which block carries the difference, because each block enters it as its own curves. The
table below is the output of ``python3 benches/model_bench.py blocks`` on the runs of
``make model_plot``. Each line gives the nonlinearity of the ff_cold or ss_hot run at the
held codes, with one block's curves taken from the tt run, and the last line is the tt run.

=============================== ======== ======== ======== ========
Block taken from tt             ff_cold  ff_cold  ss_hot   ss_hot
                                range 1  range 2  range 1  range 2
=============================== ======== ======== ======== ========
none                            0.0364   0.1436   0.0096   0.0592
excitation                      0.0373   0.1452   0.0099   0.0617
amplifier                       0.0180   0.0514   0.0116   0.0555
bandgap                         0.0295   0.1312   0.0069   0.0568
summer                          0.0365   0.1436   0.0099   0.0606
all (the tt run)                0.0126   0.0419   0.0126   0.0419
=============================== ======== ======== ======== ========

At ff_cold the instrumentation amplifier carries almost all of the extra bow. With its
tt curves in place, range 2 falls from 0.144 C to 0.051 C, while the bandgap's tt curve
removes only 0.012 C. In the amplifier's curves of the same runs, the gain G falls by
0.20 % from 0 to 125 C at ff_cold and by 0.10 % at tt, and VIA0 rises by 0.58 mV and
0.30 mV. Both changes grow faster than linearly above 75 C, so they bend VO at the hot end.
At ss_hot no single block stands out. The range-2 mismatch samples that miss 0.2 C at
ff_cold in ``doc/sweep.rst`` start from this 0.14 C.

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
agree_c (C)                         0.002666    0.0015
range-1 nonlinearity, code 7 (C)    0.01258     0.1502
best range-1 code                   8           15
range-1 untrimmed error (C)         1.143       56.67
range-2 nonlinearity, code 12 (C)   0.04189     0.2942
=================================== =========== ==========

``model_agreement`` still passes under the fault, because the model and the transistors
are wrong together. The row that fails is ``r1_nonlinearity`` (0.168 C at ff_cold against
0.08 C, in ``signoff run signoff/paula.toml --only faults``).

9 Limits of the model
---------------------

The model is linear in each block's inputs about one operating point per temperature, so
it holds for the small moves of a working circuit and not for a block out of its range. It
has no mismatch, and the mismatch rows stay with the transistor runs of
``lin_r1``, ``lin_r2`` and ``make sweep``. It takes one corner's cards together and does not
predict the crossings of ``doc/crossings.rst``.
