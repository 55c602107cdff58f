# Method: the measurements as built

This page holds the exact definitions that jorocheck's decks and code use. The plan behind them is
the architecture (sections 4 and 5); where this page is more precise, it rules. Numbers are in SI
inside the code and in the Liberty header's units (ns, pF, pW) in files.

## Conditions
- Netlist: each cell's `.subckt` copied byte for byte from the kit's `sg13g2_stdcell.spice` into
  `build/netlists/CELL.sp` (a test compares it with the kit's text) and placed inline in every deck.
- Models: `.lib cornerMOSlv.lib SECTION`, the section from `corners.toml`, found through the kit's
  `.spiceinit`, which the runner copies beside each deck; ngspice runs with `PDK=ihp-sg13g2`.
- Supply and temperature: `corners.toml`, checked against the kit Liberty's `nom_voltage`,
  `nom_temperature` and its default `operating_conditions`; a disagreement stops the run.
- Thresholds and `slew_derate_from_library`: read from the kit Liberty's header at that corner.
- Every deck sets `set num_threads=1` (ngspice otherwise starts two threads and ignores
  `OMP_NUM_THREADS`; design review DR5).
- Transient accuracy: `.option reltol=1e-4`; the time step is at most the window / 1000.

## Delay and transition (`decks/delay.sp.j2`, `jorocheck/char/timing.py`)
- Input: a straight ramp, rail to rail, starting 10 ps after t = 0, whose time between the input
  edge's `slew_lower_threshold_pct` and `slew_upper_threshold_pct` is index_1 x
  `slew_derate_from_library` (so the whole ramp is index_1 x derate / 0.6 at 20/80).
- Load: a capacitor of index_2 on the output (for nor3_1 and a21oi_1 the output pin has no
  capacitance of its own, so the whole `total_output_net_capacitance` is external).
- Side inputs: held at the rails of one side state.
- Each point and input edge is its own transient, started from its own DC operating point.
- Delay: input crossing `input_threshold_pct` of its edge to the output's first crossing of
  `output_threshold_pct` of its edge.
- Transition: output time between `slew_lower_threshold_pct` and `slew_upper_threshold_pct`,
  divided by `slew_derate_from_library`.
- Window: the whole ramp plus 4 x (delay + transition) expected from the kit's table at that point
  (at least 10 ps each). The output must end within 1% of vdd of its rail; a miss, or a `.measure`
  that fails, doubles the window, at most twice; after that the run is an error. A miss never gives a
  shorter delay, and nothing is cut by seconds.
- Table entry: for each output edge, the slowest of the runs (side states and input edges) that the
  timing() group covers and that make that output edge. A group with `when` covers the side states
  its `when` allows; the group without `when` beside them covers every sensitising state (the slowest
  side state). Delay and transition are each the slowest on their own.

## Grid (`jorocheck/char/plan.py`, `jorocheck/char/characterise.py`)
- Start from the kit's index_1 and index_2 for that related pin, so that findings compare at the kit's
  own points. One grid serves every group of a related pin.
- Check every interval's centre on each axis (at each grid value of the other axis) and every grid
  cell's centre, against bilinear interpolation of the simulated grid, with G2's bar. A cell centre's
  miss counts against the axis whose own interval centres on that cell miss more.
- Add the midpoint of missed intervals, worst first, up to 9 points per axis; check the new intervals
  the same way; stop when nothing is added. Centre runs that become grid points are grid points; the
  unseen points of G2 are drawn only after the grid is final and are never used for it.

## Gate G2 (`jorocheck/char/gate.py`)
Twelve points per related pin, drawn with a fixed seed (20261219 and the pin's name), each in an
interval of each axis at 15% to 85% of its width; three lie in the last index_1 interval and four in
the last index_2 interval (one in both). At each point every table of every group is interpolated
from our Liberty (bilinear, `jorocheck/table.py`) and compared with a fresh run: it passes where
|ours - ngspice| <= max(arc_error_pct x |ngspice|, arc_error_ps), the specification's 5% and 2 ps.
A group with any miss is left out of our Liberty and stands in `signoff/pending` by name with its
measured error; `tests/test_built.py` fails CI where a group in our Liberty misses.

## Pin capacitance (`decks/pincap.sp.j2`, `jorocheck/char/pins.py`)
The pin is driven by a straight ramp of the kit grid's first input_net_transition; every output
carries the kit grid's first total_output_net_capacitance; the window is the ramp plus 4 x the
slowest expected delay plus transition of the pin's arcs. For each state of the other inputs (all of
them, sensitising or not) and each edge, C = (charge drawn from the pin's source over the window) /
vdd. `rise_capacitance` and `fall_capacitance` are the means over the states,
`rise_capacitance_range` and `fall_capacitance_range` their least and greatest, and `capacitance`
the mean of rise and fall. A charge of the wrong sign for its edge is an error.

## Leakage (`decks/leakage.sp.j2`, `jorocheck/char/leakage.py`)
One DC operating point per input state (all 2^n); the power is the sum over every source (VDD and
each input) of -V x I, written in the header's `leakage_power_unit` with its state as `when`;
`cell_leakage_power` is the mean over the states. Options `abstol=1e-16 gmin=1e-15 reltol=1e-6`:
the default abstol of 1 pA would be 1.2 pW at 1.2 V, against figures of tens of pW; tighter settings
leave the all-inputs-high state of sg13g2_a21oi_1 unconverged. An operating point whose gmin and
source stepping fail is an error, as is a state that draws no power.

## Findings (`jorocheck/findings.py`)
At each kit grid point of each shipped `cell_rise`, `cell_fall`, `rise_transition` and
`fall_transition` table: error = (shipped - ours) / ours and shipped - ours in ps; shipped below ours
is optimistic, above is pessimistic. Per table: the median signed error, the median |error| and the
worst point with its index_1 and index_2. Per corner: the median |error| over every delay and
transition point. signoff's G1 figure (`kit_median_error_CORNER_plain_pct`) divides by the kit's
value and samples our tables; it is printed beside ours and need not agree (design review, DR1).

## Not built yet (each has its row in `signoff/pending`)
- `three_state_disable`: when ebufn_2 is built, its shipped disable tables are listed apart as not
  comparable (no error, no direction, out of every median, histogram and worst-arc list) unless the
  kit's own disable measurement conditions are known and reproduced; our own disable definition (the
  output leaving its rail through a stated pull) and its second, separately written deck judge only
  our Liberty.
- Leakage classes (G4): the class bound from our state-to-state spread does not catch a scale error
  of our own leakage, so G4 will also hold each cell's written `cell_leakage_power` within a fixed
  factor under 2 of a separately written simulation or hand calculation. Today the leakage path is
  checked through the writer against resistors, whose power the test computes as V squared over R (`tests/test_handcalc_leakage.py`),
  and signoff compares three states and the mean within a factor of 1.35.
