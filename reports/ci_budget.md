# CI budget

CI must finish within 60 minutes on two cores. The figures below come from one run of `.ci/run` on a fresh clone of commit a16ff2c, with the specification's folder beside it, an empty HOME and CI=true. The run was pinned to two cores of an 8-core machine with `taskset -c 6,7`, so every stage saw two workers. It passed in 29 min 42 s. Each step's minutes are taken from the time stamps that `make check` prints before each step, and the first from the time the run started.

| step | command | minutes |
|---|---|---|
| install | the virtual environment and the pinned packages | 0.4 |
| unit tests | `pytest -q` (765 tests) | 8.2 |
| SKY130 devices, ci profile | `lutrim run --kit sky130 --profile ci` | 4.7 |
| flow checks | `pytest -q tests/flow` | 0.25 |
| sign-off of the devices | `signoff run signoff/sky130_devices.toml` | 0.03 |
| sign-off of the fit, four faults | `signoff run signoff/sky130_fit.toml` | 1.4 |
| cell netlists | `lutrim netlists` (signoff extract of nine cells) | 0.07 |
| CI sample at three corners | `lutrim char --corner C --sample --grids committed`, clkinv_4, nand2_1 and dfrtp_1 | 13.0 |
| sign-off of the cells | `signoff run signoff/sky130_cells.toml` (nine cells, three corners), then `lutrim figures --only cells` | 0.4 |
| the adder and the counter mapped at each corner | `lutrim map --corner C`, twice | 0.1 |
| timing proof at three corners | `signoff run signoff/sky130_paths.toml`, whose bench runs `lutrim paths --figures` at each corner, then `lutrim report --only paths` | 1.1 |
| pending list | `lutrim pending` | 0.0 |
| total | | 29.7 of 60 |

The CI sample takes 4.0 to 4.8 minutes a corner. Its grid points (369 at tt and 390 at ref and fit, dfrtp_1's among them) are one round of 55 to 82 s. The rest is dfrtp_1's capacitances and its 63 searches from the committed brackets: 9 rounds of probes, 633 probes a corner, with no bracket widened. The first round holds the relaxed probe and both ends of every search (177 probes, 45 to 54 s), and each later round one probe of each of the 57 searches still open (16 to 20 s).

Sign-off runs the timing proof's three corners side by side, so on two cores the six replays and three rings share the two workers. Its spec check took 63 s, against the plan's estimate of 3 minutes for the timing proof and 2 for its sign-off. The unit tests grew by 0.5 minutes, most of it the timing proof at tt in `tests/test_paths.py`.

Not yet in this run are power and all of ASAP7. The plan's estimates for them on two cores are 0.5 minutes for power in the CI sample and 20 minutes for ASAP7, so about 20.5 more minutes against the 30 left. ASAP7's flop is the largest of these, and its probe time must be measured before its budget line is trusted.
