# CI budget

CI must finish within 60 minutes on two cores. The figures below come from one run of `.ci/run` on a fresh clone of commit b7e03c7, with the specification's folder beside it, an empty HOME and CI=true. The run was pinned to two cores of an 8-core machine with `taskset -c 6,7`, so every stage saw two workers. It passed in 27 min 26 s. Each step's minutes are taken from the time stamps that `make check` prints before each step, and the first from the time the run started.

| step | command | minutes |
|---|---|---|
| install | the virtual environment and the pinned packages | 0.6 |
| unit tests | `pytest -q` (716 tests) | 7.7 |
| SKY130 devices, ci profile | `lutrim run --kit sky130 --profile ci` | 3.9 |
| flow checks | `pytest -q tests/flow` | 0.1 |
| sign-off of the devices | `signoff run signoff/sky130_devices.toml` | 0.03 |
| sign-off of the fit, four faults | `signoff run signoff/sky130_fit.toml` | 1.1 |
| cell netlists | `lutrim netlists` (signoff extract of nine cells) | 0.05 |
| CI sample at three corners | `lutrim char --corner C --sample --grids committed`, clkinv_4, nand2_1 and dfrtp_1 | 13.3 |
| sign-off of the cells | `signoff run signoff/sky130_cells.toml` (nine cells, three corners), then `lutrim figures --only cells` | 0.4 |
| the adder and the counter mapped at each corner | `lutrim map --corner C`, twice | 0.1 |
| pending list | `lutrim pending` | 0.0 |
| total | | 27.4 of 60 |

The CI sample takes 4.3 to 4.5 minutes a corner. Its grid points (369 at tt and 390 at ref and fit, dfrtp_1's 61 and 50 among them) are one round of about a minute. The rest is dfrtp_1's capacitances and its 63 searches from the committed brackets: 9 rounds of probes, 633 probes a corner, with no bracket widened. The first round holds the relaxed probe and both ends of every search (177 probes, 48 to 52 s), and each later round one probe of each of the 57 searches still open (17 to 24 s, of which a few seconds go to loading the kit in each of the two sessions). The cell sign-off ran 684 delay and slew items, 60 pin capacitances and the 27 constraint and pulse-width items of dfrtp_1 in 23 s, and 27 cell logic checks in 20 s.

In the previous run of this budget (commit 22e7a48, 34.5 minutes in all), dfrtp_1's probes carried the full 1.5 ns separation on every transient and 2 ns after every edge, and the CI sample took 6.0 to 6.2 minutes a corner. Each probe now lasts only as long as its own separation needs, with 1 ns after each edge.

Not yet in this run are the timing proof with the ring oscillator, power, and all of ASAP7. The plan's estimates for them on two cores are 3 minutes for the timing proof, 0.5 minutes for power in the CI sample, 2 minutes for the paths' sign-off and 20 minutes for ASAP7, so about 26 more minutes against the 33 left. ASAP7's flop is the largest of these, and its probe time must be measured before its budget line is trusted.
