# lutrim

lutrim refits SKY130 transistor model cards to target I-V curves with ngspice. It fits three device types (sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8 and sky130_fd_pr__pfet_01v8_hvt) by scaling seven temperature-sensitive BSIM4 parameters with one multiplier each: vth0, u0, vsat, rdsw, nfactor, eta0 and delta. The targets are simulated from a hidden reference card, which is the kit's typical card with seeded multipliers. Because we know the answer, every step can be checked against it. Later releases will show what the refit does to cell and path timing.

Release 1 contains the I-V bench, the RRMS scorer and a Latin-hypercube bank. The best bank card of each device type is the first product. The first half of Release 2 adds screening of the BSIM4 DC-current parameters, a bank over the screened set and one MLP surrogate of ngspice for each parameter set.

## Getting started

```
make run      # install what is missing, then run the SKY130 flow on the ci profile
make check    # install, run the tests, the flow and sign-off
```

`make check` is what CI runs (`.ci/run` calls it). Both targets build the virtual environment in `.venv` on first use.

## Environment

| item | needed |
|---|---|
| ngspice | version 45, on `PATH` |
| `PDK_ROOT` | a folder that contains `sky130A` (the Makefile defaults to `/opt/pdk`) |
| Python | 3.11 (set `PYTHON=` for make if it is not `python3.11`) |
| `signoff` | on `PATH`, see Sign-off below |
| `LUTRIM_JOBS` | number of ngspice workers, the core count by default |
| `LUTRIM_BUILD` | build folder, `build` by default |

CI also checks that OpenSTA (`sta`) and Yosys are on `PATH`, because later releases call them.

The Python packages (numpy, scipy, scikit-learn, pandas, matplotlib, threadpoolctl and pytest) are all served from PyPI at the versions pinned in `requirements.txt`, so no substitute is needed.

## Commands

Every stage reads the files of the stage before it and writes its own, so any stage can be rerun alone. `python -m lutrim` works the same as `lutrim`. The paths below are under `build/sky130/`.

| command | does | writes |
|---|---|---|
| `lutrim targets --kit sky130` | writes the reference card, simulates it and computes the output-curve inclusion mask | `cards/ref.*`, `targets.npz`, `mask.json` |
| `lutrim bank --kit sky130 --profile ci` | simulates the anchor card (all multipliers 1) and the bank, picks the bank-best card of each device type, writes it literal and simulates it again | `cards/anchor.*`, `cards/cand.*`, `cards/bank.*`, `bank.npz`, `bank.json` |
| `lutrim screen --kit sky130` | multiplies each BSIM4 DC parameter by 1.1 alone from the anchor and keeps those whose response reaches 0.01 | `cards/screen.*`, `screen.csv`, `screen.json` |
| `lutrim bank --kit sky130 --set screened` | the bank over the screened set | `cards/cand_screened.*`, `cards/bank_screened.*`, `bank_screened.npz`, `bank_screened.json` |
| `lutrim train --kit sky130 --set seven` | trains the surrogate of a set (`seven` or `screened`) and measures it on the bank's check slice | `surrogate_SET.pkl`, `surrogate_SET.json` |
| `lutrim report --kit sky130` | writes the release reports and the I-V plots | `release1.md`, `release2.md`, `plots/DEVICE_GEOMETRY.png` |
| `lutrim figures --kit sky130` | prints the sign-off figures as `name = number` lines | standard output |
| `lutrim run --kit sky130 --profile ci` | targets, both banks, screening, both surrogates and the reports in order | as above |
| `lutrim card --kit sky130 --name NAME` | writes a card from a multiplier record (`--multipliers FILE`), parametric unless `--literal` is given | `cards/NAME.spice`, `cards/NAME.json` |
| `lutrim pending` | checks that the pending list names no accuracy gate | standard output |

The `ci` profile draws 200 bank samples and the `full` profile 2,000. Profiles, geometries, bias plan, bounds and seeds are in `configs/sky130.toml`. Each ngspice session runs in its own worker folder (`runs/STAGE/wN`), and results are cached in `build/cache/`.

For example, the bank-best card can be rebuilt from its committed record:

```
lutrim card --kit sky130 --name bank --multipliers reports/sky130_bank_best.json --literal
```

## Cards and reports

Card files hold the kit's numbers, so they stay under `build/` and are never committed. Only their multiplier records are committed, such as `reports/sky130_bank_best.json` for the bank-best card. The committed reports (`reports/sky130_release1.md`, `reports/sky130_release2.md` and the full response table `reports/sky130_screen.csv`) are made by `make report`, which runs the flow with one worker and copies the reports and the card records into `reports/`. Run `make clean` first, because a bank read from the cache records no session times in the report.

## Sign-off

Sign-off is done by `signoff`, a tool the project needs but does not contain. It is installed on the machine. We configure it with `signoff/sky130_devices.toml`, whose one bench runs `lutrim figures`, so sign-off judges the figures the flow has just written. That file includes the locked limits in `signoff/sky130_devices.limits.toml`, which are copied by command from the specification's lock folder and are never edited here. In Release 1 they require the bank-best card to have no more than the anchor's mean RRMS for each device type, both on the training geometries and at the held-out geometry g2.

Only `SIGNOFF PASS`, the last line of `signoff run`, counts as signed off.

## Pending list

`signoff/pending` is the one list of open items, and CI prints it. It holds a row for every required part that is not built yet, under the project's own key (for example `lutrim:release3:dfrtp_1  not characterised yet`) with its reason. It never holds an accuracy gate, and `lutrim pending` fails on a row that names one.
