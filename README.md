# PAULA

PAULA is a Pt-100 linearizing front end on IHP SG13G2. It excites a Pt-100 element that
shares its package and temperature with 1 mA, amplifies the element's drop, and drives
VO = 0.5 V + S·T into 10 pF and 100 kohm, with S = 10 mV/C on range 1 (0 to 85 C) and
5 mV/C on range 2 (0 to 125 C). The element alone bows 0.27 C over range 1 and 0.59 C
over range 2 (Callendar equation). PAULA cancels that quadratic term with the intrinsic curvature of an on-chip
Brokaw bandgap cell, weighted by a 4-bit code per range, and leaves 0.007 C on range 1 and
0.017 C on range 2 at tt (`signoff run signoff/paula.toml`).

The whole circuit is hand-written SPICE on sg13_hv MOS devices, npn13G2 and rppd
resistors. The Brokaw cell is drawn (`layout/brokaw.tcl`, `layout/README.rst`) and is
clean in DRC and LVS. Its area is 96 685 um2 (`brokaw.area_um2`, 217.8 x 444.0 um), and
the whole circuit is estimated at 1.25 mm2 from its device areas (`make datasheet`,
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

The table below holds every row of both sign-off configurations, each at tt and at its
worst corner, on the schematic, with the drawn Brokaw cell and from the model. The
corners are tt, ss at 3.0 V and 0 C and 125 C, and ff at 3.6 V and 0 C, and the mismatch
rows take 16 fixed-seed samples at each of the four corners. The held curvature codes are 5
(range 1) and 7 (range 2) (`doc/trim.rst`).

- *Brokaw extracted* is `signoff run signoff/paula.toml`, as CI runs it. Every other
  block is its schematic with estimated wire loads, and the Brokaw cell is its schematic
  devices with the wiring capacitance that Magic extracts from its layout
  (`layout/annotate.py`). The extraction is capacitance only, so the DC rows give the
  same figures in both columns.
- *Schematic* is the same run with the cell's layout key taken out of the configuration
  (`signoff run` of a copy of `signoff/paula.toml` without its `[[cell]]` entry).
- `pm_bandgap_drawn` is `signoff run signoff/brokaw.toml`: the cell alone, simulated
  from Magic's own extraction, with its bias and summer load. Its schematic column is
  `signoff sim signoff/brokaw.toml stab_bg` before the cell was drawn. The cell did not
  change with the amplifier, and these two runs were not repeated for this table.
- *Model* is the error-and-noise model's own figure at the held codes, printed by the
  `model` testbench in the same run (`doc/model.rst`). It is the same with and without the
  cell's wiring capacitance (`signoff sim` of both configurations at all four corners),
  and the run without it gives the schematic column of `model_agreement`. The model has no
  mismatch and predicts none of the transient or loop rows, which read n/a.
  `ia_gain_change` is the model's own figure, from its amplifier curves, in every column.

`signoff run signoff/paula.toml` and `signoff run signoff/brokaw.toml` both end SIGNOFF
PASS, and every row of the first, stretch rows included, is met at every corner and sample.

| Row | Limit | tt, schematic | Worst, schematic | tt, Brokaw extracted | Worst, Brokaw extracted | tt, model | Worst, model |
|---|---|---|---|---|---|---|---|
| r1_nonlinearity | ≤ 0.08 C | 0.007293 | 0.0125 (ff_cold) | 0.007293 | 0.0125 (ff_cold) | 0.009844 | 0.0157 (ff_cold) |
| r1_nonlinearity_mismatch | ≤ 0.08 C | 0.02021 | 0.02728 (ff_cold sample 8) | 0.02021 | 0.02728 (ff_cold sample 8) | n/a |  |
| r1_nonlinearity_stretch | ≤ 0.03 C (stretch) | 0.007293 | 0.0125 (ff_cold) | 0.007293 | 0.0125 (ff_cold) | 0.009844 | 0.0157 (ff_cold) |
| r2_nonlinearity | ≤ 0.2 C | 0.01681 | 0.0217 (ss_hot) | 0.01681 | 0.0217 (ss_hot) | 0.0132 | 0.02549 (ss_hot) |
| r2_nonlinearity_mismatch | ≤ 0.2 C | 0.03606 | 0.05625 (ss_hot sample 8) | 0.03606 | 0.05625 (ss_hot sample 8) | n/a |  |
| lf_noise | ≤ 15 mC rms | 2.432 | 3.357 (ss_hot) | 2.432 | 3.357 (ss_hot) | 2.431 | 3.332 (ss_hot) |
| lf_noise_stretch | ≤ 6 mC rms (stretch) | 2.432 | 3.357 (ss_hot) | 2.432 | 3.357 (ss_hot) | 2.431 | 3.332 (ss_hot) |
| spot_noise | ≤ 25 nV/rtHz | 16.67 | 21.62 (ss_hot) | 16.67 | 21.62 (ss_hot) | 16.7 | 21.56 (ss_hot) |
| range_settling | ≤ 200 us | 1.393 | 1.584 (ss_hot temp=125) | 1.384 | 1.544 (ss_hot temp=125) | n/a |  |
| supply_shift | ≤ 0.3 C | 0.02942 | 0.03286 (ff_cold temp=25) | 0.02942 | 0.03286 (ff_cold temp=25) | n/a |  |
| supply_current | ≤ 3.8 mA | 3.533 | 3.533 (tt) | 3.533 | 3.533 (tt) | n/a |  |
| function_r1_typical | ≤ 2.5 C | 1.311 | 1.311 (tt) | 1.311 | 1.311 (tt) | 1.234 | 1.234 (tt) |
| function_r2_typical | ≤ 2.5 C | 1.43 | 1.43 (tt) | 1.43 | 1.43 (tt) | 1.222 | 1.222 (tt) |
| function_r1 | ≤ 8 C | 1.311 | 5.706 (ff_cold) | 1.311 | 5.706 (ff_cold) | 1.234 | 5.61 (ff_cold) |
| function_r2 | ≤ 8 C | 1.43 | 6.58 (ff_cold) | 1.43 | 6.58 (ff_cold) | 1.222 | 6.347 (ff_cold) |
| startup_time | ≤ 200 us | 5.923 | 9.079 (ss_cold tramp=10u) | 6.075 | 9.35 (ss_cold tramp=10u) | n/a |  |
| startup_state | ≤ 8 C | 1.345 | 5.702 (ss_hot tramp=10u) | 1.345 | 5.702 (ss_hot tramp=10u) | n/a |  |
| vce_startup | ≤ 1.2 V | 0.8042 | 0.8248 (ff_cold tramp=10u) | 0.8077 | 0.8295 (ff_cold tramp=10u) | n/a |  |
| vce_sweep | ≤ 1.2 V | 0.7968 | 0.803 (ff_cold) | 0.7968 | 0.803 (ff_cold) | n/a |  |
| pm_excitation | ≥ 45 deg | 84.79 | 84.09 (ff_cold) | 84.79 | 84.09 (ff_cold) | n/a |  |
| pm_cascode | ≥ 45 deg | 89.08 | 88.88 (ff_cold) | 89.08 | 88.88 (ff_cold) | n/a |  |
| pm_ia_first | ≥ 45 deg | 68.7 | 66.9 (ff_cold) | 68.7 | 66.9 (ff_cold) | n/a |  |
| pm_ia_second | ≥ 45 deg | 91 | 89.44 (ff_cold) | 91 | 89.44 (ff_cold) | n/a |  |
| pm_bandgap | ≥ 45 deg | 66.68 | 60.09 (ff_cold) | 65.42 | 58.46 (ff_cold) | n/a |  |
| pm_curvature_r1 | ≥ 45 deg | 66.5 | 62.41 (ff_cold) | 66.5 | 62.41 (ff_cold) | n/a |  |
| pm_curvature_r2 | ≥ 45 deg | 61.41 | 57.01 (ff_cold) | 61.41 | 57.01 (ff_cold) | n/a |  |
| model_agreement | ≤ 0.02 C | 0.003373 | 0.003671 (ff_cold) | 0.003373 | 0.003671 (ff_cold) | n/a |  |
| startup_time_hot | ≤ 200 us | 5.923 | 9.079 (ss_hot temp=0 tramp=10u) | 6.075 | 9.35 (ss_hot temp=0 tramp=10u) | n/a |  |
| startup_state_hot | ≤ 8 C | 1.345 | 6.172 (ff_cold temp=125 tramp=10u) | 1.345 | 6.172 (ff_cold temp=125 tramp=10u) | n/a |  |
| vce_startup_hot | ≤ 1.2 V | 0.8042 | 0.8248 (ff_cold temp=0 tramp=10u) | 0.8077 | 0.8295 (ff_cold temp=0 tramp=10u) | n/a |  |
| pm_ia_first_ends | ≥ 50 deg | 68.7 | 62.72 (ff_cold temp=125) | 68.7 | 62.72 (ff_cold temp=125) | n/a |  |
| pm_ia_second_ends | ≥ 50 deg | 91 | 89.44 (ff_cold temp=0) | 91 | 89.44 (ff_cold temp=0) | n/a |  |
| ia_gain_change | ≤ 0.01 % | 0.0018 | 0.0018 (tt) | 0.0018 | 0.0018 (tt) | 0.0018 | 0.0018 (tt) |
| pm_bandgap_drawn (`brokaw.toml`, cell alone) | ≥ 45 deg | 66.51 | 59.92 (ff_cold) | 65.79 | 58.93 (ff_cold) | n/a |  |

![VO and its endpoint nonlinearity at tt](doc/vo_curve.png)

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
| `make sweep` | code search and 200-sample mismatch records of both linearity testbenches at tt and ff_cold, and of range 2 at the ss_rcbcs crossing (`doc/sweep.rst`, about 40 minutes with `JOBS=4`) |
| `make spread` | VO's spread at 0 C over mismatch split by block, with 16 samples at tt (`doc/spread.rst`) |
| `make review` | the runs named by the design review (`doc/design_review.rst`) |
| `make plot` | `make`, then `doc/vo_curve.png` |
| `make model_plot` | the model testbench at tt, ff_cold and ss_hot, then `doc/model_nonlinearity.png` and the model's code table (`doc/model.rst`) |
| `make crossings` | the testbenches of `signoff/crossings.toml` at each of its corners, with the supply current and the Brokaw cell alone, and the kit cards one at a time (`doc/crossings.rst`) |
| `make mismatch_ff` | 16 mismatch samples of both linearity testbenches at ff_cold (`doc/crossings.rst`) |
| `make datasheet` | the datasheet's runs outside CI (sensitivity, element open and shorted, noise spectrum, current over the corners and crossings), the area estimate and the curves in `doc/` (`doc/datasheet.rst`) |

## 5 Open items

The parts below are not built yet or not met, and stand in `signoff/pending`.

- Over 200 mismatch samples (`make sweep`, `doc/sweep.rst`), range 2 stays within 0.2 C
  in 197 samples at ff_cold (worst 0.1217 C), and 3 samples give no figure. At the
  ss_rcbcs crossing, where the rppd and npn13G2 cards sit at opposite corners, range 2
  starts at 0.152 C without mismatch, and 39 of 198 samples exceed 0.2 C (worst 0.4186 C).
  The locked rows' 16 samples at each of the four corners all pass.
- Over the same samples the untrimmed error stays within 8 C in only about half of them,
  because VO at 0 C spreads with a sigma of 71 mV on range 1, almost all of it from the
  npn13G2 array's IS mismatch (`doc/spread.rst`). Sign-off judges the untrimmed error at
  the corners without mismatch, where it is met.
- The instrumentation amplifier `ia` is not drawn yet, so the locked row
  `pm_ia_first_drawn` (`signoff/ia.limits.toml`) is in no configuration and has no figure.
- The untrimmed error misses 8 C where the rppd and npn13G2 cards sit at opposite
  corners, which are not sign-off corners (`make crossings`, `doc/crossings.rst`,
  section 4). Every other row holds at the crossings.

The whole circuit can settle in two DC states near 27 C that differ by up to 2.2 mV in VBG
(`doc/failures.rst`, 8.6). The linearity testbenches find the 27 C point twice and fail
when the two differ, which happened in 5 of the 1000 samples of `make sweep` and at one
code of its code search, and in no run of `signoff run`. No fix has been tried yet.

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
| `doc/crossings.rst` | blocks at the crossings of the supply and temperature ranges, and mismatch at ff_cold |
| `doc/sweep.rst` | yield, mean, sigma and worst sample of both linearity testbenches over mismatch at tt and ff_cold and of range 2 at ss_rcbcs, with the code search |
| `doc/spread.rst` | VO's spread at 0 C over mismatch, split by block with the model's weights (16 samples, run before the amplifier's first stage was cascoded) |
| `layout/README.rst` | the drawn Brokaw cell: floorplan, strap resistances, checks |
