# SKY130 cells: characterisation at tt, ref and fit

Made by `lutrim report --kit sky130 --only cells` at commit 305149a5cc99.

We characterise 8 sky130_fd_sc_hd cells with ngspice at three
corners. The tt corner runs the kit's own devices, ref runs the hidden reference card, and
fit runs the card written from the committed `reports/sky130_fit.json`. Delay is
measured from 50% of the input to 50% of the output, and slew is the 20-80% time of the
output. The input is a straight ramp whose 20-80% time is the table's transition. Where the
side inputs can hold several states, the slowest state at each point is kept. Every arc
starts on a 5x5 geometric grid over the kit's index range, and an interval is
split at its geometric midpoint wherever our centre check finds the interpolated value off
by more than 4% and by more than 1.6 ps, up to
9 points an axis.

## Fit against ref

The fit corner is compared with the ref corner at every point of ref's grids, 1133 points
over all arcs, each with a rising and a falling edge. The two corners grew their grids
apart, so the fit tables are read at ref's points by bilinear interpolation, as a timer
reads them, while the ref values are exact. The median is that of the signed difference
fit - ref, and the worst is the difference of largest magnitude, with its sign. Percentages
are of the ref value. Cells left out of a library are compared all the same from their
records.

Note that 7 of the ref delays are zero or negative (slow input ramps into light loads). A percentage of such a value says little, so the ps columns are the ones to read there.

The numbers come from the records of `lutrim char --kit sky130 --corner ref` at commit 38ba0f4814a6 (ref) and
`lutrim char --kit sky130 --corner fit` at commit 38ba0f4814a6 (fit).

Delay (cell_rise and cell_fall together):

| cell | pin | sense | median (%) | worst (%) | median (ps) | worst (ps) | library |
|---|---|---|---|---|---|---|---|
| clkinv_4 | A | negative_unate | -0.05 | +16.50 | -0.04 | -2.18 | left out at ref and fit |
| buf_1 | A | positive_unate | -0.07 | +0.32 | -0.13 | -2.68 |  |
| nand2_1 | A | negative_unate | -0.05 | +5.52 | -0.06 | -2.80 |  |
| nand2_1 | B | negative_unate | -0.03 | +2.72 | -0.04 | -2.82 |  |
| nor2_1 | A | negative_unate | +0.07 | +1.97 | +0.14 | +2.96 | left out at ref and fit |
| nor2_1 | B | negative_unate | +0.10 | +51.23 | +0.16 | +3.23 | left out at ref and fit |
| nor3_1 | A | negative_unate | +0.10 | +0.36 | +0.31 | +4.93 |  |
| nor3_1 | B | negative_unate | +0.13 | +0.76 | +0.35 | +4.93 |  |
| nor3_1 | C | negative_unate | +0.14 | +10.57 | +0.29 | +4.80 |  |
| o21ai_2 | A1 | negative_unate | +0.07 | +0.45 | +0.16 | +2.48 |  |
| o21ai_2 | A2 | negative_unate | +0.10 | +3.95 | +0.19 | +2.73 |  |
| o21ai_2 | B1 | negative_unate | -0.05 | +1.05 | -0.05 | -1.19 |  |
| mux2_1 | A0 | positive_unate | +0.01 | -0.17 | +0.06 | -2.94 |  |
| mux2_1 | A1 | positive_unate | +0.01 | -0.17 | +0.06 | -2.93 |  |
| mux2_1 | S | positive_unate | +0.00 | -0.17 | +0.01 | -2.95 |  |
| mux2_1 | S | negative_unate | -0.00 | -0.16 | -0.02 | -3.04 |  |
| xnor2_1 | A | positive_unate | -0.07 | +0.22 | -0.13 | -1.24 |  |
| xnor2_1 | A | negative_unate | +0.06 | +0.38 | +0.17 | +2.47 |  |
| xnor2_1 | B | positive_unate | -0.08 | +0.25 | -0.15 | -1.24 |  |
| xnor2_1 | B | negative_unate | +0.10 | +1.45 | +0.22 | +2.74 |  |
| all |  |  | +0.01 | +51.23 | +0.02 | +4.93 |  |

Slew (rise_transition and fall_transition together):

| cell | pin | sense | median (%) | worst (%) | median (ps) | worst (ps) | library |
|---|---|---|---|---|---|---|---|
| clkinv_4 | A | negative_unate | -0.05 | +0.71 | -0.03 | -1.35 | left out at ref and fit |
| buf_1 | A | positive_unate | -0.06 | +0.10 | -0.07 | -1.40 |  |
| nand2_1 | A | negative_unate | -0.06 | +0.41 | -0.07 | -1.50 |  |
| nand2_1 | B | negative_unate | -0.06 | +0.31 | -0.06 | -1.52 |  |
| nor2_1 | A | negative_unate | -0.01 | +0.28 | -0.00 | +4.87 | left out at ref and fit |
| nor2_1 | B | negative_unate | +0.11 | +0.43 | +0.11 | +4.87 | left out at ref and fit |
| nor3_1 | A | negative_unate | +0.04 | +0.31 | +0.08 | +6.73 |  |
| nor3_1 | B | negative_unate | +0.07 | +0.31 | +0.13 | +6.73 |  |
| nor3_1 | C | negative_unate | +0.13 | +0.39 | +0.22 | +6.73 |  |
| o21ai_2 | A1 | negative_unate | -0.02 | +0.21 | -0.01 | +4.01 |  |
| o21ai_2 | A2 | negative_unate | +0.07 | +0.36 | +0.06 | +4.01 |  |
| o21ai_2 | B1 | negative_unate | -0.06 | +0.44 | -0.06 | +1.07 |  |
| mux2_1 | A0 | positive_unate | -0.06 | +0.09 | -0.03 | -1.56 |  |
| mux2_1 | A1 | positive_unate | -0.06 | +0.09 | -0.03 | -1.56 |  |
| mux2_1 | S | positive_unate | -0.06 | +0.09 | -0.03 | -1.56 |  |
| mux2_1 | S | negative_unate | -0.06 | +0.14 | -0.03 | -1.56 |  |
| xnor2_1 | A | positive_unate | -0.06 | +0.09 | -0.04 | -0.65 |  |
| xnor2_1 | A | negative_unate | -0.00 | +0.21 | +0.01 | +4.02 |  |
| xnor2_1 | B | positive_unate | -0.06 | +0.21 | -0.04 | -0.64 |  |
| xnor2_1 | B | negative_unate | +0.07 | +0.35 | +0.08 | +4.03 |  |
| all |  |  | -0.04 | +0.71 | -0.03 | +6.73 |  |

## One point run again

We ran buf_1 again with each card at the middle point of ref's grid, input
A rising with a 0.229116 ns transition into a 0.00806272 pF load.
The deck is our own (`decks/fit_ref_point.sp`). It loads the kit's library at tt, the card
and the corner's netlist, drives a straight ramp and takes delay and slew with `meas` at the
kit's thresholds, with a largest time step of 1 ps. The point lies on fit's grid too, so both table values are exact.

The runs were made by `lutrim report --kit sky130 --only cells` at commit 305149a5cc99, in
`build/sky130/runs/fit_ref_point`. The table values are from the records of
`lutrim char --kit sky130 --corner ref` at commit 38ba0f4814a6 (ref) and `lutrim char --kit sky130 --corner fit` at commit 38ba0f4814a6 (fit).

| corner | delay, run (ps) | cell_rise, table (ps) | slew, run (ps) | rise_transition, table (ps) |
|---|---|---|---|---|
| ref | 206.80 | 206.83 | 155.27 | 155.27 |
| fit | 206.59 | 206.62 | 155.16 | 155.17 |
| fit - ref | -0.20 | -0.20 | -0.10 | -0.10 |

Sign-off's arcs check (`build/signoff/sky130_cells/report.json`) also simulated points of the committed libraries
at every corner. For its delay items we compare the table with the slowest of its ngspice
runs over the side states, because that is the state our tables keep. Points named
"between" lie off the grid, so their difference includes the interpolation error.

| corner | table items | passed | delay items | largest table - ngspice (ps) | at item |
|---|---|---|---|---|---|
| tt | 160 | 160 | 80 | -12.03 (-3.24%) | sky130_fd_sc_hd__mux2_1/tt/delay/S-X~neg/fall/between |
| ref | 136 | 136 | 68 | -13.94 (-1.63%) | sky130_fd_sc_hd__mux2_1/ref/delay/S-X~pos/fall/between |
| fit | 136 | 136 | 68 | -19.90 (-3.42%) | sky130_fd_sc_hd__mux2_1/fit/delay/S-X~neg/fall/between |

## tt against the kit's tables

Sign-off compared our tt tables, at their own grid points, with the kit's Liberty read at
those points. It ran as `signoff run signoff/sky130_cells.toml` on the committed tt
libraries, whose header reads "written by lutrim char --kit sky130 --corner tt at commit 38ba0f4814a6", and its report is
`build/signoff/sky130_cells/report.json` (verdict OPEN). Its figure kit_median_error_tt_extracted_pct is
4.1707%, and its reference item reads "4.1707 % (at most 10), the median of 4444 entries; sky130_fd_sc_hd__nor2_1 is furthest, at 10.4%".

From `build/signoff/sky130_cells/models/reference.tt.csv` we take the error of every entry as |own - kit| / |kit|. The pooled
median is 4.1707% over 4444 entries. The csv prints about six
digits, so its rounding allows a median from 4.1695% to 4.1710%,
and sign-off's figure lies in that range (to 1e-06). Had it not, no report would
be written, because the two would then measure different things.

| cell | entries | median (%) | worst (%) | worst at |
|---|---|---|---|---|
| buf_1 | 140 | 10.32 | 19.45 | A-X rise_transition (0 0) |
| clkinv_4 | 324 | 4.12 | 23.31 | A-Y cell_fall (8 0) |
| mux2_1 | 500 | 7.82 | 23.35 | S-X rise_transition (0 2) |
| nand2_1 | 648 | 9.02 | 43.50 | A-Y cell_fall (8 0) |
| nor2_1 | 612 | 10.37 | 281.77 | B-Y cell_fall (8 0) |
| nor3_1 | 764 | 9.50 | 36.77 | C-Y cell_fall (8 0) |
| o21ai_2 | 736 | 2.40 | 939.78 | A2-Y cell_fall (7 0) |
| xnor2_1 | 720 | 1.85 | 13.31 | B-Y cell_fall (7 0) |

The kit's tables read at our points give a negative value at 1 entry (o21ai_2 A2-Y cell_fall (7 0)). The error there is taken against the magnitude of the kit's value.

## Grid growth

Each round simulates the grid and the centres of its cells, and the grid below is that of
the last round. The numbers come from the records of `lutrim char --kit sky130 --corner tt` at commit 38ba0f4814a6; `lutrim char --kit sky130 --corner ref` at commit 38ba0f4814a6; `lutrim char --kit sky130 --corner fit` at commit 38ba0f4814a6.

| corner | cell | pin | sense | grid | rounds | status |
|---|---|---|---|---|---|---|
| tt | clkinv_4 | A | negative_unate | 9 x 9 | 4 | passed |
| tt | buf_1 | A | positive_unate | 7 x 5 | 2 | passed |
| tt | nand2_1 | A | negative_unate | 9 x 9 | 4 | passed |
| tt | nand2_1 | B | negative_unate | 9 x 9 | 5 | passed |
| tt | nor2_1 | A | negative_unate | 9 x 8 | 4 | passed |
| tt | nor2_1 | B | negative_unate | 9 x 9 | 4 | passed |
| tt | nor3_1 | A | negative_unate | 8 x 7 | 3 | passed |
| tt | nor3_1 | B | negative_unate | 9 x 7 | 4 | passed |
| tt | nor3_1 | C | negative_unate | 9 x 8 | 4 | passed |
| tt | o21ai_2 | A1 | negative_unate | 8 x 7 | 3 | passed |
| tt | o21ai_2 | A2 | negative_unate | 8 x 8 | 3 | passed |
| tt | o21ai_2 | B1 | negative_unate | 8 x 8 | 3 | passed |
| tt | mux2_1 | A0 | positive_unate | 7 x 5 | 2 | passed |
| tt | mux2_1 | A1 | positive_unate | 7 x 5 | 2 | passed |
| tt | mux2_1 | S | positive_unate | 6 x 5 | 2 | passed |
| tt | mux2_1 | S | negative_unate | 5 x 5 | 1 | passed |
| tt | xnor2_1 | A | positive_unate | 6 x 5 | 2 | passed |
| tt | xnor2_1 | A | negative_unate | 7 x 8 | 3 | passed |
| tt | xnor2_1 | B | positive_unate | 6 x 5 | 2 | passed |
| tt | xnor2_1 | B | negative_unate | 8 x 8 | 3 | passed |
| ref | clkinv_4 | A | negative_unate | 9 x 9 | 4 | missed |
| ref | buf_1 | A | positive_unate | 7 x 5 | 2 | passed |
| ref | nand2_1 | A | negative_unate | 9 x 9 | 4 | passed |
| ref | nand2_1 | B | negative_unate | 9 x 8 | 4 | passed |
| ref | nor2_1 | A | negative_unate | 9 x 8 | 4 | passed |
| ref | nor2_1 | B | negative_unate | 9 x 9 | 4 | missed |
| ref | nor3_1 | A | negative_unate | 9 x 7 | 4 | passed |
| ref | nor3_1 | B | negative_unate | 9 x 8 | 4 | passed |
| ref | nor3_1 | C | negative_unate | 9 x 9 | 4 | passed |
| ref | o21ai_2 | A1 | negative_unate | 7 x 8 | 3 | passed |
| ref | o21ai_2 | A2 | negative_unate | 9 x 8 | 4 | passed |
| ref | o21ai_2 | B1 | negative_unate | 9 x 8 | 4 | passed |
| ref | mux2_1 | A0 | positive_unate | 6 x 5 | 2 | passed |
| ref | mux2_1 | A1 | positive_unate | 6 x 5 | 2 | passed |
| ref | mux2_1 | S | positive_unate | 6 x 5 | 2 | passed |
| ref | mux2_1 | S | negative_unate | 5 x 5 | 1 | passed |
| ref | xnor2_1 | A | positive_unate | 6 x 5 | 2 | passed |
| ref | xnor2_1 | A | negative_unate | 7 x 8 | 3 | passed |
| ref | xnor2_1 | B | positive_unate | 6 x 5 | 2 | passed |
| ref | xnor2_1 | B | negative_unate | 8 x 8 | 3 | passed |
| fit | clkinv_4 | A | negative_unate | 9 x 9 | 4 | missed |
| fit | buf_1 | A | positive_unate | 7 x 5 | 2 | passed |
| fit | nand2_1 | A | negative_unate | 9 x 9 | 4 | passed |
| fit | nand2_1 | B | negative_unate | 9 x 8 | 4 | passed |
| fit | nor2_1 | A | negative_unate | 9 x 8 | 4 | passed |
| fit | nor2_1 | B | negative_unate | 9 x 9 | 4 | missed |
| fit | nor3_1 | A | negative_unate | 9 x 7 | 4 | passed |
| fit | nor3_1 | B | negative_unate | 9 x 8 | 4 | passed |
| fit | nor3_1 | C | negative_unate | 9 x 9 | 4 | passed |
| fit | o21ai_2 | A1 | negative_unate | 7 x 8 | 3 | passed |
| fit | o21ai_2 | A2 | negative_unate | 9 x 8 | 4 | passed |
| fit | o21ai_2 | B1 | negative_unate | 9 x 8 | 4 | passed |
| fit | mux2_1 | A0 | positive_unate | 6 x 5 | 2 | passed |
| fit | mux2_1 | A1 | positive_unate | 6 x 5 | 2 | passed |
| fit | mux2_1 | S | positive_unate | 6 x 5 | 2 | passed |
| fit | mux2_1 | S | negative_unate | 5 x 5 | 1 | passed |
| fit | xnor2_1 | A | positive_unate | 6 x 5 | 2 | passed |
| fit | xnor2_1 | A | negative_unate | 7 x 8 | 3 | passed |
| fit | xnor2_1 | B | positive_unate | 6 x 5 | 2 | passed |
| fit | xnor2_1 | B | negative_unate | 8 x 8 | 3 | passed |

The points added, each with the centre that called for it:

| corner | cell | pin | sense | round | axis | value | reason |
|---|---|---|---|---|---|---|---|
| tt | clkinv_4 | A | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.0114644 pF) of cell_fall off by -8.57 ps (-9.5%) |
| tt | clkinv_4 | A | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.0721139 pF) of cell_fall off by -48.80 ps (-13.7%) |
| tt | clkinv_4 | A | negative_unate | 1 | load | 0.00788811 | centre (0.964308 ns, 0.0114644 pF) of cell_fall off by -15.79 ps (-12.6%) |
| tt | clkinv_4 | A | negative_unate | 1 | load | 0.0496182 | centre (0.964308 ns, 0.0721139 pF) of cell_fall off by -48.80 ps (-13.7%) |
| tt | clkinv_4 | A | negative_unate | 2 | transition | 0.0654687 | centre (0.0787352 ns, 0.0138359 pF) of rise_transition off by 2.02 ps (5.3%) |
| tt | clkinv_4 | A | negative_unate | 2 | load | 0.312111 | centre (1.15091 ns, 0.453615 pF) of rise_transition off by 52.35 ps (6.2%) |
| tt | clkinv_4 | A | negative_unate | 3 | transition | 1.09669 | centre (1.15091 ns, 0.00182256 pF) of cell_fall off by -2.23 ps (-4.6%) |
| tt | clkinv_4 | A | negative_unate | 3 | load | 0.031331 | centre (1.15091 ns, 0.034701 pF) of cell_fall off by -10.76 ps (-4.3%) |
| tt | buf_1 | A | positive_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.00125391 pF) of cell_rise off by -5.04 ps (-4.3%) |
| tt | buf_1 | A | positive_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00125391 pF) of cell_rise off by -10.92 ps (-7.3%) |
| tt | nand2_1 | A | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.00563211 pF) of cell_fall off by -10.67 ps (-8.9%) |
| tt | nand2_1 | A | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00131817 pF) of cell_fall off by -9.39 ps (-13.3%) |
| tt | nand2_1 | A | negative_unate | 1 | load | 0.00103352 | centre (0.964308 ns, 0.00131817 pF) of cell_fall off by -9.39 ps (-13.3%) |
| tt | nand2_1 | A | negative_unate | 1 | load | 0.00441591 | centre (0.964308 ns, 0.00563211 pF) of cell_fall off by -20.61 ps (-12.2%) |
| tt | nand2_1 | A | negative_unate | 2 | transition | 0.0654687 | centre (0.0787352 ns, 0.00158493 pF) of rise_transition off by 2.32 ps (5.9%) |
| tt | nand2_1 | A | negative_unate | 2 | load | 0.0188677 | centre (1.15091 ns, 0.0240641 pF) of cell_fall off by -33.54 ps (-7.8%) |
| tt | nand2_1 | A | negative_unate | 3 | transition | 1.09669 | centre (1.15091 ns, 0.00076676 pF) of cell_fall off by -2.31 ps (-5.0%) |
| tt | nand2_1 | A | negative_unate | 3 | load | 0.0806156 | centre (1.15091 ns, 0.102818 pF) of rise_transition off by 45.63 ps (4.1%) |
| tt | nand2_1 | B | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.00563211 pF) of cell_fall off by -8.33 ps (-7.1%) |
| tt | nand2_1 | B | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00131817 pF) of cell_fall off by -10.18 ps (-12.3%) |
| tt | nand2_1 | B | negative_unate | 1 | load | 0.00103352 | centre (0.964308 ns, 0.00131817 pF) of cell_fall off by -10.18 ps (-12.3%) |
| tt | nand2_1 | B | negative_unate | 1 | load | 0.00441591 | centre (0.964308 ns, 0.00563211 pF) of cell_fall off by -20.01 ps (-11.8%) |
| tt | nand2_1 | B | negative_unate | 2 | transition | 0.0654687 | centre (0.0787352 ns, 0.00076676 pF) of rise_transition off by 2.26 ps (6.0%) |
| tt | nand2_1 | B | negative_unate | 2 | load | 0.0188677 | centre (1.15091 ns, 0.0240641 pF) of cell_fall off by -28.97 ps (-7.2%) |
| tt | nand2_1 | B | negative_unate | 3 | transition | 1.09669 | centre (1.15091 ns, 0.00076676 pF) of cell_fall off by -2.53 ps (-4.1%) |
| tt | nand2_1 | B | negative_unate | 4 | load | 0.0806156 | centre (1.29834 ns, 0.102818 pF) of rise_transition off by 46.07 ps (4.1%) |
| tt | nor2_1 | A | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.0151609 pF) of cell_fall off by -12.17 ps (-7.7%) |
| tt | nor2_1 | A | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00115555 pF) of cell_fall off by -9.46 ps (-12.6%) |
| tt | nor2_1 | A | negative_unate | 1 | load | 0.00344687 | centre (0.964308 ns, 0.00418559 pF) of cell_fall off by -14.51 ps (-11.2%) |
| tt | nor2_1 | A | negative_unate | 1 | load | 0.0124852 | centre (0.964308 ns, 0.0151609 pF) of cell_fall off by -27.20 ps (-10.6%) |
| tt | nor2_1 | A | negative_unate | 2 | transition | 0.0654687 | centre (0.0787352 ns, 0.00115555 pF) of cell_fall off by -2.37 ps (-5.5%) |
| tt | nor2_1 | A | negative_unate | 2 | load | 0.0452235 | centre (1.15091 ns, 0.0549156 pF) of cell_fall off by -35.08 ps (-6.3%) |
| tt | nor2_1 | A | negative_unate | 3 | transition | 1.09669 | centre (1.15091 ns, 0.00115555 pF) of cell_fall off by -3.34 ps (-4.7%) |
| tt | nor2_1 | B | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.00418559 pF) of cell_fall off by -7.39 ps (-8.9%) |
| tt | nor2_1 | B | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00115555 pF) of cell_fall off by -8.33 ps (-21.5%) |
| tt | nor2_1 | B | negative_unate | 1 | load | 0.000951601 | centre (0.964308 ns, 0.00115555 pF) of cell_fall off by -8.33 ps (-21.5%) |
| tt | nor2_1 | B | negative_unate | 1 | load | 0.00344687 | centre (0.964308 ns, 0.00418559 pF) of cell_fall off by -14.76 ps (-14.4%) |
| tt | nor2_1 | B | negative_unate | 2 | transition | 1.09669 | centre (1.15091 ns, 0.0151609 pF) of cell_fall off by -19.23 ps (-7.6%) |
| tt | nor2_1 | B | negative_unate | 2 | load | 0.0124852 | centre (1.15091 ns, 0.0151609 pF) of cell_fall off by -19.23 ps (-7.6%) |
| tt | nor2_1 | B | negative_unate | 3 | transition | 0.0654687 | centre (0.0787352 ns, 0.00262898 pF) of cell_fall off by -2.45 ps (-5.5%) |
| tt | nor2_1 | B | negative_unate | 3 | load | 0.0452235 | centre (1.29834 ns, 0.0549156 pF) of cell_fall off by -33.07 ps (-5.8%) |
| tt | nor3_1 | A | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.0107189 pF) of cell_fall off by -10.20 ps (-7.0%) |
| tt | nor3_1 | A | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00104911 pF) of cell_fall off by -10.91 ps (-9.9%) |
| tt | nor3_1 | A | negative_unate | 1 | load | 0.00913339 | centre (0.964308 ns, 0.0107189 pF) of cell_fall off by -21.46 ps (-9.1%) |
| tt | nor3_1 | A | negative_unate | 1 | load | 0.0291942 | centre (0.964308 ns, 0.0342621 pF) of cell_fall off by -36.75 ps (-8.9%) |
| tt | nor3_1 | A | negative_unate | 2 | transition | 0.0654687 | centre (0.0787352 ns, 0.00712098 pF) of fall_transition off by 2.60 ps (5.1%) |
| tt | nor3_1 | B | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.0107189 pF) of cell_fall off by -10.32 ps (-7.3%) |
| tt | nor3_1 | B | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00104911 pF) of cell_fall off by -10.04 ps (-11.1%) |
| tt | nor3_1 | B | negative_unate | 1 | load | 0.00913339 | centre (0.964308 ns, 0.0107189 pF) of cell_fall off by -21.54 ps (-9.7%) |
| tt | nor3_1 | B | negative_unate | 1 | load | 0.0291942 | centre (0.964308 ns, 0.0342621 pF) of cell_fall off by -37.20 ps (-9.2%) |
| tt | nor3_1 | B | negative_unate | 2 | transition | 0.0654687 | centre (0.0787352 ns, 0.00712098 pF) of fall_transition off by 2.61 ps (5.4%) |
| tt | nor3_1 | B | negative_unate | 3 | transition | 1.09669 | centre (1.15091 ns, 0.00335339 pF) of cell_fall off by -5.54 ps (-4.2%) |
| tt | nor3_1 | C | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.0107189 pF) of cell_fall off by -10.74 ps (-8.0%) |
| tt | nor3_1 | C | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00104911 pF) of cell_fall off by -8.80 ps (-15.9%) |
| tt | nor3_1 | C | negative_unate | 1 | load | 0.00285737 | centre (0.964308 ns, 0.00335339 pF) of cell_fall off by -12.81 ps (-12.5%) |
| tt | nor3_1 | C | negative_unate | 1 | load | 0.00913339 | centre (0.964308 ns, 0.0107189 pF) of cell_fall off by -22.13 ps (-10.9%) |
| tt | nor3_1 | C | negative_unate | 2 | transition | 1.09669 | centre (1.15091 ns, 0.00104911 pF) of cell_fall off by -3.15 ps (-6.6%) |
| tt | nor3_1 | C | negative_unate | 2 | load | 0.0291942 | centre (1.15091 ns, 0.0342621 pF) of cell_fall off by -25.05 ps (-5.9%) |
| tt | nor3_1 | C | negative_unate | 3 | transition | 0.0654687 | centre (0.0787352 ns, 0.00104911 pF) of cell_fall off by -2.29 ps (-5.6%) |
| tt | o21ai_2 | A1 | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.00519202 pF) of cell_fall off by -6.31 ps (-5.8%) |
| tt | o21ai_2 | A1 | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00127114 pF) of cell_fall off by -11.11 ps (-9.8%) |
| tt | o21ai_2 | A1 | negative_unate | 1 | load | 0.0168589 | centre (0.964308 ns, 0.021207 pF) of cell_fall off by -25.57 ps (-9.6%) |
| tt | o21ai_2 | A1 | negative_unate | 1 | load | 0.068861 | centre (0.964308 ns, 0.0866211 pF) of cell_fall off by -35.85 ps (-6.7%) |
| tt | o21ai_2 | A1 | negative_unate | 2 | transition | 1.09669 | centre (1.15091 ns, 0.00519202 pF) of cell_fall off by -6.25 ps (-4.0%) |
| tt | o21ai_2 | A2 | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.00519202 pF) of cell_fall off by -6.48 ps (-6.9%) |
| tt | o21ai_2 | A2 | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00127114 pF) of cell_fall off by -9.58 ps (-14.2%) |
| tt | o21ai_2 | A2 | negative_unate | 1 | load | 0.00412748 | centre (0.964308 ns, 0.00519202 pF) of cell_fall off by -14.35 ps (-12.2%) |
| tt | o21ai_2 | A2 | negative_unate | 1 | load | 0.0168589 | centre (0.964308 ns, 0.021207 pF) of cell_fall off by -27.22 ps (-11.1%) |
| tt | o21ai_2 | A2 | negative_unate | 2 | transition | 1.09669 | centre (1.15091 ns, 0.0866211 pF) of cell_fall off by -32.75 ps (-5.8%) |
| tt | o21ai_2 | A2 | negative_unate | 2 | load | 0.068861 | centre (1.15091 ns, 0.0866211 pF) of cell_fall off by -32.75 ps (-5.8%) |
| tt | o21ai_2 | B1 | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.00519202 pF) of cell_fall off by -7.24 ps (-7.0%) |
| tt | o21ai_2 | B1 | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.021207 pF) of cell_fall off by -27.92 ps (-10.3%) |
| tt | o21ai_2 | B1 | negative_unate | 1 | load | 0.00412748 | centre (0.964308 ns, 0.00519202 pF) of cell_fall off by -13.66 ps (-9.9%) |
| tt | o21ai_2 | B1 | negative_unate | 1 | load | 0.0168589 | centre (0.964308 ns, 0.021207 pF) of cell_fall off by -27.92 ps (-10.3%) |
| tt | o21ai_2 | B1 | negative_unate | 2 | transition | 0.0654687 | centre (0.0787352 ns, 0.00623462 pF) of fall_transition off by 2.33 ps (5.3%) |
| tt | o21ai_2 | B1 | negative_unate | 2 | load | 0.068861 | centre (1.15091 ns, 0.0866211 pF) of cell_fall off by -41.67 ps (-6.8%) |
| tt | mux2_1 | A0 | positive_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.00132829 pF) of cell_rise off by -7.57 ps (-4.1%) |
| tt | mux2_1 | A0 | positive_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00132829 pF) of cell_rise off by -16.58 ps (-6.3%) |
| tt | mux2_1 | A1 | positive_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.00132829 pF) of cell_rise off by -7.65 ps (-4.1%) |
| tt | mux2_1 | A1 | positive_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00132829 pF) of cell_rise off by -16.57 ps (-6.2%) |
| tt | mux2_1 | S | positive_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00132829 pF) of cell_rise off by -15.39 ps (-5.9%) |
| tt | xnor2_1 | A | positive_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00110868 pF) of cell_rise off by -12.39 ps (-6.6%) |
| tt | xnor2_1 | A | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.00110868 pF) of cell_fall off by -5.29 ps (-5.5%) |
| tt | xnor2_1 | A | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00110868 pF) of cell_fall off by -11.83 ps (-9.3%) |
| tt | xnor2_1 | A | negative_unate | 1 | load | 0.00318281 | centre (0.964308 ns, 0.00380805 pF) of cell_fall off by -15.85 ps (-9.0%) |
| tt | xnor2_1 | A | negative_unate | 1 | load | 0.0109321 | centre (0.964308 ns, 0.0130797 pF) of cell_fall off by -25.51 ps (-8.6%) |
| tt | xnor2_1 | A | negative_unate | 2 | load | 0.0375491 | centre (1.15091 ns, 0.0449254 pF) of cell_fall off by -25.34 ps (-4.3%) |
| tt | xnor2_1 | B | positive_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00110868 pF) of cell_rise off by -12.19 ps (-6.5%) |
| tt | xnor2_1 | B | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.00110868 pF) of cell_fall off by -5.00 ps (-6.2%) |
| tt | xnor2_1 | B | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00110868 pF) of cell_fall off by -10.67 ps (-12.0%) |
| tt | xnor2_1 | B | negative_unate | 1 | load | 0.00318281 | centre (0.964308 ns, 0.00380805 pF) of cell_fall off by -15.85 ps (-10.7%) |
| tt | xnor2_1 | B | negative_unate | 1 | load | 0.0109321 | centre (0.964308 ns, 0.0130797 pF) of cell_fall off by -26.71 ps (-9.6%) |
| tt | xnor2_1 | B | negative_unate | 2 | transition | 1.09669 | centre (1.15091 ns, 0.0449254 pF) of cell_fall off by -27.03 ps (-4.7%) |
| tt | xnor2_1 | B | negative_unate | 2 | load | 0.0375491 | centre (1.15091 ns, 0.0449254 pF) of cell_fall off by -27.03 ps (-4.7%) |
| ref | clkinv_4 | A | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.0114644 pF) of cell_fall off by -9.30 ps (-10.0%) |
| ref | clkinv_4 | A | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00182256 pF) of cell_fall off by -8.26 ps (-22.4%) |
| ref | clkinv_4 | A | negative_unate | 1 | load | 0.00125402 | centre (0.964308 ns, 0.00182256 pF) of cell_fall off by -8.26 ps (-22.4%) |
| ref | clkinv_4 | A | negative_unate | 1 | load | 0.00788811 | centre (0.964308 ns, 0.0114644 pF) of cell_fall off by -19.29 ps (-16.3%) |
| ref | clkinv_4 | A | negative_unate | 2 | transition | 1.09669 | centre (1.15091 ns, 0.0721139 pF) of cell_fall off by -43.10 ps (-11.0%) |
| ref | clkinv_4 | A | negative_unate | 2 | load | 0.0496182 | centre (1.15091 ns, 0.0721139 pF) of cell_fall off by -43.10 ps (-11.0%) |
| ref | clkinv_4 | A | negative_unate | 3 | transition | 0.0654687 | centre (0.0787352 ns, 0.0138359 pF) of rise_transition off by 2.51 ps (5.7%) |
| ref | clkinv_4 | A | negative_unate | 3 | load | 0.312111 | centre (1.29834 ns, 0.453615 pF) of rise_transition off by 61.63 ps (5.9%) |
| ref | buf_1 | A | positive_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.00125391 pF) of cell_rise off by -5.23 ps (-4.1%) |
| ref | buf_1 | A | positive_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00125391 pF) of cell_rise off by -12.29 ps (-7.9%) |
| ref | nand2_1 | A | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.00563211 pF) of cell_fall off by -11.13 ps (-9.1%) |
| ref | nand2_1 | A | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00131817 pF) of cell_fall off by -11.59 ps (-19.4%) |
| ref | nand2_1 | A | negative_unate | 1 | load | 0.00103352 | centre (0.964308 ns, 0.00131817 pF) of cell_fall off by -11.59 ps (-19.4%) |
| ref | nand2_1 | A | negative_unate | 1 | load | 0.00441591 | centre (0.964308 ns, 0.00563211 pF) of cell_fall off by -23.25 ps (-14.1%) |
| ref | nand2_1 | A | negative_unate | 2 | transition | 1.09669 | centre (1.15091 ns, 0.0240641 pF) of cell_fall off by -35.38 ps (-8.1%) |
| ref | nand2_1 | A | negative_unate | 2 | load | 0.0188677 | centre (1.15091 ns, 0.0240641 pF) of cell_fall off by -35.38 ps (-8.1%) |
| ref | nand2_1 | A | negative_unate | 3 | transition | 0.0654687 | centre (0.0787352 ns, 0.00076676 pF) of rise_transition off by 2.24 ps (6.1%) |
| ref | nand2_1 | A | negative_unate | 3 | load | 0.0806156 | centre (1.29834 ns, 0.102818 pF) of cell_fall off by -45.81 ps (-4.3%) |
| ref | nand2_1 | B | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.00563211 pF) of cell_fall off by -8.74 ps (-7.2%) |
| ref | nand2_1 | B | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00131817 pF) of cell_fall off by -12.42 ps (-15.8%) |
| ref | nand2_1 | B | negative_unate | 1 | load | 0.00103352 | centre (0.964308 ns, 0.00131817 pF) of cell_fall off by -12.42 ps (-15.8%) |
| ref | nand2_1 | B | negative_unate | 1 | load | 0.00441591 | centre (0.964308 ns, 0.00563211 pF) of cell_fall off by -22.05 ps (-12.9%) |
| ref | nand2_1 | B | negative_unate | 2 | transition | 1.09669 | centre (1.15091 ns, 0.0240641 pF) of cell_fall off by -30.60 ps (-7.4%) |
| ref | nand2_1 | B | negative_unate | 2 | load | 0.0188677 | centre (1.15091 ns, 0.0240641 pF) of cell_fall off by -30.60 ps (-7.4%) |
| ref | nand2_1 | B | negative_unate | 3 | transition | 0.0654687 | centre (0.0787352 ns, 0.00076676 pF) of rise_transition off by 2.03 ps (4.6%) |
| ref | nor2_1 | A | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.00418559 pF) of cell_fall off by -7.61 ps (-7.9%) |
| ref | nor2_1 | A | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00115555 pF) of cell_fall off by -10.89 ps (-16.5%) |
| ref | nor2_1 | A | negative_unate | 1 | load | 0.00344687 | centre (0.964308 ns, 0.00418559 pF) of cell_fall off by -16.17 ps (-12.9%) |
| ref | nor2_1 | A | negative_unate | 1 | load | 0.0124852 | centre (0.964308 ns, 0.0151609 pF) of cell_fall off by -29.06 ps (-11.1%) |
| ref | nor2_1 | A | negative_unate | 2 | transition | 1.09669 | centre (1.15091 ns, 0.00115555 pF) of cell_fall off by -4.00 ps (-6.9%) |
| ref | nor2_1 | A | negative_unate | 2 | load | 0.0452235 | centre (1.15091 ns, 0.0549156 pF) of cell_fall off by -36.87 ps (-6.4%) |
| ref | nor2_1 | A | negative_unate | 3 | transition | 0.0654687 | centre (0.0787352 ns, 0.00115555 pF) of cell_fall off by -2.45 ps (-5.6%) |
| ref | nor2_1 | B | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.00418559 pF) of cell_fall off by -7.81 ps (-9.1%) |
| ref | nor2_1 | B | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00115555 pF) of cell_fall off by -9.91 ps (-33.0%) |
| ref | nor2_1 | B | negative_unate | 1 | load | 0.000951601 | centre (0.964308 ns, 0.00115555 pF) of cell_fall off by -9.91 ps (-33.0%) |
| ref | nor2_1 | B | negative_unate | 1 | load | 0.00344687 | centre (0.964308 ns, 0.00418559 pF) of cell_fall off by -16.66 ps (-16.7%) |
| ref | nor2_1 | B | negative_unate | 2 | transition | 1.09669 | centre (1.15091 ns, 0.00138135 pF) of cell_fall off by -3.30 ps (-13.4%) |
| ref | nor2_1 | B | negative_unate | 2 | load | 0.0124852 | centre (1.15091 ns, 0.0151609 pF) of cell_fall off by -20.70 ps (-8.0%) |
| ref | nor2_1 | B | negative_unate | 3 | transition | 0.0654687 | centre (0.0787352 ns, 0.00138135 pF) of cell_fall off by -2.21 ps (-5.6%) |
| ref | nor2_1 | B | negative_unate | 3 | load | 0.0452235 | centre (1.29834 ns, 0.0549156 pF) of cell_fall off by -34.60 ps (-5.8%) |
| ref | nor3_1 | A | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.0107189 pF) of cell_fall off by -10.48 ps (-6.9%) |
| ref | nor3_1 | A | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00104911 pF) of cell_fall off by -12.01 ps (-11.7%) |
| ref | nor3_1 | A | negative_unate | 1 | load | 0.00913339 | centre (0.964308 ns, 0.0107189 pF) of cell_fall off by -22.88 ps (-9.7%) |
| ref | nor3_1 | A | negative_unate | 1 | load | 0.0291942 | centre (0.964308 ns, 0.0342621 pF) of cell_fall off by -38.52 ps (-9.0%) |
| ref | nor3_1 | A | negative_unate | 2 | transition | 0.0654687 | centre (0.0787352 ns, 0.00104911 pF) of cell_fall off by -2.46 ps (-4.9%) |
| ref | nor3_1 | A | negative_unate | 3 | transition | 1.09669 | centre (1.15091 ns, 0.00335339 pF) of cell_fall off by -6.13 ps (-4.3%) |
| ref | nor3_1 | B | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.0107189 pF) of cell_fall off by -10.60 ps (-7.2%) |
| ref | nor3_1 | B | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00104911 pF) of cell_fall off by -11.19 ps (-13.4%) |
| ref | nor3_1 | B | negative_unate | 1 | load | 0.00285737 | centre (0.964308 ns, 0.00335339 pF) of cell_fall off by -14.44 ps (-11.4%) |
| ref | nor3_1 | B | negative_unate | 1 | load | 0.00913339 | centre (0.964308 ns, 0.0107189 pF) of cell_fall off by -23.00 ps (-10.2%) |
| ref | nor3_1 | B | negative_unate | 2 | transition | 0.0654687 | centre (0.0787352 ns, 0.00398297 pF) of fall_transition off by 2.19 ps (5.6%) |
| ref | nor3_1 | B | negative_unate | 2 | load | 0.0291942 | centre (1.15091 ns, 0.0342621 pF) of cell_fall off by -24.97 ps (-5.6%) |
| ref | nor3_1 | B | negative_unate | 3 | transition | 1.09669 | centre (1.15091 ns, 0.00104911 pF) of cell_fall off by -3.81 ps (-4.9%) |
| ref | nor3_1 | C | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.0107189 pF) of cell_fall off by -11.07 ps (-8.0%) |
| ref | nor3_1 | C | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00104911 pF) of cell_fall off by -10.08 ps (-20.5%) |
| ref | nor3_1 | C | negative_unate | 1 | load | 0.00285737 | centre (0.964308 ns, 0.00335339 pF) of cell_fall off by -14.24 ps (-14.3%) |
| ref | nor3_1 | C | negative_unate | 1 | load | 0.00913339 | centre (0.964308 ns, 0.0107189 pF) of cell_fall off by -23.68 ps (-11.4%) |
| ref | nor3_1 | C | negative_unate | 2 | transition | 1.09669 | centre (1.15091 ns, 0.00104911 pF) of cell_fall off by -3.66 ps (-9.5%) |
| ref | nor3_1 | C | negative_unate | 2 | load | 0.000893927 | centre (1.15091 ns, 0.00104911 pF) of cell_fall off by -3.66 ps (-9.5%) |
| ref | nor3_1 | C | negative_unate | 3 | transition | 0.0654687 | centre (0.0787352 ns, 0.000696964 pF) of cell_fall off by -2.18 ps (-5.4%) |
| ref | nor3_1 | C | negative_unate | 3 | load | 0.0291942 | centre (0.61522 ns, 0.0342621 pF) of cell_fall off by -18.07 ps (-5.3%) |
| ref | o21ai_2 | A1 | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.00519202 pF) of cell_fall off by -6.64 ps (-5.9%) |
| ref | o21ai_2 | A1 | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00127114 pF) of cell_fall off by -12.35 ps (-11.4%) |
| ref | o21ai_2 | A1 | negative_unate | 1 | load | 0.00412748 | centre (0.964308 ns, 0.00519202 pF) of cell_fall off by -15.77 ps (-10.4%) |
| ref | o21ai_2 | A1 | negative_unate | 1 | load | 0.0168589 | centre (0.964308 ns, 0.021207 pF) of cell_fall off by -27.10 ps (-10.0%) |
| ref | o21ai_2 | A1 | negative_unate | 2 | load | 0.068861 | centre (1.15091 ns, 0.0866211 pF) of cell_fall off by -32.16 ps (-5.4%) |
| ref | o21ai_2 | A2 | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.00519202 pF) of cell_fall off by -6.77 ps (-7.0%) |
| ref | o21ai_2 | A2 | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00127114 pF) of cell_fall off by -11.18 ps (-17.3%) |
| ref | o21ai_2 | A2 | negative_unate | 1 | load | 0.00412748 | centre (0.964308 ns, 0.00519202 pF) of cell_fall off by -15.86 ps (-13.6%) |
| ref | o21ai_2 | A2 | negative_unate | 1 | load | 0.0168589 | centre (0.964308 ns, 0.021207 pF) of cell_fall off by -28.80 ps (-11.5%) |
| ref | o21ai_2 | A2 | negative_unate | 2 | transition | 1.09669 | centre (1.15091 ns, 0.00127114 pF) of cell_fall off by -3.97 ps (-7.3%) |
| ref | o21ai_2 | A2 | negative_unate | 2 | load | 0.068861 | centre (1.15091 ns, 0.0866211 pF) of cell_fall off by -34.49 ps (-6.0%) |
| ref | o21ai_2 | A2 | negative_unate | 3 | transition | 0.0654687 | centre (0.0787352 ns, 0.00623462 pF) of fall_transition off by 1.61 ps (4.3%) |
| ref | o21ai_2 | B1 | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.00519202 pF) of cell_fall off by -7.55 ps (-7.4%) |
| ref | o21ai_2 | B1 | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00127114 pF) of cell_fall off by -10.96 ps (-14.3%) |
| ref | o21ai_2 | B1 | negative_unate | 1 | load | 0.00412748 | centre (0.964308 ns, 0.00519202 pF) of cell_fall off by -15.60 ps (-12.2%) |
| ref | o21ai_2 | B1 | negative_unate | 1 | load | 0.0168589 | centre (0.964308 ns, 0.021207 pF) of cell_fall off by -30.13 ps (-11.2%) |
| ref | o21ai_2 | B1 | negative_unate | 2 | transition | 0.0654687 | centre (0.0787352 ns, 0.00127114 pF) of rise_transition off by 2.26 ps (5.9%) |
| ref | o21ai_2 | B1 | negative_unate | 2 | load | 0.068861 | centre (1.15091 ns, 0.0866211 pF) of cell_fall off by -43.30 ps (-6.9%) |
| ref | o21ai_2 | B1 | negative_unate | 3 | transition | 1.09669 | centre (1.15091 ns, 0.00127114 pF) of cell_fall off by -3.69 ps (-5.4%) |
| ref | mux2_1 | A0 | positive_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00132829 pF) of cell_rise off by -17.69 ps (-6.4%) |
| ref | mux2_1 | A1 | positive_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00132829 pF) of cell_rise off by -17.61 ps (-6.3%) |
| ref | mux2_1 | S | positive_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00132829 pF) of cell_rise off by -16.22 ps (-5.9%) |
| ref | xnor2_1 | A | positive_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00110868 pF) of cell_rise off by -13.97 ps (-6.9%) |
| ref | xnor2_1 | A | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.00110868 pF) of cell_fall off by -5.54 ps (-5.7%) |
| ref | xnor2_1 | A | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00110868 pF) of cell_fall off by -13.04 ps (-10.6%) |
| ref | xnor2_1 | A | negative_unate | 1 | load | 0.00318281 | centre (0.964308 ns, 0.00380805 pF) of cell_fall off by -17.06 ps (-9.7%) |
| ref | xnor2_1 | A | negative_unate | 1 | load | 0.0109321 | centre (0.964308 ns, 0.0130797 pF) of cell_fall off by -26.98 ps (-9.0%) |
| ref | xnor2_1 | A | negative_unate | 2 | load | 0.0375491 | centre (1.15091 ns, 0.0449254 pF) of cell_fall off by -26.83 ps (-4.4%) |
| ref | xnor2_1 | B | positive_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00110868 pF) of cell_rise off by -13.81 ps (-7.1%) |
| ref | xnor2_1 | B | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.00110868 pF) of cell_fall off by -5.22 ps (-6.3%) |
| ref | xnor2_1 | B | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00110868 pF) of cell_fall off by -12.16 ps (-14.0%) |
| ref | xnor2_1 | B | negative_unate | 1 | load | 0.00318281 | centre (0.964308 ns, 0.00380805 pF) of cell_fall off by -17.23 ps (-11.6%) |
| ref | xnor2_1 | B | negative_unate | 1 | load | 0.0109321 | centre (0.964308 ns, 0.0130797 pF) of cell_fall off by -28.21 ps (-9.9%) |
| ref | xnor2_1 | B | negative_unate | 2 | transition | 1.09669 | centre (1.15091 ns, 0.00110868 pF) of cell_fall off by -4.57 ps (-5.7%) |
| ref | xnor2_1 | B | negative_unate | 2 | load | 0.0375491 | centre (1.15091 ns, 0.0449254 pF) of cell_fall off by -28.47 ps (-4.8%) |
| fit | clkinv_4 | A | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.0114644 pF) of cell_fall off by -9.29 ps (-10.0%) |
| fit | clkinv_4 | A | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00182256 pF) of cell_fall off by -8.24 ps (-22.2%) |
| fit | clkinv_4 | A | negative_unate | 1 | load | 0.00125402 | centre (0.964308 ns, 0.00182256 pF) of cell_fall off by -8.24 ps (-22.2%) |
| fit | clkinv_4 | A | negative_unate | 1 | load | 0.00788811 | centre (0.964308 ns, 0.0114644 pF) of cell_fall off by -19.25 ps (-16.2%) |
| fit | clkinv_4 | A | negative_unate | 2 | transition | 1.09669 | centre (1.15091 ns, 0.0721139 pF) of cell_fall off by -43.05 ps (-11.0%) |
| fit | clkinv_4 | A | negative_unate | 2 | load | 0.0496182 | centre (1.15091 ns, 0.0721139 pF) of cell_fall off by -43.05 ps (-11.0%) |
| fit | clkinv_4 | A | negative_unate | 3 | transition | 0.0654687 | centre (0.0787352 ns, 0.0138359 pF) of rise_transition off by 2.51 ps (5.7%) |
| fit | clkinv_4 | A | negative_unate | 3 | load | 0.312111 | centre (1.29834 ns, 0.453615 pF) of rise_transition off by 61.64 ps (5.9%) |
| fit | buf_1 | A | positive_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.00125391 pF) of cell_rise off by -5.23 ps (-4.1%) |
| fit | buf_1 | A | positive_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00125391 pF) of cell_rise off by -12.27 ps (-7.9%) |
| fit | nand2_1 | A | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.00563211 pF) of cell_fall off by -11.12 ps (-9.1%) |
| fit | nand2_1 | A | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00131817 pF) of cell_fall off by -11.58 ps (-19.3%) |
| fit | nand2_1 | A | negative_unate | 1 | load | 0.00103352 | centre (0.964308 ns, 0.00131817 pF) of cell_fall off by -11.58 ps (-19.3%) |
| fit | nand2_1 | A | negative_unate | 1 | load | 0.00441591 | centre (0.964308 ns, 0.00563211 pF) of cell_fall off by -23.22 ps (-14.0%) |
| fit | nand2_1 | A | negative_unate | 2 | transition | 1.09669 | centre (1.15091 ns, 0.0240641 pF) of cell_fall off by -35.34 ps (-8.1%) |
| fit | nand2_1 | A | negative_unate | 2 | load | 0.0188677 | centre (1.15091 ns, 0.0240641 pF) of cell_fall off by -35.34 ps (-8.1%) |
| fit | nand2_1 | A | negative_unate | 3 | transition | 0.0654687 | centre (0.0787352 ns, 0.00076676 pF) of rise_transition off by 2.23 ps (6.1%) |
| fit | nand2_1 | A | negative_unate | 3 | load | 0.0806156 | centre (1.29834 ns, 0.102818 pF) of cell_fall off by -45.81 ps (-4.3%) |
| fit | nand2_1 | B | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.00563211 pF) of cell_fall off by -8.74 ps (-7.2%) |
| fit | nand2_1 | B | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00131817 pF) of cell_fall off by -12.41 ps (-15.7%) |
| fit | nand2_1 | B | negative_unate | 1 | load | 0.00103352 | centre (0.964308 ns, 0.00131817 pF) of cell_fall off by -12.41 ps (-15.7%) |
| fit | nand2_1 | B | negative_unate | 1 | load | 0.00441591 | centre (0.964308 ns, 0.00563211 pF) of cell_fall off by -22.02 ps (-12.8%) |
| fit | nand2_1 | B | negative_unate | 2 | transition | 1.09669 | centre (1.15091 ns, 0.0240641 pF) of cell_fall off by -30.57 ps (-7.4%) |
| fit | nand2_1 | B | negative_unate | 2 | load | 0.0188677 | centre (1.15091 ns, 0.0240641 pF) of cell_fall off by -30.57 ps (-7.4%) |
| fit | nand2_1 | B | negative_unate | 3 | transition | 0.0654687 | centre (0.0787352 ns, 0.00076676 pF) of rise_transition off by 2.03 ps (4.6%) |
| fit | nor2_1 | A | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.00418559 pF) of cell_fall off by -7.61 ps (-7.9%) |
| fit | nor2_1 | A | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00115555 pF) of cell_fall off by -10.89 ps (-16.4%) |
| fit | nor2_1 | A | negative_unate | 1 | load | 0.00344687 | centre (0.964308 ns, 0.00418559 pF) of cell_fall off by -16.16 ps (-12.9%) |
| fit | nor2_1 | A | negative_unate | 1 | load | 0.0124852 | centre (0.964308 ns, 0.0151609 pF) of cell_fall off by -29.04 ps (-11.1%) |
| fit | nor2_1 | A | negative_unate | 2 | transition | 1.09669 | centre (1.15091 ns, 0.00115555 pF) of cell_fall off by -3.99 ps (-6.9%) |
| fit | nor2_1 | A | negative_unate | 2 | load | 0.0452235 | centre (1.15091 ns, 0.0549156 pF) of cell_fall off by -36.84 ps (-6.4%) |
| fit | nor2_1 | A | negative_unate | 3 | transition | 0.0654687 | centre (0.0787352 ns, 0.00115555 pF) of cell_fall off by -2.45 ps (-5.6%) |
| fit | nor2_1 | B | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.00418559 pF) of cell_fall off by -7.81 ps (-9.1%) |
| fit | nor2_1 | B | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00115555 pF) of cell_fall off by -9.91 ps (-32.6%) |
| fit | nor2_1 | B | negative_unate | 1 | load | 0.000951601 | centre (0.964308 ns, 0.00115555 pF) of cell_fall off by -9.91 ps (-32.6%) |
| fit | nor2_1 | B | negative_unate | 1 | load | 0.00344687 | centre (0.964308 ns, 0.00418559 pF) of cell_fall off by -16.64 ps (-16.7%) |
| fit | nor2_1 | B | negative_unate | 2 | transition | 1.09669 | centre (1.15091 ns, 0.00138135 pF) of cell_fall off by -3.30 ps (-13.2%) |
| fit | nor2_1 | B | negative_unate | 2 | load | 0.0124852 | centre (1.15091 ns, 0.0151609 pF) of cell_fall off by -20.68 ps (-8.0%) |
| fit | nor2_1 | B | negative_unate | 3 | transition | 0.0654687 | centre (0.0787352 ns, 0.00138135 pF) of cell_fall off by -2.21 ps (-5.6%) |
| fit | nor2_1 | B | negative_unate | 3 | load | 0.0452235 | centre (1.29834 ns, 0.0549156 pF) of cell_fall off by -34.57 ps (-5.8%) |
| fit | nor3_1 | A | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.0107189 pF) of cell_fall off by -10.48 ps (-6.9%) |
| fit | nor3_1 | A | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00104911 pF) of cell_fall off by -12.00 ps (-11.7%) |
| fit | nor3_1 | A | negative_unate | 1 | load | 0.00913339 | centre (0.964308 ns, 0.0107189 pF) of cell_fall off by -22.85 ps (-9.6%) |
| fit | nor3_1 | A | negative_unate | 1 | load | 0.0291942 | centre (0.964308 ns, 0.0342621 pF) of cell_fall off by -38.48 ps (-9.0%) |
| fit | nor3_1 | A | negative_unate | 2 | transition | 0.0654687 | centre (0.0787352 ns, 0.00104911 pF) of cell_fall off by -2.46 ps (-4.9%) |
| fit | nor3_1 | A | negative_unate | 3 | transition | 1.09669 | centre (1.15091 ns, 0.00335339 pF) of cell_fall off by -6.12 ps (-4.3%) |
| fit | nor3_1 | B | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.0107189 pF) of cell_fall off by -10.60 ps (-7.2%) |
| fit | nor3_1 | B | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00104911 pF) of cell_fall off by -11.18 ps (-13.3%) |
| fit | nor3_1 | B | negative_unate | 1 | load | 0.00285737 | centre (0.964308 ns, 0.00335339 pF) of cell_fall off by -14.42 ps (-11.4%) |
| fit | nor3_1 | B | negative_unate | 1 | load | 0.00913339 | centre (0.964308 ns, 0.0107189 pF) of cell_fall off by -22.98 ps (-10.2%) |
| fit | nor3_1 | B | negative_unate | 2 | transition | 0.0654687 | centre (0.0787352 ns, 0.00398297 pF) of fall_transition off by 2.19 ps (5.6%) |
| fit | nor3_1 | B | negative_unate | 2 | load | 0.0291942 | centre (1.15091 ns, 0.0342621 pF) of cell_fall off by -24.95 ps (-5.6%) |
| fit | nor3_1 | B | negative_unate | 3 | transition | 1.09669 | centre (1.15091 ns, 0.00104911 pF) of cell_fall off by -3.81 ps (-4.9%) |
| fit | nor3_1 | C | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.0107189 pF) of cell_fall off by -11.06 ps (-8.0%) |
| fit | nor3_1 | C | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00104911 pF) of cell_fall off by -10.07 ps (-20.4%) |
| fit | nor3_1 | C | negative_unate | 1 | load | 0.00285737 | centre (0.964308 ns, 0.00335339 pF) of cell_fall off by -14.22 ps (-14.3%) |
| fit | nor3_1 | C | negative_unate | 1 | load | 0.00913339 | centre (0.964308 ns, 0.0107189 pF) of cell_fall off by -23.66 ps (-11.4%) |
| fit | nor3_1 | C | negative_unate | 2 | transition | 1.09669 | centre (1.15091 ns, 0.00104911 pF) of cell_fall off by -3.66 ps (-9.4%) |
| fit | nor3_1 | C | negative_unate | 2 | load | 0.000893927 | centre (1.15091 ns, 0.00104911 pF) of cell_fall off by -3.66 ps (-9.4%) |
| fit | nor3_1 | C | negative_unate | 3 | transition | 0.0654687 | centre (0.0787352 ns, 0.000696964 pF) of cell_fall off by -2.18 ps (-5.4%) |
| fit | nor3_1 | C | negative_unate | 3 | load | 0.0291942 | centre (0.61522 ns, 0.0342621 pF) of cell_fall off by -18.06 ps (-5.3%) |
| fit | o21ai_2 | A1 | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.00519202 pF) of cell_fall off by -6.63 ps (-5.9%) |
| fit | o21ai_2 | A1 | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00127114 pF) of cell_fall off by -12.33 ps (-11.4%) |
| fit | o21ai_2 | A1 | negative_unate | 1 | load | 0.00412748 | centre (0.964308 ns, 0.00519202 pF) of cell_fall off by -15.76 ps (-10.4%) |
| fit | o21ai_2 | A1 | negative_unate | 1 | load | 0.0168589 | centre (0.964308 ns, 0.021207 pF) of cell_fall off by -27.08 ps (-10.0%) |
| fit | o21ai_2 | A1 | negative_unate | 2 | load | 0.068861 | centre (1.15091 ns, 0.0866211 pF) of cell_fall off by -32.15 ps (-5.4%) |
| fit | o21ai_2 | A2 | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.00519202 pF) of cell_fall off by -6.76 ps (-7.0%) |
| fit | o21ai_2 | A2 | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00127114 pF) of cell_fall off by -11.17 ps (-17.2%) |
| fit | o21ai_2 | A2 | negative_unate | 1 | load | 0.00412748 | centre (0.964308 ns, 0.00519202 pF) of cell_fall off by -15.84 ps (-13.5%) |
| fit | o21ai_2 | A2 | negative_unate | 1 | load | 0.0168589 | centre (0.964308 ns, 0.021207 pF) of cell_fall off by -28.77 ps (-11.5%) |
| fit | o21ai_2 | A2 | negative_unate | 2 | transition | 1.09669 | centre (1.15091 ns, 0.00127114 pF) of cell_fall off by -3.96 ps (-7.2%) |
| fit | o21ai_2 | A2 | negative_unate | 2 | load | 0.068861 | centre (1.15091 ns, 0.0866211 pF) of cell_fall off by -34.46 ps (-5.9%) |
| fit | o21ai_2 | A2 | negative_unate | 3 | transition | 0.0654687 | centre (0.0787352 ns, 0.00623462 pF) of fall_transition off by 1.61 ps (4.3%) |
| fit | o21ai_2 | B1 | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.00519202 pF) of cell_fall off by -7.55 ps (-7.4%) |
| fit | o21ai_2 | B1 | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00127114 pF) of cell_fall off by -10.94 ps (-14.3%) |
| fit | o21ai_2 | B1 | negative_unate | 1 | load | 0.00412748 | centre (0.964308 ns, 0.00519202 pF) of cell_fall off by -15.58 ps (-12.2%) |
| fit | o21ai_2 | B1 | negative_unate | 1 | load | 0.0168589 | centre (0.964308 ns, 0.021207 pF) of cell_fall off by -30.11 ps (-11.2%) |
| fit | o21ai_2 | B1 | negative_unate | 2 | transition | 0.0654687 | centre (0.0787352 ns, 0.00127114 pF) of rise_transition off by 2.26 ps (5.9%) |
| fit | o21ai_2 | B1 | negative_unate | 2 | load | 0.068861 | centre (1.15091 ns, 0.0866211 pF) of cell_fall off by -43.27 ps (-6.9%) |
| fit | o21ai_2 | B1 | negative_unate | 3 | transition | 1.09669 | centre (1.15091 ns, 0.00127114 pF) of cell_fall off by -3.68 ps (-5.4%) |
| fit | mux2_1 | A0 | positive_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00132829 pF) of cell_rise off by -17.68 ps (-6.4%) |
| fit | mux2_1 | A1 | positive_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00132829 pF) of cell_rise off by -17.62 ps (-6.3%) |
| fit | mux2_1 | S | positive_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00132829 pF) of cell_rise off by -16.21 ps (-5.9%) |
| fit | xnor2_1 | A | positive_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00110868 pF) of cell_rise off by -13.95 ps (-6.9%) |
| fit | xnor2_1 | A | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.00110868 pF) of cell_fall off by -5.54 ps (-5.7%) |
| fit | xnor2_1 | A | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00110868 pF) of cell_fall off by -13.03 ps (-10.6%) |
| fit | xnor2_1 | A | negative_unate | 1 | load | 0.00318281 | centre (0.964308 ns, 0.00380805 pF) of cell_fall off by -17.04 ps (-9.7%) |
| fit | xnor2_1 | A | negative_unate | 1 | load | 0.0109321 | centre (0.964308 ns, 0.0130797 pF) of cell_fall off by -26.95 ps (-8.9%) |
| fit | xnor2_1 | A | negative_unate | 2 | load | 0.0375491 | centre (1.15091 ns, 0.0449254 pF) of cell_fall off by -26.82 ps (-4.4%) |
| fit | xnor2_1 | B | positive_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00110868 pF) of cell_rise off by -13.78 ps (-7.1%) |
| fit | xnor2_1 | B | negative_unate | 1 | transition | 0.229116 | centre (0.275545 ns, 0.00380805 pF) of cell_fall off by -7.10 ps (-6.3%) |
| fit | xnor2_1 | B | negative_unate | 1 | transition | 0.801825 | centre (0.964308 ns, 0.00110868 pF) of cell_fall off by -12.14 ps (-13.9%) |
| fit | xnor2_1 | B | negative_unate | 1 | load | 0.00318281 | centre (0.964308 ns, 0.00380805 pF) of cell_fall off by -17.20 ps (-11.6%) |
| fit | xnor2_1 | B | negative_unate | 1 | load | 0.0109321 | centre (0.964308 ns, 0.0130797 pF) of cell_fall off by -28.17 ps (-9.9%) |
| fit | xnor2_1 | B | negative_unate | 2 | transition | 1.09669 | centre (1.15091 ns, 0.00110868 pF) of cell_fall off by -4.56 ps (-5.7%) |
| fit | xnor2_1 | B | negative_unate | 2 | load | 0.0375491 | centre (1.15091 ns, 0.0449254 pF) of cell_fall off by -28.46 ps (-4.8%) |

These arcs still missed their check with both axes full, so their cells were left out of that corner's library. The worst remaining centre of each:

| corner | cell | arcs | table | transition (ns) | load (pF) | ngspice (ps) | interpolated (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|
| ref | clkinv_4 | A_negative_unate | cell_fall | 0.61522 | 0.034701 | 208.38 | 199.92 | -8.46 | -4.1 |
| ref | nor2_1 | B_negative_unate | cell_fall | 0.61522 | 0.000725801 | 37.82 | 35.95 | -1.86 | -4.9 |
| fit | clkinv_4 | A_negative_unate | cell_fall | 0.61522 | 0.034701 | 208.38 | 199.94 | -8.45 | -4.1 |
| fit | nor2_1 | B_negative_unate | cell_fall | 0.61522 | 0.000725801 | 37.98 | 36.12 | -1.86 | -4.9 |

## Coverage

A cell is written to a corner's library when every one of its arcs passed the centre check,
and a cell left out is named with the worst centre of the arc that missed. The committed
libraries in `libs/sky130` were read, and their headers read "written by lutrim char --kit sky130 --corner fit at commit 38ba0f4814a6"; "written by lutrim char --kit sky130 --corner ref at commit 38ba0f4814a6"; "written by lutrim char --kit sky130 --corner tt at commit 38ba0f4814a6".

| corner | cells written | arcs written | cells | left out |
|---|---|---|---|---|
| tt | 8 | 20 | buf_1, clkinv_4, mux2_1, nand2_1, nor2_1, nor3_1, o21ai_2, xnor2_1 |  |
| ref | 6 | 17 | buf_1, mux2_1, nand2_1, nor3_1, o21ai_2, xnor2_1 | clkinv_4 (cell_fall off by -8.46 ps, -4.1%); nor2_1 (cell_fall off by -1.86 ps, -4.9%) |
| fit | 6 | 17 | buf_1, mux2_1, nand2_1, nor3_1, o21ai_2, xnor2_1 | clkinv_4 (cell_fall off by -8.45 ps, -4.1%); nor2_1 (cell_fall off by -1.86 ps, -4.9%) |
