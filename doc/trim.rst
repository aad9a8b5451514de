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
0    0.0466         1.847          0.5142         0.1150         1.712          0.5038
1    0.0376         1.745          0.5135         0.0967         1.662          0.5036
2    0.0288         1.655          0.5129         0.0785         1.625          0.5035
3    0.0201         1.577          0.5124         0.0606         1.601          0.5035
4    0.0117         1.512          0.5121         0.0431         1.590          0.5036
5    0.0044         1.460          0.5119         0.0267         1.591          0.5037
6    0.0104         1.420          0.5118         0.0126         1.605          0.5039
7    0.0214         1.391          0.5119         0.0245         1.631          0.5041
8    0.0273         1.379          0.5120         0.0409         1.670          0.5044
9    0.0362         1.377          0.5123         0.0583         1.722          0.5048
10   0.0451         1.387          0.5127         0.0763         1.786          0.5052
11   0.0541         1.410          0.5132         0.0945         1.863          0.5057
12   0.0632         1.446          0.5139         0.1129         1.952          0.5063
13   0.0722         1.494          0.5147         0.1313         2.054          0.5069
14   0.0813         1.562          0.5156         0.1499         2.169          0.5076
15   0.0904         1.667          0.5167         0.1684         2.297          0.5083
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
of the Brokaw amplifier. The table is the search after the loads reached 4.7 kohm, and
the code search of ``make sweep`` gives the same figures. Range 1 at code 7 sits about
2.5 mC above the line through codes 6 and 8 in both searches; the held codes do not depend
on it.
