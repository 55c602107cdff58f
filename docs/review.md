# The project's review table

Each finding of the design review of the plan (DR1 to DR11), and each case of the second review that
held, with the test or run that shows its fix here, or the later step that will carry it and its row
in `signoff/pending`. Tests are named by file and function; "run" means `make test` in `.ci/run`.

## Design review of the plan

| id | finding | shown here by | state |
|---|---|---|---|
| DR1 | our kit median was required to agree with signoff's | G1 is signoff's `reference` figure alone (SIGNOFF in `.ci/run`); our findings keep their own definition (Method, "Findings"), checked against a hand calculation in `tests/test_findings_handcalc.py`; `findings.md` prints both | fixed |
| DR2 | write_path_spice leaves out the wire loads | not built: the open-chain deck and its test that every net's load is in it | `flow:pathsim:open_chain` |
| DR3 | Yosys cannot map the counter to the six cells | not built: the counter is mapped to the kit's whole library | `flow:synth:counter` |
| DR4 | ebufn_2's load axis includes Z's own capacitance | not built: ebufn_2 is characterised at external load = index - Z's capacitance, with a 'tool:' row if signoff's arcs deck disagrees | `jorocheck:liberty:sg13g2_ebufn_2/typ_1p20V_25C/present` |
| DR5 | ngspice runs two OpenMP threads by default | every deck template sets `set num_threads=1`; `tests/test_spice_run.py::test_dr5_two_runs_at_once_each_use_one_core` (two decks at once, CPU within 25% of wall) and `::test_dr5_without_num_threads_ngspice_uses_two_threads` (the quirk itself) | fixed |
| DR6 | windows scaled by the expected delay; both edges in one transient | each point and edge is its own transient from its own DC point; window = whole ramp + 4 x (delay + transition) from the kit, a settle measure, at most two doublings; `tests/test_dr6_window.py` runs both grid corners | fixed |
| DR7 | own pending rows keyed with the configuration's name stop signoff | own rows use `flow:STEP:ITEM`; `tests/test_pending.py` fails where a `flow:` row's item is built and where a gate stands on the list without 'tool:' | fixed |
| DR8 | a heavy-load ring outruns the slew axis | `jorocheck/table.py` extrapolates linearly from the end interval as OpenSTA does, tested just past each end of each axis in `tests/test_table.py`; the ring's limits check is not built | `flow:ring:predict`, `flow:rings:heavy_load` |
| DR9 | three_state_disable is never checked independently | not built: a separately written one-point deck per disable table, and a test that swaps the two edges | `jorocheck:liberty:sg13g2_ebufn_2/typ_1p20V_25C/present`, `flow:report:three_state_disable` |
| DR10 | six corners do not fit 60 minutes on 2 cores | all points of one side state in one ngspice process (`alter`, 40 runs a deck), at most 9 points per axis; core-seconds in the README from a named run; corners join CI one at a time | typ_1p20V_25C built; five corners listed |
| DR11 | fault builds in signoff's copy redo the characterisation | decks self-contained (subckt inline, no project path; the runner refuses a deck holding the build path); `tests/test_dr11_copy.py` rebuilds in a copy at another path with every deck from the cache; `tests/test_spice_run.py::test_dr11_one_key_from_two_project_paths`; F3 rewrites only the Liberty, F4 re-runs only nor3_1's decks | fixed |

## Second review of the plan

Two cases were found by reading the plan; each was run at one corner and held.

| case | what was run | finding | state |
|---|---|---|---|
| G4's bound grows with our own error | our leakage at typ_1p20V_25C (runs A and B of the README): sg13g2_nor3_1's states span 65.3 to 125.0 pW, mean 90.1 pW, kit 95.1 pW | a bound from our own spread (59.7 pW) passes our leakage doubled (mean 180 pW, spread 119 pW, 85 pW from the kit): a factor-2 scale error would pass G4 | not built: G4 will also hold each cell's written leakage within a fixed factor under 2 of a separate simulation or hand calculation (Method, "Not built yet"); today `tests/test_handcalc_leakage.py` checks the power, its unit and the average over states through the writer against resistors; `flow:leakage:classes` |
| shipped three_state_disable tables judged against a pull we choose | sg13g2_ebufn_2 at typ, A high, TE_B rising in 31 ps, 0.1 pF on Z, pulled to ground: time to half the starting level 81 ps through 1 kOhm (Z only reaches 0.21 V before release) and 750 ps through 10 kOhm | the disable figure follows our resistor by a factor of 9, so an error against the kit's table would have no meaning | not built: disable tables are to be listed apart as not comparable, out of every median, histogram and worst-arc list (Method, "Not built yet"); `flow:report:three_state_disable` |
