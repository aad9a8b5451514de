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
0    0.0682         1.516          0.5125         0.2241         1.194          0.5028
1    0.0594         1.414          0.5117         0.2065         1.138          0.5027
2    0.0506         1.324          0.5111         0.1890         1.095          0.5026
3    0.0420         1.246          0.5107         0.1717         1.065          0.5026
4    0.0335         1.181          0.5103         0.1547         1.048          0.5027
5    0.0253         1.129          0.5101         0.1381         1.043          0.5028
6    0.0176         1.089          0.5101         0.1218         1.051          0.5029
7    0.0107         1.062          0.5101         0.1062         1.073          0.5032
8    0.0113         1.048          0.5102         0.0911         1.107          0.5035
9    0.0187         1.054          0.5105         0.0769         1.154          0.5039
10   0.0268         1.096          0.5110         0.0636         1.215          0.5043
11   0.0353         1.150          0.5115         0.0514         1.288          0.5048
12   0.0439         1.217          0.5122         0.0404         1.375          0.5053
13   0.0527         1.297          0.5130         0.0514         1.474          0.5060
14   0.0616         1.389          0.5139         0.0669         1.587          0.5067
15   0.0705         1.494          0.5149         0.0831         1.714          0.5074
==== ============== ============== ============== ============== ============== ==============

Range 1 holds code 7 and range 2 holds code 12. Neither is an end code, so the trim span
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
(``doc/failures.rst``, 5.4).
