# PAULA

PAULA is a Pt-100 linearizing front end on IHP SG13G2. It excites a Pt-100 element that
shares its package and temperature with 1 mA, amplifies the element's drop, and drives
VO = 0.5 V + S·T into 10 pF and 100 kohm, with S = 10 mV/C on range 1 (0 to 85 C) and
5 mV/C on range 2 (0 to 125 C). The element alone bows 0.27 C over range 1 and 0.59 C
over range 2 (Callendar equation). PAULA cancels that quadratic term with the intrinsic curvature of an on-chip
Brokaw bandgap cell, weighted by a 4-bit code per range, and leaves 0.004 C on range 1 and
0.013 C on range 2 at tt (`signoff run signoff/paula.toml`).

The whole circuit is hand-written SPICE on sg13_hv MOS devices, npn13G2 and rppd
resistors. The Brokaw cell is drawn (`layout/brokaw.tcl`, `layout/README.rst`) and is
clean in DRC and LVS. Its area is 96 685 um2 (`brokaw.area_um2`, 217.8 x 444.0 um), and
the whole circuit is estimated at 1.26 mm2 from its device areas (`make datasheet`,
`doc/datasheet.rst`, section 7).

## 1 Block diagram

```
                 VDD
                  |
   VREFX --+------+-------------------------------+-----------------+
           |      |                               |                 | VS divider, VTAP, R_X2
           |      +-- excitation --- RTDP --+-----+-- ia ---- VIA --+-- curvature --- VO
           |          exc_amp      (Pt-100) |     ia_amp x 2        |   sum_amp
           |          exc_cascode           |     ia_network        |   sum_network <- RANGE, TRIM3..0
           +----------------------- RTDN ---+                       |
                                     |            brokaw ---- VBG --+
                                   RSET           bg_core, bg_amp, bg_cascode, bg_startup
                                     |            bias ---- 10 uA sinks to every amplifier
                                    VSS
```

The excitation holds RTDN at VREFX, so 1 mA = VREFX/RSET flows through the element. The
instrumentation amplifier gives VIA = VREFX − 5·(V(RTDP) − V(RTDN)). The curvature stage
is an inverting summer around VS ≈ 0.74·VREFX that adds VIA, the trimmed bandgap weight and,
on range 2, VREFX. The datasheet is `doc/datasheet.rst`.

## 2 Results

The table below holds every row of `signoff/paula.toml` (the locked rows and the own
rows), each at tt and at its worst corner, on the schematic, with the drawn Brokaw cell
and from the model. The corners are tt, ss at 3.0 V and 0 C and 125 C, and ff at 3.6 V and
0 C. The mismatch rows take 16 fixed-seed samples at each of the four corners, and rows
with `temp` in their place run at both ends of the temperature range. The held curvature
codes are 5 (range 1) and 6 (range 2) (`doc/trim.rst`).

- *Brokaw extracted* is `signoff run signoff/paula.toml`, as CI runs it. Every other
  block is its schematic with estimated wire loads, and the Brokaw cell is its schematic
  devices with the wiring capacitance that Magic extracts from its layout
  (`layout/annotate.py`). The extraction is capacitance only, so the DC rows give the
  same figures in both columns.
- *Schematic* is the same run of a copy of the configuration without its `[[cell]]` entry
  and its faults. `region_margin` has no figure there, because the `region` testbench
  names the devices of the annotated Brokaw cell and fails on a device that the view
  lacks.
- *Model* is the error-and-noise model's own figure at the held codes, printed by the
  `model` testbench in the same run (`doc/model.rst`). The model has no mismatch and
  predicts none of the transient, loop or region rows, which read n/a.
- Both runs were made before the linearity testbenches got their `.nodeset`
  (`doc/failures.rst`, 9.10), which moves their figures by at most 1e-6 C.

`signoff run signoff/paula.toml` ended SIGNOFF PASS: every row, stretch rows included, is
met at every corner and sample, and both planted circuit faults are caught. The table is
written by `python3 benches/results.py paula RUN SCHEMATIC_RUN` from the two runs.

| Row | Limit | tt, schematic | Worst, schematic | tt, Brokaw extracted | Worst, Brokaw extracted | tt, model | Worst, model |
|---|---|---|---|---|---|---|---|
| r1_nonlinearity | ≤ 0.08 C | 0.0044 | 0.0101 (ff_cold) | 0.0044 | 0.0101 (ff_cold) | 0.0053 | 0.0115 (ff_cold) |
| r1_nonlinearity_mismatch | ≤ 0.08 C | 0.0340 (tt sample 14) | 0.0436 (ff_cold sample 14) | 0.0340 (tt sample 14) | 0.0436 (ff_cold sample 14) | n/a | n/a |
| r1_nonlinearity_stretch | ≤ 0.03 C (stretch) | 0.0044 | 0.0101 (ff_cold) | 0.0044 | 0.0101 (ff_cold) | 0.0053 | 0.0115 (ff_cold) |
| r2_nonlinearity | ≤ 0.2 C | 0.0126 | 0.0242 (ff_cold) | 0.0126 | 0.0242 (ff_cold) | 0.0141 | 0.0264 (ff_cold) |
| r2_nonlinearity_mismatch | ≤ 0.2 C | 0.0810 (tt sample 14) | 0.1007 (ff_cold sample 14) | 0.0810 (tt sample 14) | 0.1007 (ff_cold sample 14) | n/a | n/a |
| lf_noise | ≤ 15 mC rms | 2.445 | 3.363 (ss_hot) | 2.445 | 3.363 (ss_hot) | 2.447 | 3.345 (ss_hot) |
| lf_noise_stretch | ≤ 6 mC rms (stretch) | 2.445 | 3.363 (ss_hot) | 2.445 | 3.363 (ss_hot) | 2.447 | 3.345 (ss_hot) |
| spot_noise | ≤ 25 nV/rtHz | 16.69 | 21.60 (ss_hot) | 16.69 | 21.60 (ss_hot) | 16.73 | 21.56 (ss_hot) |
| range_settling | ≤ 200 us | 2.764 (tt temp=125) | 3.245 (ss_hot temp=125) | 2.786 (tt temp=125) | 3.282 (ss_hot temp=125) | n/a | n/a |
| supply_shift | ≤ 0.3 C | 0.0295 (tt temp=25) | 0.0327 (ff_cold temp=25) | 0.0296 (tt temp=25) | 0.0327 (ff_cold temp=25) | n/a | n/a |
| supply_current | ≤ 3.8 mA | 2.982 | 2.982 (tt) | 2.982 | 2.982 (tt) | n/a | n/a |
| function_r1_typical | ≤ 2.5 C | 1.460 | 1.460 (tt) | 1.460 | 1.460 (tt) | 1.374 | 1.374 |
| function_r2_typical | ≤ 2.5 C | 1.605 | 1.605 (tt) | 1.605 | 1.605 (tt) | 1.405 | 1.405 |
| function_r1 | ≤ 8 C | 1.460 | 5.875 (ff_cold) | 1.460 | 5.875 (ff_cold) | 1.374 | 5.780 (ff_cold) |
| function_r2 | ≤ 8 C | 1.605 | 6.603 (ff_cold) | 1.605 | 6.603 (ff_cold) | 1.405 | 6.380 (ff_cold) |
| startup_time | ≤ 200 us | 7.121 (tt tramp=10u) | 9.989 (ss_hot tramp=10u) | 7.291 (tt tramp=10u) | 10.21 (ss_hot tramp=10u) | n/a | n/a |
| startup_state | ≤ 8 C | 1.272 (tt tramp=10u) | 5.509 (ss_hot tramp=10u) | 1.272 (tt tramp=10u) | 5.509 (ss_hot tramp=10u) | n/a | n/a |
| vce_startup | ≤ 1.2 V | 0.7781 (tt tramp=10u) | 0.8193 (ff_cold tramp=10u) | 0.7784 (tt tramp=10u) | 0.8242 (ff_cold tramp=10u) | n/a | n/a |
| vce_sweep | ≤ 1.2 V | 0.7994 | 0.8052 (ff_cold) | 0.7994 | 0.8052 (ff_cold) | n/a | n/a |
| pm_excitation | ≥ 45 deg | 83.91 | 83.06 (ff_cold) | 83.91 | 83.06 (ff_cold) | n/a | n/a |
| pm_cascode | ≥ 45 deg | 89.08 | 88.88 (ff_cold) | 89.08 | 88.88 (ff_cold) | n/a | n/a |
| pm_ia_first | ≥ 45 deg | 72.29 | 65.40 (ff_cold) | 72.29 | 65.40 (ff_cold) | n/a | n/a |
| pm_ia_second | ≥ 45 deg | 87.57 | 85.58 (ff_cold) | 87.57 | 85.58 (ff_cold) | n/a | n/a |
| pm_bandgap | ≥ 45 deg | 71.32 | 66.30 (ff_cold) | 70.63 | 65.34 (ff_cold) | n/a | n/a |
| pm_curvature_r1 | ≥ 45 deg | 68.00 | 63.64 (ff_cold) | 68.00 | 63.64 (ff_cold) | n/a | n/a |
| pm_curvature_r2 | ≥ 45 deg | 66.23 | 61.70 (ff_cold) | 66.23 | 61.70 (ff_cold) | n/a | n/a |
| model_agreement | ≤ 0.02 C | 0.0014 | 0.0016 (ff_cold) | 0.0014 | 0.0016 (ff_cold) | n/a | n/a |
| startup_time_hot | ≤ 200 us | 7.802 (tt temp=125 tramp=10u) | 9.989 (ss_hot temp=125 tramp=10u) | 8.076 (tt temp=125 tramp=10u) | 10.21 (ss_hot temp=125 tramp=10u) | n/a | n/a |
| startup_state_hot | ≤ 8 C | 1.534 (tt temp=125 tramp=10u) | 6.377 (ff_cold temp=125 tramp=10u) | 1.534 (tt temp=125 tramp=10u) | 6.377 (ff_cold temp=125 tramp=10u) | n/a | n/a |
| vce_startup_hot | ≤ 1.2 V | 0.8086 (tt temp=0 tramp=10u) | 0.8193 (ff_cold temp=0 tramp=10u) | 0.8089 (tt temp=0 tramp=10u) | 0.8242 (ff_cold temp=0 tramp=10u) | n/a | n/a |
| pm_ia_first_ends | ≥ 50 deg | 67.67 (tt temp=125) | 61.34 (ff_cold temp=125) | 67.67 (tt temp=125) | 61.34 (ff_cold temp=125) | n/a | n/a |
| pm_ia_second_ends | ≥ 50 deg | 87.17 (tt temp=0) | 85.58 (ff_cold temp=0) | 87.17 (tt temp=0) | 85.58 (ff_cold temp=0) | n/a | n/a |
| region_margin | ≥ 0.05 V | none | none | 0.0822 (tt temp=125) | 0.0749 (ff_cold temp=125) | n/a | n/a |
| swing_margin | ≥ 0.05 V | 0.0570 (tt temp=125) | 0.0531 (ff_cold temp=125) | 0.0570 (tt temp=125) | 0.0531 (ff_cold temp=125) | n/a | n/a |
| ia_gain_change | ≤ 0.01 % | 0.0018 | 0.0018 (tt) | 0.0018 | 0.0018 (tt) | 0.0018 | 0.0018 (tt) |

The drawn cell alone (`signoff run signoff/brokaw.toml`) meets its locked row
`pm_bandgap_drawn` (at least 45 deg) with 70.9 deg at tt and 65.7 deg at ff_cold, its
worst corner, on Magic's own extraction, against 71.3 and 66.3 deg on the schematic
(`signoff sim signoff/brokaw.toml stab_bg --schematic`). It ends SIGNOFF PASS with DRC,
LVS, pex and its layout fault.

### 2.1 Crossings

`signoff/crossings.toml` holds the specification's limits at 14 corners that pair the MOS
corners, the supply ends and the temperature ends against the rppd, MIM and npn13G2 cards
(`doc/crossings.rst`). Its worst figures are given below (`signoff run
signoff/crossings.toml`, schematic with the Brokaw cell annotated, `python3
benches/results.py rows signoff/crossings.toml RUN`). The run ends SIGNOFF OPEN: the three
untrimmed-error rows miss 8 C at the two crossings where the rppd and npn13G2 cards sit at
opposite corners, and stand in `signoff/pending`.

| Row | Limit | Worst | Where | Values |
|---|---|---|---|---|
| r1_nonlinearity | ≤ 0.08 C | 0.0141 | ss_rcbcs_cold | 7 |
| r2_nonlinearity | ≤ 0.2 C | 0.0428 | ss_rcbcs_cold | 7 |
| r2_nonlinearity_mismatch | ≤ 0.2 C | 0.1362 | ss_rcbcs_hot sample 14 | 16 |
| function_r1 | ≤ 8 C | 13.31 | ff_rcwcs_cold | 7 |
| function_r2 | ≤ 8 C | 15.41 | ss_rcbcs_cold | 7 |
| startup_state | ≤ 8 C | 14.82 | ss_rcbcs_hot tramp=10u | 28 |
| vce_sweep | ≤ 1.2 V | 0.8148 | ss_rcbcs_cold | 7 |
| vce_startup | ≤ 1.2 V | 0.8221 | ss_rcbcs_cold tramp=10u | 28 |
| vce_brokaw_alone | ≤ 1.2 V | 0.8148 | ss_rcbcs_cold | 14 |
| region_margin | ≥ 0.05 V | 0.0555 | ss_rcbcs_cold | 14 |
| swing_margin | ≥ 0.05 V | 0.0532 | ff_3v0_hot | 14 |
| pm_excitation | ≥ 45 deg | 83.06 | ff_3v0_cold | 14 |
| pm_cascode | ≥ 45 deg | 88.93 | ff_3v0_cold | 14 |
| pm_ia_first | ≥ 45 deg | 61.41 | ff_3v0_hot | 14 |
| pm_ia_second | ≥ 45 deg | 85.61 | ff_3v0_cold | 14 |
| pm_bandgap | ≥ 45 deg | 65.34 | ff_3v0_hot | 14 |
| pm_curvature_r1 | ≥ 45 deg | 63.06 | ff_3v0_hot | 14 |
| pm_curvature_r2 | ≥ 45 deg | 60.05 | ff_3v0_hot | 14 |

## 3 Tools

The project needs the sign-off command `signoff`, which runs every testbench at every corner
and judges each figure against the locked limits in `signoff/paula.limits.toml` and
`signoff/brokaw.limits.toml`, and checks the drawn Brokaw cell in DRC and LVS. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
fails is on the list of open items, `signoff/pending`. The project also needs ngspice 45,
Magic and KLayout (the `klayout` Python module), the IHP SG13G2 PDK under `$PDK_ROOT`, GNU
make and Python 3 with numpy, scipy, pytest and matplotlib. `.ci/run` installs the system
packages that are missing (with `python3-venv`), makes a virtual environment in
`build/venv`, because the system Python may refuse `pip install`, installs the Python
packages there and runs make with it first on the path.

## 4 Use

Two commands set up and run everything on a fresh machine:

```
make          # whole circuit at tt on both ranges: VO against temperature and the nonlinearity
make test     # the Brokaw layout, signoff run on every configuration in signoff/, pytest, the open list
```

`.ci/run` installs the packages and then runs `make test`, which ends by printing
`signoff/pending`. Other targets are listed below.

| Target | What it does |
|---|---|
| `make layout` | the Brokaw cell's GDS and its annotated extraction, under `build/` |
| `make picture` | `doc/brokaw_layout.png` from the GDS |
| `make BENCH CORNER=ss_hot` | one testbench at one corner through `signoff sim` |
| `make trim` | curvature code search over all 16 codes of both ranges at tt (`doc/trim.rst`) |
| `make sweep` | code search and 200-sample mismatch records of both linearity testbenches at tt and ff_cold, and of range 2 at the ss_rcbcs_hot crossing (`doc/sweep.rst`, about 70 minutes with `JOBS=5`) |
| `make spread` | VO's spread at 0 C over mismatch split by block, with 16 samples at tt (`doc/spread.rst`) |
| `make review` | the runs named by the design review (`doc/design_review.rst`) |
| `make plot` | `make`, then `doc/vo_curve.png` |
| `make model_plot` | the model testbench at tt, ff_cold and ss_hot, then `doc/model_nonlinearity.png` and the model's code table (`doc/model.rst`) |
| `make crossings` | the testbenches of `signoff/crossings.toml` at each of its corners, with the supply current and the Brokaw cell alone, and the kit cards one at a time (`doc/crossings.rst`) |
| `make mismatch_ff` | 16 mismatch samples of both linearity testbenches at ff_cold (not run on the present circuit; `doc/crossings.rst`, section 5) |
| `make datasheet` | the datasheet's runs outside CI (sensitivity, element open and shorted, noise spectrum, current over the corners and crossings), the area estimate and the curves in `doc/` (`doc/datasheet.rst`) |

## 5 Open items

The parts below are not built yet or not met, and stand in `signoff/pending`.

- The untrimmed error misses 8 C at the two crossings where the rppd and npn13G2 cards
  sit at opposite corners (13.3 C on range 1, 15.4 C on range 2 and 14.8 C after start-up,
  `signoff run signoff/crossings.toml`). The summer takes VBG itself, so the cards' shifts
  of VBG add there (`doc/crossings.rst`, section 4). Every other row of that configuration
  holds.
- Over 200 mismatch samples (`make sweep`, `doc/sweep.rst`) the untrimmed error stays
  within 8 C in only 93 to 114 of 200 samples at tt and ff_cold and in 44 of 200 at
  ss_rcbcs_hot, because VO at 0 C spreads with a sigma of 76 mV on range 1 and 39 mV on
  range 2, almost all of it from the npn13G2 array's IS mismatch (`doc/spread.rst`).
  Sign-off judges the untrimmed error at the corners without mismatch, where it is met.
- The instrumentation amplifier `ia` is not drawn yet, so the locked row
  `pm_ia_first_drawn` (`signoff/ia.limits.toml`) is in no configuration and has no figure.

Every device meant to be saturated keeps at least 50 mV of VDS − VDSAT at every corner
and crossing at 0 C and 125 C (`region_margin`, 55 mV at the least, and `swing_margin` for
the summer's output from VO = 0.2 to 1.6 V, 53 mV at the least). Range 2 stays within
0.2 C in all 200 samples at tt, at ff_cold and at the ss crossing with bcs rppd (worst
0.188 C there). The two DC states near 27 C that the linearity testbenches found in some
samples were a false operating point of ngspice, in which the npn13G2 self-heating nodes
stopped short of their value; supply ramps settle to the other state, and the testbenches
now reset the circuit between their two sweeps (`doc/failures.rst`, 9.7).

The whole-circuit rows simulate the Brokaw cell as its schematic devices with its
extracted wiring capacitance, not as Magic's flat device list, because ngspice finds no
operating point for the whole circuit with the latter (`doc/failures.rst`, 6.1). The cell
alone is simulated from Magic's extraction in `signoff/brokaw.toml`.

PAULA has no clocked logic, so no logic testbench, reset test or OpenROAD flow applies.
RANGE and TRIM are static levels buffered by sg13_hv inverters inside `sum_network`. The
specification also asks for an own script measuring two kit rules (LU.b and the wide-line
spacing). No such script is written: signoff's DRC runs the kit's own deck, whose
front-end part holds LU.b and whose back-end part holds the wide-line spacing rules, and
the project writes no second checker for a check that signoff makes. The item stands in
`signoff/pending`.

## 6 Documents

| File | Content |
|---|---|
| `doc/datasheet.rst` | pins, operating conditions, results with their runs, curves, area, supply current, sensitivity, trim, element open and shorted |
| `doc/trim.rst` | code search table and the command that made it |
| `doc/model.rst` | the error-and-noise model: equations, block simulations, model against transistors |
| `doc/design_review.rst` | review findings, fixes and the runs that cover them |
| `doc/failures.rst` | design failures met, with cause and fix |
| `doc/crossings.rst` | the circuit at the corners of `signoff/crossings.toml`, the kit cards one at a time, and the cause of the untrimmed error at the crossings |
| `doc/sweep.rst` | yield, mean, sigma and worst sample of both linearity testbenches over mismatch at tt and ff_cold and of range 2 at ss_rcbcs_hot, with the code search |
| `doc/spread.rst` | VO's spread at 0 C over mismatch, split by block with the model's weights (16 samples, run before the amplifier's first stage was cascoded) |
| `layout/README.rst` | the drawn Brokaw cell: floorplan, strap resistances, checks |
