# Method: the measurements as built

We characterise each cell in ngspice on the kit's own netlist and models, write our own Liberty
from those runs and compare the kit's shipped tables with our runs at the kit's own grid points.
Every table point and input edge is its own transient, driven by a straight ramp into a capacitor,
and delay and transition are read at the thresholds of the kit's Liberty header for that corner.
Our grid starts from the kit's and gains points only where bilinear interpolation misses G2's bar.
G2 then judges every table at points that were never used to build it. Pin capacitance
comes from the charge drawn over one edge, and leakage from a DC operating point per input state.
The plan behind this page is jorocheck architecture, sections 4 and 5, and where this page is more
precise, it rules. Numbers are in SI inside the code and in the Liberty header's units (ns, pF, pW)
in files.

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
and the hashes of the deck templates and the kit's ngspice models. The file is generated and
committed. `jorocheck run` and CI simulate that grid and the unseen points only and never refine.
A missing file or entry, or a garbled or non-increasing index, is an error naming the table and
the corner.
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
- Every record carries the id of its run. Our Liberty and the findings name the run of the records
  they are made from, and records of two runs at one corner are refused. `build/run.json` is
  written only once a characterisation has succeeded.
- `jorocheck lib` writes our Liberty under a temporary name and moves it in place only after
  OpenSTA and Yosys have read it, so a failed read leaves no new Liberty and no new `left_out.csv`.
- OpenSTA and Yosys read every Liberty we write (`jorocheck/liberty/readback.py`). Any warning or
  error line from either, a non-zero exit or a read of no cells stops the run.

## Findings (`jorocheck/findings.py`)
At each kit grid point of each shipped `cell_rise`, `cell_fall`, `rise_transition` and
`fall_transition` table, we report error = (shipped - ours) / ours and shipped - ours in ps.
Shipped below ours is optimistic, and above is pessimistic. The report's column for this is
`direction`, not `sense`, because `timing_sense` is a Liberty name.
- Per table: the median signed error, the median |error| and the worst point with its index_1 and
  index_2.
- Per corner: the median |error| over every delay and transition point.
- Each shipped `rise_capacitance` and `fall_capacitance` of an input or three-state output against
  ours (the mean over the side states).
- For a three-state output, the kit's value and ours are compared at equal external load.
- The kit's `three_state_disable` tables are listed apart as not comparable, with no error and no
  direction, and stay out of every median and worst list.

signoff's G1 figure (`kit_median_error_CORNER_plain_pct`) divides by the kit's value and samples
our tables. It is printed beside ours and need not agree (Design review of the jorocheck plan, DR1).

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
- Every cache entry carries a SHA-256 of its value. An entry whose value does not match it is
  refused with an error naming the file, and is never used.
- A run that is ended (SIGTERM, SIGINT) ends its ngspice children first.
- A non-zero exit, a fatal ngspice message (time step too small, singular matrix, gmin and source
  stepping failed, a line ignored, a missing vector) or any other error line fails the deck. A
  `.measure` that fails is not a failure of the deck, and its field is left empty for the step to
  judge.
- A failed deck is kept with its logs under `build/failed/NAME/`, and the error names it. Every
  deck of a batch is tried, and then the failures are raised as one error.

## Not built yet (each has its row in `signoff/pending`)
- Leakage classes (G4): the class bound from our state-to-state spread does not catch a scale error
  of our own leakage, so G4 will also hold each cell's written `cell_leakage_power` and every state
  within 5% of a separately written simulation or hand calculation (jorocheck architecture,
  section 1, G4). Today the leakage path is checked through the writer against resistors, whose
  power the test computes as V squared over R (`tests/test_handcalc_leakage.py`), and signoff
  compares three states and the mean within a factor of 1.35.
