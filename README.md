# jorocheck

Do the shipped IHP SG13G2 `sg13g2_stdcell` timing tables predict what ngspice says the cells do,
and, where they don't, which arc is wrong, in which direction and by how much?

jorocheck characterises the cells itself in ngspice on the kit's own SPICE netlists and models,
driving every input with the output edge of the kit's buf_1, as the kit's own tables were made,
writes its own Liberty from those runs, and compares each shipped delay and transition table with
its runs at the kit's grid points. It then times ring oscillators built from those cells three
ways: closed, at transistor level in ngspice, and as summed stage delays from our Liberty and from
the kit's in OpenSTA. Built today are the six cells of the specification at `typ_1p20V_25C` (1 of
the 6 corners):

| cell | arcs |
|---|---|
| `sg13g2_nor3_1` | A, B, C to Y, negative_unate |
| `sg13g2_a21oi_1` | A1, A2 to Y; B1 to Y in three `when` groups and one without |
| `sg13g2_xnor2_1` | A, B to Y, each in two `when` groups (positive_unate, negative_unate) and a non_unate group |
| `sg13g2_mux2_1` | A0, A1 to X positive_unate; S to X in two `when` groups and a non_unate group |
| `sg13g2_ebufn_2` | A to Z; TE_B to Z `three_state_enable` and `three_state_disable`; Z's own capacitance |
| `sg13g2_buf_8` | A to X, loads to 2.4 pF |

and six rings at that corner, described in `rings/`:

| ring | stages |
|---|---|
| `nor3_5` | five nor3_1 through A |
| `a21oi_5` | five a21oi_1 through A1 |
| `a21oi_b1` | five a21oi_1 through B1, in the three `when` states of B1 |
| `mux2_s` | nor3_1 and four mux2_1 through S |
| `mixed6` | all six cells, three of them inverting |
| `heavy_load` | five nor3_1 and buf_8 driving 1.5 pF (its last load interval) |

The specification asks for these six cells at each of the kit's six corners, with limits of 5% or
2 ps for our tables against ngspice and 25% for the shipped tables' median error. Everything of it
that is not built yet stands in `signoff/pending`, which CI prints.

## The two commands

    make run      # the flow for the built corners: characterise, history, lib, findings, rings (199 s)
    make test     # unit tests, `jorocheck run`, then the tests that read its results (182 s, run AM)

The times are wall times on a fresh clone with an empty deck cache, on this machine's 8 cores
(runs AE and AK below). Both set up `.venv` first: the venv is made and the project installed with its
test extras whenever `.venv` is missing or `pyproject.toml` has changed.

`jorocheck run` simulates the committed grid, `grids/CORNER.toml`, and the unseen points of G2,
seeded and fixed, and never refines the grid. The fixed points are the failing points of reviews
(`tests/cases/g2/CORNER.toml`) and any centre that refinement left past G2's bar (`[[miss]]` in the
grid file). `make refine` (`jorocheck refine`) is the design step that refines the grid and writes
the file, which is then committed. It probes each interval at its centre, and at its geometric
centre as well where the interval's end is more than twice its start, and each grid cell at the
combinations. Wherever a probe passes 80% of G2's bar it adds a point there, for at most four
rounds with no limit on an axis. A missing or garbled
entry stops `run` with the table and corner named, and so does a deck template or model file
whose hash no longer matches the one the grid file records.

Every characterisation deck drives its input with one normalised shape, `waveforms/driver.toml`,
taken from our own ngspice run of the kit's `sg13g2_buf_1` and scaled to each table's slew; a
falling edge is the rising one mirrored. `jorocheck waveform` is the design step that writes it
(the grid hashes it, so a new shape needs `make refine` after it), and `jorocheck waveform --study`
prints how buf_1's own edge at each slew, and the input edge of ring a21oi_5's stage u1, differ
from it. Our Liberty carries the shape as `normalized_driver_waveform`, and signoff as `[models]
waveform`.

`jorocheck run` writes `build/char/CORNER/` (the characterisation records, the G2 points and the
edge history, each ring arc's delay from DC against after the opposite edge),
`build/lib/CORNER/jorocheck_CORNER.lib` (our Liberty, in ns, fF and pW), the findings under
`build/report/CORNER/`, and `rings.md` and `rings.json` beside them, each ring's period closed in
ngspice beside the periods predicted from our Liberty and the kit's, with the error, its direction
and the stage furthest off, with `history.md` beside them. Each step can run alone
(`jorocheck characterise|history|lib|findings|rings`)
and reads the previous step's files under `build/`. `characterise --cells` merges its cells into
the corner's records where they were made with the same decks, models and code, and refuses
otherwise.

`findings.md` opens with the shipped tables and pin capacitances that are out of tolerance and
the largest medians, then gives one row a table, ranked by median |error|, with the direction of
the median and the worst point beside it. `tables.csv` holds those rows. `findings.csv` (every
point), `findings.json` (every figure) and two error histograms (`histogram_delay.png`,
`histogram_transition.png`) stay in the build. The report also holds the non-monotonic rows and
columns of the kit's tables and ours, every `timing_sense` that disagrees with its function, and
leakage per cell and state with each ring's sum.

`make report` runs `jorocheck findings --signoff`, which writes `findings.md` again with signoff's
own median figure (G1) beside ours. It needs `make run` and then `signoff run
signoff/jorocheck.toml`, whose `build/signoff/jorocheck/report.json` it reads.

The gates G1 to G4, the regression record and the planted faults F1 to F4 are defined in one
table in "Method: the measurements as built" (`doc/method.md`, Gates and faults). G2, G3, G4 and
the record fail `make test` when missed.

Progress goes to stderr (`-q` silences it), counted in transients (one table point, input edge and
side state). An error ends in one line that names its cause and the file or place, with a non-zero
exit (`--debug` prints the traceback). One jorocheck command runs in a build folder at a time, and
a second one refuses, naming the first. A run ended by SIGTERM or SIGINT ends its ngspice runs
first, and SIGTERM prints a line saying so. The worker folders of a run that was killed outright
are removed by the next run. Each run has a unique id (UTC to the second, the process id and a
count, then the commit), which every record, the opening comment of our Liberty and each report name.

`.ci/run` installs the Debian packages it uses, runs `make test` from a clean clone with an empty
HOME, then `signoff run` and `make report`, and prints the pending list.

## What it needs
- ngspice, OpenSTA (`sta`) and Yosys on PATH, and the ihp-sg13g2 kit under `$PDK_ROOT`.
- Python 3.11 with `venv`. The Makefile installs liberty-parser, numpy, jinja2, matplotlib and pytest.
- `signoff`, the machine's sign-off command. `signoff run signoff/jorocheck.toml` judges our
  Liberty against fresh ngspice runs, OpenSTA and Yosys. Its last line is the verdict, and only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
  `signoff/pending`. Five of those rows start with 'tool:', one for each item of signoff's arcs
  check that misses on ebufn_2's Z (A->Z and the enable). signoff's arcs deck places the whole
  index_2 on Z as an external load, while the index holds Z's own capacitance, which OpenSTA adds
  to the net. At each item `tests/test_signoff_tool_rows.py` runs our deck with the whole index on
  Z, which gives signoff's figure, and with the index less Z's capacitance, which gives our table,
  both within G2's bar. `tests/test_ebufn_load_convention.py` shows OpenSTA's side, and G2 stands
  in as well.
- The planted faults F1 to F4 are patches under `tests/faults/`, listed in
  `signoff/jorocheck.toml`. signoff plants each in a copy of the project, and its `faults` check
  requires each to be caught.

## Sample findings
- At typ_1p20V_25C two shipped figures are out of tolerance (past the specification's 25%), both of
  ebufn_2. Its `three_state_enable` `cell_fall` is pessimistic by a median of +51.7% (+0.90 ns at
  0.6 pF), while its combinational A->Z `cell_fall` has a median of +3.5%. Its Z
  `fall_capacitance` is 7.40 fF, where we measure 5.04 fF with the driver off (the mean of its two
  A levels), so the kit's figure is 46.8% above ours and the kit's fall tables of Z add 2.4 fF more
  to each external load than ours do.
- Within tolerance, the kit's `cell_fall` of `sg13g2_buf_8` A->X is the most pessimistic table, a
  median of +7.3% over its 49 points and +14.1% (+7.8 ps) at input_net_transition 18.6 ps and
  1 fF. Over all 4508 points our median |error| is 1.0%. With a straight input ramp it was 2.2%,
  and the kit's fall tables then looked 2 to 3% pessimistic against ours.
- The kit's leakage lies above ours in each of the 34 input states of the six cells, by 0.4% to
  10.3%, and its `cell_leakage_power` by 4.1% (a21oi_1) to 5.5% (nor3_1). Each cell is well within
  its G4 class bound (the closest is mux2_1, 12.1 pW against a bound of 54.2 pW).
- No `timing_sense` disagrees with its function, in the kit's Liberty or in ours. The kit's delay
  and transition tables of the six cells have no non-monotonic row or column. Ours have eight past
  the floor, all in ebufn_2's `three_state_enable` `cell_rise`, whose columns rise and then fall
  as TE_B's slew grows (at 6.09 fF from 70.8 ps down to -141.4 ps at 2.5 ns), because the driver
  starts to conduct before TE_B reaches its midpoint.
- Timed from the kit's Liberty, the ring `a21oi_b1` (through B1's `when` groups) runs 6.2% fast
  against the closed ring (730.1 against 778.7 ps), optimistic, and its stage u2 contributes most
  (-11.4 ps). Each stage's fall delay from the kit's tables is 7 to 8 ps short of the closed ring's.
  From our Liberty the same ring runs 7.4% slow (836.7 ps), pessimistic, with each fall delay 2.2
  to 3.5 ps long and each rise delay 7.4 to 10.1 ps long. Every ring from our Liberty is
  pessimistic (+2.7 to +7.4%), where with a straight input ramp every one was optimistic (-0.5 to
  -5.1%). Part of the rise excess is the edge history of the floating node between a21oi_1's and
  nor3_1's series PMOS, which our tables, made from DC, do not carry ("Method: the measurements as
  built", Input edge and Edge history).

The findings and ring findings come from run AJ below and stand in the committed findings, ring
and edge-history reports at typ_1p20V_25C. The kit's figures (the kit's periods and leakage) are
those of runs S, V and X too.

## Figures
Each figure comes from the run it names. The definitions behind them are in "Method: the
measurements as built".

Run J is `.ci/run` on a clean clone of commit c064892db9 with an empty HOME, on this machine
(8 cores), 2026-12-19T22:56Z. Its id is in `build/run.json` and at the head of each file it wrote,
and the committed Liberty and findings report were run J's until run V. Run K is `jorocheck refine` in the same
clone right after it, with an empty deck cache (`JOROCHECK_CACHE` in a new folder), at 23:00Z. Its
grid file equals the one committed before it apart from the run it names. Run N is `.ci/run` on a clean clone of commit 7e4abe4 at 23:12Z, and run O
`make test` again in that clone after removing `.venv` and `build/`, at 23:19Z. Run R is `.ci/run`
on a clean clone of commit 3479afb054 with an empty HOME, 2026-12-19T23:59Z, the first with the
rings, and run S the same on commit b291b9e236 at 2026-12-20T00:33Z, with each net's load taken per
edge. Run V is `.ci/run` on a clean clone of commit 47edda60cd with an empty HOME, on this
machine (8 cores), 2026-12-20T03:16Z, the first with the findings complete and our Liberty in fF.
The regression record `tests/expected/findings_typ_1p20V_25C.csv` is run V's. Run X is `.ci/run`
on a clean clone of commit 9e37dbf261 with an empty HOME, on this machine (8 cores),
2026-12-20T04:48Z, the first with the findings report ranked by median and the ring package
rebuilt. The committed Liberty, findings report with its `tables.csv`, and ring report are run
X's (`tables.csv` written again by `jorocheck findings` in run X's clone at commit 43c52a6, whose
first line names its generator), and its built tests held the findings to run V's record. Run Y is `make run` on a fresh clone
of commit bdc7cd0 with an empty HOME and an empty deck cache, at 04:57Z. Run Z is `make refine` on
a clean clone of the same commit with an empty deck cache, at 05:02Z. Its grid file has every
point of run K's and hashes only the templates and models that grid decks use. It was the
committed grid until run AB.

Runs AA to AE are those of the driver shape. Run AA is `.ci/run` on a clean clone of commit
81faa0b with an empty HOME (the last with a straight input ramp), at 2026-12-20T05:26Z. Run AB is
`jorocheck refine --jobs 6` in the working clone at commit f556aa6 (the first driver shape), at
05:31Z, on 8 cores shared with run AA; every transient deck was fresh, and its grid was the
committed one until run AI. Run AC is `.ci/run` on a clean clone of commit baee8b6
with an empty HOME, at 06:07Z, followed in its clone by `jorocheck findings --record`, `signoff
run` and `jorocheck findings --signoff`. Its `make test` stopped only at the regression record of
run V, which the shape had moved, and the record is now run AC's. Run AD is `.ci/run` on a clean clone of commit
f5940c7 with an empty HOME, at 06:18Z. Its built tests held the findings to run AC's record, and
signoff's rebuilt check found its Liberty equal to the committed one. Run AE is `make run` on a
fresh clone of commit 0bc3a03 with an empty HOME and an empty deck cache, at 06:27Z.

Runs AI to AK are those of the refined grid. Run AI is `jorocheck refine --jobs 8` on a clean clone
of commit b58b83b, at 15:50Z, with every deck fresh, and the committed `grids/typ_1p20V_25C.toml`
is run AI's. Run AJ is `.ci/run` on a clean clone of commit 7d2d590 with an empty HOME, at 15:57Z,
followed in its clone by `signoff run` with the five 'tool:' rows of `signoff/pending` and `jorocheck
findings --signoff`. Its `make test` stopped only at the method page's closed-ring fall-transition
figures, which the grid had moved. The committed Liberty, the findings, ring and edge-history
reports and `tables.csv` are run AJ's. Its comparisons with the kit equal run AC's, because they are
made at the kit's own grid points, which every grid holds; its non-monotonic rows and columns of
our tables are those of the refined grid. Run AM is `.ci/run` on a clean clone of commit
88a7e72 with an empty HOME, on 2026-12-20 at 16:52Z. signoff's rebuilt check found its Liberty
equal to the committed one, and its verdict was SIGNOFF OPEN.

| figure | value | run |
|---|---|---|
| core-seconds of `jorocheck run` inside `make test`, six cells at typ_1p20V_25C, every deck fresh | 876 core-s (126 s wall on 8 cores): grid 708, unseen points 141, pin capacitance and leakage 27 | J |
| transients of that run (point x input edge x side state) | 2786 on the committed grid, 528 at the unseen points | J |
| cost per transient | 0.26 core-s | J |
| `.ci/run` from `make test` on, venv and install included | 343 s | J |
| tests | 479 unit tests and 22 built tests passed | J |
| our median \|error\| of the shipped tables, 4508 points (disable tables apart) | 2.2% | J |
| signoff's G1 figure `kit_median_error_typ_1p20V_25C_plain_pct` (defined otherwise, Design review table, DR1) | 2.3% | J |
| the whole `make test`, cold (no `.venv`, no `build/`): user and system time of make and its children | 803 core-s (197 s wall on 8 cores), of which `jorocheck run` 666 core-s | O |
| `jorocheck run` of the same decks in three runs: the spread on this machine | 876, 883 and 666 core-s | J, N, O |
| `jorocheck refine`, the design step, six cells, every deck fresh | 2094 core-s (299 s wall on 8 cores) | K |
| core-seconds of `jorocheck run`, every deck fresh: characterisation, then the six rings (ngspice and OpenSTA) | 697 and 67 core-s | R |
| the same | 885 and 101 core-s | S |
| `.ci/run` from `make test` on, venv and install included | 293 s | R |
| the same | 378 s | S |
| tests | 701 unit tests and 37 built tests passed | S |
| transients of the refinement | 2156 on grids, 7632 centre checks, 528 unseen points | K |
| core-seconds of `jorocheck run`, every deck fresh: characterisation, then the six rings | 856 (124 s wall on 8 cores) and 96 core-s | V |
| tests | 818 unit tests and 51 built tests passed | V |
| signoff's faults check, six entries (F1 to F4, F3 and F4 twice) | 6 of 6 caught, 83 s wall | V |
| `.ci/run` from `make test` on, venv and install included | 469 s (1665 core-s of user and system time for the whole `.ci/run`) | V |
| G4's second simulation of the 34 states: the worst state of our Liberty against it | +0.0004% (xnor2_1 !A&!B), 8.7 core-s | V |
| core-seconds of `jorocheck run`, every deck fresh: characterisation, then the six rings | 753 (109 s wall on 8 cores) and 93 core-s | X |
| tests | 923 unit tests and 52 built tests passed | X |
| `make test` on a fresh clone, venv and install included, every deck fresh | 365 s wall on 8 cores | X |
| signoff's faults check, six entries | 6 of 6 caught, 78 s wall | X |
| `.ci/run` from `make test` on, venv and install included | 455 s | X |
| `jorocheck refine`, the design step, six cells, every deck fresh | 2263 core-s (315 s wall on 8 cores); 2156 transients on grids, 7632 centre checks, 528 unseen points | Z |
| `make run` on a fresh clone, venv and install included, every deck fresh | 215 s wall on 8 cores (984 core-s of user and system time), of which the characterisation 818 core-s (118 s wall) and the rings 98 core-s | Y |
| `jorocheck refine` with the driver shape, six cells, every transient deck fresh | 2515 core-s (571 s wall on 8 cores shared with run AA); 2156 transients on grids, 7428 centre checks, 528 unseen points | AB |
| `jorocheck waveform`, the driver shape from buf_1 (a sweep of 25 loads, then the shape's own run) | 7 s wall, one thread a deck | AB |
| core-seconds of `jorocheck run`, every deck fresh: characterisation, edge history, then the six rings | 665 (96 s wall on 8 cores), 16 and 72 core-s | AC |
| tests | 1130 unit tests passed; 54 of 55 built tests, the one left being run V's regression record | AC |
| our median \|error\| of the shipped tables, 4508 points (disable tables apart) | 1.0% (2.2% with the ramp, run AA) | AC |
| signoff's G1 figure `kit_median_error_typ_1p20V_25C_plain_pct` | 1.3% (2.3% with the ramp, run AA) | AC |
| signoff's faults check, six entries | 6 of 6 caught, 68 s wall | AC |
| core-seconds of `jorocheck run`, every deck fresh: characterisation, edge history, then the six rings | 686 (99 s wall on 8 cores), 14 and 88 core-s | AD |
| tests | 1130 unit tests and 55 built tests passed | AD |
| `make test` on a fresh clone, venv and install included, every deck fresh | 337 s wall on 8 cores | AD |
| signoff's faults check, six entries | 6 of 6 caught, 73 s wall | AD |
| `.ci/run` from `make test` on, venv and install included | 422 s | AD |
| `make run` on a fresh clone, venv and install included, every deck fresh | 199 s wall on 8 cores (931 core-s of user and system time), of which the characterisation 760 core-s (111 s wall), the edge history 17 and the rings 94 core-s | AE |
| `jorocheck refine` with the fixed points, geometric centres and a split past 80% of G2's bar, six cells, every deck fresh | 1463 core-s (197 s wall on 8 cores); 2156 transients on grids, 13602 centre checks, 545 unseen points | AI |
| core-seconds of `jorocheck run`, every deck fresh: characterisation, edge history, then the six rings | 380 (54 s wall on 8 cores), 7.7 and 41 core-s | AJ |
| transients of that run (point x input edge x side state) | 3206 on the committed grid, 545 at the unseen points, seeded and fixed | AJ |
| G2 | all 1176 table values passed, the worst at 0.56 of the bar | AJ |
| our median \|error\| of the shipped tables, 4508 points (disable tables apart) | 1.0% | AJ |
| signoff's G1 figure `kit_median_error_typ_1p20V_25C_plain_pct` | 1.5% | AJ |
| signoff's faults check, six entries | 6 of 6 caught, 42 s wall | AJ |
| tests | 1193 unit tests and 68 built tests passed | AM |
| `make test` on a fresh clone, venv and install included, every deck fresh | 182 s wall on 8 cores | AM |
| `.ci/run` from `make test` on, venv and install included | 215 s (744 core-s of user and system time for the whole `.ci/run`) | AM |
| signoff's faults check, six entries | 6 of 6 caught, 28 s wall | AM |

G2 in run AJ passed at every one of its 1176 table values, 24 of them at the twelve review
points. The table gives the worst point of each group of our Liberty (bar: 5% or 2 ps, whichever is
looser; the ratio is |error| over the bar; the load is the capacitor on the output, without Z's
own capacitance).

| arc | table | error | at input_net_transition, load | point | ratio |
|---|---|---|---|---|---:|
| sg13g2_nor3_1 A->Y | cell_fall | -2.25% (-5.24 ps) | 522.1 ps, 15.28 fF | seeded | 0.45 |
| sg13g2_nor3_1 B->Y | cell_fall | -2.25% (-4.63 ps) | 799.4 ps, 7.06 fF | seeded | 0.45 |
| sg13g2_nor3_1 C->Y | cell_fall | -2.76% (-4.77 ps) | 1761.0 ps, 2.96 fF | review | 0.55 |
| sg13g2_a21oi_1 A1->Y | cell_rise | -2.40% (-9.58 ps) | 1732.5 ps, 13.26 fF | seeded | 0.48 |
| sg13g2_a21oi_1 A2->Y | cell_rise | -1.90% (-6.46 ps) | 1751.5 ps, 7.47 fF | seeded | 0.38 |
| sg13g2_a21oi_1 B1->Y when (A1 * !A2) | cell_fall | -2.62% (-7.51 ps) | 1982.4 ps, 8.24 fF | seeded | 0.52 |
| sg13g2_a21oi_1 B1->Y when (!A1 * A2) | cell_fall | -2.74% (-7.73 ps) | 1982.4 ps, 8.24 fF | seeded | 0.55 |
| sg13g2_a21oi_1 B1->Y when (!A1 * !A2) | cell_fall | -2.60% (-7.44 ps) | 1982.4 ps, 8.24 fF | seeded | 0.52 |
| sg13g2_a21oi_1 B1->Y | cell_fall | -2.50% (-7.17 ps) | 1982.4 ps, 8.24 fF | seeded | 0.50 |
| sg13g2_xnor2_1 A->Y when B | cell_fall | -1.87% (-2.04 ps) | 73.1 ps, 2.47 fF | seeded | 0.37 |
| sg13g2_xnor2_1 A->Y | cell_fall | -1.87% (-2.04 ps) | 73.1 ps, 2.47 fF | seeded | 0.37 |
| sg13g2_xnor2_1 A->Y when !B | cell_fall | -2.06% (-1.64 ps) | 73.1 ps, 2.47 fF | seeded | 0.41 |
| sg13g2_xnor2_1 B->Y when A | cell_fall | -1.57% (-2.34 ps) | 55.5 ps, 14.63 fF | seeded | 0.31 |
| sg13g2_xnor2_1 B->Y | cell_rise | -1.94% (-17.16 ps) | 1859.4 ps, 46.61 fF | seeded | 0.39 |
| sg13g2_xnor2_1 B->Y when !A | cell_rise | -2.04% (-6.03 ps) | 2051.0 ps, 3.11 fF | seeded | 0.41 |
| sg13g2_mux2_1 A0->X | cell_rise | -2.78% (-10.37 ps) | 1761.0 ps, 8.84 fF | review | 0.56 |
| sg13g2_mux2_1 A1->X | rise_transition | -2.48% (-2.25 ps) | 1907.2 ps, 2.92 fF | seeded | 0.50 |
| sg13g2_mux2_1 S->X when (!A0 * A1) | cell_rise | -2.48% (-9.25 ps) | 1679.6 ps, 9.09 fF | seeded | 0.50 |
| sg13g2_mux2_1 S->X | cell_rise | -2.48% (-9.25 ps) | 1679.6 ps, 9.09 fF | seeded | 0.50 |
| sg13g2_mux2_1 S->X when (A0 * !A1) | cell_fall | -2.03% (-4.15 ps) | 52.3 ps, 16.80 fF | seeded | 0.41 |
| sg13g2_ebufn_2 A->Z | cell_rise | -2.80% (-2.41 ps) | 42.9 ps, 5.06 fF | seeded | 0.56 |
| sg13g2_ebufn_2 TE_B->Z three_state_disable | cell_fall | -4.98% (-1.09 ps) | 1996.4 ps, 15.09 fF | seeded | 0.55 |
| sg13g2_ebufn_2 TE_B->Z three_state_enable | cell_rise | -11.19% (-0.75 ps) | 2383.0 ps, 5.01 fF | review | 0.38 |
| sg13g2_buf_8 A->X | cell_fall | -1.52% (-1.37 ps) | 68.8 ps, 20.08 fF | seeded | 0.30 |

The refinement of run AI left no centre past G2's bar, so the grid file holds no `[[miss]]`.

The rings at typ_1p20V_25C, run AJ, with our Liberty of run AA (a straight input ramp, on the grid
of run Z) beside it.
Error = (predicted - closed ring) / closed ring, so a negative error is optimistic. The period of
the closed ring is the mean of 10 cycles after 5 skipped, and it and the kit's periods are the same
in both runs.

| ring | closed ring | ours (OpenSTA) | error | ours, ramp (AA) | error | kit (OpenSTA) | error |
|---|---|---|---|---|---|---|---|
| nor3_5 | 1193.8 ps | 1262.9 ps | +5.8% | 1175.9 ps | -1.5% | 1170.3 ps | -2.0% |
| a21oi_5 | 1072.3 ps | 1115.2 ps | +4.0% | 1017.4 ps | -5.1% | 1050.1 ps | -2.1% |
| a21oi_b1 | 778.7 ps | 836.7 ps | +7.4% | 748.5 ps | -3.9% | 730.1 ps | -6.2% |
| mux2_s | 1453.4 ps | 1497.6 ps | +3.0% | 1445.9 ps | -0.5% | 1435.5 ps | -1.2% |
| mixed6 | 1255.4 ps | 1327.3 ps | +5.7% | 1223.1 ps | -2.6% | 1270.9 ps | +1.2% |
| heavy_load | 6682.6 ps | 6862.3 ps | +2.7% | 6572.9 ps | -1.6% | 6808.1 ps | +1.9% |

The shaped edge does not predict the rings better: judged by the period alone, the ramp of run AA
predicts five of the six better. We keep the shape because the kit's tables are defined with buf_1
as the driver, and "Method: the measurements as built" (Input edge, Before and after) gives the
stage figures behind this.

The budget is an estimate from run AJ's count, not a run. A corner of six cells took 3751
transients in run AJ. At run J's 0.26 core-s a transient, the dearest measured on this machine (run
AJ's was 0.10), that is about 980 core-s, so six corners near 98 core-minutes, or 49 minutes of
characterisation on 2 cores against the 60 minutes CI has. Corners join CI one at a time with their measured count.

## Layout
- `jorocheck/` is the package, one step of the flow a module: `char/` characterisation (plan,
  the driver shape, delay decks, tables, G2, pin capacitance, leakage, the edge history, the record
  of a cell and our Liberty),
  `liberty/` the reader, the writer, function strings and the read-back by OpenSTA and Yosys,
  `spice/` the runner and measurements, `ring/` the ring reader, the closed ring, our predictor and
  the ring step, the OpenSTA driver (`ring/sta.py`), the net loads, leakage sums and load range
  (`ring/loads.py`) and the slew fixed point that both timings use (`ring/laps.py`).
- `rings/` holds the ring descriptions and their wire loads, and `sta/ring.tcl` the OpenSTA script.
- `decks/` holds the SPICE deck templates and `corners.toml` maps a corner to its kit Liberty and
  model section. `waveforms/driver.toml` is the driver shape, generated by `jorocheck waveform`.
- `lib/` holds our Liberty at typ_1p20V_25C, `reports/` the short findings, ring and edge-history reports, and `grids/` the
  committed grid of each corner, all generated and saying by what.
- `signoff/` holds the sign-off configuration, the locked limits and the pending list.
- `tests/` holds the tests, with the planted faults under `tests/faults/` and G2's review points
  under `tests/cases/g2/`.
- `doc/method.md` holds the measurement definitions and `doc/design_review.rst` the project's
  review table.
