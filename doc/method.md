# Method: the measurements as built

We characterise each cell in ngspice on the kit's own netlist and models, write our own Liberty
from those runs and compare the kit's shipped tables with our runs at the kit's own grid points.
Every table point and input edge is its own transient, driven by the shape of the kit's buf_1
output edge into a capacitor, and delay and transition are read at the thresholds of the kit's Liberty header for that corner.
Our grid starts from the kit's and gains points only where bilinear interpolation misses G2's bar.
G2 then judges every table at points that were never used to build it. Pin capacitance
comes from the charge drawn over one edge, and leakage from a DC operating point per input state.
Numbers are in SI inside the code and in the Liberty header's units in files. The kit's Liberty
is in ns, pF and pW, ours in ns, fF and pW.

Two documents outside this repository stand behind this page. The specification names the six
cells, the six corners of the kit's `sg13g2_stdcell` Liberty and three limits, which the locked
limits of the sign-off configuration hold: each of our tables within 5% or 2 ps of a fresh ngspice
run, and a shipped table's median error within 25% of our runs on the plain netlists. The jorocheck
architecture is the plan, and its sections 4 (characterisation) and 5 (findings) set out what this
page defines exactly. Where this page is more precise, it rules.
Findings of the Design review of the jorocheck plan are cited by number (DR1 to DR22), and each
is restated with its fix and its test in the project's Design review table beside this page.

## Gates and faults
A gate compares a figure with a bound and fails a command when it is missed. The findings
themselves (a shipped table past 25%, a shipped ring period past 10%) are reported and fail
nothing.

| gate | compares | bound | missed |
|---|---|---|---|
| G1 | signoff's median error of the shipped delay and transition tables against its own plain-netlist runs (`kit_median_error_CORNER_plain_pct`) | 25% | signoff's `reference` check fails, and so does `.ci/run` |
| G2 | every table of our Liberty against a fresh ngspice run at twelve seeded unseen points per related pin, `timing_type` and edge, and at every fixed point | 5% or 2 ps, the looser | the group is left out of our Liberty and stands in `signoff/pending` with its error; a group in our Liberty that misses fails `make test` |
| G3 | each ring's period timed by OpenSTA from our Liberty against the closed ring in ngspice | 10% | `make test` |
| G4 | each cell's `cell_leakage_power` against the kit's, and every written leakage state against a second simulation | the class bound, and 5% | `make test` |
| timed path | the open chain's period in ngspice against OpenSTA's timed path | 10% | not built yet; pending row `flow:pathsim:open_chain` |
| record | each table's median, median \|error\| and direction and each pin capacitance's error against the committed regression record | 3 points, or a changed direction where both runs give one | `make test` |

signoff makes its own checks besides G1, among them `arcs` (our tables against its own fresh
ngspice runs, at the same 5% or 2 ps) and `liberty` (our Liberty read by OpenSTA and Yosys, its senses against its functions).

A planted fault is a deliberate bug, kept as a patch under `tests/faults/`. signoff applies each
to a copy of the project, builds the step it names and requires a named check to catch it. Each is
caught by signoff's own check (F3, F4) and by our findings through `jorocheck watch`.

| fault | patch | build | caught by |
|---|---|---|---|
| F1 | the Liberty reader swaps `cell_rise` and `cell_fall` on sg13g2_nor3_1 | `make findings` | `watch --tables sg13g2_nor3_1 cell_rise cell_fall` |
| F2 | a capacitance in fF is read as pF | `make findings` | `watch --pins` |
| F3 | a21oi_1 A1->Y written `positive_unate` | `make lib`, and `make lib findings` | signoff's `liberty`, and `watch --senses sg13g2_a21oi_1` |
| F4 | nor3_1's series PMOS at twice their length | `make lib`, and `make lib findings` | signoff's `arcs`, and `watch --tables sg13g2_nor3_1 cell_rise rise_transition` |

## Conditions (`jorocheck/char/conditions.py`)
- Each cell's `.subckt` is copied byte for byte from the kit's `sg13g2_stdcell.spice` into
  `build/netlists/CELL.sp` and placed inline in every deck. A test compares the copy with the
  kit's text.
- Models are loaded with `.lib cornerMOSlv.lib SECTION`, the section taken from `corners.toml`.
  The file is found through the kit's `.spiceinit`, which the runner copies beside each deck, and
  ngspice runs with `PDK=ihp-sg13g2`.
- Supply and temperature come from `corners.toml` and are checked against the kit Liberty's
  `nom_voltage`, `nom_temperature` and default `operating_conditions`. A disagreement stops the run.
- Thresholds and `slew_derate_from_library` are read from the kit Liberty's header at that corner.
- Every deck sets `set num_threads=1`, because ngspice otherwise starts two threads and ignores
  `OMP_NUM_THREADS` (Design review of the jorocheck plan, DR5).
- Transients run with `.option reltol=1e-4`, and the time step is at most the window / 1000.

## Input edge (`waveforms/driver.toml`, `jorocheck/char/driver.py`)
The kit's release notes (sg13g2_stdcell release notes, Rev0.1.0) say its cells "were
re-characterized with updated QRC tech file and 'buf_1' active driver setting for all input
pins". We judge the shipped tables by that definition, so every delay, transition, pin-capacitance,
enable and disable deck drives its input with one normalised shape taken from our own ngspice run
of the kit's `sg13g2_buf_1` (Design review of the jorocheck plan, DR19 and DR22).

- `jorocheck waveform` drives buf_1's A with a straight ramp of the middle of the kit's index_1 on
  a log axis (the geometric mean of its first and last values, 215.96 ps at typ) and loads X with
  the capacitance at which X's own 20-80% time is that slew. The load is interpolated on a log axis
  through a sweep of 25 loads over the kit's index_2 (51.46 fF, giving 214.56 ps).
- The shape is X's rising edge. Time is in units of its 20-80% time, counted from the 1% crossing,
  and voltage is a share of the swing. The points are the crossings of the shares below, with the
  1% and 99% crossings standing for shares 0 and 1, so the 20% and 80% points are exactly one unit
  apart. A falling edge is the same shape mirrored. Between the points the shape follows X within
  0.0071 of the swing (the fit error, at eleven shares between the points).
- `waveforms/driver.toml` is generated and committed with its run, the model section and the
  sha256 of its deck. The grid file hashes it with the deck templates, so a new shape needs a new
  `jorocheck refine`.
- A deck scales the shape by index_1 x `slew_derate_from_library` and starts it 10 ps after t = 0.
  The library's slew thresholds must be points of the shape, one unit apart on both edges, or the
  run stops before any deck.

| share | 0 | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 | 0.9 | 0.95 | 1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| time (units) | 0 | 0.1446 | 0.2790 | 0.4165 | 0.5585 | 0.7084 | 0.8704 | 1.0535 | 1.2790 | 1.6186 | 1.9329 | 2.6325 |

`jorocheck waveform --study` (on commit baee8b6, with the shape of run 2026-12-20T05:31:15Z-29295-0
b1db12aea1) repeats the derivation at each slew of the kit's index_1 and compares buf_1's own edge
with the committed shape, both counted from the 20% crossing. The rising edge keeps its shape over
the whole range. The falling edge is not the rising one mirrored. It reaches 50% about 0.03 units
later and its tail is faster (the 99% crossing 0.30 units earlier), so every falling input edge of
our decks carries that difference. buf_1 into 300 fF cannot reach the two slowest slews.

| slew (ps) | load (fF) | rising edge, largest difference (units) | falling edge, largest difference (units) |
|---:|---:|---:|---:|
| 18.6 | 2.19 / 2.73 | 0.025 | 0.183 |
| 96.6 | 21.98 / 29.46 | 0.001 | 0.132 |
| 174.0 | 41.07 / 55.60 | 0.001 | 0.128 |
| 329.4 | 79.59 / 107.25 | 0.001 | 0.126 |
| 640.8 | 157.06 / 211.14 | 0.001 | 0.125 |
| 1263.0, 2507.4 | not reached | - | - |

The same command probes the input of stage u1 of ring a21oi_5 (net n0, driven by u0's Y) in the
closed ring, at the shape's shares. Counted from the 20% crossing in units of the edge's own 20-80%
time (75.7 ps rising, 79.2 ps falling):

| share | 0.01 | 0.1 | 0.3 | 0.5 | 0.7 | 0.9 | 0.95 | 0.99 |
|---|---|---|---|---|---|---|---|---|
| shape | -0.279 | -0.134 | 0.138 | 0.429 | 0.775 | 1.340 | 1.654 | 2.354 |
| n0 rising | -0.391 | -0.173 | 0.154 | 0.449 | 0.778 | 1.387 | 1.870 | 3.173 |
| n0 falling, mirrored | -0.626 | -0.246 | 0.197 | 0.530 | 0.831 | 1.241 | 1.476 | 2.535 |

The ring's rising edge follows the shape within 0.05 units from 10% to 90%, and its tail is slower.
The ring's falling edge starts more slowly and ends faster than the mirrored shape (0.10 units at
50%), which is where the shape's error on output rise delays comes from (below).

Our Liberty carries the shape. A `driver_waveform_template` (variable_1 `input_net_transition`,
variable_2 `normalized_voltage`) holds one `normalized_driver_waveform` named `jorocheck_buf_1`.
Its index_1 is every slew of our written tables, its index_2 the shape's shares, and its values
the shape's times x slew x derate in ns, because OpenSTA reads them as absolute times at each slew
and does no scaling. Every input pin names it in `driver_waveform_rise` and
`driver_waveform_fall`. OpenSTA's `write_path_spice` takes the waveform named on the first stage's
input pin and writes the shape x slew, which `tests/test_liberty_driver_waveform.py` reads back
on a rising and a falling edge at three slews. `jorocheck lib` refuses records whose driver-shape
digest is not that of the committed file. signoff gets the same points as `[models] waveform`,
held equal by `tests/test_signoff_waveform.py`, and its arcs decks then state the slew as
"(models.waveform)".

### Before and after the driver shape
Run AA is `.ci/run` on a clean clone of commit 81faa0b (the straight ramp, 2026-12-20T05:26Z).
Run AC is `.ci/run` on a clean clone of commit baee8b6 (the driver shape, grid of run AB,
2026-12-20T06:07Z), followed in its clone by `signoff run` and `jorocheck findings --signoff`. The
closed rings and the kit's tables are the same in both runs. Error = (predicted - closed ring) /
closed ring for the rings and (shipped - ours) / ours for the tables.

| ring | closed ring [ps] | ours, ramp (AA) | ours, driver shape (AC) | kit |
|---|---:|---:|---:|---:|
| a21oi_5 | 1072.3 | 1017.4 ps (-5.1%) | 1114.6 ps (+3.9%) | 1050.1 ps (-2.1%) |
| a21oi_b1 | 778.7 | 748.5 ps (-3.9%) | 837.5 ps (+7.5%) | 730.1 ps (-6.2%) |
| heavy_load | 6682.6 | 6572.9 ps (-1.6%) | 6862.3 ps (+2.7%) | 6808.1 ps (+1.9%) |
| mixed6 | 1255.4 | 1223.1 ps (-2.6%) | 1310.1 ps (+4.4%) | 1270.9 ps (+1.2%) |
| mux2_s | 1453.4 | 1445.9 ps (-0.5%) | 1496.1 ps (+2.9%) | 1435.5 ps (-1.2%) |
| nor3_5 | 1193.8 | 1175.9 ps (-1.5%) | 1250.5 ps (+4.7%) | 1170.3 ps (-2.0%) |

| figure | ramp (AA) | driver shape (AC) |
|---|---:|---:|
| our median \|error\| of the kit's `cell_rise` tables (signed median) | 2.1% (+1.2%) | 1.2% (-0.8%) |
| the same, `cell_fall` | 3.5% (+2.0%) | 0.8% (-0.4%) |
| the same, `rise_transition` | 1.2% (+0.9%) | 0.9% (+0.2%) |
| the same, `fall_transition` | 2.6% (+2.3%) | 1.4% (+0.8%) |
| over all 4508 points | 2.2% | 1.0% |
| signoff's G1, `kit_median_error_typ_1p20V_25C_plain_pct` | 2.3% | 1.3% |

Stage delays of a21oi_5, and of buf_8 in mixed6, in ps, with each figure less the closed ring's
in parentheses:

| ring, stage | output edge | closed ring | ours, ramp (AA) | ours, driver shape (AC) | kit |
|---|---|---:|---:|---:|---:|
| a21oi_5 u0 | rise | 104.4 | 103.4 (-0.9) | 112.5 (+8.2) | 104.9 (+0.6) |
| a21oi_5 u0 | fall | 108.4 | 99.8 (-8.6) | 109.4 (+0.9) | 102.0 (-6.4) |
| a21oi_5 u1 | rise | 103.1 | 102.6 (-0.5) | 111.7 (+8.6) | 104.3 (+1.2) |
| a21oi_5 u1 | fall | 95.9 | 85.8 (-10.0) | 97.2 (+1.3) | 91.1 (-4.7) |
| a21oi_5 u2 | rise | 88.4 | 87.6 (-0.8) | 94.7 (+6.3) | 88.7 (+0.3) |
| a21oi_5 u2 | fall | 87.5 | 78.9 (-8.5) | 88.1 (+0.6) | 83.2 (-4.3) |
| a21oi_5 u3 | rise | 111.5 | 110.4 (-1.1) | 118.3 (+6.8) | 111.9 (+0.4) |
| a21oi_5 u3 | fall | 100.8 | 90.9 (-9.9) | 101.0 (+0.2) | 95.8 (-5.0) |
| a21oi_5 u4 | rise | 140.1 | 138.2 (-1.9) | 147.8 (+7.7) | 140.7 (+0.6) |
| a21oi_5 u4 | fall | 132.4 | 119.6 (-12.7) | 134.0 (+1.7) | 127.5 (-4.9) |
| mixed6 u5 (buf_8) | rise | 89.0 | 78.7 (-10.4) | 84.9 (-4.1) | 92.7 (+3.6) |
| mixed6 u5 (buf_8) | fall | 83.6 | 75.4 (-8.2) | 81.9 (-1.7) | 88.5 (+4.9) |

What we found:
- Against the kit's tables the shape does what was expected. Our median |error| halves, and the
  fall tables, which the ramp made look 2 to 3% pessimistic, now agree within 1.4%. Every ring
  still passes G3.
- The rings are not predicted better. With the ramp every ring was optimistic (-0.5 to -5.1%);
  with the shape every ring is pessimistic (+2.7 to +7.5%), and a21oi_b1 is the worst. Judged by
  the period alone, the ramp predicts five of the six rings better.
- The stages show why. The shape brings every output fall delay of a21oi_5 within 1.7 ps of the
  closed ring (it was 8.5 to 12.7 ps short) and buf_8's within 4.1 ps (8.2 to 10.4 ps short). The
  output rise delays, which follow a falling input, go from 0.5 to 1.9 ps short to 6.3 to 8.6 ps
  long. About half of that is the edge history below (a21oi_1 A1->Y rise, -3.4% after the opposite
  edge). The rest is the mirrored falling edge, whose tail is slower than the ring's own falling
  edge (0.10 units at 50%, 0.18 at 95%). Over every stage edge of the six rings, our mean |error|
  against the closed ring is 4.6% with the ramp and 4.8% with the shape. The ramp's better periods
  come from two errors that cancel on rising outputs (the ramp's -5% against the edge history's
  +4%), and it leaves every fall delay short.
- We keep the shape. The kit's tables are defined with buf_1 as the driver, and a finding must not
  charge the kit with the difference between its driver and ours. signoff's arcs check passes with
  the same shape (`[models] waveform`). Nothing in the shape is tuned to the rings. A falling shape
  of its own (Liberty allows a second `driver_waveform_fall`) would not reach the ring either,
  because buf_1's own falling edge moves a21oi_1's rise delay by only 2 ps (a development run of
  A1->Y at 60 to 150 ps into 7.36 fF, not kept as a test), and signoff takes one shape, mirrored.

## Edge history (`decks/history.sp.j2`, `jorocheck/char/history.py`)
Every transient of the characterisation starts from its DC operating point, as signoff's do. In a
running ring a floating internal node keeps charge from the previous edge (a21oi_1's node between
its series PMOS). `jorocheck history`, a step of `jorocheck run`, measures each cell's ring arc
twice at two points of its committed grid: from DC, as the tables are, and after the opposite
input edge. That edge ends one window before the measured one starts, a window being 4 x the kit's
delay plus transition of its own output edge. Both edges have the driver shape, and the two
transients of a case share a deck and a time step. The low point is the second entry of each axis
of the arc's grid and the middle point the middle entry. The effect is measured and reported as a
method residual, not built into the tables.

Delay after the opposite edge less delay from DC, run AJ (`history.md` in the committed reports
holds transitions too, which move by at most 1.6%):

| cell, arc (side state) | point: slew, load | output rise | output fall |
|---|---|---:|---:|
| nor3_1 A->Y (!B&!C) | 57.6 ps, 4.84 fF | -8.66 ps (-6.50%) | 0.00 |
| nor3_1 A->Y (!B&!C) | 329.4 ps, 39 fF | -8.53 ps (-1.65%) | 0.00 |
| a21oi_1 A1->Y (A2&!B1) | 96.6 ps, 4.84 fF | -4.09 ps (-3.95%) | 0.00 |
| a21oi_1 A1->Y (A2&!B1) | 329.4 ps, 39 fF | -3.22 ps (-0.82%) | 0.00 |
| xnor2_1 A->Y (!B) | 96.6 ps, 4.84 fF | -2.70 ps (-2.38%) | -2.76 ps (-2.78%) |
| xnor2_1 A->Y (!B) | 329.4 ps, 39 fF | -2.18 ps (-0.54%) | -2.07 ps (-0.60%) |
| mux2_1 S->X (!A0&A1) | 96.6 ps, 4.84 fF | -1.74 ps (-1.34%) | -2.60 ps (-1.64%) |
| mux2_1 S->X (!A0&A1) | 329.4 ps, 64.8 fF | -1.89 ps (-0.52%) | -2.53 ps (-0.69%) |
| ebufn_2 A->Z (!TE_B) | both points | 0.00 | 0.00 |
| buf_8 A->X | both points | 0.00 | 0.00 |

A "0.00" is equal to the six digits ngspice prints. The ring report names, under each ring's
table, every stage on one of these arcs whose delay at the measured point nearest its own input
slew and load (on log axes) moves by 1% or more. In run AJ it names 24 stage edges, among them
every rise of a21oi_5 (-3.9%) and of nor3_5 (-6.5%). The difference depends on the spacing,
because the node relaxes over nanoseconds: the hand-written bench of `tests/test_history.py`
(a21oi_1 at 57.6 ps and 6.6 fF), run at other spacings in a development run not kept as a test,
gives -4.9 ps at 0.1 ns, -3.7 ps at 0.5 ns and -2.4 ps at 5 ns. A ring stage sees about half its
period less the edge (about 350 ps in a21oi_5), so the notes understate the effect there. The
arcs not measured (a21oi_1 B1->Y, which a21oi_b1 runs through, mux2_1 S->X with X inverted, and
mux2_1 A0->X) get no note.

## Delay and transition (`decks/delay.sp.j2`, `jorocheck/char/delay.py`)
- The input is the driver shape (Input edge, above), rail to rail, starting 10 ps after t = 0.
  Its time between the input edge's `slew_lower_threshold_pct` and `slew_upper_threshold_pct` is
  index_1 x `slew_derate_from_library`, so the whole edge is 2.63 x index_1 x derate long.
- The load is a capacitor on the output. Where the output pin has no capacitance of its own, it is
  the whole `total_output_net_capacitance`. The kit's index_2 for ebufn_2's Z includes Z's own
  capacitance for the table's edge (0.0054993 pF = 0.001 + 0.0044993 pF first for rise tables,
  0.00840361 pF for fall tables), so we simulate at the kit's external loads, its index less its
  capacitance for that edge, rounded to the six significant digits the kit prints (0.001 pF first
  for both edges). Our index_2 is that load plus our own Z capacitance for the edge, because
  OpenSTA adds the driving pin's capacitance to the net. We never subtract our capacitance from a
  kit index, which would give -0.22 fF at typ with A high (Design review of the jorocheck plan,
  DR13). Note that OpenSTA adds the greatest value of Z's capacitance range in a max analysis
  (5.72 fF rise at typ in our Liberty of run AJ, against our `rise_capacitance` of 5.09 fF), so
  its lookups sit up to 0.6 fF heavier than our index_2 for the same external load.
  `tests/test_ebufn_load_convention.py` reads this from `report_dcalc`.
- Side inputs are held at the rails of one side state.
- Each point and input edge is its own transient, started from its own DC operating point.
- Delay runs from the input crossing `input_threshold_pct` of its edge to the output's first
  crossing of `output_threshold_pct` of its edge.
- Transition is the output's time between `slew_lower_threshold_pct` and
  `slew_upper_threshold_pct`, divided by `slew_derate_from_library`.

The window is the whole edge plus 4 x (delay + transition), both expected from the kit's table at
that point and taken as at least 10 ps each. A disable window adds the pull's time constant,
10 kOhm x the total load, to the delay and twice that to the transition. The output must end within 1% of vdd of its rail. A
miss, or a `.measure` that fails, doubles the window, at most twice, and after that the run is an
error. A miss never gives a shorter delay, and nothing is cut by seconds.

## Three-state arcs (`decks/three_state.sp.j2`)
ebufn_2's TE_B drives Z through a `three_state_enable` group (Z leaves high impedance) and a
`three_state_disable` group (Z goes to high impedance). The side state is the level of A.
- Enable: Z starts at the other rail, held there by `.ic` for the DC operating point, and TE_B
  falls. Delay and transition are measured as for a combinational arc. A high gives `cell_rise`,
  A low `cell_fall`.
- Disable is our own definition, because the kit's measurement is not known. Z is driven to the
  level of A, and a 10 kOhm resistor pulls it towards the other rail. TE_B rises, and Z leaves its
  DC level (v_start, 1.0 V with A high at typ in the second-simulation deck, as the driver fights the pull) for the pull's
  rail (v_pull). The library's thresholds are applied to that swing. The delay runs from TE_B's
  `input_threshold_pct` crossing to Z's crossing of the `output_threshold_pct` fraction of the way
  from v_start to v_pull. The transition is Z's time between the `slew_lower_threshold_pct` and
  `slew_upper_threshold_pct` fractions of that way, divided by the derate. As OpenSTA reads a
  disable group, `cell_rise` is the 0 to Z transition (A low, pull to vdd) and `cell_fall` the
  1 to Z transition (A high, pull to ground). Z must end within 1% of vdd of the pull's rail.
- At large input slews and small loads the 1 to Z delay is negative (down to -0.198 ns at 2.5 ns
  and 1 fF at typ, in our Liberty of run AJ). The PMOS of the driver that TE_B drives directly
  weakens early in TE_B's edge, so Z passes its midpoint before TE_B does. Liberty and OpenSTA
  take negative delays.
- A first definition ended the delay where Z had moved 10% of the way. It made the 1 to Z delay
  fall to -0.88 ns and missed G2 at the unseen points (a refine run on the uncommitted first
  definition), so we moved to the library's own thresholds.
- signoff does not simulate disable arcs. `tests/test_disable_second_sim.py` runs two separately
  written one-point decks (`tests/cases/ebufn2_disable/`) at two grid points of each disable table
  and holds our tables within G2's bar of them. A library with the rise and fall tables swapped
  fails that test, as its delays differ at the first point (74.0 and 59.3 ps at typ in our
  Liberty of run AJ, four to five times G2's bar apart).
- Our disable tables grow with the load through the pull, while the kit's are flat (its
  `cell_rise` equals its `rise_transition`, 0.046 ns at every load). The kit's disable tables are
  therefore listed apart in the findings as not comparable.

## Table entries (`jorocheck/char/tables.py`)
For each output edge, a table entry is the slowest of the runs (side states and input edges) that
the `timing()` group covers and that make that output edge. A group with `when` covers the side
states its `when` allows. The group without `when` beside them covers every sensitising state, so
it takes the slowest side state. Delay and transition are each the slowest on their own.

## Grid (`jorocheck/char/plan.py`, `grids/CORNER.toml`)
`jorocheck refine` grows the grid, and writes it to `grids/CORNER.toml` with the run that made it
and the SHA-256 of each file its decks are made from: the delay and three-state deck templates,
the driver shape and the kit's ngspice models. The file is generated and committed. `jorocheck run` and CI simulate
that grid and the unseen points only and never refine. A missing file or entry, or a garbled or
non-increasing index, is an error naming the table and the corner. Before the first deck, each
hash is compared with the file as it is now, and a changed, garbled, missing or extra hash stops
the run, naming the grid file and the template or model.
- Entries are keyed by table: cell, output, related pin, `timing_type`, `when` and edge (rise for
  `cell_rise` and `rise_transition`, fall for the other two). `index_1` is in ns and `loads` in pF,
  the load the deck places on the output, without any pin capacitance of the output itself.
- Refinement starts from the kit's index_1 and external loads for each related pin and
  `timing_type`, so that findings compare at the kit's own points. One grid serves every group of
  that pin and type while it is refined.
- Each interval is probed at its arithmetic centre, and at its geometric centre as well where its
  end is more than twice its start (the first interval of most axes). A curve that climbs steeply
  just past the first index and then runs straight sags most well below the arithmetic centre of
  such an interval (mux2_1 A0->X `fall_transition` between 1 and 23.4 fF).
- The probes of each interval on each axis (at each grid value of the other axis) and every
  combination of probes in each grid cell are checked against bilinear interpolation of the
  simulated grid, with G2's bar. A cell centre's miss counts against the axis whose own interval
  centres on that cell miss more. Each centre is checked once, so a new row or column brings the
  probes of the intervals across it.
- A point is added at the worst probe of each interval that missed. Refinement runs at most four
  such rounds, with no limit on the points of an axis, and then checks the last round's new
  centres once more. A centre that still misses is written to the grid file as a `[[miss]]`
  with its table and ratio, and G2 judges it on every build as a fixed point.
- Centre runs that become grid points are grid points. The unseen points of G2 are drawn only after
  the grid is final and are never used for it.

When a change to the decks or the models makes G2 miss, the grid is refined again and the file
recommitted. G2 at the unseen points is the gate that the committed grid still serves.

## Gate G2 (`jorocheck/char/g2.py`)
Twelve points per related pin, `timing_type` and edge are drawn on that edge's grid with a fixed
seed (20261219, the pin's name and the edge), each in an interval of each axis at 15% to 85% of its
width. Three lie in the last index_1 interval and four
in the last index_2 interval, one of them in both. At each point every table of every group is
interpolated from our Liberty (bilinear, `jorocheck/table.py`) and compared with a fresh run. It
passes where |ours - ngspice| <= max(arc_error_pct x |ngspice|, arc_error_ps), which is the
specification's 5% and 2 ps.

Fixed points are judged beside the seeded draw, in the same way, on every build. They are the
failing points of reviews (`tests/cases/g2/CORNER.toml`, which must exist for each built corner)
and the centres that refinement left past the bar (`[[miss]]` in the grid file). Each names its
table, and G2 judges both tables of that table's edge there. `g2.csv` gives each point's source
(seeded, review or refine).

A group with any miss is left out of our Liberty and stands in `signoff/pending` by name with its
measured error. `tests/test_built.py` fails CI where a group in our Liberty misses.

## Pin capacitance (`decks/pincap.sp.j2`, `jorocheck/char/pins.py`)
Input pins and three-state outputs have a capacitance. ebufn_2's Z is measured with its driver off
(TE_B high) by driving Z itself, at both levels of A, because they differ
(`rise_capacitance_range` 4.46 to 5.72 fF and `fall_capacitance_range` 4.86 to 5.22 fF at typ,
in our Liberty of run AJ). The ranges carry both.

The pin is driven by the driver shape at the kit grid's first input_net_transition, and every other
output carries the kit grid's first load. The window is the edge plus 4 x the slowest expected
delay plus transition of the pin's arcs (for a three-state output, of all the cell's arcs). Note
that Z's charge still grows slowly at the end of that window. An internal node of the off driver
follows Z through a transistor in subthreshold, so a window twice as long gives about 1% more. For each state of the other inputs (all
of them, sensitising or not) and each edge, C = (charge drawn from the pin's source over the
window) / vdd.
- `rise_capacitance` and `fall_capacitance` are the means over the states.
- `rise_capacitance_range` and `fall_capacitance_range` are their least and greatest.
- `capacitance` is the mean of rise and fall.

A charge of the wrong sign for its edge is an error.

## Leakage (`decks/leakage.sp.j2`, `jorocheck/char/leakage.py`)
We solve one DC operating point per input state (all 2^n). The power is the sum over every source
(VDD and each input) of -V x I, written in the header's `leakage_power_unit` with its state as
`when`, and `cell_leakage_power` is the mean over the states.

The deck sets `abstol=1e-16 gmin=1e-15 reltol=1e-6`. The default abstol of 1 pA would be 1.2 pW at
1.2 V, against figures of tens of pW, and tighter settings leave the all-inputs-high state of
sg13g2_a21oi_1 unconverged. An operating point whose gmin and source stepping fail is an error, as
is a state that draws no power.

## Records and our Liberty
- Each cell's results at a corner are kept in its characterisation record,
  `build/char/CORNER/CELL.json`. `jorocheck/char/record.py` holds its type, reader and writer.
- Our Liberty and the findings are built from these records.
- Every record carries the id of its run, which is unique (UTC to the second, the process id and a
  count, then the commit). Our Liberty and the findings name the run of the records they are made
  from, and records of two runs at one corner are refused. `build/run.json` is written only once a
  characterisation has succeeded.
- `jorocheck characterise --cells` merges its cells into the corner's `g2.csv` and `summary.json`
  where the other cells' records were made with the same code, deck templates, ngspice, models,
  kit Liberty, kit netlist and G2 limits, and refuses before any deck otherwise. The records are
  then of two runs, so `lib` and `findings` refuse them until every cell is of one run.
- `jorocheck lib` writes our Liberty under a temporary name and moves it in place only after
  OpenSTA and Yosys have read it, so a failed read leaves no new Liberty and no new `left_out.csv`.
- OpenSTA and Yosys read every Liberty we write (`jorocheck/liberty/readback.py`). Any warning or
  error line from either, a non-zero exit or a read of no cells stops the run.

## Findings (`jorocheck/findings.py`, `jorocheck/g4.py`)
At each kit grid point of each shipped `cell_rise`, `cell_fall`, `rise_transition` and
`fall_transition` table, we report error = (shipped - ours) / ours and shipped - ours in ps.
Shipped below ours is optimistic, and above is pessimistic. The report's column for this is
`direction`, not `sense`, because `timing_sense` is a Liberty name.
- Per table: the median signed error, the median |error| and the worst point, with its own sign,
  in percent and in ps, at its index_1 (ps) and index_2 (fF, the kit's index, which includes a
  three-state output's own capacitance).
- `findings.md` gives one row a table, ranked by median |error|. Equal medians are ranked by the
  worst point's |error|, then by arc and table. It opens with the out-of-tolerance tables and pins
  and the four largest medians within tolerance.
- A table's direction comes from its signed median. It is given only where that median is at
  least 1% and two thirds of the table's points share its sign, and is "mixed" otherwise (Design
  review of the jorocheck plan, DR20).
- Per corner: the median |error| over every delay and transition point.
- Each shipped `rise_capacitance` and `fall_capacitance` of an input or three-state output against
  ours as read back from our Liberty, which is the figure OpenSTA uses.
- For a three-state output, the kit's value and ours are compared at equal external load.
- The kit's `three_state_disable` tables are listed apart as not comparable, with no error and no
  direction, and stay out of every median, histogram and worst list.

signoff's G1 figure (`kit_median_error_CORNER_plain_pct`) divides by the kit's value and samples
our tables. It is printed beside ours and need not agree (Design review of the jorocheck plan, DR1).

`jorocheck findings` writes `findings.md`, `tables.csv` (one row a table, in the report's order),
`findings.csv` (every point), `findings.json` (every figure of the report) and the two histograms
under `build/report/CORNER/`. `findings.md` and `tables.csv` are committed under `reports/CORNER/`,
and the rest stays in the build.

### Out of tolerance
A shipped table is out of tolerance where its median |error| exceeds the specification's
plain-netlist bound, 25% (`reference_plain_pct` of the locked limits), and a shipped pin
capacitance where it differs from ours by more than 25%. These are findings and fail no test.
`findings.md` lists them first. At typ_1p20V_25C in run AC of the README they are ebufn_2's
`three_state_enable` `cell_fall` (median +51.7%, pessimistic; +52.4% with the ramp of run V) and
its Z `fall_capacitance` (+46.8%).

### Histograms
The signed errors of every comparable point are counted in bins of 2.5% from -25% to +25%, with
one open bin at each end, delay tables (`cell_rise`, `cell_fall`) and transition tables apart.
A point on a bin edge counts in the bin above it. The counts are a table in `findings.md` and a
bar chart each in `histogram_delay.png` and `histogram_transition.png` (matplotlib), which are
not committed.

### Non-monotonic rows and columns (`jorocheck/table.py`)
A row (one index_1) is non-monotonic where a value falls as load grows, and a column (one index_2)
where it changes direction as the input slew grows. A column that only falls is monotonic, because
a delay may fall as the input edge slows. A reversal's size is the row's largest step down, or the
smaller of the column's largest step up and its largest step down. Every delay and transition
table of the kit's Liberty and of ours is scanned, disable tables included. `findings.md` lists
the reversals larger than 0.5% of the row's or column's largest value or 0.2 ps, whichever is
greater, and counts the smaller ones, which `findings.json` holds. That floor is 10% of G2's bar,
the agreement that the specification asks of our step settings. Most smaller reversals are of
1 to 10 fs, one step in the sixth significant digit that our measurements keep. The contest's sample buffer (2007 IC/CAD Contest
Problem A1, section 3, input 4) is a case in `tests/cases/contest/`: its `cell_rise` columns rise
and then fall as the input transition grows.

### Senses
Each timing group's `timing_sense` is compared with the sense that the output's `function` gives
over the side states its `when` allows. For `three_state_enable` and `three_state_disable` the
sense comes from `three_state`, which is true while the output is off, so a disable follows it and
an enable opposes it. A missing `timing_sense`, or a pin that does not act on the output under
the group's `when`, is a disagreement too. Both the kit's Liberty and ours are read.

### Leakage and G4
Per cell and state, ours stands beside the kit's. The kit's `leakage_power` groups are matched by
evaluating their `when`, which may name the output (`A&X` on buf_8) and may cover two of our
states (`B&C` on nor3_1). Each ring's leakage is the sum over its instances, ours and the kit's.

G4 has two parts, and each fails `make test` when missed.
- Against the kit: each cell's `cell_leakage_power` lies within its class bound of the kit's. The
  class bound is the greatest state-to-state spread (greatest state less least state) of one cell
  of the class in our own records. The classes are simple inverting gates (nor3_1), complex and
  XOR gates (a21oi_1, xnor2_1), multiplexers (mux2_1), three-state buffers (ebufn_2) and buffers
  (buf_8).
- Against a second simulation: each state and the mean that our Liberty writes lie within 5% of a
  separately written simulation of the same netlist and models (`tests/leakage_second_sim.py`:
  one deck and one operating point a state, `abstol=1e-15 reltol=1e-5`). Each written state is
  found by evaluating its `when`, so swapped labels miss. Two states of a cell closer than 5% could
  be swapped unseen, so `findings.md` lists them as not told apart.

The bound of the first part grows with our own error (a scale error of 2 would pass it), which is
why the second part exists (Design review of the jorocheck plan, DR16 and the second review's
first case).

### Regression record and the faults' own checks
`jorocheck findings --record` writes `tests/expected/findings_CORNER.csv`: each table's signed
median, median |error| and direction, and each pin capacitance's error, in percent, with the run
it came from. A built test fails where a median, a median |error| or a pin error moves by more than
3 points, where a direction changes and both runs give one, or where a table or pin is added or
gone. After a change to the method that moves the findings, the record is written again from a
clean run and committed. The driver shape was such a change, and the record is run AC's.

`jorocheck watch` is the own check of the planted faults. It reads `findings.json` and the record
and fails with a line for each watched item that went out of tolerance, or, for an item already
out of tolerance in the record, that moved by more than 3 points against it. It also fails on a
sense disagreement in our Liberty of a watched cell. A built test runs each fault's watch on the
clean run, which must pass.


## Rings (`rings/`, `jorocheck/ring/`, `sta/ring.tcl`)
A ring is described in the netlist style of the "2007 IC/CAD Contest Problem A1: Leakage Power
Reduction by Multiple-VT Cells Swapping" (section 3, the design file: PINS, COMPONENTS, NET with the
driver first), with one added section, TIE, for tied side inputs. Its wire loads are in that
problem's net load style (`NAME CAPACITANCE`, pF unless the header reads `#NET_NAME
CAPACITANCE[fF]`). The reader (`jorocheck/ring/read.py`) checks the ring against the kit's Liberty
and gives the stages in ring order, from the enable stage on. It refuses, with file and line, an
unknown cell or pin, a net with no driver or two, an input neither connected nor tied, a net of the
load file that is not in the ring (or a ring net missing from it), a ring that is not one loop, a
stage that does not pass its ring input, an even number of inversions, and an enable that does not
stop the ring (at one level the enable stage's output must be constant and driven for both levels
of its ring input). Each refusal has its case in `tests/cases/rings/`.

The rings at typ_1p20V_25C:

| ring | stages | through |
|---|---|---|
| `nor3_5` | five nor3_1 | A, with B and C tied low |
| `a21oi_5` | five a21oi_1 | A1, with A2 high and B1 low |
| `a21oi_b1` | five a21oi_1 | B1, in the three `when` states of B1 |
| `mux2_s` | nor3_1 and four mux2_1 | S, two positive and two negative |
| `mixed6` | all six cells, three inverting | nor3_1 A, a21oi_1 A1, xnor2_1 A (B low), mux2_1 A0, ebufn_2 A, buf_8 A |
| `heavy_load` | five nor3_1 on 50 fF and buf_8 on 1.5 pF | buf_8's net in the last load interval (1.44 to 2.4 pF) |

Loads (`jorocheck/ring/loads.py`):
- A net's total load, for each of its edges, is its wire capacitance plus every driven pin's
  `rise_capacitance` or `fall_capacitance` (`capacitance` where the Liberty gives no edge value),
  plus the driver pin's own where it has one. Only ebufn_2's Z has one, and a three-state output
  without it is refused. The edge matters there because the A->Z tables count Z's own capacitance
  per edge in index_2 (the kit's 4.50 fF rise and 7.40 fF fall). The totals are taken from the
  Liberty being timed, so our Liberty and the kit's give slightly different totals for one net.
- Each net carries one edge in a lap, so OpenSTA gets each lap's totals with
  `set_load -subtract_pin_load` before that lap is timed and its stage arcs are reported. It reads
  them back within 1e-6 (1.2e-7 is seen). Left alone, OpenSTA takes each load pin's
  `rise_capacitance_range` or `fall_capacitance_range` upper value in a max analysis. The ring
  report prints that total beside ours.
- A ring's leakage is the sum of its instances' `cell_leakage_power`, from each Liberty.
- Before any lap is timed, each net's total load is checked against the last index_2 of its
  driving group's tables. A load past it by more than the table's last interval is refused, with
  the `.cap` file, the net and the load in fF (420 fF on the 300 fF axis of the kit's grid). Up to
  there a linear extrapolation still follows the table's own slope, and further out the slews run
  away. Such a load is most often a figure in fF written in a file read as pF.

Closed ring (`decks/ring.sp.j2`, `jorocheck/ring/sim.py`):
- The kit's subckts unchanged, one instance a ring instance, the wire loads as capacitors and
  the ties on the rails. The enable holds its stop level through the DC operating point and is
  released by a 10 ps ramp at 10 ps. No `.ic` is used.
- The first 5 cycles are skipped and the period is the mean of the next 10, from the enable
  stage's output crossing its rising output threshold. The run is 1.5 x 17 expected periods long
  with a maximum step of the expected period / 500, the expected period being the kit's
  prediction. 500 steps put nor3_5's period 59 ppm from a run at 2000, and its stage delays within
  0.02%.
- Each crossing is measured with `trig` from the crossing of the enable stage's output that opens
  its cycle, because ngspice prints a measure with six digits, which leaves an absolute time late
  in the run at 0.1 ps.
- Per stage and output edge, the delay is the input's crossing of its input threshold to the
  output's next crossing of its output threshold, and the transition is the time between the slew
  thresholds over `slew_derate_from_library`, each a mean over the 10 cycles. With 50% thresholds
  the stage delays add up to the period.
- A ring is refused, never given a period, where a crossing is missing (it does not oscillate),
  where the 10 periods spread by more than 2 maximum steps, where the period is shorter than the
  expected one over 1.5, or where a ring net stays more than 1% of the supply away from either
  rail over the 10 cycles. Such a net starts its next edge where no table's edge starts. In a
  development run, the first heavy-load ring (nor3_1, nor3_1, buf_8 on 1.6 pF, nor3_1, a 2.0 ns period) swung from 0.08 to
  0.99 V there, and OpenSTA put its period 11% long, so it was rebuilt with five nor3_1 on 50 fF.

OpenSTA (`sta/ring.tcl`, `jorocheck/ring/sta.py`):
- The ring is broken at the enable stage's ring input and written as Verilog. Port IN drives that
  input, and the last net drives port OUT and a load-only copy of the enable stage. Ties and the
  enable at its running level are the constants 1'b0 and 1'b1.
- A virtual clock with zero input and output delays, and `set_input_transition` on IN. Each lap is
  timed with `report_checks -rise_from` or `-fall_from` alone, because given `-from` too it reports
  one edge only. Figures are printed with 9 digits. At 6, the sum of the stage delays misses the
  arrival by 1.7e-6 and the load reads back 7.2e-5 off.
- With the ties as constants, OpenSTA disables each `when` group whose condition is false and
  the group without a `when` beside one whose condition holds. It still takes the output slew as
  the worst over every group between the two pins, disabled or not. In a one-stage a21oi_1 through
  B1 (A1 low, A2 high, the kit's Liberty, 50 ps in, 8 fF) the delay came from `(!A1 * A2)` and the
  slew was 43.0 ps against that group's 37.8 ps. The script therefore sets `set_disable_timing` on
  every group OpenSTA disabled, which keeps them out of the slew too.
- `report_dcalc` prints every group between two pins and does not name its `when`, so the script
  reports each enabled timing edge with OpenSTA's own per-edge report (`sta::report_edge_dcalc`).
  That routine and `sta::edge_disable_reason_verbose` are internal to OpenSTA 3.1.0.
- The slew at IN is iterated to a fixed point (`jorocheck/ring/laps.py`, which our predictor
  uses too). The slew at OUT of one lap becomes the slew at IN of the other, from 50 ps, until
  each lap's input slew lies within 0.1% of the slew its partner ends with, in at most 20 rounds.
  A ring that does not settle is an error. Each round is one sta run, which times both laps from
  the last round's slews. An even number of inversions is refused there too.
- The predicted period is the sum of the two laps' arrivals at OUT.

Our predictor (`jorocheck/ring/predict.py`):
- It repeats the sum with our Liberty reader and `jorocheck/table.py`, with the same fixed point.
  In a round the falling lap starts from the slew that the rising lap ends with. Each stage uses
  the timing group whose `when` holds under the ties, or the pin's one group without a `when`. The
  OpenSTA driver takes the same choice and checks that the condition OpenSTA enabled has the same
  truth table.
- At the slew and load that OpenSTA printed for each stage, our lookup of the same group must give
  OpenSTA's table value within 0.01%, both the delay and the transition. The group must be the one
  OpenSTA timed. The greatest difference at typ_1p20V_25C is in the ring report.
- A ring is refused where any lookup in our Liberty lies past either end of an axis, or where a
  slew exceeds the input pin's `max_transition` or a load the output pin's `max_capacitance`. Our
  index_1 starts at the kit's 18.6 ps, so `mixed6` puts 20 fF on buf_8's net, where buf_8's output
  slew is 21 ps. With 10 fF it was 17.5 ps in a development run, and the ring was refused. The kit's lookups past an axis
  end are named in the ring report, not refused.
- A stage whose cell or timing group our Liberty lacks is refused before OpenSTA runs, naming the
  cause: our Liberty written for a subset of the cells (`jorocheck lib --cells`), or a group that
  G2 left out, with its table and error from `left_out.csv`.
- `tests/test_ring_predict.py` compares the period with a closed-form calculation on a test
  library whose tables are bilinear functions, which tells a swapped edge and a factor of 2.

G3 and the kit's ring error:
- Error = (predicted - closed ring) / closed ring. Negative is optimistic, a shorter period than
  the ring's.
- G3: the period from our Liberty (OpenSTA) lies within 10% of the closed ring, for every ring.
  `tests/test_built_rings.py` fails CI where it does not.
- The kit's error is a finding with its direction, and past 10% it is marked out of tolerance.
  The report names the stage whose rise plus fall delay from the kit's Liberty is furthest from
  the closed ring's, with its cell, arc and the output edge that is off more. Each stage's rise
  and fall delay from both Liberties stands beside the closed ring's, as ours - ring and
  kit - ring.
- With a straight ramp (run S, README, Figures), the closed ring's fall transitions of the nor3_1
  and a21oi_1 stages were 13 to 31% longer than our tables give at the same slew and load (the
  ring's own input transition and the stage's total load for that edge), and mixed6's nor3_1,
  driven by buf_8's 21 ps edge, +5.2%. In a development run, one stage driven with the ring's own
  saved waveform, instead of a ramp with the same 20-80% time, reproduced the ring's fall delay and
  transition within 0.01%. With the driver shape and the grid of run AI (run AJ) the same fall
  transitions lie within -4 to +8% of our tables, and mixed6's nor3_1 within -0.3%. `tests/test_ring_sim.py` still compares
  one nor3_1 stage of the ring with a ramp-driven deck loaded by the next real nor3_1, and finds
  +1.3% on rise and -7.5% on fall.
- Under each ring's table the report names the stages that show the edge history as a method
  residual (Edge history, above).

## Runner (`jorocheck/spice/run.py`)
- Each deck runs as `ngspice -b` in a worker folder `build/runs/PID-wN/`, beside an unchanged copy
  of the kit's `.spiceinit`, with `PDK=ihp-sg13g2` and `PDK_ROOT` from the environment. A worker
  folder belongs to one process, so two runs in one clone never share a folder.
- The number of workers is `--jobs`, by default the core count.
- All points of one side state run in one ngspice process, at most 40 to a deck, with `alter` of
  the source and the load between transients.
- The cache key is a SHA-256 of the deck text, the kit's `.spiceinit` and ngspice model files, and
  the ngspice version. Decks hold no path of the project, so a copy at another path finds the same
  entries, and a deck that names the build folder is refused.
- The cache lives in `build/cache/` (or `$JOROCHECK_CACHE`). An entry is written only after a
  complete, successful run, under a temporary name that is then renamed.
- Every cache entry carries its deck's key and a SHA-256 of the key and its value. An entry whose
  checksum or key does not match is refused with an error naming the file, and is never used.
- The cache folder is checked before the first deck, and one that cannot be written stops the run
  in one line naming it.
- A run that is ended (SIGTERM, SIGINT) ends its ngspice children first, and SIGTERM prints one
  line saying so. A run killed outright leaves its worker folders, which the next run removes
  (with any ngspice still running in them) once their process is gone.
- While the worker threads are alive, SIGTERM and SIGINT are only noted. The main thread looks for
  them every 50 ms, kills the ngspice children, joins the threads and then raises the signal again
  under its usual handler. An exception raised wherever the signal lands can leave a lock of the
  thread pool held that a worker needs, and the run then never ends. `tests/test_spice_run.py`
  sends SIGTERM at each line the main thread runs, from the making of the pool to its wait.
- A non-zero exit, a fatal ngspice message (time step too small, singular matrix, gmin and source
  stepping failed, a line ignored, a missing vector) or any other error line fails the deck. A
  `.measure` that fails is not a failure of the deck, and its field is left empty for the step to
  judge.
- A failed deck is kept with its logs under `build/failed/NAME/`, and the error names it. Every
  deck of a batch is tried, and then the failures are raised as one error.
