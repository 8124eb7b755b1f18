# lutrim

lutrim refits SKY130 transistor model cards to target I-V curves with ngspice. It fits three device types (sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8 and sky130_fd_pr__pfet_01v8_hvt) by scaling seven temperature-sensitive BSIM4 parameters with one multiplier each: vth0, u0, vsat, rdsw, nfactor, eta0 and delta. The targets are simulated from a hidden reference card, which is the kit's typical card with seeded multipliers. Because we know the answer, every step can be checked against it. Release 3 shows what the refit does to cell timing.

Release 1 contains the I-V bench, the RRMS scorer and a Latin-hypercube bank. The best bank card of each device type is the first product. Release 2 adds screening of the BSIM4 DC-current parameters, a bank over the screened set, one MLP surrogate of ngspice for each parameter set, a trust-region search on each surrogate and a selection by ngspice. Its product is the final card `sel`, whose multipliers `make report` commits as `reports/sky130_fit.json`. The first part of Release 3 characterises eight combinational cells of sky130_fd_sc_hd into Liberty with the kit's card, the reference card and the fitted card, signs the libraries off against ngspice and the kit's own tables, and maps a four-bit adder with each corner's libraries in Yosys. Its timing proof times a flop-to-flop path in OpenSTA on each corner's libraries against an ngspice replay of the same path with the corner's card, and an 11-stage ring oscillator against its Liberty estimate.

## Getting started

```
make run      # install what is missing, then run the SKY130 flow on the ci profile
make check    # install, run the tests, the flow and sign-off
```

`make check` is what CI runs (`.ci/run` calls it). Both targets build the virtual environment in `.venv` on first use, and the `lutrim` command lives there. Outside make, activate it (`. .venv/bin/activate`) or call `.venv/bin/lutrim`. Sign-off runs `lutrim figures` as its bench, so it must also be started from a shell where `lutrim` is on `PATH`.

## Environment

| item | needed |
|---|---|
| ngspice | version 45, on `PATH` |
| `PDK_ROOT` | a folder that contains `sky130A` (the Makefile defaults to `/opt/pdk`) |
| Python | 3.11 (set `PYTHON=` for make if it is not `python3.11`) |
| `signoff` | on `PATH`, see Sign-off below |
| `LUTRIM_JOBS` | number of ngspice workers, by default the count of cores the process may run on (the tests honour it too) |
| `LUTRIM_BUILD` | build folder, `build` by default |

The cell sign-off, the maps and the timing proof call OpenSTA (`sta`, version 3.1.0) and Yosys, and CI checks that both are on `PATH`.

The Python packages (numpy, scipy, scikit-learn, pandas, matplotlib, threadpoolctl and pytest) are all served from PyPI at the versions pinned in `requirements.txt`, so no substitute is needed.

Every ngspice session runs with one thread. ngspice 45 otherwise starts two OpenMP threads for device evaluation and ignores `OMP_NUM_THREADS`, so the runner writes `set num_threads=1` into each worker's `.spiceinit`.

## Commands

Every stage reads the files of the stage before it and writes its own, so any stage can be rerun alone. A stage writes its files under temporary names and renames them together when it ends, so an interrupted or failed stage leaves the previous set whole. Each summary records the digest of the data beside it, and `lutrim figures` and `lutrim report` fail when the two do not belong together. Ctrl-C stops a stage with one line. Finished sets are already in the cache, so a rerun resumes where it stopped.

Every command takes `--kit KIT` and `--config FILE`, a configuration in place of `configs/KIT.toml`. `python -m lutrim` works the same as `lutrim`. The paths below are under `build/sky130/`, and the times are from one single-worker run of `make report` on an 8-core machine (the run of the committed reports, at commit da57fc1).

| command | does | writes | time |
|---|---|---|---|
| `lutrim targets` | writes the reference card, simulates it and computes the output-curve inclusion mask | `reference/ref.*`, `targets.npz`, `mask.json` | 6 s |
| `lutrim bank [--profile P] [--set S]` | simulates the anchor card (all multipliers 1) and the bank, picks the bank-best card of each device type, writes it literal and simulates it again | `cards/anchor.*`, `cards/cand.*`, `cards/bank.*`, `bank.npz`, `bank.json` (`_screened` for the screened set) | 57 s (seven), 74 s (screened) |
| `lutrim screen` | multiplies each BSIM4 DC parameter by 1.1 alone from the anchor and keeps those whose response reaches 0.01 | `cards/screen.*`, `screen.csv`, `screen.json` | 72 s |
| `lutrim train [--set S]` | trains the surrogate of a set (`seven` or `screened`) and measures it on the bank's check slice | `surrogate_SET.pkl`, `surrogate_SET.json` | 68 s (seven), 70 s (screened) |
| `lutrim fit [--set S]` | searches each set on its surrogate from five separated bank starts, simulates the endpoints, starts and anchor in one ngspice session and selects the lowest RRMS, then writes the better selection of each device type as the literal card `sel` (with `--set`, that set's search and selection alone) | `fit_seven.json`, `fit_screened.json`, `fit.json`, `fit.npz`, `cards/sel.*` | 36 s |
| `lutrim run [--profile P]` | targets, both banks, screening, both surrogates and the fit in order | as above | 6.4 min |
| `lutrim speed [--profile P]` | times lutrim's runner against a bare ngspice loop, and the uncached bank at one and two workers, on two pinned cores | `speed.json` | 102 s |
| `lutrim report` | writes the release reports and the I-V plots | `release1.md`, `release2.md`, `plots/DEVICE_GEOMETRY.png` | about 8 s |
| `lutrim figures [--only devices\|fit\|cells]` | prints the sign-off figures as `name = number` lines, and the cells and arcs in the committed libraries of each corner (`--only cells` reads only `libs/`, so it needs no build) | standard output | under 1 s |
| `lutrim card --name NAME [--multipliers FILE \| --set S] [--literal]` | writes a card from a card record, whose parameters and multipliers it takes, or with every multiplier 1 for a set; parametric unless `--literal` is given. The name `fit` is written literal from `reports/sky130_fit.json` alone | `cards/NAME.spice`, `cards/NAME.json` | about 1 s |
| `lutrim netlists` | extracts the cells with `signoff extract` (C only) and writes each corner's netlists, with the fitted devices renamed `__ref` or `__fit` | `extracted/`, `cells/CORNER/CELL.sp` | about 2 s |
| `lutrim char --corner C [--cells ... \| --sample] [--grids committed]` | characterises the cells at one corner (all by default, `--sample` for the CI sample), growing each grid by the centre check or, with `--grids committed`, on the grids of `libs/sky130/C` with no check, and writes each cell that passes as a whole library. `--cells` takes the short name (`nand2_1`) or the kit's full name (`sky130_fd_sc_hd__nand2_1`). A run that leaves a cell out ends with status 3 | `lib/CORNER/CELL.lib`, `char/CORNER/CELL.json` | about 4 min a corner on 8 cores for the grids of all nine cells and 2.5 min more for dfrtp_1's probes, uncached (the runs behind make libs at commit 6e2b9ef) |
| `lutrim map --corner C [--libs DIR] [--design F --top T]` | maps a design (`designs/adder4.v` by default, or `designs/counter.v` with `--top counter`, since `--design` needs `--top`) with Yosys, `dfflibmap` and `abc` onto the libraries of `libs/sky130/C` and fails on a generic cell, a library warning or a design that maps to no cell | `map/CORNER/DESIGN/` | about 2 s |
| `lutrim paths --corner C [--libs DIR] [--figures]` | checks its tools, libraries, card and netlists, times `designs/chain.v` in OpenSTA on the corner's committed libraries (or those of `--libs`), reads its SDF back, replays both senses of the path in ngspice with the corner's card, drives the launch flop alone into the largest load of its table in each sense and runs the 11-stage ring, all in a fresh folder that replaces the corner's folder once the record is whole; `--figures` prints sign-off's three figures | `paths/CORNER/record.json`, `paths/CORNER/sta/` | 33 to 35 s a corner, uncached, the three corners side by side with three workers each on an 8-core machine that was also running the unit tests (the uncached `make paths` at commit bc50a89) |
| `lutrim report --only paths` | writes the timing proof report from the three corners' records | `paths.md` | under 1 s |
| `lutrim report --only cells` | writes the cell timing report from the characterisation records, the libraries and sign-off's last run | `cells.md` | under 1 min |
| `lutrim pending [FILE] [--kit KIT --left-out C]` | checks the pending list (`signoff/pending` by default) by key and against the strict expected failures in `tests/`, and with `--left-out` also that every cell the build's last characterisation left out at corner C stands on it under sign-off's key for its library entry, with its measured error | standard output | under 1 s |

A stage that runs before its inputs exist names the command that makes them, and a stage (`lutrim figures` too) fails when the targets it reads were made from another configuration (`targets.npz` records the reference seed and a digest of the configuration's kit, device, geometry, bias, reference and scoring settings).

The `ci` profile draws 200 bank samples. The `full` profile draws 2,000, of which the first 200 are the ci bank and the rest a second Latin hypercube with its own seed, so a larger bank can never lose the ci bank's best card. Profiles, geometries, bias plan, bounds and seeds are in `configs/sky130.toml`. Each ngspice session runs in its own worker folder (`runs/STAGE/wN`), and results are cached per set in `build/cache/`.

A run holds an exclusive lock (`flock`) on the run folder of its unit of work for as long as it runs: `runs/STAGE` for a device stage and `runs/char_CORNER/CELL` for each cell it characterises. A second run of the same unit on the same build stops at once with one line that names the folder. Other cells, corners, stages and builds run side by side, so the cells of a library can be characterised as the tasks of a scheduler's array job on a shared build. The lock goes with the process, so a killed run leaves nothing to clear. A folder that cannot be written, the cache's included, stops a run with one line that names it, and a cache entry whose values are not finite is refused with the point and the file.

For example, the bank-best cards can be rebuilt from their committed records:

```
lutrim card --kit sky130 --name bank --multipliers reports/sky130_bank_best.json --literal
lutrim card --kit sky130 --name bank_screened --multipliers reports/sky130_bank_best_screened.json --literal
```

## Cards and reports

Card files hold the kit's numbers, so they stay under `build/` and are never committed. Only their multiplier records are committed, such as `reports/sky130_bank_best.json` for the bank-best card and `reports/sky130_fit.json` for the final card. A fit made again on another host can land on another card a few percent away in current, because BLAS picks its kernels by CPU, so each run's own selection is named `sel` and judged by the device rows, while the card `fit` that later releases characterise is written from the committed record alone. The reference card and its record are kept in `build/sky130/reference/`, apart from the other cards. The targets stage writes them, the report reads the record to print the reference multipliers beside the fitted ones, and no fitting stage reads that folder (a test runs the fitting stages with it removed).

The committed reports (`reports/sky130_release1.md`, `reports/sky130_release2.md` and the full response table `reports/sky130_screen.csv`) are made by `make report`, which runs the flow with one worker, times the runner with `lutrim speed`, writes the reports and copies them and the card records into `reports/`. Run `make clean` first, because a bank read from the cache records no session times in the report.

`make fresh-seed` runs the whole flow for a reference seed that no committed run uses (`tests/cases/sky130_seed31337.toml`, written by its generator beside it) into `build/cases/seed31337/`, prints its figures, which are kept in `reports/sky130_fresh_seed.md`, and writes both release reports into `build/cases/seed31337/sky130/`. It does not time the runner with `lutrim speed`, so the throughput section of its Release 1 report says that it was not run. That section is the only one that `lutrim report` writes without its input. Any other missing input stops the report with a line that names the command that makes it. It is a score, not a gate, and CI does not run it.

## Cell libraries

The cells are clkinv_4, buf_1, nand2_1, nor2_1, nor3_1, o21ai_2, mux2_1, xnor2_1 and the flop dfrtp_1 of sky130_fd_sc_hd. Their functions and the characterisation settings are in the `[cells]` section of `configs/sky130.toml`. We simulate the netlists that `signoff extract` gives (C only), so our runs and sign-off's own simulate the same circuit. At ref and fit only the three fitted device types are renamed to the card's devices, so the four sky130_fd_pr__special_nfet_01v8 devices of dfrtp_1 keep the kit's model at every corner.

| corner | card | device names | Liberty compared with the kit's tables |
|---|---|---|---|
| tt | the kit's own | the kit's | yes, tt_025C_1v80 |
| ref | the reference card, literal (`build/sky130/reference/ref.spice`) | `*__ref` | no, the card is shifted on purpose |
| fit | written literal from `reports/sky130_fit.json` (`build/sky130/cards/fit.spice`) | `*__fit` | no |

The fit corner never reads the run's own selection `sel`, because a fit made again on another host can land on another card and the libraries must stay reproducible. `lutrim char --corner fit` writes the fit card from the committed record before it simulates.

Every arc is simulated for each side state that lets it through (B1 of o21ai_2 has three). The arc's default timing group keeps, at each table entry, the delay of the slowest state and that state's slew. Where the states give different tables, each state also gets a timing group of its own with a `when` condition (and the matching `sdf_cond`), holding its own delay and slew tables. This matters for the slew, because the slowest-delay state is not always the one with the slowest edge. On mux2_1 at tt, the A0 and A1 arcs' other states have a larger slew than the default group at 11 to 42 of 70 entries, by up to 17.7% (`reports/sky130_cells.md`). OpenSTA takes the largest delay and the largest slew over an arc's groups, and ABC reads them. Delay is taken at 50% of the supply and slew from 20% to 80%, with a straight input ramp, as the kit does. One transient carries a rising and a falling input edge, and load and ramp change with `alter` inside one ngspice session, with no reset. A measure that finds no crossing is an ngspice error, reported with the deck and the end of the log, unless the job names it as one that may miss (the flop's probes). The largest time step follows the input transition (a fortieth of it, from 0.5 ps to 5 ps), because ngspice measures crossings on straight lines between its time points.

Each table starts at 5 by 5 points, in a geometric series over the kit's own index range for the cell. After each round we simulate the centre of every grid cell and the midpoints of its edges, for the default group and for each state's group. Where bilinear interpolation at a centre is off by more than 4% or 1.6 ps, that centre becomes a grid point on each axis whose own interpolation at the edge midpoints is off by more than half that bound (or else on the axis that is off more). So the point that failed the check is the point added. A round takes at most half the remaining room of an axis, up to thirteen points an axis. A cell whose tables are still off after that is left out of its library, its earlier library is removed, and `lutrim char` ends with status 3 after writing every cell that passed. Each cell's library and record are renamed into place on their own, so a run of one cell never touches another's files. `make libs` stops at a left-out cell unless `signoff/pending` names it under sign-off's key for its library entry (`sky130_cells:liberty:CELL/CORNER/present`) with its measured error in ps, which `lutrim pending --left-out` checks. `reports/sky130_cells.md` lists every point added and why.

### The flop

dfrtp_1 stores D on the rising edge of CLK and is cleared while RESET_B is low. Its entry in `[cells.functions]` gives the state function as Liberty's ff group does (`clocked_on`, `next_state`, `clear`), and `[cells.sequential]` holds the search settings. The extracted netlist's operating point comes up with Q high, so every transient first sets the state it needs with a clock or reset edge. Its two delay arcs are grown by the same centre check as the combinational tables, over the input transition and Q's load:

| arc | Liberty | one transient carries |
|---|---|---|
| CLK to Q | `timing_type : rising_edge`, `non_unate`, rise and fall tables | a capture of 1, then Q falling at the second edge and rising at the third |
| RESET_B to Q | `timing_type : clear`, `positive_unate`, fall tables, and a group with `when` for each state of CLK and D | a capture of 1, CLK and D brought to the state, then RESET_B falling |

RESET_B clears Q in every state of CLK and D, so the clear arc has four side states, and its groups follow the same rule as a combinational arc's. With CLK high, Q falls more slowly than with CLK low. At tt, with a 1.5 ns RESET_B transition into 40.4 fF, the committed tables give 914.7 ps and a 212.8 ps slew with CLK high against 906.6 ps and 193.1 ps with CLK low, and D moves neither by more than 0.1 ps there. Where CLK low is the slower state, the default group carries its slew, so the CLK-high groups lie above the default group's slew at 14 and 18 of 42 entries at tt, by up to 10.2% (14.8 ps, `reports/sky130_cells.md`), and OpenSTA takes the largest slew over the groups. Each clear transient checks that Q stands within 1% of the supply as RESET_B starts to fall and within 1% of ground at its end.

Constraints are 3 by 3 tables over the CLK transition (`index_1`) and the constrained pin's transition (`index_2`), at the kit's own constraint index points, with Q loaded by 3.5 fF. Setup, hold and recovery are the smallest separation at which CLK to Q is no more than 10% slower than at the relaxed end of the range (1.5 ns), with Q ending within 10% of the supply of its new rail. Removal passes only when Q keeps its reset value through the CLK edge and until the next one, so a probe that captures D fails. The pulse widths are those of CLK high, CLK low and RESET_B low, on a full-swing trapezoid whose 50% width is the probe's width. A RESET_B pulse passes only when Q reaches its low level and never rises through it again, and CLK stays high through the pulse, because the master latch is shut then and must be cleared as well. With CLK low, a narrower pulse passes that sign-off's own probe (from CLK, D and Q at 1) fails.

| search | range | passes |
|---|---|---|
| setup and hold of D (rise and fall), recovery of RESET_B | -1.5 ns to 1.5 ns | CLK to Q within 10% of the relaxed delay |
| removal of RESET_B | -1.5 ns to 1.5 ns | Q stays low until the next CLK edge |
| CLK high and low | transition / 0.6 to 5 ns | CLK to Q within 10% of a 5 ns pulse's |
| RESET_B low | transition / 0.6 to 5 ns | Q reaches its low level and stays there |

Each search first checks that the lower end fails and the upper end passes, and stops with an error otherwise. It then bisects on a 1 ps lattice to the smallest passing separation, within 13 steps. A pulse cannot be narrower than its own ramps, so a width search starts at the ramp's rail-to-rail time. Where that floor already passes, as at the two larger transitions, the floor is the width and the report marks the entry. A source whose time points do not increase is refused before its deck is written, and ngspice's warning about such points is a run error. A probe in which Q never crosses its level is the runner's "no transition" outcome, which fails the criterion, and the runner tells it from an ngspice error by the measure's own message. Every search runs one probe a round, and the probes of a round share the sessions of every worker. The flop's transients take a fixed largest step of 1.99973 ps, because Q's edge is never faster than about 30 ps, and a round 2 ps step once let ngspice fall 1e-24 s short of a ramp 3.5 ns later and stop with "Timestep too small". Input capacitance is the charge from the input source over the swing, with the flop holding 0.

Every finished point is cached in `build/cache/` as the device stages cache their sets, so `lutrim char` stopped by Ctrl-C resumes where it stopped. A failed measure names the point (pin, side state, transition and load) beside the deck and the end of the log.

The libraries carry timing and input capacitance only (charge from the input source over the swing, as the mean over the side states at the lowest load). The side states are those that let an arc through, so a combinational cell's input capacitance is taken with its output switching, which is how every clkinv_4 input of the timing proof is loaded. An input that the cell's other inputs hold idle draws less charge, and Liberty holds one capacitance a pin, so a timer gives a net with idle fanout more delay than ngspice, and a long path whose fanout is idle can fail the 10% bound that the timing proof holds its paths to. Leakage and internal power come later. Each is a whole library of one cell in Liberty's own names and the kit's units (1 ns, 1 pF, 1 V, 1 mA, 1 nW), with pg_pin groups, an operating condition named after the corner and the area from the kit's LEF. We write and read Liberty with the `liberty-parser` package (PyPI, GPL-3.0-or-later), the library that lctime writes with. Our reader refuses a value that is not finite, a table whose shape differs from its indices, a negative transition, a `when` condition that blocks its own arc (`A1&S` on the A0 to X arc of mux2_1) and two groups of one arc whose conditions overlap (`!S` beside `A1&!S`). A negative delay is accepted, because the kit's own tables hold some (o21ai_2 has -3.0 ps at 1.5 ns and 0.0005 pF). The cells report reads its records by the same rules.

`make libs` characterises every cell at every corner, copies the libraries into `libs/sky130/CORNER/`, runs the cell sign-off and writes `reports/sky130_cells.md`. Each library's first line names the command and the commit that wrote it, and its `comment` names the digest of the card it was characterised with (see Timing proof). The committed libraries were written by an uncached `make libs` at commit a2890a2, with six ngspice workers on an 8-core machine that other jobs shared (14.1, 16.8 and 15.2 minutes at tt, ref and fit, dfrtp_1's probes included). Against the libraries of the earlier run at commit f80c2d3, only dfrtp_1's clear groups changed, and every other table value and every capacitance and constraint came out the same. CI characterises the sample named in `[cells] ci_sample` (clkinv_4, nand2_1 and dfrtp_1) afresh at every corner, on the committed libraries' own grids and with no growth rounds (`--grids committed`). Each of the flop's searches starts there from the committed value plus and minus 0.1 ns, widens to the full range when that bracket does not hold, and ends on the same 1 ps lattice as the full search. Sign-off's rebuilt check holds the committed libraries to the sample within 1% or 0.5 ps. `reports/ci_budget.md` gives each CI step's minutes from two runs on two cores.

All nine cells pass their centre check at every corner, with 22 arcs and 11 conditional groups in each corner's libraries. dfrtp_1's CLK to Q tables stay at 5 by 5 and its clear tables grow to 6 by 7 at tt and 6 by 8 at ref and fit. In the sign-off run of `reports/sky130_cells.md` (`make libs` at commit a2890a2), the tt delay and slew tables lie 4.25% from the kit's own at the median, against its 10% bound, and all 819 items of its arcs check passed: 732 delay and slew items at and between grid points, each within 5% or 2 ps of ngspice, 60 pin capacitances, and the 27 constraint and pulse-width items of dfrtp_1, each of which held at the table's value and was disturbed 30% short of it. Sign-off also gives the flop's constraints 9.76% from the kit's at the median, a figure it does not judge. Our RESET_B pulse widths are longer than the kit's at the smallest transition (302 ps against 181 ps at tt), because we hold CLK high through the pulse. That report gives the figures cell by cell and every constraint entry beside the kit's. The adder and the counter map onto each corner's libraries with `lutrim map` (the counter onto four dfrtp_1 with `dfflibmap`), which maps into a fresh folder beside `map/CORNER/DESIGN` and swaps it in only when the map succeeds, so a refused library leaves the last good map as it was. Sign-off's own mapping rows stand on the pending list as tool rows, because a mapping prints the same figures at every corner and sign-off then takes it for a bench that no corner bears on.

## Timing proof

The timing proof asks whether a timer reading our libraries times a path as ngspice does with the same corner's card. The path is `designs/chain.v`, a dfrtp_1 launching into eight clkinv_4 and a dfrtp_1 capturing. `lutrim paths --corner C` runs `tcl/path.tcl` in OpenSTA on the corner's committed libraries and no other, because OpenSTA names a cell's library from its first definition but times with the last one read. The script reads the constraints of `tcl/chain.sdc`, a 5 ns clock with a 50 ps `set_clock_transition` (an ideal clock ignores `set_input_transition`) and RESET_B held at 1 by case analysis. It then reports the path with Q rising and with Q falling, runs `report_dcalc` on each of the path's nine arcs, writes the SDF and exports both paths with `write_path_spice`. The export is given a file that holds only the cells' port lines, because with the kit's SPICE this build of OpenSTA stops with error 1605. A session that prints a warning or an error fails, and our readers of OpenSTA's reports stop at any line they do not know.

The proof checks its tools and inputs before it writes anything. `sta` and `ngspice` must be on `PATH`, and the netlists of the chain's cells and of the ring must each hold their whole subcircuit, so a missing or truncated one is named with `lutrim netlists`. Our own Liberty reader reads every library before OpenSTA does, as for the map, so a `nan` in a table, a negative transition or a cell defined in two files is named by file and entry rather than surfacing as an OpenSTA message about something else. Every library must also name the card that the corner replays with. `lutrim char` writes the card's digest as the library's `comment`, taken over the multipliers, the fitted parameter lists and the digests of the kit's model files. It is never taken over the card file, whose comment lines carry the checkout's path. A library made with another card, or before libraries named their card, is refused with both digests and `make libs`. `--libs DIR` takes the libraries from another folder, as for the map.

The proof is made in a fresh folder beside the corner's own (`paths/.C.new-...`, at the same depth, so the ngspice cache keys hold), which takes the place of `paths/C` only once the record is whole. A proof that fails, is interrupted or cannot write its build folder therefore leaves the last good record and reports as they were and says why in one line. `lutrim report --only paths` checks every entry of the records it renders and refuses a record whose card differs from the corner's card now, so a kept record is never rendered as current.

Three checks hold OpenSTA to our own tables. Every delay and slew that `report_dcalc` prints must equal our own bilinear interpolation of the corner's table at the printed slew and load within 0.01 ps, so a session that timed with another library's tables fails even though it names ours. The path reports' stage delays, slews and input slews must be those of `report_dcalc`. A second session (`tcl/sdf.tcl`) reads the same constraints and the SDF onto the linked design, must annotate every delay arc (`report_annotated_delay`) and must time both paths the same within 0.01 ps.

The exported deck does not run as written, so the replay is our own deck (`decks/path_replay.sp`), built in the export's instance order:

| | export | replay |
|---|---|---|
| CLK | the first slew index, 10 ps | a straight ramp at the clock transition of OpenSTA's path report, 50 ps |
| cells | port lines only | the corner's extracted netlists and card |
| launch flop | Q as the operating point leaves it | Q set opposite to the launched edge by a first clock edge, D moving to the launched level in the clock's low phase |
| capture flop | left out | the load of the last inverter, clocked by CLK, RESET_B high |
| nets | joined by 1e-4 ohm resistors | joined directly |
| measures | none | 50% of CLK to 50% of the capture flop's D, each stage's delay and slew |

The replay runs at the kit's 25 C with a largest step of 1 ps. It fails when the launch flop's Q did not start within 10% of the supply of its opposite rail or the capture flop's D did not end within 10% of its new one, and when its measured CLK slew lies more than 0.05 ps from the slew `report_dcalc` uses for CLK to Q. The kit's schematic netlists have no parasitics and are never used.

The senses of the launch arc are proved on their own. The replay's deck builder also drives the launch flop alone, with the same clock and its Q set opposite first, into a capacitor at the largest load of its CLK to Q table (174.9 fF), once for each sense and side by side with the replays and the ring. Each sense's CLK to Q must lie nearer its own table entry, our interpolation at the 50 ps clock transition and that load, than the other sense's entry by at least 2% of its own entry. Lying nearer the other entry by as much is a swapped edge. Anything between fails as undecided and says why, for example when the table's two senses differ by less than 2% at that load. We no longer pair the chain's replays with `report_dcalc`'s senses, because that cannot decide when both replays lie on one side of both senses, as at a reference seed whose card was 20% faster than the libraries'. At tt the launch flop took 1613.5 ps rising and 965.8 ps falling, against entries of 1613.3 ps and 965.8 ps, so the gaps were 40.1% and 67.0%. The record keeps these figures and the report lists them.

The ring has 11 clkinv_4 from the extracted netlist, started from alternating levels with `.ic` and simulated with each corner's card for twenty periods of its estimate. Its period is the mean of ten periods after five settling ones, measured at two nodes half the ring apart, which must agree within 0.1%. The last edge measured at the second node comes 15.75 periods in, so twenty estimated periods hold a ring up to 27% slower than its estimate, and a slower one fails with one line that says so. The ring checks `decks/ring.sp` before it writes a deck, so a cut template is named rather than run. The Liberty estimate walks an edge round the ring through the corner's clkinv_4 tables, each stage at the slew it is given and with the next input's `rise_capacitance` or `fall_capacitance` for the edge it drives, as OpenSTA loads a pin. A lap is one period, and the walk stops when a lap moves no slew by 0.01 ps. Reaching 20 laps is an error, because the slews can cycle one unit of the last place apart for ever.

`make paths` runs `signoff run signoff/sky130_paths.toml`, whose bench runs `lutrim paths --figures` at each corner and so writes the records, and then writes `reports/sky130_paths.md` from them. `make check` runs the same sign-off and report. The errors are absolute differences over the ngspice value. From the records of `make paths` at commit e568cd6 (`reports/sky130_paths.md`, which also lists every stage, the launch flop's senses and fit against ref). They are the same, to the digits shown, as those of the first proof at commit 9864ab6:

| corner | path, Q rising (%) | path, Q falling (%) | ring period (%) | ring in ngspice (GHz) |
|---|---|---|---|---|
| tt | 0.33 | 1.05 | 2.06 | 1.1679 |
| ref | 0.30 | 1.22 | 1.67 | 1.0028 |
| fit | 0.30 | 1.21 | 1.71 | 1.0041 |

The refit moves the path delay by -0.10% (Q rising) and -0.13% (Q falling) in OpenSTA against ref, and by -0.10% and -0.12% in ngspice, and the ring frequency by +0.13%. The largest stage difference is CLK to Q with Q falling, which ngspice gives 12.9 ps (3.0%) short of `report_dcalc` at tt. Into a capacitor of clkinv_4's fall_capacitance, the same flop lands within 1% of `report_dcalc`, so the difference comes from the inverter's input as a load, which one capacitance for each edge does not describe. A test that each sense's CLK to Q lies nearer its own `report_dcalc` value than the other's therefore fails at tt and stays in as an expected failure (design review row P4). A chain written out by hand with Q falling gives the replay's CLK to Q (411.14 ps at tt) within 0.2 ps, far from the Q rise values of 404.5 ps in `report_dcalc` and 402.2 ps in the replay.

## Sign-off

Sign-off is done by `signoff`, a tool the project needs but does not contain. It is installed on the machine. We configure it with `signoff/sky130_devices.toml`, whose one bench runs `lutrim figures`, so sign-off judges the figures the flow has just written. That file includes the locked limits in `signoff/sky130_devices.limits.toml`, which are copied by command from the specification's lock folder and are never edited here. In Release 1 they require the bank-best card to have no more than the anchor's mean RRMS for each device type, both on the training geometries and at the held-out geometry g2. `signoff/sky130_fit.toml` judges the Release 2 rows of `signoff/sky130_fit.limits.toml` on the figures of `lutrim figures --only fit`: each selection against the bank-best card of its set (at most 0.8 for the seven set and 1 for the screened set), the held-out geometry, search progress (at most 0.5), the surrogate gap (at most 0.05) and the final card against the anchor. Its four planted faults are patches under `tests/faults/` that sign-off applies to a copy of the project before rerunning the fit there from the copied surrogates: the polarity flipped and L in metres where the search calls the surrogate, the Jacobian's sign inverted and the selection of the highest RRMS. The benches and fault builds run `python -m lutrim`, because in a copy of the project the `lutrim` command would run the installed package and not the patched one. `signoff/sky130_cells.toml` includes the locked `signoff/sky130_cells.limits.toml` (corners tt, ref and fit, the latter two marked as unlike the kit) and judges the committed libraries of every corner: OpenSTA and Yosys read them, the logic of every cell, each delay and slew table at a grid point and between points against fresh ngspice runs of the corner's own netlists, pin capacitance, each constraint and pulse width of dfrtp_1 at its value and 30% short of it, and the median error of the tt tables against the kit's (at most 10%). Both literal cards are loaded at every corner, and each corner's netlists call only their own devices. `signoff/sky130_paths.toml` includes the locked `signoff/sky130_paths.limits.toml`, whose bench runs `lutrim paths --figures` at each corner. Its rows hold both path delays and the ring period within 10% of ngspice at every corner, and they are accuracy gates. The stretch rows hold our 3% goal for the paths.

Only `SIGNOFF PASS`, the last line of `signoff run`, counts as signed off.

## Pending list

`signoff/pending` is the one list of open items, and CI prints it. It holds a row for every required part that is not built yet and for every figure that is not met yet, each with its reason. `lutrim pending` decides by key:

| key | reason | example |
|---|---|---|
| `lutrim:...` | starts with `not built yet`, `not characterised yet` or `tool:` | `lutrim:release3:dfrtp_1  not characterised yet` |
| `lutrim:...` | starts with `listed miss:`, gives the measured figure (a number with its unit or %) and names the one test that stays in as a strict expected failure | `lutrim:sky130:paths:replay_clk_to_q_sense  listed miss: ... 411.1 ps, 12.9 ps (3.0%) short of report_dcalc's 424.1 ps ... tests/test_paths.py::test_replay_clk_to_q_lies_nearer_its_own_sense ...` |
| `NAME:CHECK` or `NAME:CHECK:ITEM`, NAME being a configuration in `signoff/` | the measured figure | `sky130_fit:spec:selected_over_bank_seven_nfet_01v8  0.85 against 0.8` |

A key that matches a pattern of `signoff/gates` names an accuracy gate (the held-out rows, the `reference` and `arcs` checks, the timed-path rows). Such a row fails the check whatever its reason says, because a missed gate must fail CI and never stand on the list.

A test that fails and cannot be fixed is kept in `tests/` as a strict expected failure (`pytest.mark.xfail(strict=True)`), so CI notices when it starts to pass. `lutrim pending` reads the tests folder and matches those tests to the `listed miss:` rows by the test's name (`tests/FILE.py::TEST`). Every strict expected failure must be named by exactly one such row, and every such row must name one, so a miss can neither be hidden in the tests nor linger on the list after its test is gone.
