# jorocheck

Do the shipped IHP SG13G2 `sg13g2_stdcell` timing tables predict what ngspice says the cells do,
and, where they don't, which arc is wrong, in which direction and by how much?

jorocheck characterises the cells itself in ngspice on the kit's own SPICE netlists and models,
writes its own Liberty from those runs, and compares each shipped delay and transition table with
its runs at the kit's grid points. Built today: `sg13g2_nor3_1` and `sg13g2_a21oi_1` at
`typ_1p20V_25C` (2 of the 6 cells, 1 of the 6 corners; combinational unate and `when`-conditional
arcs). Everything else of the specification stands in `signoff/pending`.

## The two commands

    make test     # the test command: unit tests, `jorocheck run`, then the gates on its results
    make run      # the flow alone: characterise, lib, findings for the built corners

`jorocheck run` writes `build/char/CORNER/` (runs, G2 points), `build/lib/CORNER/jorocheck_CORNER.lib`
(our Liberty) and `build/report/CORNER/findings.csv`; `make report` adds `findings.md` with signoff's
figure beside ours. `.ci/run` does all of it from a clean clone, then `signoff run` and prints the
pending list.

## What it needs
- ngspice, OpenSTA (`sta`) and Yosys on PATH, and the ihp-sg13g2 kit under `$PDK_ROOT`.
- `signoff`, the machine's sign-off command: `signoff run signoff/jorocheck.toml` judges our Liberty
  against fresh ngspice runs, OpenSTA and Yosys. Its last line is the verdict, and only
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in
  `signoff/pending`.
- Python 3.11 with liberty-parser, numpy and jinja2 (`pip install -e '.[test]'`).

## A sample finding
At typ_1p20V_25C the kit's `fall_transition` of `sg13g2_nor3_1` C->Y is pessimistic: +23.7%
(+20.8 ps) at input_net_transition 0.174 ns, total_output_net_capacitance 0.0234 pF, with a
median of +5.7% over its 49 points (run B below; the committed findings report at typ_1p20V_25C).

## Figures
Each from the run it names; the definitions behind them are in "Method: the measurements as built".

Run B is `.ci/run` on a clean clone of commit 3d7cc9da1c with an empty HOME, on this machine
(8 cores), 2026-12-19T20:37Z; its id is in `build/run.json` and at the head of each file it wrote.
The committed Liberty and findings report are run B's. Run A, the same decks on commit 17b55756cd
at 20:31Z, took 608 core-s: two runs here differ by about 10% in core-seconds, not in results.

| figure | value | run |
|---|---|---|
| core-seconds, both cells at typ_1p20V_25C, every deck fresh | 671 core-s (99 s wall on 8 cores) | B |
| transients simulated (point x input edge x side state): kit grid, centre checks, refinement, G2 points, pin capacitance and leakage apart | 4144 | B |
| cost per transient | 0.16 core-s (0.32 core-s a point, both edges) | B |
| `jorocheck characterise` again, every deck from the cache | 3.4 s inside, 6.5 s for the whole command | B, rerun in its clone |
| our median \|error\| of the shipped tables, 1764 points | 3.4% | B |
| signoff's G1 figure `kit_median_error_typ_1p20V_25C_plain_pct` (defined otherwise, DR1) | 3.6% | B |
| `.ci/run` wall time | 4 min 23 s (3 min 48 s after the install) | B |

G2, the worst unseen point of each arc of our Liberty (bar: 5% or 2 ps, whichever is looser; the
ratio is |error| over the bar), run B (run A gave the same figures):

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

Budget, an estimate from counts and not a run: the six cells have about 22 side states against these
two cells' 8, so at run B's cost a corner of six cells is near 31 core-minutes; corners join CI one
at a time with their measured count.

## Layout
`jorocheck/` the package, one step of the flow a module (`char/` characterisation, `liberty/` reader,
writer and function strings, `spice/` runner and measurements); `decks/` the SPICE deck templates;
`corners.toml` corner to kit Liberty and model section; `lib/` our Liberty at typ_1p20V_25C
(generated, says by what); `reports/` short findings; `signoff/` the sign-off configuration, the
locked limits and the pending list; `tests/`, with the planted faults under `tests/faults/`;
`docs/method.md` the measurement definitions, `docs/review.md` the project's review table.
