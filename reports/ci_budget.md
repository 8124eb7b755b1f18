# CI budget

CI must finish within 60 minutes on two cores. The figures below come from two runs of `.ci/run`, each on a fresh clone with the specification's folder beside it, an empty HOME and CI=true, pinned to two cores of an 8-core machine with `taskset -c 6,7`, so every stage saw two workers. The first, of commit 50e2829, passed in 30 min 45 s while `make fresh-seed` ran on four other cores. The second, of commit 6aef820 with the clear arc of dfrtp_1 in four states, passed in 53 min 47 s with nothing else running. Each step's minutes are taken from the time stamps that `make check` prints before each step, and the first from the time the run started.

| step | command | 50e2829 | 6aef820 |
|---|---|---|---|
| install | the virtual environment and the pinned packages | 0.6 | 1.1 |
| unit tests | `pytest -q` (950 tests, then 973) | 9.6 | 18.05 |
| SKY130 devices, ci profile | `lutrim run --kit sky130 --profile ci` | 4.1 | 9.8 |
| flow checks | `pytest -q tests/flow` | 0.15 | 0.35 |
| sign-off of the devices | `signoff run signoff/sky130_devices.toml` | 0.03 | 0.03 |
| sign-off of the fit, four faults | `signoff run signoff/sky130_fit.toml` | 1.15 | 1.7 |
| cell netlists | `lutrim netlists` (signoff extract of nine cells) | 0.05 | 0.05 |
| CI sample at three corners | `lutrim char --corner C --sample --grids committed`, clkinv_4, nand2_1 and dfrtp_1 | 13.2 | 19.9 |
| sign-off of the cells | `signoff run signoff/sky130_cells.toml` (nine cells, three corners), then `lutrim figures --only cells` | 0.45 | 0.6 |
| the adder and the counter mapped at each corner | `lutrim map --corner C`, twice | 0.1 | 0.1 |
| timing proof at three corners | `signoff run signoff/sky130_paths.toml`, whose bench runs `lutrim paths --figures` at each corner, then `lutrim report --only paths` | 1.35 | 2.1 |
| pending list | `lutrim pending` | 0.0 | 0.0 |
| total | | 30.75 of 60 | 53.8 of 60 |

The machine ran much more slowly in the second run. Steps whose work did not change took 1.5 to 2.4 times as long: the devices flow 9.8 minutes against 4.1, the fit's sign-off 1.7 against 1.15 and the timing proof 2.1 against 1.35. An uncached `make libs` on the same machine that day took 14 to 17 minutes a corner against 8 to 9 before. The two totals therefore cannot be compared directly.

In the first run the CI sample took 4.3 to 4.6 minutes a corner. Its grid points (369 at tt and 390 at ref and fit, dfrtp_1's among them) are one round, and the rest is dfrtp_1's capacitances and its 63 searches from the committed brackets, with no bracket widened. With the clear arc simulated in four states, the round holds 501 points at tt and 557 at ref and fit. In the second run it took 107 to 124 s a corner and the whole sample 6.5 to 6.7 minutes a corner. The 132 to 167 added points are about a quarter of each round, so about half a minute a corner on that machine. The new test of the clear arc against its own decks at three corners took 34 s when run alone, and the new Liberty and report cases take a few seconds.

In the first run the unit tests had grown by 1.4 minutes against the run at commit a16ff2c (765 tests, 8.2 minutes). Most of it is the timing proof's repairs in `tests/test_paths.py` and `tests/test_proof_limits.py`: a proof that keeps its last good record in each failure case, an interrupted proof, the launch flop's senses, and two ring runs that bracket the ring's margin. The timing proof step grew by 0.25 minutes, because each corner now also drives the launch flop alone in both senses.

Not yet in either run are power and all of ASAP7. The plan's estimates for them on two cores are 0.5 minutes for power in the CI sample and 20 minutes for ASAP7. That is about 20.5 more minutes against the 29 left after the first run, and more than the 6 left after the second. On a machine as slow as in the second run, ASAP7 will not fit until the unit tests and the CI sample take less time. ASAP7's flop is the largest of these, and its probe time must be measured before its budget line is trusted.
