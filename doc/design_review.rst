===================
Design review table
===================

This table holds every finding of the Design review of the jorocheck plan (DR1 to DR17, the
amendment DR10a, DR18 to DR22 of the fourth review and DR26 of the fifth) and the two cases of the second review, each with
its fix and the test or run that covers it here, where a run is ``make test`` inside ``.ci/run``. A finding whose part is not
built yet names the step of the jorocheck architecture that will carry it and its row in the
pending list (``signoff/pending``).

The Design review of the jorocheck plan and the jorocheck architecture (the plan) are kept outside
this repository. Each finding is restated here with its failing case, and a section of the architecture is
cited by its number and subject.

Severity is judged on this scale:

- high: a wrong figure, or a gate or check that cannot fail
- medium: a run that stops, or a budget that is missed
- low: a cost or a report gap that changes no figure and stops no run

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - DR1
     - Our kit median was required to agree with signoff's. For ebufn_2 A->Z at (18.6 ps,
       5.4993 fF) the kit gives 63.1 ps and ngspice 71.1 ps, so our (kit - ngspice) / ngspice is
       -11.3% and signoff's \|ngspice - kit\| / kit is 12.7%. signoff also samples our table
       entries and drops disable arcs, so the medians never agree and every run would stop.
     - medium
     - G1 is signoff's ``reference`` figure alone (``kit_median_error_CORNER_plain_pct``). Our
       findings keep their own definition (Method: the measurements as built, "Findings"), and
       ``findings.md`` prints both figures.
     - ``tests/test_findings_handcalc.py``, and ``signoff run`` in ``.ci/run`` (G1 2.3%
       against our 2.2% for six cells in run J of the README)
   * - DR2
     - ``write_path_spice`` leaves out the wire loads. With ``set_load 0.010`` on every net the
       deck writes "Net has no parasitics" and a 0.1 mOhm resistor, and the stage delays are
       43, 63 and 49 ps against 67, 135 and 113 ps with the 10 fF restored (measured in the review).
     - high
     - Not built. The wire loads will reach the path deck through a lumped SPEF or one capacitor
       a net added by ``pathsim.py`` (jorocheck architecture, section 6.4, the open chain at transistor level), and a test will
       require every net's load in the deck.
     - None yet. Pending row ``flow:pathsim:open_chain``.
   * - DR3
     - Yosys cannot map the counter to the six cells and a flip-flop. ``abc -liberty`` with the
       other cells ``dont_use`` reports "cannot detect the inverter" and ends with status B, and
       with inv_1 added it stops on an assertion (measured in the review).
     - medium
     - Not built. The counter will be mapped to the kit's whole library, and every cell that
       ``stat`` reports will be checked (jorocheck architecture, section 7, the Yosys mapping).
     - None yet. Pending row ``flow:synth:counter``.
   * - DR4
     - ebufn_2's load axis includes Z's own capacitance. The kit's first index_2 of 0.0054993 pF
       is 0.001 pF plus Z's ``rise_capacitance`` of 0.0044993 pF. Read as an external load, the
       finding flips from +14% pessimistic to -11% optimistic and a ring stage is timed 4.5 to
       7.4 fF heavy.
     - high
     - ebufn_2 is characterised at external load = kit index - kit capacitance for the edge, and
       our index is that load plus our Z capacitance. OpenSTA adds Z's capacitance to the net
       (in a max analysis the greatest of its range). signoff's arcs deck places the whole index
       on Z and misses our A->Z fall tables at 28.94 fF, so a 'tool:' row names it. In a ring,
       the total load adds the driver pin's own capacitance for the net's edge, as index_2
       counts it, OpenSTA gets each lap's totals with ``set_load -subtract_pin_load``, and
       ``report_dcalc`` prints 9 digits.
     - ``tests/test_ebufn_load_convention.py`` (OpenSTA's load, and a second simulation at both
       loads), G2, and the 'tool:' row ``jorocheck:arcs:sg13g2_ebufn_2/typ_1p20V_25C/*/A-Z/*``.
       ``tests/test_timing_sums.py`` for the total load, ``tests/test_sta_ring.py`` for the
       read-back, and G3 on the ``mixed6`` ring, which holds an ebufn_2 stage
   * - DR5
     - ngspice starts two OpenMP threads by default (its ``num_threads`` is 2) and ignores
       ``OMP_NUM_THREADS=1``. Two jobs on two cores stalled past 60 s where one takes 0.51 s
       (measured in the review).
     - medium
     - Every deck template sets ``set num_threads=1`` in its ``.control`` block.
     - ``tests/test_spice_run.py::test_dr5_two_runs_at_once_each_use_one_core`` and
       ``::test_dr5_without_num_threads_ngspice_uses_two_threads``
   * - DR6
     - Deck windows were scaled by the expected delay, with both edges in one transient. For
       ebufn_2 A->Z at 0.6 pF the settled fall delay is 1.284 ns, but with the second edge 4 ns
       after the first ``.measure`` reports 1.040 ns (-19%), and with 3 ns it reports 0.716 ns
       (measured in the review). nor3_1 at (2.5074 ns, 1 fF) has a 4.18 ns ramp for a 0.23 ns delay.
     - high
     - Each point and input edge is its own transient from its own DC point. The window is the
       whole ramp plus 4 x (delay + transition) from the kit's table, the output must end within
       1% of vdd of its rail, and a miss doubles the window at most twice and is then an error.
     - ``tests/test_dr6_window.py`` (both grid corners)
   * - DR7
     - Own pending rows keyed with the configuration's name stop signoff. A row
       ``x:rings:heavy`` made ``signoff run`` exit with 2 ("must name one check"), and with
       ``--only`` it passed quietly (measured in the review).
     - medium
     - Our own rows use ``flow:STEP:ITEM``.
     - ``tests/test_pending.py``, which fails where a ``flow:`` row's item is built and where a
       gate stands on the list without a 'tool:' reason
   * - DR8
     - A heavy-load ring outruns the slew axis. nor3_1 in the last load interval gives 3.2 to
       3.7 ns transitions, above the last index_1 of 2.5074 ns (``default_max_transition``), and
       OpenSTA extrapolates linearly, so G3 would judge an extrapolation (measured in the
       review).
     - high
     - ``jorocheck/table.py`` extrapolates linearly from the end interval, as OpenSTA does. The
       predictor refuses a ring with a lookup past either end of our axes, a slew past
       ``max_transition`` or a load past ``max_capacitance``, and the ring report names the
       kit's lookups past an axis end. Every slew of the heavy-load ring stays under 0.8 ns. The
       closed ring also refuses a ring net that stops more than 1% short of a rail, which the
       first heavy-load ring did in a development run (0.08 to 0.99 V on buf_8's 1.6 pF net,
       OpenSTA 11% long).
     - ``tests/test_table.py`` for the extrapolation, ``tests/test_ring_predict.py`` (a load
       and a slew just past each end, ``max_transition`` and ``max_capacitance`` just past and
       just inside), ``tests/test_ring_sim.py`` for the swing, and the ``heavy_load`` ring in
       every run
   * - DR9
     - ``three_state_disable`` is never checked on its own. A writer that puts the 1->Z
       measurement into ``cell_rise`` passes G2, which uses the same deck, and passes signoff,
       which lists three_state_disable among the entry types it does not simulate.
     - high
     - Our disable tables follow our own definition (a 10 kOhm pull, Method: the measurements
       as built, "Three-state arcs"). Two separately written one-point decks check each disable
       table at two grid points within G2's bar, and the same comparison with the edges swapped
       must miss it, as the 0 to Z and 1 to Z delays differ by 13 ps at the first point (71.6
       and 58.3 ps at typ in run J of the README). The findings report says signoff does not simulate disable arcs.
     - ``tests/test_disable_second_sim.py``
   * - DR10
     - Six corners do not fit 60 minutes on 2 cores. About 3,300 points a corner at 0.35 to
       0.45 core-s each give 117 to 150 core-minutes for six corners, or 75 to 95 minutes on 2
       cores with signoff, rings and the F4 rebuild (cost per deck measured in the review,
       count reasoned).
     - medium
     - All points of one side state run in one ngspice process (``alter``, at most 40 points a
       deck), refinement is a design step of at most four rounds (DR26), the README gives
       core-seconds from a named run, and corners join CI one at a time with their count. The first fix allowed 90
       minutes and was amended by DR10a.
     - Run J of the README (876 core-s for the six cells at typ_1p20V_25C). The five other
       corners stand as ``jorocheck:liberty:CORNER/present``.
   * - DR10a
     - The first fix of DR10 allowed CI 90 minutes on 2 cores where the specification allows
       60. At 0.10 to 0.29 core-s a transient and 518 transients a side state with refinement
       (3,168 of the first two cells' 4,144 transients spent on centre checks), six corners
       need about 242 core-minutes, or 135 minutes on 2 cores (measured for the amendment).
     - medium
     - The refinement is a design step (``jorocheck refine``, 2,094 core-s for six cells in run
       K of the README) whose grid is committed, and CI simulates that grid and the unseen
       points only, 876 core-s for six cells at typ_1p20V_25C (run J). Six corners would be
       about 44 minutes on 2 cores, an estimate from that count. Cheaper decks at equal
       answers (section 4.5, step control) are not built.
     - Runs J and K of the README. Pending row ``flow:runs:step_control``.
   * - DR11
     - Fault builds in signoff's copy redo the characterisation. Decks that ``.include`` a
       project path get new cache keys in the copy, about 25 core-minutes a fault at one corner,
       and an absolute path can write into the real build folder.
     - medium
     - Decks are self-contained (cell subckt inline, no project path), and the runner refuses a
       deck that holds the build path. F3 rewrites only the Liberty and F4 re-runs only
       nor3_1's decks.
     - ``tests/test_dr11_copy.py`` (a copy at another path takes every deck from the cache) and
       ``tests/test_spice_run.py::test_dr11_one_key_from_two_project_paths``
   * - R2-1
     - G4's bound grows with our own error. Our leakage of sg13g2_nor3_1 at typ_1p20V_25C (run J
       of the README) spans 65.3 to 125.0 pW over its states, mean 90.1 pW against the kit's
       95.1 pW. A bound from our spread (59.7 pW) passes our leakage doubled (mean 180 pW,
       spread 119 pW, 85 pW from the kit), so a scale error of 2 would pass G4.
     - high
     - G4 holds each cell's written leakage, every state and the mean, within 5% of a separately
       written simulation of the same netlist and models (one operating point a state, its own
       deck text), fixed and not derived from the spread. In run V of the README the worst state
       is 0.0004% off. A resistor fixture through the same deck code gives V squared over R
       within 0.1%.
     - ``tests/test_built_g4.py``, ``tests/test_g4.py``
   * - R2-2
     - Shipped ``three_state_disable`` tables would be judged against a pull of our choosing.
       ebufn_2 at typ with A high, TE_B rising in 31 ps and 0.1 pF on Z pulled to ground reaches
       half its starting level in 81 ps through 1 kOhm (Z only reaches 0.21 V before release)
       and in 750 ps through 10 kOhm, so the figure follows our resistor by a factor of 9 and an
       error against the kit's table has no meaning (run in the second review).
     - high
     - The shipped disable tables are listed apart as not comparable, with no error and no
       direction, and kept out of every median, histogram and worst-arc list.
     - ``tests/test_findings_handcalc.py``, the three-state case, ``tests/test_findings_report.py``
       (the histogram counts), and ``tests/test_built.py``
   * - DR12
     - F2 has nothing to damage. All six kit corners declare ``capacitive_load_unit (1,pf)`` and
       the contest's net loads are in pF, so a reader that takes fF as pF changes no value. On a
       ``.cap`` file in fF it makes a 4.2 fF net 4.2 pF, which is rejected as an error rather
       than found.
     - high
     - Our Liberty is written in ``(1,ff)``, and the findings compare each shipped pin capacitance
       with ours as read back from our Liberty. F2 is a patch under ``tests/faults/`` whose own
       check (``jorocheck watch --pins``) fails naming each pin that went out of tolerance, and
       the move of ebufn_2's Z ``fall_capacitance``, out of tolerance already in a clean run,
       against the regression record. In signoff's faults check of run V every input pin reads
       about -99.9%. OpenSTA takes ``set_load`` in the unit of the first Liberty it reads, so the ring
       driver passes loads in the Liberty's own unit, and the ring periods of run V equal run S's.
     - ``tests/test_findings_report.py`` (the watch), ``tests/test_three_state.py`` (the unit
       written and read back), ``tests/test_ebufn_load_convention.py``, and ``signoff run``'s
       faults check in ``.ci/run``
   * - DR13
     - ebufn_2's external load taken from our own Z capacitance goes negative or moves the
       finding. Z with TE_B high measured 4.51 fF with A low and 5.72 / 5.31 fF rise / fall
       with A high. The kit's first rise index of 5.499 fF then gives -0.22 fF with A high, and
       with A low the first fall point runs at 3.89 fF against the kit's 1.00 fF, a 10%
       optimistic error made by the convention alone (measured in the review).
     - high
     - We simulate at the kit's own external load (index - kit capacitance for the edge,
       rounded to the kit's six digits, so 0.001 pF first), write our index as that load plus
       our capacitance for the edge, compare at equal external load, and measure Z with TE_B
       high at both levels of A. The kit's Z ``fall_capacitance`` is a finding in the report's
       pin capacitance table.
     - ``tests/test_three_state.py``, ``tests/test_pincap_three_state.py`` (Z against a fixture
       of known capacitors)
   * - DR14
     - A committed grid keyed by pin cannot hold ebufn_2. Its A->Z rise index runs 0.0054993,
       0.0512993, ... and its fall index 0.00840361, 0.0542036, ..., every column 2.904 fF apart,
       so one entry would run the 49 fall points on the rise axis.
     - high
     - Grid entries are keyed by table (cell, output, related pin, timing_type, when, edge) in
       ``grids/CORNER.toml``. Their load axis is the external load, on which ebufn_2's rise and
       fall tables agree, and our index_2 adds our Z capacitance for the edge.
     - ``tests/test_grid.py``, ``tests/test_committed_grid.py`` (every kit index inside ours)
   * - DR15
     - CI refines when a grid is missing. If ``jorocheck run`` refines a corner with no
       committed grid, one new corner costs 22 x 518 x 0.2 = 2,279 core-s, or 19 minutes on 2
       cores, and all six about 121 minutes.
     - medium
     - ``jorocheck run`` never refines. A missing file or entry, or a garbled or non-increasing
       index, is an error naming the table and corner, and the file records its run and the
       hashes of the deck templates and models its decks are made from. A hash that no longer
       matches stops ``jorocheck run`` before any deck. ``jorocheck refine`` is the design step
       that writes it.
     - ``tests/test_committed_grid.py`` (a missing entry fails and runs no deck, a changed,
       garbled or missing hash stops the run),
       ``tests/test_grid.py``
   * - DR16
     - G4's fixed factor of 1.5 cannot see two leakage states swapped. ebufn_2 at typ draws
       320.5 pW in state !A&!TE_B and 277.2 pW in A&!TE_B. A writer that swaps their ``when``
       labels is 1.156 times off the second simulation, inside 1.5 and inside signoff's 1.35,
       while the mean is unchanged and the class bound (191 pW) passes (measured in the review).
     - high
     - Every state must lie within 5% of a separately written simulation of the same netlist and
       models, matched by evaluating each written ``when``, so two swapped labels miss (on run
       V's figures the swap is -13.5% and +15.6% off). States closer than 5% to another state of
       the cell are listed in the findings report as not told apart.
     - ``tests/test_built_g4.py`` (the swap on the built Liberty), ``tests/test_g4.py``
   * - DR17
     - A fast-corner ring stage can present a slew below the table's first index. buf_8 driving
       about 12 fF at fast_1p65V_m40C gives about 12 ps, under index_1's 18.6 ps (from the
       kit's tables, not simulated), so the next lookup extrapolates downward, and the plan
       rejected only slews above the axis.
     - high
     - The predictor refuses slews outside our axis at either end, and the ring report names the
       kit's extrapolated lookups. At typ_1p20V_25C, ``mixed6`` with 10 fF on buf_8's net gave
       17.5 ps in a development run, under our first 18.6 ps, and was refused, so the net carries
       20 fF (21 ps). Our
       index_1 does not reach below the kit's yet, which the fast corners will need.
     - ``tests/test_ring_predict.py`` (a slew just under index_1's first point). Pending row
       ``flow:grid:low_slews`` for the lower index_1.
   * - DR18
     - Yosys cannot map with both Liberties as planned. ``abc -liberty OURS -liberty KIT`` aborts
       in ``Abc_SclHashCells`` (status 6), because both define the six cell names. ``abc
       -dont_use`` on the kit's six matches by name and removes ours too, so the mapping held
       mux2_2, a21o_1, nor2b_1 and none of ours. Only an edited copy of the kit's Liberty worked,
       and editing the kit's Liberty is out of scope (fourth review).
     - medium
     - ABC maps with the kit's Liberty and ``-dont_use`` on the kit's other drive strengths of
       our six functions, each named by its own name. Yosys reads ours with ``read_liberty
       -lib``, and OpenSTA reads ours first, which links the six names to ours. Each used cell's
       function is compared with ours, and no copy of the kit's Liberty is written.
     - Not built. The Yosys step (issue 17), pending row ``flow:synth:counter``.
   * - DR19
     - The driver waveform as the plan worded it cannot be read. OpenSTA takes the values of a
       ``normalized_driver_waveform`` table as absolute times at each slew and does no scaling,
       so the unit shape written as the table gives a 3.896 ns edge at an 80 ps slew, with its
       last PWL point before the one before it. Our reader stops on the template ("table
       variable 'normalized_voltage' is not read"), so the read-back, the predictor and G2 would
       stop. The hand calculation of ``tests/test_handcalc_delay.py`` is a ramp into an RC
       (fourth review).
     - high
     - The table gets index_1 = our input_net_transition and index_2 = normalized_voltage, and
       its values are the shape times the slew in ``time_unit``. The reader accepts that
       template, a read-back test compares it with the PWL that ``write_path_spice`` writes, and
       the hand calculation becomes a PWL into an RC.
     - Built. ``waveforms/driver.toml`` is generated by ``jorocheck waveform`` from our run of the
       kit's buf_1, and every delay, transition, pin-capacitance, enable and disable deck drives
       it (``tests/test_input_edge.py`` fails on a straight ramp). Our Liberty carries it with
       that template, and ``tests/test_liberty_driver_waveform.py`` reads it back through the PWL
       that ``write_path_spice`` writes, rising and falling, at three slews. The hand
       calculation of ``tests/test_handcalc_delay.py`` is the shape into an RC, a sum of ramp
       responses, within 1e-3 of the deck. signoff's ``[models] waveform`` holds the same points
       (``tests/test_signoff_waveform.py``).
   * - DR20
     - A direction taken from the sign of a near-zero median flips with noise. At typ 21 of 92
       tables have a signed median under 0.5%, and xnor2_1 B->Y ``cell_fall`` has a median of
       +0.011%, a median \|error\| of 4.7% and a worst point of -42.0%. A regression record that
       fails on a changed direction would then fail CI on a 0.02% shift (fourth review).
     - medium
     - A table's direction is given only where the signed median is at least 1% and two thirds
       of its points share its sign, and is "mixed" otherwise. The regression record and the
       out-of-tolerance list use it, and the record compares a direction only where both runs
       give one. Every table of the findings report ranks by median \|error\| and prints the
       median's direction, with the worst point and its own sign beside it.
     - ``tests/test_findings_report.py`` (a direction that flips inside 3 points, a change
       against "mixed"), ``tests/test_report.py`` (the floor and the share just past and just
       short of each limit, a median and worst point of opposite signs, rankings in both
       orders)
   * - DR21
     - The open chain's check of its side sources refuses every deck. Every deck of nor3_5 and
       mixed6 holds ``v1 u0/B 0 0.000`` (the enable pin) and the load copy's ``u0_load/B`` and
       ``u0_load/C``, which TIE does not list, so the timed-path gate would run on no ring
       (fourth review).
     - high
     - The expected levels are those of TIE, the enable pin at its running level, and the enable
       stage's levels for the load copy under its own name.
     - Not built. The open chain (issue 16), pending row ``flow:pathsim:open_chain``.
   * - DR22
     - A citation the machine cannot show. The plan said kit revisions 0.0.2 and 0.0.4 shipped a
       ``normalized_driver_waveform``. The release notes here do not say so, and no shipped
       Liberty holds one (fourth review).
     - low
     - Cite only the Rev0.1.0 sentence of the release notes, in full: "re-characterized with
       updated QRC tech file and 'buf_1' active driver setting for all input pins". The project
       cites no kit revision today.
     - Built. The method page and the architecture cite that sentence alone
       ("Method: the measurements as built", Input edge).
   * - DR26
     - Capped at 9 points an axis, refinement left centres past G2's bar, which the seeded points
       missed (ebufn_2 enable ``cell_rise`` 13 times it).
     - high
     - Geometric centres too, four rounds, no cap, review points fixed in G2.
     - ``tests/test_plan.py``, ``tests/test_fixed_points.py``
