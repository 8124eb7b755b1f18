# CI budget

CI must finish within 60 minutes on two cores. The figures below come from one run of `.ci/run` on a fresh clone of commit 50e2829, with the specification's folder beside it, an empty HOME and CI=true. The run was pinned to two cores of an 8-core machine with `taskset -c 6,7`, so every stage saw two workers, while `make fresh-seed` ran on four other cores. It passed in 30 min 45 s. Each step's minutes are taken from the time stamps that `make check` prints before each step, and the first from the time the run started.

| step | command | minutes |
|---|---|---|
| install | the virtual environment and the pinned packages | 0.6 |
| unit tests | `pytest -q` (950 tests) | 9.6 |
| SKY130 devices, ci profile | `lutrim run --kit sky130 --profile ci` | 4.1 |
| flow checks | `pytest -q tests/flow` | 0.15 |
| sign-off of the devices | `signoff run signoff/sky130_devices.toml` | 0.03 |
| sign-off of the fit, four faults | `signoff run signoff/sky130_fit.toml` | 1.15 |
| cell netlists | `lutrim netlists` (signoff extract of nine cells) | 0.05 |
| CI sample at three corners | `lutrim char --corner C --sample --grids committed`, clkinv_4, nand2_1 and dfrtp_1 | 13.2 |
| sign-off of the cells | `signoff run signoff/sky130_cells.toml` (nine cells, three corners), then `lutrim figures --only cells` | 0.45 |
| the adder and the counter mapped at each corner | `lutrim map --corner C`, twice | 0.1 |
| timing proof at three corners | `signoff run signoff/sky130_paths.toml`, whose bench runs `lutrim paths --figures` at each corner, then `lutrim report --only paths` | 1.35 |
| pending list | `lutrim pending` | 0.0 |
| total | | 30.75 of 60 |

The CI sample takes 4.3 to 4.6 minutes a corner. Its grid points (369 at tt and 390 at ref and fit, dfrtp_1's among them) are one round, and the rest is dfrtp_1's capacitances and its 63 searches from the committed brackets, with no bracket widened.

The unit tests grew by 1.4 minutes against the run at commit a16ff2c (765 tests, 8.2 minutes). Most of it is the timing proof's repairs in `tests/test_paths.py` and `tests/test_proof_limits.py`: a proof that keeps its last good record in each failure case, an interrupted proof, the launch flop's senses, and two ring runs that bracket the ring's margin. The timing proof step grew by 0.25 minutes, because each corner now also drives the launch flop alone in both senses.

Not yet in this run are power and all of ASAP7. The plan's estimates for them on two cores are 0.5 minutes for power in the CI sample and 20 minutes for ASAP7, so about 20.5 more minutes against the 29 left. ASAP7's flop is the largest of these, and its probe time must be measured before its budget line is trusted.
