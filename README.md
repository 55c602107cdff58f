# jorocheck

Do the shipped IHP SG13G2 `sg13g2_stdcell` timing tables predict what ngspice says the cells do,
and, where they don't, which arc is wrong, in which direction and by how much?

jorocheck characterises the cells itself in ngspice on the kit's own SPICE netlists and models,
writes its own Liberty from those runs, and compares each shipped delay and transition table with
its runs at the kit's grid points. Built today are `sg13g2_nor3_1` and `sg13g2_a21oi_1` at
`typ_1p20V_25C` (2 of the 6 cells, 1 of the 6 corners), with combinational unate and
`when`-conditional arcs. Everything else of the specification stands in `signoff/pending`.

## The two commands

    make run      # the flow: characterise, lib, findings for the built corners
    make test     # unit tests, `jorocheck run`, then the tests that read its results

Both set up `.venv` first, on a fresh clone too: the venv is made and the project installed with
its test extras whenever `.venv` is missing or `pyproject.toml` has changed.

`jorocheck run` writes `build/char/CORNER/` (the characterisation records and the G2 points),
`build/lib/CORNER/jorocheck_CORNER.lib` (our Liberty) and `build/report/CORNER/findings.csv`.
`make report` adds `findings.md` with signoff's figure beside ours. Each step can run alone
(`jorocheck characterise|lib|findings`) and reads the previous step's files under `build/`.
Progress goes to stderr (`-q` silences it). An error ends in one line that names its cause and the
file or place, with a non-zero exit (`--debug` prints the traceback). One jorocheck command runs in
a build folder at a time, and a second one refuses, naming the first. A run ended by SIGTERM or
SIGINT ends its ngspice runs first.

`.ci/run` installs the Debian packages it uses, runs `make test` from a clean clone with an empty
HOME, then `signoff run` and `make report`, and prints the pending list.

## What it needs
- ngspice, OpenSTA (`sta`) and Yosys on PATH, and the ihp-sg13g2 kit under `$PDK_ROOT`.
- Python 3.11 with `venv`. The Makefile installs liberty-parser, numpy, jinja2 and pytest.
- `signoff`, the machine's sign-off command. `signoff run signoff/jorocheck.toml` judges our
  Liberty against fresh ngspice runs, OpenSTA and Yosys. Its last line is the verdict, and only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
  `signoff/pending`.

## A sample finding
At typ_1p20V_25C the kit's `fall_transition` of `sg13g2_nor3_1` C->Y is pessimistic, +23.7%
(+20.8 ps) at input_net_transition 0.174 ns and total_output_net_capacitance 0.0234 pF, with a
median of +5.7% over its 49 points (run E below, the committed findings report at typ_1p20V_25C).

## Figures
Each figure comes from the run it names. The definitions behind them are in "Method: the
measurements as built".

Run E is `.ci/run` on a clean clone of commit a5f50ef121 with an empty HOME, on this machine
(8 cores), 2026-12-19T21:55Z. Its id is in `build/run.json` and at the head of each file it wrote,
and the committed Liberty and findings report are run E's. Run B, the figures of the first cells,
was the same decks on commit 3d7cc9da1c at 20:37Z. The repairs of run E changed the runner, its cache
format and the command line, not a deck, so every simulated figure of run B came out the same in
run E. Only the costs moved, by the spread between two runs here (about 10%), and the wall time of
`.ci/run` grew because `make test` now makes the venv.

| figure | value | run |
|---|---|---|
| core-seconds, both cells at typ_1p20V_25C, every deck fresh | 685 core-s (105 s wall on 8 cores); run B 671 | E |
| transients simulated (point x input edge x side state): kit grid, centre checks, refinement, G2 points, pin capacitance and leakage apart | 4144, as in run B | E |
| cost per transient | 0.17 core-s (0.33 core-s a point, both edges); run B 0.16 | E |
| `jorocheck characterise` again, every deck from the cache | 3.7 s inside, 6.6 s for the whole command; run B 3.4 s and 6.5 s | E, rerun in its clone |
| our median \|error\| of the shipped tables, 1764 points | 3.4%, as in run B | E |
| signoff's G1 figure `kit_median_error_typ_1p20V_25C_plain_pct` (defined otherwise, DR1) | 3.6%, as in run B | E |
| `.ci/run` wall time, venv and install included | 5 min 31 s; run B 4 min 23 s | E |

G2, the worst unseen point of each arc of our Liberty (bar: 5% or 2 ps, whichever is looser; the
ratio is |error| over the bar). Run E gave the same figures as runs A and B.

| arc | table | error | at input_net_transition, total_output_net_capacitance | ratio |
|---|---|---|---|---|
| sg13g2_nor3_1 A->Y | cell_fall | -4.80% (-10.70 ps) | 0.8774 ns, 0.006146 pF | 0.96 |
| sg13g2_nor3_1 B->Y | fall_transition | +6.19% (+1.24 ps) | 0.03449 ns, 0.002383 pF | 0.62 |
| sg13g2_nor3_1 C->Y | cell_fall | -3.64% (-4.55 ps) | 0.4358 ns, 0.004841 pF | 0.73 |
| sg13g2_a21oi_1 A1->Y | cell_rise | -3.43% (-4.97 ps) | 0.5147 ns, 0.002373 pF | 0.69 |
| sg13g2_a21oi_1 A2->Y | cell_rise | -2.94% (-7.77 ps) | 1.791 ns, 0.003147 pF | 0.59 |
| sg13g2_a21oi_1 B1->Y when (A1 * !A2) | cell_fall | -3.34% (-2.46 ps) | 0.1483 ns, 0.004632 pF | 0.67 |
| sg13g2_a21oi_1 B1->Y when (!A1 * A2) | cell_fall | -3.58% (-7.97 ps) | 1.724 ns, 0.005405 pF | 0.72 |
| sg13g2_a21oi_1 B1->Y when (!A1 * !A2) | cell_fall | -3.39% (-2.48 ps) | 0.1483 ns, 0.004632 pF | 0.68 |
| sg13g2_a21oi_1 B1->Y | cell_fall | -3.34% (-2.46 ps) | 0.1483 ns, 0.004632 pF | 0.67 |

The budget is an estimate from counts, not a run. The six cells have about 22 side states against
these two cells' 8, so at run E's cost a corner of six cells is near 31 core-minutes. Corners join CI
one at a time with their measured count.

## Layout
- `jorocheck/` is the package, one step of the flow a module: `char/` characterisation (plan,
  delay decks, tables, G2, pin capacitance, leakage, the record of a cell and our Liberty),
  `liberty/` the reader, the writer, function strings and the read-back by OpenSTA and Yosys,
  `spice/` the runner and measurements.
- `decks/` holds the SPICE deck templates and `corners.toml` maps a corner to its kit Liberty and
  model section.
- `lib/` holds our Liberty at typ_1p20V_25C and `reports/` the short findings, both generated and
  saying by what.
- `signoff/` holds the sign-off configuration, the locked limits and the pending list.
- `tests/` holds the tests, with the planted faults under `tests/faults/`.
- `docs/method.md` holds the measurement definitions and `doc/design_review.rst` the project's
  review table.
