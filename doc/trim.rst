.. ============================================================================
.. doc/trim.rst   curvature code search at tt
.. ============================================================================

Curvature code search
=====================

1 Method
--------

The curvature code of each range is the one of least endpoint nonlinearity at tt (3.3 V,
27 C, schematic), found by running the range's linearity testbench at all 16 codes. The
held codes are constants in one file, ``benches/codes.sp``, which every whole-circuit
testbench includes, and are used unchanged at every corner and mismatch sample. The
search is made by

.. code-block:: sh

   make trim        # python3 benches/trim.py

which runs ``signoff sim signoff/paula.toml lin_r1 --corner tt --samples 0 --at
code=0,...,15`` and the same for ``lin_r2``.

2 Result
--------

The table below is the output of ``make trim`` at tt, with the Brokaw cell as its
schematic devices and its extracted wiring capacitance (the DC figures are the same on
the schematic).
``nonlin`` is ``nonlin_c``, ``error`` is the untrimmed ``error_c`` and ``VO 0 C`` is VO at
0 C.

==== ============== ============== ============== ============== ============== ==============
Code R1 nonlin (C)  R1 error (C)   R1 VO 0 C (V)  R2 nonlin (C)  R2 error (C)   R2 VO 0 C (V)
==== ============== ============== ============== ============== ============== ==============
0    0.0467         1.849          0.5142         0.1156         1.712          0.5038
1    0.0378         1.747          0.5135         0.0973         1.663          0.5036
2    0.0289         1.657          0.5129         0.0791         1.627          0.5036
3    0.0202         1.580          0.5125         0.0612         1.603          0.5036
4    0.0118         1.515          0.5121         0.0438         1.591          0.5036
5    0.0045         1.463          0.5119         0.0273         1.592          0.5037
6    0.0103         1.423          0.5118         0.0132         1.606          0.5039
7    0.0185         1.396          0.5119         0.0241         1.632          0.5041
8    0.0272         1.381          0.5120         0.0404         1.671          0.5044
9    0.0361         1.379          0.5123         0.0578         1.723          0.5048
10   0.0450         1.390          0.5127         0.0757         1.787          0.5052
11   0.0540         1.413          0.5133         0.0939         1.864          0.5057
12   0.0631         1.449          0.5140         0.1122         1.954          0.5063
13   0.0721         1.498          0.5147         0.1306         2.056          0.5069
14   0.0811         1.566          0.5157         0.1492         2.171          0.5076
15   0.0902         1.671          0.5167         0.1677         2.298          0.5083
==== ============== ============== ============== ============== ============== ==============

Range 1 holds code 5 and range 2 holds code 6. Neither is an end code, so the trim span
covers the simulated curvature with room on both sides. VO at 0 C moves by less than
5 mV across all 16 codes on either range, because each trim unit is switched between VBG
and the VTAP tap and not left open.

3 Notes
-------

The nonlinearity falls by about 0.008 C per code on range 1 and 0.017 C per code on
range 2 before the best code, so one code step is well inside the 0.08 C and 0.2 C limits.
The fixed part of the bandgap weight was raised from 4.9 to 6.93 after the first search,
in which both ranges wanted a code above 15 (``doc/failures.rst``, 4.1). The codes
moved from 5 and 9 to 7 and 12 when the Brokaw core current was raised
(``doc/failures.rst``, 5.4), and to 5 and 7 when the instrumentation amplifier's first
stage was cascoded, because its gain no longer falls when hot (``doc/failures.rst``, 8.1).
Range 2 moved from code 7 to 6 when every device was put back in its region at every
corner and crossing (``doc/failures.rst``, 9), mostly through the shorter collector loads
of the Brokaw amplifier.
