# SKY130 timing proof: the chain and the ring oscillator at tt, ref and fit

The numbers come from the records of `LUTRIM_JOBS=6 lutrim paths --kit sky130 --corner tt --figures` at commit e568cd64fb46 (tt), `LUTRIM_JOBS=6 lutrim paths --kit sky130 --corner ref --figures` at commit e568cd64fb46 (ref), `LUTRIM_JOBS=6 lutrim paths --kit sky130 --corner fit --figures` at commit e568cd64fb46 (fit).

The chain (`designs/chain.v`) is a dfrtp_1 launching into eight clkinv_4 and a dfrtp_1 capturing. OpenSTA reads the corner's committed libraries alone (9 files), times the path from the launch flop's CLK to the capture flop's D with a 5 ns clock of 50 ps transition, and gives every stage with `report_dcalc`. Each delay and slew that `report_dcalc` prints is checked against our own interpolation of the corner's tables at the printed slew and load (36 values at each corner), and the SDF that OpenSTA writes is read back in a second session, which must annotate every arc and time the path the same.

The replay is our own ngspice deck, built in the instance order of the `write_path_spice` export, with the corner's extracted netlists and card, nets joined directly and the capture flop as the load. Its clock is a straight ramp with the clock transition that OpenSTA times with. A first clock edge sets the launch flop's Q opposite to the launched edge, and the delay runs from 50% of CLK to 50% of the capture flop's D. The tt corner runs the kit's own devices, ref the reference card and fit the card written from `reports/sky130_fit.json`.

## Path delay

The error is the absolute difference over the ngspice value, as sign-off's rows `path_delay_rise` and `path_delay_fall` take it (10% bound, 3% goal).

| corner | Q | OpenSTA (ps) | ngspice (ps) | error (%) |
|---|---|---|---|---|
| tt | rise | 737.08 | 734.66 | 0.33 |
| tt | fall | 740.29 | 732.59 | 1.05 |
| ref | rise | 858.45 | 855.90 | 0.30 |
| ref | fall | 866.28 | 855.86 | 1.22 |
| fit | rise | 857.56 | 855.01 | 0.30 |
| fit | fall | 865.15 | 854.83 | 1.21 |

## Stage delays

Each stage's delay from `report_dcalc` beside the replay's, at the input slew and load that OpenSTA gives the stage. The difference is ngspice - OpenSTA.

tt, Q rise:

| stage | output | input slew (ps) | load (fF) | OpenSTA (ps) | ngspice (ps) | difference (ps) |
|---|---|---|---|---|---|---|
| launch CLK to Q | rise | 50.00 | 11.07 | 404.50 | 402.25 | -2.25 |
| stage1 A to Y | fall | 136.87 | 11.08 | 68.64 | 63.32 | -5.32 |
| stage2 A to Y | rise | 46.83 | 11.07 | 46.46 | 48.07 | +1.61 |
| stage3 A to Y | fall | 30.15 | 11.08 | 39.13 | 37.75 | -1.38 |
| stage4 A to Y | rise | 27.04 | 11.07 | 37.68 | 40.28 | +2.60 |
| stage5 A to Y | fall | 28.39 | 11.08 | 38.56 | 37.60 | -0.96 |
| stage6 A to Y | rise | 27.03 | 11.07 | 37.67 | 40.24 | +2.56 |
| stage7 A to Y | fall | 28.39 | 11.08 | 38.56 | 37.47 | -1.09 |
| stage8 A to Y | rise | 27.03 | 2.15 | 25.87 | 27.68 | +1.80 |

tt, Q fall:

| stage | output | input slew (ps) | load (fF) | OpenSTA (ps) | ngspice (ps) | difference (ps) |
|---|---|---|---|---|---|---|
| launch CLK to Q | fall | 50.00 | 11.08 | 424.06 | 411.14 | -12.92 |
| stage1 A to Y | rise | 76.45 | 11.07 | 59.75 | 59.26 | -0.49 |
| stage2 A to Y | fall | 34.50 | 11.08 | 40.55 | 38.89 | -1.66 |
| stage3 A to Y | rise | 27.06 | 11.07 | 37.69 | 40.45 | +2.76 |
| stage4 A to Y | fall | 28.39 | 11.08 | 38.56 | 37.60 | -0.96 |
| stage5 A to Y | rise | 27.03 | 11.07 | 37.67 | 40.24 | +2.56 |
| stage6 A to Y | fall | 28.39 | 11.08 | 38.56 | 37.60 | -0.96 |
| stage7 A to Y | rise | 27.03 | 11.07 | 37.67 | 39.92 | +2.25 |
| stage8 A to Y | fall | 28.39 | 2.15 | 25.79 | 27.49 | +1.71 |

ref, Q rise:

| stage | output | input slew (ps) | load (fF) | OpenSTA (ps) | ngspice (ps) | difference (ps) |
|---|---|---|---|---|---|---|
| launch CLK to Q | rise | 50.00 | 10.78 | 472.23 | 470.05 | -2.19 |
| stage1 A to Y | fall | 167.07 | 10.79 | 74.94 | 69.15 | -5.79 |
| stage2 A to Y | rise | 53.98 | 10.78 | 57.80 | 59.77 | +1.97 |
| stage3 A to Y | fall | 36.47 | 10.79 | 43.78 | 41.82 | -1.96 |
| stage4 A to Y | rise | 29.54 | 10.78 | 45.94 | 48.98 | +3.03 |
| stage5 A to Y | fall | 35.02 | 10.79 | 43.30 | 41.73 | -1.57 |
| stage6 A to Y | rise | 29.33 | 10.78 | 45.84 | 48.93 | +3.09 |
| stage7 A to Y | fall | 35.02 | 10.79 | 43.30 | 41.59 | -1.71 |
| stage8 A to Y | rise | 29.33 | 2.13 | 31.30 | 33.88 | +2.57 |

ref, Q fall:

| stage | output | input slew (ps) | load (fF) | OpenSTA (ps) | ngspice (ps) | difference (ps) |
|---|---|---|---|---|---|---|
| launch CLK to Q | fall | 50.00 | 10.79 | 494.02 | 478.95 | -15.07 |
| stage1 A to Y | rise | 86.05 | 10.78 | 73.39 | 73.29 | -0.10 |
| stage2 A to Y | fall | 39.61 | 10.79 | 44.82 | 42.84 | -1.99 |
| stage3 A to Y | rise | 30.02 | 10.78 | 46.16 | 49.16 | +3.00 |
| stage4 A to Y | fall | 35.02 | 10.79 | 43.30 | 41.73 | -1.57 |
| stage5 A to Y | rise | 29.33 | 10.78 | 45.84 | 48.93 | +3.09 |
| stage6 A to Y | fall | 35.02 | 10.79 | 43.30 | 41.73 | -1.57 |
| stage7 A to Y | rise | 29.33 | 10.78 | 45.84 | 48.50 | +2.65 |
| stage8 A to Y | fall | 35.02 | 2.13 | 29.59 | 30.73 | +1.14 |

fit, Q rise:

| stage | output | input slew (ps) | load (fF) | OpenSTA (ps) | ngspice (ps) | difference (ps) |
|---|---|---|---|---|---|---|
| launch CLK to Q | rise | 50.00 | 10.77 | 471.91 | 469.54 | -2.37 |
| stage1 A to Y | fall | 166.88 | 10.78 | 74.87 | 69.17 | -5.70 |
| stage2 A to Y | rise | 53.92 | 10.77 | 57.71 | 59.66 | +1.95 |
| stage3 A to Y | fall | 36.42 | 10.78 | 43.72 | 41.81 | -1.91 |
| stage4 A to Y | rise | 29.50 | 10.77 | 45.85 | 48.87 | +3.01 |
| stage5 A to Y | fall | 34.98 | 10.78 | 43.24 | 41.72 | -1.52 |
| stage6 A to Y | rise | 29.28 | 10.77 | 45.75 | 48.83 | +3.07 |
| stage7 A to Y | fall | 34.98 | 10.78 | 43.24 | 41.58 | -1.66 |
| stage8 A to Y | rise | 29.28 | 2.13 | 31.25 | 33.82 | +2.57 |

fit, Q fall:

| stage | output | input slew (ps) | load (fF) | OpenSTA (ps) | ngspice (ps) | difference (ps) |
|---|---|---|---|---|---|---|
| launch CLK to Q | fall | 50.00 | 10.78 | 493.44 | 478.46 | -14.97 |
| stage1 A to Y | rise | 86.02 | 10.77 | 73.33 | 73.13 | -0.19 |
| stage2 A to Y | fall | 39.58 | 10.78 | 44.77 | 42.83 | -1.94 |
| stage3 A to Y | rise | 29.98 | 10.77 | 46.08 | 49.06 | +2.98 |
| stage4 A to Y | fall | 34.98 | 10.78 | 43.24 | 41.72 | -1.53 |
| stage5 A to Y | rise | 29.28 | 10.77 | 45.75 | 48.83 | +3.07 |
| stage6 A to Y | fall | 34.98 | 10.78 | 43.24 | 41.72 | -1.52 |
| stage7 A to Y | rise | 29.28 | 10.77 | 45.75 | 48.39 | +2.64 |
| stage8 A to Y | fall | 34.98 | 2.13 | 29.56 | 30.70 | +1.15 |

The replays' clock slew measured 50.00 ps, the slew that `report_dcalc` gives CLK to Q. The largest stage difference is launch CLK to Q with its output falling at tt (-12.92 ps, -3.0%); launch CLK to Q with its output falling at ref (-15.07 ps, -3.1%); launch CLK to Q with its output falling at fit (-14.97 ps, -3.0%). The launch flop drives clkinv_4's A, whose Liberty capacitance is the charge over the input's whole swing. Into a capacitor of that value, CLK to Q with Q falling lies within 1% of `report_dcalc`'s at tt (`test_replay_against_a_deck_written_by_hand` in `tests/test_paths.py`), so the difference comes from the inverter as a load, which one capacitance for each edge does not describe.

## Launch flop senses

The launch flop alone, with the replay's clock and its Q set opposite first, drives a capacitor at the largest load of its CLK to Q table (174.88 fF), where the two senses lie far apart. Each sense must lie nearer its own table entry, our interpolation at the clock transition and that load, than the other sense's by at least 2% of its own entry. The gap is the distance to the other entry less the distance to its own, over its own.

| corner | Q | ngspice (ps) | own entry (ps) | other entry (ps) | gap (%) |
|---|---|---|---|---|---|
| tt | rise | 1613.52 | 1613.34 | 965.75 | 40.1 |
| tt | fall | 965.80 | 965.75 | 1613.34 | 67.0 |
| ref | rise | 2025.88 | 2025.67 | 1108.70 | 45.3 |
| ref | fall | 1108.74 | 1108.70 | 2025.67 | 82.7 |
| fit | rise | 2022.93 | 2022.72 | 1107.57 | 45.2 |
| fit | fall | 1107.61 | 1107.57 | 2022.72 | 82.6 |

## Fit against ref

What the refit does to the timed path: the fit corner's delay less the ref corner's, in OpenSTA (the libraries) and in ngspice (the cards), as a percentage of ref.

| item | Q | OpenSTA fit - ref (ps) | (%) | ngspice fit - ref (ps) | (%) |
|---|---|---|---|---|---|
| launch CLK to Q | rise | -0.32 | -0.07 | -0.51 | -0.11 |
| stage1 A to Y | rise | -0.07 | -0.09 | +0.02 | +0.04 |
| stage2 A to Y | rise | -0.09 | -0.15 | -0.11 | -0.18 |
| stage3 A to Y | rise | -0.06 | -0.14 | -0.01 | -0.03 |
| stage4 A to Y | rise | -0.09 | -0.20 | -0.11 | -0.22 |
| stage5 A to Y | rise | -0.06 | -0.14 | -0.01 | -0.02 |
| stage6 A to Y | rise | -0.09 | -0.19 | -0.11 | -0.22 |
| stage7 A to Y | rise | -0.06 | -0.14 | -0.01 | -0.03 |
| stage8 A to Y | rise | -0.05 | -0.17 | -0.06 | -0.17 |
| path | rise | -0.89 | -0.10 | -0.89 | -0.10 |
| launch CLK to Q | fall | -0.59 | -0.12 | -0.49 | -0.10 |
| stage1 A to Y | fall | -0.06 | -0.08 | -0.16 | -0.21 |
| stage2 A to Y | fall | -0.06 | -0.13 | -0.01 | -0.02 |
| stage3 A to Y | fall | -0.09 | -0.19 | -0.11 | -0.22 |
| stage4 A to Y | fall | -0.06 | -0.14 | -0.01 | -0.03 |
| stage5 A to Y | fall | -0.09 | -0.19 | -0.11 | -0.22 |
| stage6 A to Y | fall | -0.06 | -0.14 | -0.01 | -0.02 |
| stage7 A to Y | fall | -0.09 | -0.19 | -0.10 | -0.21 |
| stage8 A to Y | fall | -0.03 | -0.11 | -0.03 | -0.08 |
| path | fall | -1.13 | -0.13 | -1.02 | -0.12 |

## Ring oscillator

11 clkinv_4 stages from the extracted netlist, started from alternating levels. The period is the mean of ten periods after five settling ones, at two nodes half the ring apart, which must agree within 0.1%. The Liberty estimate walks an edge round the ring through the corner's clkinv_4 tables, each stage at the slew it is given and the next input's capacitance for its edge, until a lap moves no slew by 0.01 ps. The error is the estimate's absolute difference over the ngspice period (sign-off's row `path_delay_ring`, 10% bound).

| corner | ngspice period (ps) | ngspice (GHz) | Liberty estimate (ps) | Liberty estimate (GHz) | laps | error (%) |
|---|---|---|---|---|---|---|
| tt | 856.23 | 1.1679 | 838.57 | 1.1925 | 3 | 2.06 |
| ref | 997.25 | 1.0028 | 980.59 | 1.0198 | 3 | 1.67 |
| fit | 995.95 | 1.0041 | 978.94 | 1.0215 | 3 | 1.71 |

Fit against ref:

| | ref | fit | fit - ref (%) |
|---|---|---|---|
| ngspice frequency (GHz) | 1.0028 | 1.0041 | +0.13 |
| Liberty estimate (GHz) | 1.0198 | 1.0215 | +0.17 |
