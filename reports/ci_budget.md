# CI budget

CI must finish within 60 minutes on two cores. The figures below come from one run of `.ci/run` on a fresh clone of commit 0c60862, with the specification's folder beside it, an empty HOME and CI=true. The run was pinned to two cores of an 8-core machine with `taskset -c 6,7`, so every stage saw two workers. It passed in 12 min 45 s. Each step's minutes are taken from the time stamps that `make check` prints before each step, and the first from the time the run started.

| step | command | minutes |
|---|---|---|
| install | the virtual environment and the pinned packages | 0.6 |
| unit tests | `pytest -q` (375 tests) | 5.0 |
| SKY130 devices, ci profile | `lutrim run --kit sky130 --profile ci` | 4.1 |
| flow checks | `pytest -q tests/flow` | 0.2 |
| sign-off of the devices | `signoff run signoff/sky130_devices.toml` | 0.03 |
| sign-off of the fit, four faults | `signoff run signoff/sky130_fit.toml` | 1.2 |
| cell netlists | `lutrim netlists` (signoff extract of eight cells) | 0.05 |
| CI sample at three corners | `lutrim char --corner C --sample --grids committed`, clkinv_4 and nand2_1 | 1.2 |
| sign-off of the cells | `signoff run signoff/sky130_cells.toml` (eight cells, three corners), then `lutrim figures --only cells` | 0.3 |
| the adder mapped at each corner | `lutrim map --corner C` | 0.05 |
| pending list | `lutrim pending` | 0.0 |
| total | | 12.8 of 60 |

The CI sample is simulated on the committed libraries' grids with no growth rounds, one round a corner: 308 points at tt and 340 at ref and fit, in 23 to 25 s each. The same sample grown by the centre check took 5.0 minutes in the previous budget run (commit 5b863db), because the centres and edge midpoints cost about three times the grid itself. The cell sign-off simulated 648 delay and slew items and 51 pin capacitances of the three corners and 24 cell logic checks in about 20 s.

Not yet in this run are dfrtp_1 with its constraint searches, the timing proof with the ring oscillator, and all of ASAP7. The plan's estimates for them on two cores are up to 8 minutes for dfrtp_1 in the CI sample, 3 minutes for the timing proof, 2 minutes for their sign-off and 20 minutes for ASAP7, so about 33 more minutes against the 47 left.
