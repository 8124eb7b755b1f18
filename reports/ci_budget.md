# CI budget

CI must finish within 60 minutes on two cores. The figures below come from one run of `.ci/run` on a fresh clone of commit 5b863db, with the specification's folder beside it, an empty HOME and CI=true. The run was pinned to two cores of an 8-core machine with `taskset -c 6,7`, so every stage saw two workers. It passed in 16 min 15 s. Each step's minutes are taken from the time stamps that `make check` prints before each step.

| step | command | minutes |
|---|---|---|
| install | the virtual environment and the pinned packages | 0.7 |
| unit tests | `pytest -q` (236 tests) | 4.4 |
| SKY130 devices, ci profile | `lutrim run --kit sky130 --profile ci` | 4.3 |
| flow checks | `pytest -q tests/flow` | 0.2 |
| sign-off of the devices | `signoff run signoff/sky130_devices.toml` | 0.03 |
| sign-off of the fit, four faults | `signoff run signoff/sky130_fit.toml` | 1.2 |
| cell netlists | `lutrim netlists` (signoff extract of eight cells) | 0.07 |
| CI sample at three corners | `lutrim char --corner C --sample`, clkinv_4 and nand2_1 | 5.0 |
| sign-off of the cells | `signoff run signoff/sky130_cells.toml` (eight cells, three corners, the adder mapped at each), then `lutrim figures --only cells` | 0.3 |
| pending list | `lutrim pending` | 0.0 |
| total | | 16.2 of 60 |

The CI sample took 2.0 minutes at tt, where both cells grew to nine points an axis in five rounds (1128 points), and 1.5 and 1.4 minutes at ref and fit, where clkinv_4 is left out after four rounds. The cell sign-off simulated 477 table points and 20 cell logic checks in about 25 s.

Not yet in this run are dfrtp_1 with its constraint searches, the timing proof with the ring oscillator, and all of ASAP7. The plan's estimates for them on two cores are up to 10 minutes for the CI sample with dfrtp_1, 2 minutes for the timing proof and 20 minutes for ASAP7, so about 27 more minutes against the 33 left.
