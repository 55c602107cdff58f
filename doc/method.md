# Method: the measurements as built

We characterise each cell in ngspice on the kit's own netlist and models, write our own Liberty
from those runs and compare the kit's shipped tables with our runs at the kit's own grid points.
Every table point and input edge is its own transient, driven by a straight ramp into a capacitor,
and delay and transition are read at the thresholds of the kit's Liberty header for that corner.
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
| G2 | every table of our Liberty against a fresh ngspice run at twelve unseen points per related pin, `timing_type` and edge | 5% or 2 ps, the looser | the group is left out of our Liberty and stands in `signoff/pending` with its error; a group in our Liberty that misses fails `make test` |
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

## Delay and transition (`decks/delay.sp.j2`, `jorocheck/char/delay.py`)
- The input is a straight ramp, rail to rail, starting 10 ps after t = 0. Its time between the
  input edge's `slew_lower_threshold_pct` and `slew_upper_threshold_pct` is index_1 x
  `slew_derate_from_library`, so the whole ramp is index_1 x derate / 0.6 at 20/80.
- The load is a capacitor on the output. Where the output pin has no capacitance of its own, it is
  the whole `total_output_net_capacitance`. The kit's index_2 for ebufn_2's Z includes Z's own
  capacitance for the table's edge (0.0054993 pF = 0.001 + 0.0044993 pF first for rise tables,
  0.00840361 pF for fall tables), so we simulate at the kit's external loads, its index less its
  capacitance for that edge, rounded to the six significant digits the kit prints (0.001 pF first
  for both edges). Our index_2 is that load plus our own Z capacitance for the edge, because
  OpenSTA adds the driving pin's capacitance to the net. We never subtract our capacitance from a
  kit index, which would give -0.22 fF at typ with A high (Design review of the jorocheck plan,
  DR13). Note that OpenSTA adds the greatest value of Z's capacitance range in a max
  analysis (5.72 fF rise at typ in run J of the README, against our `rise_capacitance` of 5.09 fF), so its lookups sit up
  to 0.6 fF heavier than the external load. `tests/test_ebufn_load_convention.py` reads this from
  `report_dcalc`.
- Side inputs are held at the rails of one side state.
- Each point and input edge is its own transient, started from its own DC operating point.
- Delay runs from the input crossing `input_threshold_pct` of its edge to the output's first
  crossing of `output_threshold_pct` of its edge.
- Transition is the output's time between `slew_lower_threshold_pct` and
  `slew_upper_threshold_pct`, divided by `slew_derate_from_library`.

The window is the whole ramp plus 4 x (delay + transition), both expected from the kit's table at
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
- At large input slews and small loads the 1 to Z delay is negative (down to -0.23 ns at 2.5 ns
  and 1 fF at typ in run J). The PMOS of the driver that TE_B drives directly weakens early in TE_B's ramp,
  so Z passes its midpoint before TE_B does. Liberty and OpenSTA take negative delays.
- A first definition ended the delay where Z had moved 10% of the way. It made the 1 to Z delay
  fall to -0.88 ns and missed G2 (a refine run on the uncommitted first definition) at the unseen points after the grid had filled its 9 points, so
  we moved to the library's own thresholds.
- signoff does not simulate disable arcs. `tests/test_disable_second_sim.py` runs two separately
  written one-point decks (`tests/cases/ebufn2_disable/`) at two grid points of each disable table
  and holds our tables within G2's bar of them. A library with the rise and fall tables swapped
  fails that test, as its delays differ at the first point (71.6 and 58.3 ps at typ in run J, five times
  G2's bar apart).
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
and the SHA-256 of each file its decks are made from: the delay and three-state deck templates
and the kit's ngspice models. The file is generated and committed. `jorocheck run` and CI simulate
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
- Every interval's centre on each axis (at each grid value of the other axis) and every grid
  cell's centre are checked against bilinear interpolation of the simulated grid, with G2's bar. A
  cell centre's miss counts against the axis whose own interval centres on that cell miss more.
- The midpoint of each missed interval is added, worst first, up to 9 points per axis. The new
  intervals are checked the same way, and refinement stops when nothing is added.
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

A group with any miss is left out of our Liberty and stands in `signoff/pending` by name with its
measured error. `tests/test_built.py` fails CI where a group in our Liberty misses.

## Pin capacitance (`decks/pincap.sp.j2`, `jorocheck/char/pins.py`)
Input pins and three-state outputs have a capacitance. ebufn_2's Z is measured with its driver off
(TE_B high) by driving Z itself, at both levels of A, because they differ (4.47 and 4.86 fF rise and
fall with A low, 5.72 and 5.23 fF with A high, at typ in run J). The ranges carry both.

The pin is driven by a straight ramp of the kit grid's first input_net_transition, and every other
output carries the kit grid's first load. The window is the ramp plus 4 x the slowest expected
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
`findings.md` lists them first. At typ_1p20V_25C in run V of the README they are ebufn_2's
`three_state_enable` `cell_fall` (median +52.4%, pessimistic) and its Z `fall_capacitance` (+46.8%).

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
clean run and committed.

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
- In run S (README, Figures), the closed ring's fall transitions of the nor3_1 and a21oi_1 stages
  are 13 to 31% longer than our tables give at the same slew and load (the ring's own input
  transition and the stage's total load for that edge), and their rise transitions lie within 11%
  of the tables. The exception is mixed6's nor3_1, driven by buf_8's 21 ps edge (+5.2% on fall).
  In a development run, one stage driven with the ring's own saved waveform, instead of a ramp with
  the same 20-80% time, reproduced the ring's fall delay and transition within 0.01%. That run was
  not kept as a test. The difference comes from the shape of the input edge, whose slow tail a
  straight ramp does not have. `tests/test_ring_sim.py` compares one nor3_1 stage of the ring with a
  ramp-driven deck loaded by the next real nor3_1, and finds +1.3% on rise and -7.5% on fall.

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
- A non-zero exit, a fatal ngspice message (time step too small, singular matrix, gmin and source
  stepping failed, a line ignored, a missing vector) or any other error line fails the deck. A
  `.measure` that fails is not a failure of the deck, and its field is left empty for the step to
  judge.
- A failed deck is kept with its logs under `build/failed/NAME/`, and the error names it. Every
  deck of a batch is tried, and then the failures are raised as one error.
