.. ============================================================================
.. doc/datasheet.rst   PAULA datasheet
.. ============================================================================

PAULA Pt-100 linearizing front end
==================================

1 Description
-------------

PAULA reads a Pt-100 element that shares its package and temperature and drives
VO = 0.5 V + S·T into 10 pF and 100 kohm, with S = 10 mV/C on range 1 (0 to 85 C) and
5 mV/C on range 2 (0 to 125 C). A 1 mA excitation runs through the element and the external
RSET, so the element's drop is ratiometric to VREFX. A two-op-amp instrumentation amplifier
with a gain of 5 reads the drop, and an inverting summer adds it to a trimmed share of a
Brokaw bandgap voltage and to VREFX. The bandgap's own curvature cancels the quadratic term
of the element, and a 4-bit code per range sets its weight. The circuit is built on IHP
SG13G2 with sg13_hv MOS devices, npn13G2 and rppd resistors.

The Brokaw cell is drawn (``layout/README.rst``). Every whole-circuit figure in this
datasheet comes from a simulation of the schematic blocks with estimated wire loads and
of the Brokaw cell as its schematic devices with the wiring capacitance extracted from
its layout, in the testbench named beside it. Figures of the Brokaw cell alone
(``signoff/brokaw.toml``) are from its extracted layout. The drawn cell measures
217.8 x 444.0 um (96 685 um2). The area of the whole circuit is not given yet.

2 Pins
------

The pins of the top cell ``paula`` are listed below.

=============== ========= ==================================================================
Pin             Direction Function
=============== ========= ==================================================================
VDD, VSS        supply    3.0 to 3.6 V
VREFX           input     1.25 V reference, loaded by about 300 uA
RTDP            output    excitation into the element, and the amplifier's sense input
RTDN            input     element return and top of RSET, held at VREFX
RANGE           input     low selects range 1, high selects range 2 (static CMOS level)
TRIM3 to TRIM0  input     curvature code, binary (static CMOS level)
VO              output    0.5 V plus S·T into 10 pF and 100 kohm
=============== ========= ==================================================================

3 Blocks
--------

Each block is one hand-written subcircuit in ``spice/``. Leaf cells hold only devices and
levels hold only instances. The whole circuit draws 3.53 mA at tt, 3.3 V and 27 C with the
excitation included (``current`` testbench, ``signoff run signoff/paula.toml``).

=============== ======= ==============================================================
Cell            Kind    Content
=============== ======= ==============================================================
``exc_amp``     leaf    folded-cascode amplifier holding RTDN at VREFX
``exc_cascode`` leaf    1 mA PMOS source (800u/6u) with a regulated cascode
``excitation``  level   the two above
``ia_amp``      leaf    two-stage amplifier, 24000 um2 PMOS input devices at 100 uA
``ia_network``  leaf    nine equal 1 kohm rppd units, gain 5
``ia``          level   two ``ia_amp`` and the network
``bg_core``     leaf    4:32 npn13G2 array, R1/R2 = 22/9 from one rppd unit
``bg_amp``      leaf    rppd collector loads, NMOS pair, PMOS output, two 7.4 pF Miller plates
``bg_cascode``  leaf    NMOS collector cascodes, gate at VBG plus one VGS
``bg_startup``  leaf    pulls the amplifier's first stage low until VBG rises
``brokaw``      level   the four above
``sum_amp``     leaf    two-stage Miller amplifier, 18000 um2 PMOS input devices
``sum_network`` leaf    rppd summer, VS divider, trim tap, switches, gate rail
``curvature``   level   the two above
``bias``        leaf    beta multiplier, seven 10 uA sinks
``paula``       level   the whole circuit
=============== ======= ==============================================================

The Brokaw core carries about 200 uA a side: ``bg_temp`` gives VE = 0.276 V across
R1 = 0.66 kohm at tt and VBG = 1.048 V (``signoff sim signoff/brokaw.toml bg_temp``,
extracted cell, which gives the same DC figures as the schematic).

4 Curvature stage
-----------------

The summer's non-inverting input sits at VS, a tap of a 5 kohm rppd string from VREFX, and
its inverting input is the summing node. Range 1 uses Rf1 = 100 kohm. Range 2 adds a second
100 kohm branch in parallel, switched at the summing-node end, and a resistor from VREFX to
the summing node that holds the pedestal at 0.5 V.

The bandgap weight is a fixed resistor plus four binary trim units. Each unit is switched
between VBG and a tap VTAP of the same string, never left open, so the code changes the
curvature weight and moves the pedestal by less than 4 mV over all 16 codes (``make trim``,
schematic, tt). Note that the unused units
still load the summing node, which raises the summer's noise gain to about 17 on range 1
(1 + Rf1/R_IA + the whole bandgap weight, from the resistor values).
VTAP sits a few millivolts below VBG on purpose, because the units parked on VTAP pull the
string and this offset cancels the linear part of that pull.

The switches are sg13_hv NMOS devices whose on-resistance is under 0.2% of the branch
they carry. Their gates run from a rail of three PMOS diodes fed from a bias current,
so the on-resistance does not follow VDD. The ``supply`` testbench shows the result: VO
moves about 0.03 C on range 1 across 3.0 to 3.6 V (``signoff run``). RANGE and TRIM pass through one inverter
on VDD and then an inverter pair on the rail.

5 Trim
------

The curvature code of each range is chosen once at tt and held at every corner and
mismatch sample. The search and its table are in ``doc/trim.rst``.
