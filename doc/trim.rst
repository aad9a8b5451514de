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
0    0.0499         1.698          0.5133         0.1255         1.510          0.5032
1    0.0410         1.595          0.5126         0.1072         1.461          0.5031
2    0.0322         1.506          0.5120         0.0890         1.425          0.5030
3    0.0235         1.428          0.5115         0.0711         1.400          0.5030
4    0.0150         1.363          0.5112         0.0535         1.389          0.5031
5    0.0073         1.311          0.5110         0.0366         1.390          0.5032
6    0.0082         1.272          0.5109         0.0212         1.404          0.5034
7    0.0159         1.245          0.5109         0.0169         1.430          0.5036
8    0.0244         1.230          0.5111         0.0320         1.469          0.5039
9    0.0331         1.228          0.5114         0.0487         1.520          0.5043
10   0.0420         1.239          0.5118         0.0663         1.585          0.5047
11   0.0509         1.262          0.5123         0.0842         1.662          0.5052
12   0.0599         1.300          0.5130         0.1024         1.751          0.5058
13   0.0689         1.380          0.5138         0.1207         1.853          0.5064
14   0.0780         1.472          0.5147         0.1391         1.968          0.5071
15   0.0870         1.577          0.5158         0.1575         2.096          0.5078
==== ============== ============== ============== ============== ============== ==============

Range 1 holds code 5 and range 2 holds code 7. Neither is an end code, so the trim span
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
