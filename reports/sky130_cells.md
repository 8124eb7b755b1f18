# SKY130 cells: characterisation at tt, ref and fit

Made by `LUTRIM_JOBS=6 lutrim report --kit sky130 --only cells` at commit e568cd64fb46.

We characterise 9 sky130_fd_sc_hd cells with ngspice at three
corners. The tt corner runs the kit's own devices, ref runs the hidden reference card, and
fit runs the card written from the committed `reports/sky130_fit.json`. Delay is
measured from 50% of the input to 50% of the output, and slew is the 20-80% time of the
output. The input is a straight ramp whose 20-80% time is the table's transition. Where the
side inputs can hold several states, an arc's default timing group keeps at each point the
delay of the slowest state and that state's slew, and where the states give different
tables, each state also has a group of its own with a `when` condition.

Every arc starts on a 5x5 geometric grid over the kit's index range. Wherever
our centre check finds the interpolated value off by more than 4%
and by more than 1.6 ps, the failing centre itself is added to the grid,
on the axis that the midpoints of the grid cell's edges blame, up to 13 points an axis. The flop dfrtp_1 has a clock arc and a clear arc on such grids, and its timing checks have a section of their own.

## Fit against ref

The fit corner is compared with the ref corner at every point of ref's grids, 1470 points
over all arcs, each with a rising and a falling edge except the clear arc of dfrtp_1 from RESET_B, which compares its falling tables alone. The two corners grew their grids
apart, so the fit tables are read at ref's points by bilinear interpolation, as a timer
reads them, while the ref values are exact. The median is that of the signed difference
fit - ref, and the worst is the difference of largest magnitude, with its sign. Percentages
are of the ref value. Cells left out of a library are compared all the same from their
records.

Note that 6 of the ref delays are zero or negative (slow input ramps into light loads). A percentage of such a value says little, so the ps columns are the ones to read there.

Each arc has a row for its default group. An arc with conditional groups has a row for
each state below it, named by its `when`, which compares the two corners' tables of that
state on the same terms. The states of the two corners are paired by their `when`. The row
"all" pools the default groups.

The numbers come from the records of `LUTRIM_JOBS=6 lutrim char --kit sky130 --corner ref` at commit a2890a22a9b4 (ref) and
`LUTRIM_JOBS=6 lutrim char --kit sky130 --corner fit` at commit a2890a22a9b4 (fit).

Delay (cell_rise and cell_fall together):

| cell | pin | sense | group | median (%) | worst (%) | median (ps) | worst (ps) | library |
|---|---|---|---|---|---|---|---|---|
| clkinv_4 | A | negative_unate | default | -0.05 | +13.30 | -0.05 | -2.18 |  |
| buf_1 | A | positive_unate | default | -0.07 | +0.32 | -0.13 | -2.68 |  |
| nand2_1 | A | negative_unate | default | -0.04 | +5.52 | -0.05 | -2.80 |  |
| nand2_1 | B | negative_unate | default | -0.03 | +2.72 | -0.05 | -2.82 |  |
| nor2_1 | A | negative_unate | default | +0.07 | +1.97 | +0.17 | +2.96 |  |
| nor2_1 | B | negative_unate | default | +0.10 | +5.37 | +0.20 | +3.23 |  |
| nor3_1 | A | negative_unate | default | +0.10 | +0.36 | +0.31 | +4.93 |  |
| nor3_1 | B | negative_unate | default | +0.13 | +0.76 | +0.35 | +4.93 |  |
| nor3_1 | C | negative_unate | default | +0.14 | +10.57 | +0.32 | +4.80 |  |
| o21ai_2 | A1 | negative_unate | default | +0.06 | +0.45 | +0.16 | +2.48 |  |
| o21ai_2 | A2 | negative_unate | default | +0.10 | +3.95 | +0.23 | +2.73 |  |
| o21ai_2 | B1 | negative_unate | default | -0.03 | +1.05 | -0.04 | -1.19 |  |
| o21ai_2 | B1 | negative_unate | !A1&A2 | -0.02 | +51.86 | -0.02 | -1.20 |  |
| o21ai_2 | B1 | negative_unate | A1&!A2 | -0.03 | +1.05 | -0.04 | -1.19 |  |
| o21ai_2 | B1 | negative_unate | A1&A2 | -0.02 | +44.04 | -0.01 | -1.20 |  |
| mux2_1 | A0 | positive_unate | default | +0.01 | -0.17 | +0.07 | -2.94 |  |
| mux2_1 | A0 | positive_unate | !A1&!S | +0.00 | -0.17 | +0.00 | -2.96 |  |
| mux2_1 | A0 | positive_unate | A1&!S | +0.01 | -0.17 | +0.07 | -2.94 |  |
| mux2_1 | A1 | positive_unate | default | +0.01 | -0.17 | +0.08 | -2.93 |  |
| mux2_1 | A1 | positive_unate | !A0&S | +0.00 | -0.17 | +0.01 | -2.95 |  |
| mux2_1 | A1 | positive_unate | A0&S | +0.01 | -0.17 | +0.08 | -2.93 |  |
| mux2_1 | S | positive_unate | default | +0.00 | -0.17 | +0.03 | -2.95 |  |
| mux2_1 | S | negative_unate | default | -0.00 | -0.16 | -0.02 | -3.04 |  |
| xnor2_1 | A | positive_unate | default | -0.07 | +0.22 | -0.13 | -1.24 |  |
| xnor2_1 | A | negative_unate | default | +0.06 | +0.38 | +0.17 | +2.47 |  |
| xnor2_1 | B | positive_unate | default | -0.08 | +0.25 | -0.13 | -1.24 |  |
| xnor2_1 | B | negative_unate | default | +0.10 | +1.45 | +0.23 | +2.74 |  |
| dfrtp_1 | CLK | non_unate | default | -0.09 | -0.15 | -0.53 | -2.96 |  |
| dfrtp_1 | RESET_B | positive_unate | default | -0.07 | -0.15 | -0.27 | -0.85 |  |
| dfrtp_1 | RESET_B | positive_unate | !CLK&!D | -0.07 | -0.15 | -0.27 | -0.93 |  |
| dfrtp_1 | RESET_B | positive_unate | !CLK&D | -0.07 | -0.15 | -0.27 | -0.94 |  |
| dfrtp_1 | RESET_B | positive_unate | CLK&!D | -0.07 | -0.15 | -0.27 | -0.85 |  |
| dfrtp_1 | RESET_B | positive_unate | CLK&D | -0.07 | -0.15 | -0.27 | -0.85 |  |
| all |  |  | default | +0.01 | +13.30 | +0.02 | +4.93 |  |

Slew (rise_transition and fall_transition together):

| cell | pin | sense | group | median (%) | worst (%) | median (ps) | worst (ps) | library |
|---|---|---|---|---|---|---|---|---|
| clkinv_4 | A | negative_unate | default | -0.05 | +0.71 | -0.04 | -1.35 |  |
| buf_1 | A | positive_unate | default | -0.06 | +0.10 | -0.07 | -1.40 |  |
| nand2_1 | A | negative_unate | default | -0.05 | +0.41 | -0.08 | -1.50 |  |
| nand2_1 | B | negative_unate | default | -0.05 | +0.31 | -0.08 | -1.52 |  |
| nor2_1 | A | negative_unate | default | -0.01 | +0.28 | -0.00 | +4.87 |  |
| nor2_1 | B | negative_unate | default | +0.12 | +0.43 | +0.12 | +4.87 |  |
| nor3_1 | A | negative_unate | default | +0.03 | +0.31 | +0.08 | +6.73 |  |
| nor3_1 | B | negative_unate | default | +0.07 | +0.31 | +0.13 | +6.73 |  |
| nor3_1 | C | negative_unate | default | +0.13 | +0.39 | +0.22 | +6.73 |  |
| o21ai_2 | A1 | negative_unate | default | -0.02 | +0.21 | -0.01 | +4.01 |  |
| o21ai_2 | A2 | negative_unate | default | +0.07 | +0.36 | +0.07 | +4.01 |  |
| o21ai_2 | B1 | negative_unate | default | -0.06 | +0.44 | -0.06 | +1.07 |  |
| o21ai_2 | B1 | negative_unate | !A1&A2 | -0.05 | +0.47 | -0.03 | +0.85 |  |
| o21ai_2 | B1 | negative_unate | A1&!A2 | -0.06 | +0.44 | -0.06 | +1.07 |  |
| o21ai_2 | B1 | negative_unate | A1&A2 | -0.05 | +0.47 | -0.03 | +0.84 |  |
| mux2_1 | A0 | positive_unate | default | -0.05 | +0.09 | -0.03 | -1.56 |  |
| mux2_1 | A0 | positive_unate | !A1&!S | -0.05 | +0.10 | -0.03 | -1.56 |  |
| mux2_1 | A0 | positive_unate | A1&!S | -0.05 | +0.09 | -0.03 | -1.56 |  |
| mux2_1 | A1 | positive_unate | default | -0.06 | +0.09 | -0.03 | -1.56 |  |
| mux2_1 | A1 | positive_unate | !A0&S | -0.05 | -0.10 | -0.03 | -1.56 |  |
| mux2_1 | A1 | positive_unate | A0&S | -0.06 | +0.09 | -0.03 | -1.56 |  |
| mux2_1 | S | positive_unate | default | -0.06 | +0.09 | -0.03 | -1.56 |  |
| mux2_1 | S | negative_unate | default | -0.06 | +0.14 | -0.03 | -1.56 |  |
| xnor2_1 | A | positive_unate | default | -0.06 | +0.09 | -0.04 | -0.65 |  |
| xnor2_1 | A | negative_unate | default | -0.00 | +0.21 | +0.01 | +4.02 |  |
| xnor2_1 | B | positive_unate | default | -0.06 | +0.21 | -0.05 | -0.64 |  |
| xnor2_1 | B | negative_unate | default | +0.06 | +0.35 | +0.07 | +4.03 |  |
| dfrtp_1 | CLK | non_unate | default | -0.06 | -0.10 | -0.05 | -1.58 |  |
| dfrtp_1 | RESET_B | positive_unate | default | -0.04 | -0.13 | -0.05 | -0.75 |  |
| dfrtp_1 | RESET_B | positive_unate | !CLK&!D | -0.05 | -0.15 | -0.05 | -0.77 |  |
| dfrtp_1 | RESET_B | positive_unate | !CLK&D | -0.05 | -0.15 | -0.05 | -0.77 |  |
| dfrtp_1 | RESET_B | positive_unate | CLK&!D | -0.05 | -0.13 | -0.04 | -0.75 |  |
| dfrtp_1 | RESET_B | positive_unate | CLK&D | -0.04 | -0.13 | -0.04 | -0.75 |  |
| all |  |  | default | -0.05 | +0.71 | -0.03 | +6.73 |  |

## One point run again

We ran buf_1 again with each card at the middle point of ref's grid, input
A rising with a 0.275545 ns transition into a 0.00806272 pF load.
The deck is our own (`decks/fit_ref_point.sp`). It loads the kit's library at tt, the card
and the corner's netlist, drives a straight ramp and takes delay and slew with `meas` at the
kit's thresholds, with a largest time step of 1 ps. The point lies on fit's grid too, so both table values are exact.

The runs were made by `LUTRIM_JOBS=6 lutrim report --kit sky130 --only cells` at commit e568cd64fb46, in
`build/sky130/runs/fit_ref_point`. The table values are from the records of
`LUTRIM_JOBS=6 lutrim char --kit sky130 --corner ref` at commit a2890a22a9b4 (ref) and `LUTRIM_JOBS=6 lutrim char --kit sky130 --corner fit` at commit a2890a22a9b4 (fit).

| corner | delay, run (ps) | cell_rise, table (ps) | slew, run (ps) | rise_transition, table (ps) |
|---|---|---|---|---|
| ref | 212.16 | 212.18 | 155.50 | 155.53 |
| fit | 211.96 | 211.99 | 155.39 | 155.42 |
| fit - ref | -0.19 | -0.19 | -0.10 | -0.10 |

Sign-off's arcs check (`build/signoff/sky130_cells/report.json`) also simulated points of the committed libraries
at every corner. For its delay items we compare the table with the slowest of its ngspice
runs over the side states, because that is the state our default groups keep. Points named
"between" lie off the grid, so their difference includes the interpolation error.

| corner | table items | passed | delay items | largest table - ngspice (ps) | at item |
|---|---|---|---|---|---|
| tt | 244 | 244 | 122 | -12.03 (-3.24%) | sky130_fd_sc_hd__mux2_1/tt/delay/S-X~neg/fall/between |
| ref | 244 | 244 | 122 | -15.64 (-1.19%) | sky130_fd_sc_hd__mux2_1/ref/delay/A0-X@!A1&!S/fall/between |
| fit | 244 | 244 | 122 | -19.90 (-3.42%) | sky130_fd_sc_hd__mux2_1/fit/delay/S-X~neg/fall/between |

## tt against the kit's tables

Sign-off compared our tt tables, at their own grid points, with the kit's Liberty read at
those points. It ran as `signoff run signoff/sky130_cells.toml` on the committed tt
libraries, whose header reads "written by LUTRIM_JOBS=6 lutrim char --kit sky130 --corner tt at commit a2890a22a9b4", and its report is
`build/signoff/sky130_cells/report.json` (verdict OPEN). Sign-off's figure kit_median_error_tt_extracted_pct is
4.2482%, and its reference item reads "4.2482 % (at most 10), the median of 7448 entries; sky130_fd_sc_hd__buf_1 is furthest, at 10.3%".

The table below breaks sign-off's comparison down cell by cell. We read its
7511 entries from `build/signoff/sky130_cells/models/reference.tt.csv` and take the error of each as
|own - kit| / |kit|.

| cell | entries | median (%) | worst (%) | worst at |
|---|---|---|---|---|
| buf_1 | 140 | 10.32 | 19.45 | A-X rise_transition (0 0) |
| clkinv_4 | 440 | 4.31 | 23.31 | A-Y cell_fall (9 0) |
| dfrtp_1 | 583 | 2.93 | 333.14 | CLK-RESET_B rise_constraint (1 2) |
| mux2_1 | 1060 | 8.43 | 23.35 | S-X rise_transition (0 2) |
| nand2_1 | 792 | 8.31 | 43.50 | A-Y cell_fall (8 0) |
| nor2_1 | 800 | 10.16 | 281.77 | B-Y cell_fall (9 0) |
| nor3_1 | 864 | 9.30 | 36.77 | C-Y cell_fall (9 0) |
| o21ai_2 | 2112 | 2.94 | 939.78 | A2-Y cell_fall (7 0) |
| xnor2_1 | 720 | 1.88 | 13.31 | B-Y cell_fall (7 0) |

The kit's tables read at our points give a negative value at 27 entries (o21ai_2 A2-Y cell_fall (7 0), dfrtp_1 CLK-D fall_constraint (1 0), dfrtp_1 CLK-D fall_constraint (2 0), dfrtp_1 CLK-D rise_constraint (1 0), dfrtp_1 CLK-D rise_constraint (2 0), dfrtp_1 CLK-D fall_constraint (0 0), dfrtp_1 CLK-D fall_constraint (0 1), dfrtp_1 CLK-D fall_constraint (0 2), dfrtp_1 CLK-D fall_constraint (1 1), dfrtp_1 CLK-D fall_constraint (1 2), dfrtp_1 CLK-D fall_constraint (2 1), dfrtp_1 CLK-D fall_constraint (2 2), dfrtp_1 CLK-D rise_constraint (0 0), dfrtp_1 CLK-D rise_constraint (0 1), dfrtp_1 CLK-D rise_constraint (0 2), dfrtp_1 CLK-D rise_constraint (1 1), dfrtp_1 CLK-D rise_constraint (1 2), dfrtp_1 CLK-D rise_constraint (2 1), dfrtp_1 CLK-D rise_constraint (2 2), dfrtp_1 CLK-RESET_B rise_constraint (0 0), dfrtp_1 CLK-RESET_B rise_constraint (0 1), dfrtp_1 CLK-RESET_B rise_constraint (1 0), dfrtp_1 CLK-RESET_B rise_constraint (1 1), dfrtp_1 CLK-RESET_B rise_constraint (1 2), dfrtp_1 CLK-RESET_B rise_constraint (2 0), dfrtp_1 CLK-RESET_B rise_constraint (2 1), dfrtp_1 CLK-RESET_B rise_constraint (2 2)). The error there is taken against the magnitude of the kit's value.

## The flop dfrtp_1

dfrtp_1 takes D on the rising edge of CLK and is cleared while RESET_B
is low. Its arc from CLK to Q (rising_edge) and its clear arc from
RESET_B are grown and checked like the other arcs and appear in the sections above. The
clear arc has its falling tables alone, because a clear only drives Q low. It is
simulated in each state of CLK and D, since RESET_B clears
Q in all of them, and each state has a group of its own beside the default group.

Its timing checks are found by search, each entry on a 1 ps lattice. The setup, hold,
recovery and removal tables run over the CLK transition (index_1, one row a point)
and the constrained pin's own transition (index_2, along each row), at the points of the
kit's own tables. An entry is the least separation or width at which the flop still works.
A capture must bring Q to its rail with a CLK to Q delay
at most 10% above that of a relaxed probe, a removal must leave Q
cleared through the clock edge, and a clear pulse must bring Q low and keep it
there. A pulse width runs over the pin's own transition, with rise_constraint the high
pulse and fall_constraint the low one. Its search starts at its floor, the rail-to-rail
time of the pin's ramp (transition / 0.6), because a pulse cannot be narrower than its own
ramps. Where the floor already passes, the floor is the width, and the entry is marked
"(floor)" below. Of the 9 pulse-width entries, 6 are floored at tt, 6 at ref and 6 at fit, in the records of
`LUTRIM_JOBS=6 lutrim char --kit sky130 --corner tt` at commit a2890a22a9b4 (tt), `LUTRIM_JOBS=6 lutrim char --kit sky130 --corner ref` at commit a2890a22a9b4 (ref) and `LUTRIM_JOBS=6 lutrim char --kit sky130 --corner fit` at commit a2890a22a9b4 (fit).

The flop's 4 `sky130_fd_pr__special_nfet_01v8` devices keep the kit's model at every corner, because only `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8` and `sky130_fd_pr__pfet_01v8_hvt` are renamed to the card's devices (counted in the netlists of `lutrim netlists` in `build/sky130/cells`). Sign-off's figure
kit_median_error_tt_extracted_pct covers delays and slews, not these timing checks.

### Fit against ref

Both corners search at the same points, so their entries are compared one by one, with no
interpolation. The median is that of fit - ref, and the worst is the difference of largest
magnitude, with its sign, named by its entry. The row "all" pools every entry. The numbers
come from the records of `LUTRIM_JOBS=6 lutrim char --kit sky130 --corner ref` at commit a2890a22a9b4 (ref) and `LUTRIM_JOBS=6 lutrim char --kit sky130 --corner fit` at commit a2890a22a9b4 (fit).

| pin | check | table | entries | median (ps) | worst (ps) | worst at |
|---|---|---|---|---|---|---|
| D | setup_rising | rise_constraint | 9 | +0.00 | -1.00 | CLK 0.01 ns, D 0.01 ns |
| D | setup_rising | fall_constraint | 9 | +0.00 | +1.00 | CLK 0.01 ns, D 1.5 ns |
| D | hold_rising | rise_constraint | 9 | +0.00 | +1.00 | CLK 0.5 ns, D 0.01 ns |
| D | hold_rising | fall_constraint | 9 | +0.00 | -1.00 | CLK 0.5 ns, D 0.5 ns |
| RESET_B | recovery_rising | rise_constraint | 9 | +0.00 | +1.00 | CLK 0.01 ns, RESET_B 1.5 ns |
| RESET_B | removal_rising | rise_constraint | 9 | +1.00 | +1.00 | CLK 0.01 ns, RESET_B 1.5 ns |
| CLK | min_pulse_width | rise_constraint | 3 | +0.00 | +0.00 |  |
| CLK | min_pulse_width | fall_constraint | 3 | +0.00 | +0.00 |  |
| RESET_B | min_pulse_width | fall_constraint | 3 | +0.00 | +0.00 |  |
| all |  |  | 63 | +0.00 | -1.00 | D setup_rising rise_constraint at CLK 0.01 ns, D 0.01 ns |

### Every entry

The table gives each entry at the three corners, in ps. The kit's own values, read from
the dfrtp_1 group of `/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` at the same points, stand beside our tt values for
reading only. The tt values come from the records of `LUTRIM_JOBS=6 lutrim char --kit sky130 --corner tt` at commit a2890a22a9b4.

| pin | check | table | CLK (ns) | pin (ns) | ref (ps) | fit (ps) | fit - ref (ps) | tt (ps) | kit (ps) |
|---|---|---|---|---|---|---|---|---|---|
| D | setup_rising | rise_constraint | 0.01 | 0.01 | 86.00 | 85.00 | -1.00 | 75.00 | 56.93 |
| D | setup_rising | rise_constraint | 0.01 | 0.5 | 201.00 | 201.00 | +0.00 | 189.00 | 171.06 |
| D | setup_rising | rise_constraint | 0.01 | 1.5 | 275.00 | 275.00 | +0.00 | 266.00 | 245.93 |
| D | setup_rising | rise_constraint | 0.5 | 0.01 | 8.00 | 8.00 | +0.00 | 2.00 | -15.69 |
| D | setup_rising | rise_constraint | 0.5 | 0.5 | 114.00 | 113.00 | -1.00 | 105.00 | 85.01 |
| D | setup_rising | rise_constraint | 0.5 | 1.5 | 174.00 | 174.00 | +0.00 | 168.00 | 147.67 |
| D | setup_rising | rise_constraint | 1.5 | 0.01 | 15.00 | 14.00 | -1.00 | -4.00 | -47.84 |
| D | setup_rising | rise_constraint | 1.5 | 0.5 | 114.00 | 113.00 | -1.00 | 94.00 | 47.98 |
| D | setup_rising | rise_constraint | 1.5 | 1.5 | 169.00 | 169.00 | +0.00 | 152.00 | 104.54 |
| D | setup_rising | fall_constraint | 0.01 | 0.01 | 140.00 | 140.00 | +0.00 | 112.00 | 106.98 |
| D | setup_rising | fall_constraint | 0.01 | 0.5 | 382.00 | 382.00 | +0.00 | 334.00 | 321.21 |
| D | setup_rising | fall_constraint | 0.01 | 1.5 | 798.00 | 799.00 | +1.00 | 668.00 | 628.01 |
| D | setup_rising | fall_constraint | 0.5 | 0.01 | 42.00 | 42.00 | +0.00 | 10.00 | -4.71 |
| D | setup_rising | fall_constraint | 0.5 | 0.5 | 279.00 | 279.00 | +0.00 | 225.00 | 203.42 |
| D | setup_rising | fall_constraint | 0.5 | 1.5 | 686.00 | 687.00 | +1.00 | 552.00 | 502.90 |
| D | setup_rising | fall_constraint | 1.5 | 0.01 | -18.00 | -18.00 | +0.00 | -57.00 | -90.56 |
| D | setup_rising | fall_constraint | 1.5 | 0.5 | 219.00 | 219.00 | +0.00 | 155.00 | 112.68 |
| D | setup_rising | fall_constraint | 1.5 | 1.5 | 619.00 | 620.00 | +1.00 | 477.00 | 408.49 |
| D | hold_rising | rise_constraint | 0.01 | 0.01 | -38.00 | -38.00 | +0.00 | -37.00 | -32.18 |
| D | hold_rising | rise_constraint | 0.01 | 0.5 | -140.00 | -140.00 | +0.00 | -138.00 | -135.32 |
| D | hold_rising | rise_constraint | 0.01 | 1.5 | -185.00 | -185.00 | +0.00 | -188.00 | -187.00 |
| D | hold_rising | rise_constraint | 0.5 | 0.01 | 18.00 | 19.00 | +1.00 | 21.00 | 34.34 |
| D | hold_rising | rise_constraint | 0.5 | 0.5 | -77.00 | -77.00 | +0.00 | -74.00 | -62.70 |
| D | hold_rising | rise_constraint | 0.5 | 1.5 | -118.00 | -118.00 | +0.00 | -121.00 | -113.15 |
| D | hold_rising | rise_constraint | 1.5 | 0.01 | 10.00 | 11.00 | +1.00 | 25.00 | 60.38 |
| D | hold_rising | rise_constraint | 1.5 | 0.5 | -82.00 | -82.00 | +0.00 | -68.00 | -32.99 |
| D | hold_rising | rise_constraint | 1.5 | 1.5 | -123.00 | -122.00 | +1.00 | -114.00 | -83.45 |
| D | hold_rising | fall_constraint | 0.01 | 0.01 | -36.00 | -36.00 | +0.00 | -28.00 | -39.50 |
| D | hold_rising | fall_constraint | 0.01 | 0.5 | -261.00 | -261.00 | +0.00 | -227.00 | -239.08 |
| D | hold_rising | fall_constraint | 0.01 | 1.5 | -576.00 | -576.00 | +0.00 | -476.00 | -495.84 |
| D | hold_rising | fall_constraint | 0.5 | 0.01 | 67.00 | 67.00 | +0.00 | 76.00 | 72.18 |
| D | hold_rising | fall_constraint | 0.5 | 0.5 | -162.00 | -163.00 | -1.00 | -127.00 | -126.17 |
| D | hold_rising | fall_constraint | 0.5 | 1.5 | -512.00 | -512.00 | +0.00 | -403.00 | -391.47 |
| D | hold_rising | fall_constraint | 1.5 | 0.01 | 125.00 | 126.00 | +1.00 | 138.00 | 150.71 |
| D | hold_rising | fall_constraint | 1.5 | 0.5 | -104.00 | -104.00 | +0.00 | -62.00 | -42.76 |
| D | hold_rising | fall_constraint | 1.5 | 1.5 | -458.00 | -458.00 | +0.00 | -341.00 | -309.28 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 0.01 | -244.00 | -244.00 | +0.00 | -205.00 | -228.71 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 0.5 | -116.00 | -116.00 | +0.00 | -68.00 | -101.16 |
| RESET_B | recovery_rising | rise_constraint | 0.01 | 1.5 | 192.00 | 193.00 | +1.00 | 262.00 | 169.02 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 0.01 | -387.00 | -387.00 | +0.00 | -347.00 | -378.24 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 0.5 | -269.00 | -269.00 | +0.00 | -224.00 | -260.45 |
| RESET_B | recovery_rising | rise_constraint | 0.5 | 1.5 | -1.00 | 0.00 | +1.00 | 57.00 | -24.45 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 0.01 | -485.00 | -485.00 | +0.00 | -450.00 | -503.16 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 0.5 | -373.00 | -373.00 | +0.00 | -335.00 | -392.69 |
| RESET_B | recovery_rising | rise_constraint | 1.5 | 1.5 | -127.00 | -127.00 | +0.00 | -81.00 | -176.22 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 0.01 | 351.00 | 351.00 | +0.00 | 289.00 | 301.07 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 0.5 | 502.00 | 502.00 | +0.00 | 427.00 | 435.97 |
| RESET_B | removal_rising | rise_constraint | 0.01 | 1.5 | 854.00 | 855.00 | +1.00 | 707.00 | 702.90 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 0.01 | 476.00 | 476.00 | +0.00 | 415.00 | 434.73 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 0.5 | 627.00 | 627.00 | +0.00 | 551.00 | 568.41 |
| RESET_B | removal_rising | rise_constraint | 0.5 | 1.5 | 973.00 | 974.00 | +1.00 | 823.00 | 829.23 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 0.01 | 566.00 | 567.00 | +1.00 | 512.00 | 554.77 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 0.5 | 714.00 | 715.00 | +1.00 | 643.00 | 683.56 |
| RESET_B | removal_rising | rise_constraint | 1.5 | 1.5 | 1053.00 | 1054.00 | +1.00 | 907.00 | 937.06 |
| CLK | min_pulse_width | rise_constraint |  | 0.01 | 191.00 | 191.00 | +0.00 | 162.00 | 154.41 |
| CLK | min_pulse_width | rise_constraint |  | 0.5 | 833.33 (floor) | 833.33 (floor) | +0.00 | 833.33 (floor) | 833.33 |
| CLK | min_pulse_width | rise_constraint |  | 1.5 | 2500.00 (floor) | 2500.00 (floor) | +0.00 | 2500.00 (floor) | 2500.00 |
| CLK | min_pulse_width | fall_constraint |  | 0.01 | 233.00 | 233.00 | +0.00 | 196.00 | 210.43 |
| CLK | min_pulse_width | fall_constraint |  | 0.5 | 833.33 (floor) | 833.33 (floor) | +0.00 | 833.33 (floor) | 833.33 |
| CLK | min_pulse_width | fall_constraint |  | 1.5 | 2500.00 (floor) | 2500.00 (floor) | +0.00 | 2500.00 (floor) | 2500.00 |
| RESET_B | min_pulse_width | fall_constraint |  | 0.01 | 375.00 | 375.00 | +0.00 | 302.00 | 180.77 |
| RESET_B | min_pulse_width | fall_constraint |  | 0.5 | 833.33 (floor) | 833.33 (floor) | +0.00 | 833.33 (floor) | 833.33 |
| RESET_B | min_pulse_width | fall_constraint |  | 1.5 | 2500.00 (floor) | 2500.00 (floor) | +0.00 | 2500.00 (floor) | 2500.00 |

### Input capacitance

Each pin's capacitance is the charge of a rising and of a falling ramp on it, over the
supply, while the flop holds its state. The capacitance column is the mean of the two.
The numbers come from the records of the three corners named above.

| corner | pin | capacitance (fF) | rise (fF) | fall (fF) |
|---|---|---|---|---|
| tt | CLK | 2.071 | 2.071 | 2.071 |
| tt | D | 2.152 | 2.152 | 2.151 |
| tt | RESET_B | 3.766 | 3.766 | 3.766 |
| ref | CLK | 2.040 | 2.040 | 2.040 |
| ref | D | 2.131 | 2.132 | 2.131 |
| ref | RESET_B | 3.726 | 3.726 | 3.726 |
| fit | CLK | 2.039 | 2.039 | 2.039 |
| fit | D | 2.131 | 2.132 | 2.130 |
| fit | RESET_B | 3.725 | 3.725 | 3.725 |

## Conditional timing groups

Where the side states of an arc give different tables, the library holds a timing group for
each state, with a `when` condition, beside the arc's default group. The default group
takes at each point the delay of the slowest state and that state's slew, so it can
understate the slew that another state drives into the next stage.

The table compares the slew tables of each state's group (rise_transition and
fall_transition, or fall_transition alone for a clear arc) with the default group's at
the same grid point. It gives the entries where the state's slew is
larger, out of all entries of both tables, and the largest excess in ps and as a share of
the default group's slew. The two largest excesses need not lie at the same entry.

| corner | cell | pin | sense | when | larger at | largest excess (%) | largest excess (ps) |
|---|---|---|---|---|---|---|---|
| tt | o21ai_2 | B1 | negative_unate | !A1&A2 | 0 of 200 |  |  |
| tt | o21ai_2 | B1 | negative_unate | A1&!A2 | 0 of 200 |  |  |
| tt | o21ai_2 | B1 | negative_unate | A1&A2 | 0 of 200 |  |  |
| tt | mux2_1 | A0 | positive_unate | !A1&!S | 42 of 70 | +12.41 | +17.64 |
| tt | mux2_1 | A0 | positive_unate | A1&!S | 11 of 70 | +17.74 | +10.29 |
| tt | mux2_1 | A1 | positive_unate | !A0&S | 42 of 70 | +12.70 | +18.86 |
| tt | mux2_1 | A1 | positive_unate | A0&S | 12 of 70 | +17.75 | +10.55 |
| tt | dfrtp_1 | RESET_B | positive_unate | !CLK&!D | 22 of 42 | +3.28 | +1.38 |
| tt | dfrtp_1 | RESET_B | positive_unate | !CLK&D | 7 of 42 | +3.21 | +1.38 |
| tt | dfrtp_1 | RESET_B | positive_unate | CLK&!D | 14 of 42 | +10.18 | +14.77 |
| tt | dfrtp_1 | RESET_B | positive_unate | CLK&D | 18 of 42 | +10.19 | +14.78 |
| ref | o21ai_2 | B1 | negative_unate | !A1&A2 | 42 of 220 | +3.15 | +5.13 |
| ref | o21ai_2 | B1 | negative_unate | A1&!A2 | 0 of 220 |  |  |
| ref | o21ai_2 | B1 | negative_unate | A1&A2 | 0 of 220 |  |  |
| ref | mux2_1 | A0 | positive_unate | !A1&!S | 38 of 70 | +8.27 | +18.70 |
| ref | mux2_1 | A0 | positive_unate | A1&!S | 0 of 70 |  |  |
| ref | mux2_1 | A1 | positive_unate | !A0&S | 37 of 70 | +8.28 | +19.93 |
| ref | mux2_1 | A1 | positive_unate | A0&S | 1 of 70 | +14.34 | +8.33 |
| ref | dfrtp_1 | RESET_B | positive_unate | !CLK&!D | 24 of 48 | +3.79 | +2.38 |
| ref | dfrtp_1 | RESET_B | positive_unate | !CLK&D | 8 of 48 | +3.79 | +2.38 |
| ref | dfrtp_1 | RESET_B | positive_unate | CLK&!D | 19 of 48 | +7.13 | +12.33 |
| ref | dfrtp_1 | RESET_B | positive_unate | CLK&D | 24 of 48 | +7.18 | +12.37 |
| fit | o21ai_2 | B1 | negative_unate | !A1&A2 | 42 of 220 | +3.29 | +5.28 |
| fit | o21ai_2 | B1 | negative_unate | A1&!A2 | 0 of 220 |  |  |
| fit | o21ai_2 | B1 | negative_unate | A1&A2 | 0 of 220 |  |  |
| fit | mux2_1 | A0 | positive_unate | !A1&!S | 39 of 70 | +8.27 | +18.72 |
| fit | mux2_1 | A0 | positive_unate | A1&!S | 0 of 70 |  |  |
| fit | mux2_1 | A1 | positive_unate | !A0&S | 37 of 70 | +8.24 | +19.97 |
| fit | mux2_1 | A1 | positive_unate | A0&S | 1 of 70 | +14.39 | +8.36 |
| fit | dfrtp_1 | RESET_B | positive_unate | !CLK&!D | 24 of 48 | +3.79 | +2.37 |
| fit | dfrtp_1 | RESET_B | positive_unate | !CLK&D | 8 of 48 | +3.79 | +2.37 |
| fit | dfrtp_1 | RESET_B | positive_unate | CLK&!D | 19 of 48 | +7.12 | +12.36 |
| fit | dfrtp_1 | RESET_B | positive_unate | CLK&D | 24 of 48 | +7.17 | +12.40 |

## Grid growth

Each round simulates the grid and the centres of its cells, and the grid below is that of
the last round. The centres of the default group and of every state's group are checked,
and a centre is named with its group (default, or the state's `when`). The numbers come
from the records of `LUTRIM_JOBS=6 lutrim char --kit sky130 --corner tt` at commit a2890a22a9b4; `LUTRIM_JOBS=6 lutrim char --kit sky130 --corner ref` at commit a2890a22a9b4; `LUTRIM_JOBS=6 lutrim char --kit sky130 --corner fit` at commit a2890a22a9b4.

| corner | cell | pin | sense | grid | rounds | status |
|---|---|---|---|---|---|---|
| tt | clkinv_4 | A | negative_unate | 10 x 11 | 4 | passed |
| tt | buf_1 | A | positive_unate | 7 x 5 | 2 | passed |
| tt | nand2_1 | A | negative_unate | 9 x 11 | 3 | passed |
| tt | nand2_1 | B | negative_unate | 9 x 11 | 4 | passed |
| tt | nor2_1 | A | negative_unate | 9 x 10 | 3 | passed |
| tt | nor2_1 | B | negative_unate | 10 x 11 | 3 | passed |
| tt | nor3_1 | A | negative_unate | 9 x 7 | 3 | passed |
| tt | nor3_1 | B | negative_unate | 9 x 7 | 3 | passed |
| tt | nor3_1 | C | negative_unate | 10 x 9 | 3 | passed |
| tt | o21ai_2 | A1 | negative_unate | 8 x 7 | 3 | passed |
| tt | o21ai_2 | A2 | negative_unate | 8 x 9 | 3 | passed |
| tt | o21ai_2 | B1 | negative_unate | 10 x 10 | 3 | passed |
| tt | mux2_1 | A0 | positive_unate | 7 x 5 | 2 | passed |
| tt | mux2_1 | A1 | positive_unate | 7 x 5 | 2 | passed |
| tt | mux2_1 | S | positive_unate | 6 x 5 | 2 | passed |
| tt | mux2_1 | S | negative_unate | 5 x 5 | 1 | passed |
| tt | xnor2_1 | A | positive_unate | 6 x 5 | 2 | passed |
| tt | xnor2_1 | A | negative_unate | 7 x 8 | 2 | passed |
| tt | xnor2_1 | B | positive_unate | 6 x 5 | 2 | passed |
| tt | xnor2_1 | B | negative_unate | 8 x 8 | 3 | passed |
| tt | dfrtp_1 | CLK | non_unate | 5 x 5 | 1 | passed |
| tt | dfrtp_1 | RESET_B | positive_unate | 6 x 7 | 2 | passed |
| ref | clkinv_4 | A | negative_unate | 10 x 12 | 4 | passed |
| ref | buf_1 | A | positive_unate | 7 x 5 | 2 | passed |
| ref | nand2_1 | A | negative_unate | 10 x 11 | 3 | passed |
| ref | nand2_1 | B | negative_unate | 10 x 11 | 3 | passed |
| ref | nor2_1 | A | negative_unate | 10 x 10 | 3 | passed |
| ref | nor2_1 | B | negative_unate | 10 x 11 | 3 | passed |
| ref | nor3_1 | A | negative_unate | 9 x 7 | 3 | passed |
| ref | nor3_1 | B | negative_unate | 9 x 8 | 3 | passed |
| ref | nor3_1 | C | negative_unate | 10 x 10 | 3 | passed |
| ref | o21ai_2 | A1 | negative_unate | 8 x 8 | 3 | passed |
| ref | o21ai_2 | A2 | negative_unate | 10 x 9 | 3 | passed |
| ref | o21ai_2 | B1 | negative_unate | 10 x 11 | 3 | passed |
| ref | mux2_1 | A0 | positive_unate | 7 x 5 | 3 | passed |
| ref | mux2_1 | A1 | positive_unate | 7 x 5 | 3 | passed |
| ref | mux2_1 | S | positive_unate | 6 x 5 | 2 | passed |
| ref | mux2_1 | S | negative_unate | 5 x 5 | 1 | passed |
| ref | xnor2_1 | A | positive_unate | 6 x 5 | 2 | passed |
| ref | xnor2_1 | A | negative_unate | 8 x 8 | 3 | passed |
| ref | xnor2_1 | B | positive_unate | 6 x 5 | 2 | passed |
| ref | xnor2_1 | B | negative_unate | 8 x 8 | 3 | passed |
| ref | dfrtp_1 | CLK | non_unate | 5 x 5 | 1 | passed |
| ref | dfrtp_1 | RESET_B | positive_unate | 6 x 8 | 3 | passed |
| fit | clkinv_4 | A | negative_unate | 10 x 12 | 4 | passed |
| fit | buf_1 | A | positive_unate | 7 x 5 | 2 | passed |
| fit | nand2_1 | A | negative_unate | 10 x 11 | 3 | passed |
| fit | nand2_1 | B | negative_unate | 10 x 11 | 3 | passed |
| fit | nor2_1 | A | negative_unate | 10 x 10 | 3 | passed |
| fit | nor2_1 | B | negative_unate | 10 x 11 | 3 | passed |
| fit | nor3_1 | A | negative_unate | 9 x 7 | 3 | passed |
| fit | nor3_1 | B | negative_unate | 9 x 8 | 3 | passed |
| fit | nor3_1 | C | negative_unate | 10 x 10 | 3 | passed |
| fit | o21ai_2 | A1 | negative_unate | 8 x 8 | 3 | passed |
| fit | o21ai_2 | A2 | negative_unate | 10 x 9 | 3 | passed |
| fit | o21ai_2 | B1 | negative_unate | 10 x 11 | 3 | passed |
| fit | mux2_1 | A0 | positive_unate | 7 x 5 | 3 | passed |
| fit | mux2_1 | A1 | positive_unate | 7 x 5 | 3 | passed |
| fit | mux2_1 | S | positive_unate | 6 x 5 | 2 | passed |
| fit | mux2_1 | S | negative_unate | 5 x 5 | 1 | passed |
| fit | xnor2_1 | A | positive_unate | 6 x 5 | 2 | passed |
| fit | xnor2_1 | A | negative_unate | 8 x 8 | 3 | passed |
| fit | xnor2_1 | B | positive_unate | 6 x 5 | 2 | passed |
| fit | xnor2_1 | B | negative_unate | 8 x 8 | 3 | passed |
| fit | dfrtp_1 | CLK | non_unate | 5 x 5 | 1 | passed |
| fit | dfrtp_1 | RESET_B | positive_unate | 6 x 8 | 3 | passed |

The points added, each with the centre that called for it and that centre's group:

| corner | cell | pin | sense | round | axis | value | reason |
|---|---|---|---|---|---|---|---|
| tt | clkinv_4 | A | negative_unate | 1 | transition | 0.0787352 | centre (0.0787352 ns, 0.0114644 pF) of cell_fall (default group) off by -3.32 ps (-5.9%) |
| tt | clkinv_4 | A | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.0114644 pF) of cell_fall (default group) off by -8.57 ps (-9.5%) |
| tt | clkinv_4 | A | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.0721139 pF) of cell_fall (default group) off by -48.80 ps (-13.7%) |
| tt | clkinv_4 | A | negative_unate | 1 | load | 0.0114644 | centre (0.964308 ns, 0.0114644 pF) of cell_fall (default group) off by -15.79 ps (-12.6%) |
| tt | clkinv_4 | A | negative_unate | 1 | load | 0.0721139 | centre (0.964308 ns, 0.0721139 pF) of cell_fall (default group) off by -48.80 ps (-13.7%) |
| tt | clkinv_4 | A | negative_unate | 1 | load | 0.453615 | centre (0.964308 ns, 0.453615 pF) of rise_transition (default group) off by 52.93 ps (6.5%) |
| tt | clkinv_4 | A | negative_unate | 2 | transition | 0.19901 | centre (0.19901 ns, 0.0459488 pF) of cell_fall (default group) off by -6.70 ps (-4.6%) |
| tt | clkinv_4 | A | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.0459488 pF) of cell_fall (default group) off by -17.08 ps (-6.9%) |
| tt | clkinv_4 | A | negative_unate | 2 | load | 0.00730476 | centre (0.696462 ns, 0.00730476 pF) of cell_fall (default group) off by -5.20 ps (-5.5%) |
| tt | clkinv_4 | A | negative_unate | 2 | load | 0.0459488 | centre (0.696462 ns, 0.0459488 pF) of cell_fall (default group) off by -17.08 ps (-6.9%) |
| tt | clkinv_4 | A | negative_unate | 3 | load | 0.289029 | centre (1.23215 ns, 0.289029 pF) of cell_fall (default group) off by -43.61 ps (-5.2%) |
| tt | buf_1 | A | positive_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.00125391 pF) of cell_rise (default group) off by -5.04 ps (-4.3%) |
| tt | buf_1 | A | positive_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00125391 pF) of cell_rise (default group) off by -10.92 ps (-7.3%) |
| tt | nand2_1 | A | negative_unate | 1 | transition | 0.0787352 | centre (0.0787352 ns, 0.00131817 pF) of cell_fall (default group) off by -2.50 ps (-5.3%) |
| tt | nand2_1 | A | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.00563211 pF) of cell_fall (default group) off by -10.67 ps (-8.9%) |
| tt | nand2_1 | A | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00131817 pF) of cell_fall (default group) off by -9.39 ps (-13.3%) |
| tt | nand2_1 | A | negative_unate | 1 | load | 0.00131817 | centre (0.964308 ns, 0.00131817 pF) of cell_fall (default group) off by -9.39 ps (-13.3%) |
| tt | nand2_1 | A | negative_unate | 1 | load | 0.00563211 | centre (0.964308 ns, 0.00563211 pF) of cell_fall (default group) off by -20.61 ps (-12.2%) |
| tt | nand2_1 | A | negative_unate | 1 | load | 0.0240641 | centre (0.964308 ns, 0.0240641 pF) of cell_fall (default group) off by -45.61 ps (-11.3%) |
| tt | nand2_1 | A | negative_unate | 1 | load | 0.102818 | centre (0.964308 ns, 0.102818 pF) of fall_transition (default group) off by 42.27 ps (5.3%) |
| tt | nand2_1 | A | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.016596 pF) of cell_fall (default group) off by -15.22 ps (-5.2%) |
| tt | nand2_1 | A | negative_unate | 2 | load | 0.00388422 | centre (0.696462 ns, 0.00388422 pF) of cell_fall (default group) off by -6.75 ps (-5.2%) |
| tt | nand2_1 | A | negative_unate | 2 | load | 0.016596 | centre (0.696462 ns, 0.016596 pF) of cell_fall (default group) off by -15.22 ps (-5.2%) |
| tt | nand2_1 | B | negative_unate | 1 | transition | 0.0787352 | centre (0.0787352 ns, 0.00131817 pF) of rise_transition (default group) off by 2.37 ps (5.6%) |
| tt | nand2_1 | B | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.00563211 pF) of cell_fall (default group) off by -8.33 ps (-7.1%) |
| tt | nand2_1 | B | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00131817 pF) of cell_fall (default group) off by -10.18 ps (-12.3%) |
| tt | nand2_1 | B | negative_unate | 1 | load | 0.00131817 | centre (0.964308 ns, 0.00131817 pF) of cell_fall (default group) off by -10.18 ps (-12.3%) |
| tt | nand2_1 | B | negative_unate | 1 | load | 0.00563211 | centre (0.964308 ns, 0.00563211 pF) of cell_fall (default group) off by -20.01 ps (-11.8%) |
| tt | nand2_1 | B | negative_unate | 1 | load | 0.0240641 | centre (0.964308 ns, 0.0240641 pF) of cell_fall (default group) off by -36.97 ps (-9.8%) |
| tt | nand2_1 | B | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.00388422 pF) of cell_fall (default group) off by -6.59 ps (-5.0%) |
| tt | nand2_1 | B | negative_unate | 2 | load | 0.00388422 | centre (0.696462 ns, 0.00388422 pF) of cell_fall (default group) off by -6.59 ps (-5.0%) |
| tt | nand2_1 | B | negative_unate | 2 | load | 0.016596 | centre (0.696462 ns, 0.016596 pF) of cell_fall (default group) off by -12.55 ps (-4.6%) |
| tt | nand2_1 | B | negative_unate | 3 | load | 0.102818 | centre (1.23215 ns, 0.102818 pF) of rise_transition (default group) off by 45.22 ps (4.0%) |
| tt | nor2_1 | A | negative_unate | 1 | transition | 0.0787352 | centre (0.0787352 ns, 0.00115555 pF) of cell_fall (default group) off by -2.37 ps (-5.5%) |
| tt | nor2_1 | A | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.0151609 pF) of cell_fall (default group) off by -12.17 ps (-7.7%) |
| tt | nor2_1 | A | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00115555 pF) of cell_fall (default group) off by -9.46 ps (-12.6%) |
| tt | nor2_1 | A | negative_unate | 1 | load | 0.00418559 | centre (0.964308 ns, 0.00418559 pF) of cell_fall (default group) off by -14.51 ps (-11.2%) |
| tt | nor2_1 | A | negative_unate | 1 | load | 0.0151609 | centre (0.964308 ns, 0.0151609 pF) of cell_fall (default group) off by -27.20 ps (-10.6%) |
| tt | nor2_1 | A | negative_unate | 1 | load | 0.0549156 | centre (0.964308 ns, 0.0549156 pF) of cell_fall (default group) off by -47.51 ps (-9.3%) |
| tt | nor2_1 | A | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.00115555 pF) of cell_fall (default group) off by -3.88 ps (-4.9%) |
| tt | nor2_1 | A | negative_unate | 2 | load | 0.0108605 | centre (0.696462 ns, 0.0108605 pF) of cell_fall (default group) off by -8.87 ps (-4.6%) |
| tt | nor2_1 | A | negative_unate | 2 | load | 0.0393387 | centre (0.696462 ns, 0.0393387 pF) of cell_fall (default group) off by -16.43 ps (-4.4%) |
| tt | nor2_1 | B | negative_unate | 1 | transition | 0.0787352 | centre (0.0787352 ns, 0.00418559 pF) of cell_fall (default group) off by -3.12 ps (-6.0%) |
| tt | nor2_1 | B | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.00418559 pF) of cell_fall (default group) off by -7.39 ps (-8.9%) |
| tt | nor2_1 | B | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00115555 pF) of cell_fall (default group) off by -8.33 ps (-21.5%) |
| tt | nor2_1 | B | negative_unate | 1 | load | 0.00115555 | centre (0.964308 ns, 0.00115555 pF) of cell_fall (default group) off by -8.33 ps (-21.5%) |
| tt | nor2_1 | B | negative_unate | 1 | load | 0.00418559 | centre (0.964308 ns, 0.00418559 pF) of cell_fall (default group) off by -14.76 ps (-14.4%) |
| tt | nor2_1 | B | negative_unate | 1 | load | 0.0151609 | centre (0.964308 ns, 0.0151609 pF) of cell_fall (default group) off by -28.40 ps (-11.8%) |
| tt | nor2_1 | B | negative_unate | 1 | load | 0.0549156 | centre (0.964308 ns, 0.0549156 pF) of cell_fall (default group) off by -48.81 ps (-9.7%) |
| tt | nor2_1 | B | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.000827775 pF) of cell_fall (default group) off by -2.90 ps (-7.0%) |
| tt | nor2_1 | B | negative_unate | 2 | transition | 1.23215 | centre (1.23215 ns, 0.00299834 pF) of cell_fall (default group) off by -3.38 ps (-4.6%) |
| tt | nor2_1 | B | negative_unate | 2 | load | 0.00299834 | centre (0.696462 ns, 0.00299834 pF) of cell_fall (default group) off by -4.82 ps (-5.8%) |
| tt | nor2_1 | B | negative_unate | 2 | load | 0.0108605 | centre (0.696462 ns, 0.0108605 pF) of cell_fall (default group) off by -9.28 ps (-5.2%) |
| tt | nor3_1 | A | negative_unate | 1 | transition | 0.0787352 | centre (0.0787352 ns, 0.00104911 pF) of cell_fall (default group) off by -2.45 ps (-5.0%) |
| tt | nor3_1 | A | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.0107189 pF) of cell_fall (default group) off by -10.20 ps (-7.0%) |
| tt | nor3_1 | A | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00104911 pF) of cell_fall (default group) off by -10.91 ps (-9.9%) |
| tt | nor3_1 | A | negative_unate | 1 | load | 0.0107189 | centre (0.964308 ns, 0.0107189 pF) of cell_fall (default group) off by -21.46 ps (-9.1%) |
| tt | nor3_1 | A | negative_unate | 1 | load | 0.0342621 | centre (0.964308 ns, 0.0342621 pF) of cell_fall (default group) off by -36.75 ps (-8.9%) |
| tt | nor3_1 | A | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.00335339 pF) of cell_fall (default group) off by -5.94 ps (-4.3%) |
| tt | nor3_1 | B | negative_unate | 1 | transition | 0.0787352 | centre (0.0787352 ns, 0.00104911 pF) of cell_fall (default group) off by -2.46 ps (-5.1%) |
| tt | nor3_1 | B | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.0107189 pF) of cell_fall (default group) off by -10.32 ps (-7.3%) |
| tt | nor3_1 | B | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00104911 pF) of cell_fall (default group) off by -10.04 ps (-11.1%) |
| tt | nor3_1 | B | negative_unate | 1 | load | 0.0107189 | centre (0.964308 ns, 0.0107189 pF) of cell_fall (default group) off by -21.54 ps (-9.7%) |
| tt | nor3_1 | B | negative_unate | 1 | load | 0.0342621 | centre (0.964308 ns, 0.0342621 pF) of cell_fall (default group) off by -37.20 ps (-9.2%) |
| tt | nor3_1 | B | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.00335339 pF) of cell_fall (default group) off by -5.84 ps (-4.7%) |
| tt | nor3_1 | C | negative_unate | 1 | transition | 0.0787352 | centre (0.0787352 ns, 0.00104911 pF) of cell_fall (default group) off by -2.29 ps (-5.6%) |
| tt | nor3_1 | C | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.0107189 pF) of cell_fall (default group) off by -10.74 ps (-8.0%) |
| tt | nor3_1 | C | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00104911 pF) of cell_fall (default group) off by -8.80 ps (-15.9%) |
| tt | nor3_1 | C | negative_unate | 1 | load | 0.00335339 | centre (0.964308 ns, 0.00335339 pF) of cell_fall (default group) off by -12.81 ps (-12.5%) |
| tt | nor3_1 | C | negative_unate | 1 | load | 0.0107189 | centre (0.964308 ns, 0.0107189 pF) of cell_fall (default group) off by -22.13 ps (-10.9%) |
| tt | nor3_1 | C | negative_unate | 1 | load | 0.0342621 | centre (0.964308 ns, 0.0342621 pF) of cell_fall (default group) off by -38.03 ps (-9.6%) |
| tt | nor3_1 | C | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.00104911 pF) of cell_fall (default group) off by -3.57 ps (-5.7%) |
| tt | nor3_1 | C | negative_unate | 2 | transition | 1.23215 | centre (1.23215 ns, 0.00104911 pF) of cell_fall (default group) off by -1.98 ps (-4.5%) |
| tt | nor3_1 | C | negative_unate | 2 | load | 0.0252956 | centre (0.696462 ns, 0.0252956 pF) of cell_fall (default group) off by -12.39 ps (-4.2%) |
| tt | o21ai_2 | A1 | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.00519202 pF) of cell_fall (default group) off by -6.31 ps (-5.8%) |
| tt | o21ai_2 | A1 | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00127114 pF) of cell_fall (default group) off by -11.11 ps (-9.8%) |
| tt | o21ai_2 | A1 | negative_unate | 1 | load | 0.021207 | centre (0.964308 ns, 0.021207 pF) of cell_fall (default group) off by -25.57 ps (-9.6%) |
| tt | o21ai_2 | A1 | negative_unate | 1 | load | 0.0866211 | centre (0.964308 ns, 0.0866211 pF) of cell_fall (default group) off by -35.85 ps (-6.7%) |
| tt | o21ai_2 | A1 | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.00519202 pF) of cell_fall (default group) off by -6.47 ps (-4.5%) |
| tt | o21ai_2 | A2 | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.00519202 pF) of cell_fall (default group) off by -6.48 ps (-6.9%) |
| tt | o21ai_2 | A2 | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00127114 pF) of cell_fall (default group) off by -9.58 ps (-14.2%) |
| tt | o21ai_2 | A2 | negative_unate | 1 | load | 0.00519202 | centre (0.964308 ns, 0.00519202 pF) of cell_fall (default group) off by -14.35 ps (-12.2%) |
| tt | o21ai_2 | A2 | negative_unate | 1 | load | 0.021207 | centre (0.964308 ns, 0.021207 pF) of cell_fall (default group) off by -27.22 ps (-11.1%) |
| tt | o21ai_2 | A2 | negative_unate | 1 | load | 0.0866211 | centre (0.964308 ns, 0.0866211 pF) of cell_fall (default group) off by -38.01 ps (-7.3%) |
| tt | o21ai_2 | A2 | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.00127114 pF) of cell_fall (default group) off by -3.89 ps (-5.2%) |
| tt | o21ai_2 | A2 | negative_unate | 2 | load | 0.0147744 | centre (0.696462 ns, 0.0147744 pF) of cell_fall (default group) off by -8.94 ps (-4.8%) |
| tt | o21ai_2 | B1 | negative_unate | 1 | transition | 0.0787352 | centre (0.0787352 ns, 0.00519202 pF) of cell_fall (A1&A2 group) off by -3.02 ps (-6.3%) |
| tt | o21ai_2 | B1 | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.021207 pF) of cell_fall (A1&A2 group) off by -13.29 ps (-9.3%) |
| tt | o21ai_2 | B1 | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00127114 pF) of cell_fall (!A1&A2 group) off by -6.92 ps (-18.1%) |
| tt | o21ai_2 | B1 | negative_unate | 1 | load | 0.00519202 | centre (0.964308 ns, 0.00519202 pF) of cell_fall (A1&A2 group) off by -12.43 ps (-15.1%) |
| tt | o21ai_2 | B1 | negative_unate | 1 | load | 0.021207 | centre (0.964308 ns, 0.021207 pF) of cell_fall (A1&A2 group) off by -27.52 ps (-12.7%) |
| tt | o21ai_2 | B1 | negative_unate | 1 | load | 0.0866211 | centre (0.964308 ns, 0.0866211 pF) of cell_fall (A1&A2 group) off by -52.28 ps (-10.4%) |
| tt | o21ai_2 | B1 | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.00127114 pF) of cell_fall (A1&A2 group) off by -2.89 ps (-7.3%) |
| tt | o21ai_2 | B1 | negative_unate | 2 | transition | 1.23215 | centre (1.23215 ns, 0.00361715 pF) of cell_fall (A1&A2 group) off by -2.69 ps (-5.1%) |
| tt | o21ai_2 | B1 | negative_unate | 2 | load | 0.0147744 | centre (0.696462 ns, 0.0147744 pF) of cell_fall (A1&A2 group) off by -9.06 ps (-5.7%) |
| tt | o21ai_2 | B1 | negative_unate | 2 | load | 0.0603467 | centre (0.696462 ns, 0.0603467 pF) of cell_fall (A1&A2 group) off by -18.38 ps (-5.1%) |
| tt | mux2_1 | A0 | positive_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.00132829 pF) of cell_rise (!A1&!S group) off by -7.60 ps (-4.1%) |
| tt | mux2_1 | A0 | positive_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00132829 pF) of cell_rise (A1&!S group) off by -16.61 ps (-6.4%) |
| tt | mux2_1 | A1 | positive_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.00132829 pF) of cell_rise (default group) off by -7.65 ps (-4.1%) |
| tt | mux2_1 | A1 | positive_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00132829 pF) of cell_rise (A0&S group) off by -16.60 ps (-6.3%) |
| tt | mux2_1 | S | positive_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00132829 pF) of cell_rise (default group) off by -15.39 ps (-5.9%) |
| tt | xnor2_1 | A | positive_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00110868 pF) of cell_rise (default group) off by -12.39 ps (-6.6%) |
| tt | xnor2_1 | A | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.00110868 pF) of cell_fall (default group) off by -5.29 ps (-5.5%) |
| tt | xnor2_1 | A | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00110868 pF) of cell_fall (default group) off by -11.83 ps (-9.3%) |
| tt | xnor2_1 | A | negative_unate | 1 | load | 0.00380805 | centre (0.964308 ns, 0.00380805 pF) of cell_fall (default group) off by -15.85 ps (-9.0%) |
| tt | xnor2_1 | A | negative_unate | 1 | load | 0.0130797 | centre (0.964308 ns, 0.0130797 pF) of cell_fall (default group) off by -25.51 ps (-8.6%) |
| tt | xnor2_1 | A | negative_unate | 1 | load | 0.0449254 | centre (0.964308 ns, 0.0449254 pF) of cell_fall (default group) off by -31.61 ps (-5.8%) |
| tt | xnor2_1 | B | positive_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00110868 pF) of cell_rise (default group) off by -12.19 ps (-6.5%) |
| tt | xnor2_1 | B | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.00110868 pF) of cell_fall (default group) off by -5.00 ps (-6.2%) |
| tt | xnor2_1 | B | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00110868 pF) of cell_fall (default group) off by -10.67 ps (-12.0%) |
| tt | xnor2_1 | B | negative_unate | 1 | load | 0.00380805 | centre (0.964308 ns, 0.00380805 pF) of cell_fall (default group) off by -15.85 ps (-10.7%) |
| tt | xnor2_1 | B | negative_unate | 1 | load | 0.0130797 | centre (0.964308 ns, 0.0130797 pF) of cell_fall (default group) off by -26.71 ps (-9.6%) |
| tt | xnor2_1 | B | negative_unate | 1 | load | 0.0449254 | centre (0.964308 ns, 0.0449254 pF) of cell_fall (default group) off by -33.13 ps (-6.2%) |
| tt | xnor2_1 | B | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.00110868 pF) of cell_fall (default group) off by -4.42 ps (-4.8%) |
| tt | dfrtp_1 | RESET_B | positive_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.0248944 pF) of fall_transition (default group) off by 8.41 ps (6.1%) |
| tt | dfrtp_1 | RESET_B | positive_unate | 1 | load | 0.00575655 | centre (0.964308 ns, 0.00575655 pF) of fall_transition (default group) off by -4.23 ps (-5.3%) |
| tt | dfrtp_1 | RESET_B | positive_unate | 1 | load | 0.0248944 | centre (0.964308 ns, 0.0248944 pF) of fall_transition (default group) off by 8.41 ps (6.1%) |
| ref | clkinv_4 | A | negative_unate | 1 | transition | 0.0787352 | centre (0.0787352 ns, 0.0114644 pF) of rise_transition (default group) off by 2.51 ps (6.3%) |
| ref | clkinv_4 | A | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.0114644 pF) of cell_fall (default group) off by -9.30 ps (-10.0%) |
| ref | clkinv_4 | A | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00182256 pF) of cell_fall (default group) off by -8.26 ps (-22.4%) |
| ref | clkinv_4 | A | negative_unate | 1 | load | 0.00182256 | centre (0.964308 ns, 0.00182256 pF) of cell_fall (default group) off by -8.26 ps (-22.4%) |
| ref | clkinv_4 | A | negative_unate | 1 | load | 0.0114644 | centre (0.964308 ns, 0.0114644 pF) of cell_fall (default group) off by -19.29 ps (-16.3%) |
| ref | clkinv_4 | A | negative_unate | 1 | load | 0.0721139 | centre (0.964308 ns, 0.0721139 pF) of cell_fall (default group) off by -52.97 ps (-14.4%) |
| ref | clkinv_4 | A | negative_unate | 1 | load | 0.453615 | centre (0.964308 ns, 0.453615 pF) of fall_transition (default group) off by 55.58 ps (6.3%) |
| ref | clkinv_4 | A | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.0459488 pF) of cell_fall (default group) off by -18.45 ps (-7.3%) |
| ref | clkinv_4 | A | negative_unate | 2 | transition | 1.23215 | centre (1.23215 ns, 0.00730476 pF) of cell_fall (default group) off by -5.27 ps (-6.5%) |
| ref | clkinv_4 | A | negative_unate | 2 | load | 0.00730476 | centre (0.696462 ns, 0.00730476 pF) of cell_fall (default group) off by -6.32 ps (-6.9%) |
| ref | clkinv_4 | A | negative_unate | 2 | load | 0.0459488 | centre (0.696462 ns, 0.0459488 pF) of cell_fall (default group) off by -18.45 ps (-7.3%) |
| ref | clkinv_4 | A | negative_unate | 3 | load | 0.289029 | centre (1.36607 ns, 0.289029 pF) of cell_fall (default group) off by -46.63 ps (-5.1%) |
| ref | buf_1 | A | positive_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.00125391 pF) of cell_rise (default group) off by -5.23 ps (-4.1%) |
| ref | buf_1 | A | positive_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00125391 pF) of cell_rise (default group) off by -12.29 ps (-7.9%) |
| ref | nand2_1 | A | negative_unate | 1 | transition | 0.0787352 | centre (0.0787352 ns, 0.00131817 pF) of rise_transition (default group) off by 2.48 ps (5.8%) |
| ref | nand2_1 | A | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.00563211 pF) of cell_fall (default group) off by -11.13 ps (-9.1%) |
| ref | nand2_1 | A | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00131817 pF) of cell_fall (default group) off by -11.59 ps (-19.4%) |
| ref | nand2_1 | A | negative_unate | 1 | load | 0.00131817 | centre (0.964308 ns, 0.00131817 pF) of cell_fall (default group) off by -11.59 ps (-19.4%) |
| ref | nand2_1 | A | negative_unate | 1 | load | 0.00563211 | centre (0.964308 ns, 0.00563211 pF) of cell_fall (default group) off by -23.25 ps (-14.1%) |
| ref | nand2_1 | A | negative_unate | 1 | load | 0.0240641 | centre (0.964308 ns, 0.0240641 pF) of cell_fall (default group) off by -47.66 ps (-11.6%) |
| ref | nand2_1 | A | negative_unate | 1 | load | 0.102818 | centre (0.964308 ns, 0.102818 pF) of fall_transition (default group) off by 44.78 ps (5.4%) |
| ref | nand2_1 | A | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.000909085 pF) of cell_fall (default group) off by -3.96 ps (-6.7%) |
| ref | nand2_1 | A | negative_unate | 2 | transition | 1.23215 | centre (1.23215 ns, 0.000909085 pF) of cell_fall (default group) off by -2.14 ps (-7.4%) |
| ref | nand2_1 | A | negative_unate | 2 | load | 0.00388422 | centre (0.696462 ns, 0.00388422 pF) of cell_fall (default group) off by -7.56 ps (-5.9%) |
| ref | nand2_1 | A | negative_unate | 2 | load | 0.016596 | centre (0.696462 ns, 0.016596 pF) of cell_fall (default group) off by -15.90 ps (-5.4%) |
| ref | nand2_1 | B | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.00563211 pF) of cell_fall (default group) off by -8.74 ps (-7.2%) |
| ref | nand2_1 | B | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00131817 pF) of cell_fall (default group) off by -12.42 ps (-15.8%) |
| ref | nand2_1 | B | negative_unate | 1 | load | 0.00131817 | centre (0.964308 ns, 0.00131817 pF) of cell_fall (default group) off by -12.42 ps (-15.8%) |
| ref | nand2_1 | B | negative_unate | 1 | load | 0.00563211 | centre (0.964308 ns, 0.00563211 pF) of cell_fall (default group) off by -22.05 ps (-12.9%) |
| ref | nand2_1 | B | negative_unate | 1 | load | 0.0240641 | centre (0.964308 ns, 0.0240641 pF) of cell_fall (default group) off by -39.10 ps (-10.1%) |
| ref | nand2_1 | B | negative_unate | 1 | load | 0.102818 | centre (0.964308 ns, 0.102818 pF) of fall_transition (default group) off by 32.41 ps (4.0%) |
| ref | nand2_1 | B | negative_unate | 2 | transition | 0.0787352 | centre (0.0787352 ns, 0.000909085 pF) of rise_transition (default group) off by 1.99 ps (4.3%) |
| ref | nand2_1 | B | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.000909085 pF) of cell_fall (default group) off by -4.27 ps (-5.6%) |
| ref | nand2_1 | B | negative_unate | 2 | transition | 1.23215 | centre (1.23215 ns, 0.000909085 pF) of cell_fall (default group) off by -2.31 ps (-4.3%) |
| ref | nand2_1 | B | negative_unate | 2 | load | 0.00388422 | centre (0.696462 ns, 0.00388422 pF) of cell_fall (default group) off by -7.14 ps (-5.3%) |
| ref | nand2_1 | B | negative_unate | 2 | load | 0.016596 | centre (0.696462 ns, 0.016596 pF) of cell_fall (default group) off by -13.25 ps (-4.7%) |
| ref | nor2_1 | A | negative_unate | 1 | transition | 0.0787352 | centre (0.0787352 ns, 0.00115555 pF) of cell_fall (default group) off by -2.45 ps (-5.6%) |
| ref | nor2_1 | A | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.00418559 pF) of cell_fall (default group) off by -7.61 ps (-7.9%) |
| ref | nor2_1 | A | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00115555 pF) of cell_fall (default group) off by -10.89 ps (-16.5%) |
| ref | nor2_1 | A | negative_unate | 1 | load | 0.00418559 | centre (0.964308 ns, 0.00418559 pF) of cell_fall (default group) off by -16.17 ps (-12.9%) |
| ref | nor2_1 | A | negative_unate | 1 | load | 0.0151609 | centre (0.964308 ns, 0.0151609 pF) of cell_fall (default group) off by -29.06 ps (-11.1%) |
| ref | nor2_1 | A | negative_unate | 1 | load | 0.0549156 | centre (0.964308 ns, 0.0549156 pF) of cell_fall (default group) off by -48.49 ps (-9.1%) |
| ref | nor2_1 | A | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.00115555 pF) of cell_fall (default group) off by -4.38 ps (-5.9%) |
| ref | nor2_1 | A | negative_unate | 2 | transition | 1.23215 | centre (1.23215 ns, 0.00115555 pF) of cell_fall (default group) off by -2.53 ps (-4.7%) |
| ref | nor2_1 | A | negative_unate | 2 | load | 0.0108605 | centre (0.696462 ns, 0.0108605 pF) of cell_fall (default group) off by -9.44 ps (-4.8%) |
| ref | nor2_1 | A | negative_unate | 2 | load | 0.0393387 | centre (0.696462 ns, 0.0393387 pF) of cell_fall (default group) off by -17.16 ps (-4.4%) |
| ref | nor2_1 | B | negative_unate | 1 | transition | 0.0787352 | centre (0.0787352 ns, 0.00115555 pF) of cell_fall (default group) off by -2.33 ps (-6.2%) |
| ref | nor2_1 | B | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.00418559 pF) of cell_fall (default group) off by -7.81 ps (-9.1%) |
| ref | nor2_1 | B | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00115555 pF) of cell_fall (default group) off by -9.91 ps (-33.0%) |
| ref | nor2_1 | B | negative_unate | 1 | load | 0.00115555 | centre (0.964308 ns, 0.00115555 pF) of cell_fall (default group) off by -9.91 ps (-33.0%) |
| ref | nor2_1 | B | negative_unate | 1 | load | 0.00418559 | centre (0.964308 ns, 0.00418559 pF) of cell_fall (default group) off by -16.66 ps (-16.7%) |
| ref | nor2_1 | B | negative_unate | 1 | load | 0.0151609 | centre (0.964308 ns, 0.0151609 pF) of cell_fall (default group) off by -30.33 ps (-12.3%) |
| ref | nor2_1 | B | negative_unate | 1 | load | 0.0549156 | centre (0.964308 ns, 0.0549156 pF) of cell_fall (default group) off by -49.78 ps (-9.4%) |
| ref | nor2_1 | B | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.000827775 pF) of cell_fall (default group) off by -3.40 ps (-9.3%) |
| ref | nor2_1 | B | negative_unate | 2 | transition | 1.23215 | centre (1.23215 ns, 0.00299834 pF) of cell_fall (default group) off by -3.96 ps (-6.2%) |
| ref | nor2_1 | B | negative_unate | 2 | load | 0.00299834 | centre (0.696462 ns, 0.00299834 pF) of cell_fall (default group) off by -5.40 ps (-6.6%) |
| ref | nor2_1 | B | negative_unate | 2 | load | 0.0108605 | centre (0.696462 ns, 0.0108605 pF) of cell_fall (default group) off by -9.87 ps (-5.4%) |
| ref | nor3_1 | A | negative_unate | 1 | transition | 0.0787352 | centre (0.0787352 ns, 0.00104911 pF) of cell_fall (default group) off by -2.46 ps (-4.9%) |
| ref | nor3_1 | A | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.0107189 pF) of cell_fall (default group) off by -10.48 ps (-6.9%) |
| ref | nor3_1 | A | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00104911 pF) of cell_fall (default group) off by -12.01 ps (-11.7%) |
| ref | nor3_1 | A | negative_unate | 1 | load | 0.0107189 | centre (0.964308 ns, 0.0107189 pF) of cell_fall (default group) off by -22.88 ps (-9.7%) |
| ref | nor3_1 | A | negative_unate | 1 | load | 0.0342621 | centre (0.964308 ns, 0.0342621 pF) of cell_fall (default group) off by -38.52 ps (-9.0%) |
| ref | nor3_1 | A | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.00335339 pF) of cell_fall (default group) off by -6.40 ps (-4.7%) |
| ref | nor3_1 | B | negative_unate | 1 | transition | 0.0787352 | centre (0.0787352 ns, 0.00104911 pF) of cell_fall (default group) off by -2.50 ps (-5.0%) |
| ref | nor3_1 | B | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.0107189 pF) of cell_fall (default group) off by -10.60 ps (-7.2%) |
| ref | nor3_1 | B | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00104911 pF) of cell_fall (default group) off by -11.19 ps (-13.4%) |
| ref | nor3_1 | B | negative_unate | 1 | load | 0.00335339 | centre (0.964308 ns, 0.00335339 pF) of cell_fall (default group) off by -14.44 ps (-11.4%) |
| ref | nor3_1 | B | negative_unate | 1 | load | 0.0107189 | centre (0.964308 ns, 0.0107189 pF) of cell_fall (default group) off by -23.00 ps (-10.2%) |
| ref | nor3_1 | B | negative_unate | 1 | load | 0.0342621 | centre (0.964308 ns, 0.0342621 pF) of cell_fall (default group) off by -38.98 ps (-9.3%) |
| ref | nor3_1 | B | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.00104911 pF) of cell_fall (default group) off by -4.31 ps (-4.9%) |
| ref | nor3_1 | C | negative_unate | 1 | transition | 0.0787352 | centre (0.0787352 ns, 0.00104911 pF) of cell_fall (default group) off by -2.37 ps (-5.6%) |
| ref | nor3_1 | C | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.0107189 pF) of cell_fall (default group) off by -11.07 ps (-8.0%) |
| ref | nor3_1 | C | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00104911 pF) of cell_fall (default group) off by -10.08 ps (-20.5%) |
| ref | nor3_1 | C | negative_unate | 1 | load | 0.00335339 | centre (0.964308 ns, 0.00335339 pF) of cell_fall (default group) off by -14.24 ps (-14.3%) |
| ref | nor3_1 | C | negative_unate | 1 | load | 0.0107189 | centre (0.964308 ns, 0.0107189 pF) of cell_fall (default group) off by -23.68 ps (-11.4%) |
| ref | nor3_1 | C | negative_unate | 1 | load | 0.0342621 | centre (0.964308 ns, 0.0342621 pF) of cell_fall (default group) off by -39.81 ps (-9.7%) |
| ref | nor3_1 | C | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.00104911 pF) of cell_fall (default group) off by -4.02 ps (-6.6%) |
| ref | nor3_1 | C | negative_unate | 2 | transition | 1.23215 | centre (1.23215 ns, 0.00104911 pF) of cell_fall (default group) off by -2.31 ps (-6.9%) |
| ref | nor3_1 | C | negative_unate | 2 | load | 0.00104911 | centre (0.696462 ns, 0.00104911 pF) of cell_fall (default group) off by -4.02 ps (-6.6%) |
| ref | nor3_1 | C | negative_unate | 2 | load | 0.0252956 | centre (0.696462 ns, 0.0252956 pF) of cell_fall (default group) off by -12.94 ps (-4.2%) |
| ref | o21ai_2 | A1 | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.00519202 pF) of cell_fall (default group) off by -6.64 ps (-5.9%) |
| ref | o21ai_2 | A1 | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00127114 pF) of cell_fall (default group) off by -12.35 ps (-11.4%) |
| ref | o21ai_2 | A1 | negative_unate | 1 | load | 0.00519202 | centre (0.964308 ns, 0.00519202 pF) of cell_fall (default group) off by -15.77 ps (-10.4%) |
| ref | o21ai_2 | A1 | negative_unate | 1 | load | 0.021207 | centre (0.964308 ns, 0.021207 pF) of cell_fall (default group) off by -27.10 ps (-10.0%) |
| ref | o21ai_2 | A1 | negative_unate | 1 | load | 0.0866211 | centre (0.964308 ns, 0.0866211 pF) of cell_fall (default group) off by -37.14 ps (-6.7%) |
| ref | o21ai_2 | A1 | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.00127114 pF) of cell_fall (default group) off by -4.66 ps (-4.3%) |
| ref | o21ai_2 | A2 | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.00519202 pF) of cell_fall (default group) off by -6.77 ps (-7.0%) |
| ref | o21ai_2 | A2 | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00127114 pF) of cell_fall (default group) off by -11.18 ps (-17.3%) |
| ref | o21ai_2 | A2 | negative_unate | 1 | load | 0.00519202 | centre (0.964308 ns, 0.00519202 pF) of cell_fall (default group) off by -15.86 ps (-13.6%) |
| ref | o21ai_2 | A2 | negative_unate | 1 | load | 0.021207 | centre (0.964308 ns, 0.021207 pF) of cell_fall (default group) off by -28.80 ps (-11.5%) |
| ref | o21ai_2 | A2 | negative_unate | 1 | load | 0.0866211 | centre (0.964308 ns, 0.0866211 pF) of cell_fall (default group) off by -39.27 ps (-7.3%) |
| ref | o21ai_2 | A2 | negative_unate | 2 | transition | 0.0787352 | centre (0.0787352 ns, 0.00676689 pF) of fall_transition (default group) off by 1.63 ps (4.1%) |
| ref | o21ai_2 | A2 | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.00127114 pF) of cell_fall (default group) off by -4.33 ps (-5.8%) |
| ref | o21ai_2 | A2 | negative_unate | 2 | transition | 1.23215 | centre (1.23215 ns, 0.00127114 pF) of cell_fall (default group) off by -2.41 ps (-4.9%) |
| ref | o21ai_2 | A2 | negative_unate | 2 | load | 0.0147744 | centre (0.696462 ns, 0.0147744 pF) of cell_fall (default group) off by -9.38 ps (-4.9%) |
| ref | o21ai_2 | B1 | negative_unate | 1 | transition | 0.0787352 | centre (0.0787352 ns, 0.00519202 pF) of cell_fall (A1&A2 group) off by -3.07 ps (-6.2%) |
| ref | o21ai_2 | B1 | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.00519202 pF) of cell_fall (A1&A2 group) off by -7.03 ps (-9.4%) |
| ref | o21ai_2 | B1 | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00127114 pF) of cell_fall (!A1&A2 group) off by -8.92 ps (-37.9%) |
| ref | o21ai_2 | B1 | negative_unate | 1 | load | 0.00127114 | centre (0.964308 ns, 0.00127114 pF) of cell_fall (!A1&A2 group) off by -8.92 ps (-37.9%) |
| ref | o21ai_2 | B1 | negative_unate | 1 | load | 0.00519202 | centre (0.964308 ns, 0.00519202 pF) of cell_fall (A1&A2 group) off by -14.88 ps (-20.0%) |
| ref | o21ai_2 | B1 | negative_unate | 1 | load | 0.021207 | centre (0.964308 ns, 0.021207 pF) of cell_fall (A1&A2 group) off by -30.01 ps (-13.8%) |
| ref | o21ai_2 | B1 | negative_unate | 1 | load | 0.0866211 | centre (0.964308 ns, 0.0866211 pF) of cell_fall (A1&A2 group) off by -53.51 ps (-10.4%) |
| ref | o21ai_2 | B1 | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.00165671 pF) of cell_fall (A1&A2 group) off by -3.24 ps (-8.5%) |
| ref | o21ai_2 | B1 | negative_unate | 2 | transition | 1.23215 | centre (1.23215 ns, 0.00361715 pF) of cell_fall (A1&A2 group) off by -3.36 ps (-9.0%) |
| ref | o21ai_2 | B1 | negative_unate | 2 | load | 0.00361715 | centre (1.23215 ns, 0.00361715 pF) of cell_fall (A1&A2 group) off by -3.36 ps (-9.0%) |
| ref | o21ai_2 | B1 | negative_unate | 2 | load | 0.0147744 | centre (0.696462 ns, 0.0147744 pF) of cell_fall (A1&A2 group) off by -9.81 ps (-6.1%) |
| ref | mux2_1 | A0 | positive_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00132829 pF) of cell_rise (default group) off by -17.69 ps (-6.4%) |
| ref | mux2_1 | A0 | positive_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.00132829 pF) of fall_transition (default group) off by 2.62 ps (4.2%) |
| ref | mux2_1 | A1 | positive_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00132829 pF) of cell_rise (A0&S group) off by -17.67 ps (-6.3%) |
| ref | mux2_1 | A1 | positive_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.00132829 pF) of fall_transition (default group) off by 2.63 ps (4.3%) |
| ref | mux2_1 | S | positive_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00132829 pF) of cell_rise (default group) off by -16.22 ps (-5.9%) |
| ref | xnor2_1 | A | positive_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00110868 pF) of cell_rise (default group) off by -13.97 ps (-6.9%) |
| ref | xnor2_1 | A | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.00110868 pF) of cell_fall (default group) off by -5.54 ps (-5.7%) |
| ref | xnor2_1 | A | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00110868 pF) of cell_fall (default group) off by -13.04 ps (-10.6%) |
| ref | xnor2_1 | A | negative_unate | 1 | load | 0.00380805 | centre (0.964308 ns, 0.00380805 pF) of cell_fall (default group) off by -17.06 ps (-9.7%) |
| ref | xnor2_1 | A | negative_unate | 1 | load | 0.0130797 | centre (0.964308 ns, 0.0130797 pF) of cell_fall (default group) off by -26.98 ps (-9.0%) |
| ref | xnor2_1 | A | negative_unate | 1 | load | 0.0449254 | centre (0.964308 ns, 0.0449254 pF) of cell_fall (default group) off by -32.61 ps (-5.8%) |
| ref | xnor2_1 | A | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.00110868 pF) of cell_fall (default group) off by -5.02 ps (-4.1%) |
| ref | xnor2_1 | B | positive_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00110868 pF) of cell_rise (default group) off by -13.81 ps (-7.1%) |
| ref | xnor2_1 | B | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.00110868 pF) of cell_fall (default group) off by -5.22 ps (-6.3%) |
| ref | xnor2_1 | B | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00110868 pF) of cell_fall (default group) off by -12.16 ps (-14.0%) |
| ref | xnor2_1 | B | negative_unate | 1 | load | 0.00380805 | centre (0.964308 ns, 0.00380805 pF) of cell_fall (default group) off by -17.23 ps (-11.6%) |
| ref | xnor2_1 | B | negative_unate | 1 | load | 0.0130797 | centre (0.964308 ns, 0.0130797 pF) of cell_fall (default group) off by -28.21 ps (-9.9%) |
| ref | xnor2_1 | B | negative_unate | 1 | load | 0.0449254 | centre (0.964308 ns, 0.0449254 pF) of cell_fall (default group) off by -34.11 ps (-6.2%) |
| ref | xnor2_1 | B | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.00110868 pF) of cell_fall (default group) off by -4.83 ps (-5.2%) |
| ref | dfrtp_1 | RESET_B | positive_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.0248944 pF) of fall_transition (default group) off by 10.16 ps (6.7%) |
| ref | dfrtp_1 | RESET_B | positive_unate | 1 | load | 0.0248944 | centre (0.964308 ns, 0.0248944 pF) of fall_transition (default group) off by 10.16 ps (6.7%) |
| ref | dfrtp_1 | RESET_B | positive_unate | 2 | load | 0.00575655 | centre (1.23215 ns, 0.00575655 pF) of fall_transition (default group) off by -4.06 ps (-4.3%) |
| ref | dfrtp_1 | RESET_B | positive_unate | 2 | load | 0.0326662 | centre (1.23215 ns, 0.0326662 pF) of fall_transition (default group) off by 10.31 ps (5.6%) |
| fit | clkinv_4 | A | negative_unate | 1 | transition | 0.0787352 | centre (0.0787352 ns, 0.0114644 pF) of rise_transition (default group) off by 2.51 ps (6.3%) |
| fit | clkinv_4 | A | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.0114644 pF) of cell_fall (default group) off by -9.29 ps (-10.0%) |
| fit | clkinv_4 | A | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00182256 pF) of cell_fall (default group) off by -8.24 ps (-22.2%) |
| fit | clkinv_4 | A | negative_unate | 1 | load | 0.00182256 | centre (0.964308 ns, 0.00182256 pF) of cell_fall (default group) off by -8.24 ps (-22.2%) |
| fit | clkinv_4 | A | negative_unate | 1 | load | 0.0114644 | centre (0.964308 ns, 0.0114644 pF) of cell_fall (default group) off by -19.25 ps (-16.2%) |
| fit | clkinv_4 | A | negative_unate | 1 | load | 0.0721139 | centre (0.964308 ns, 0.0721139 pF) of cell_fall (default group) off by -52.91 ps (-14.4%) |
| fit | clkinv_4 | A | negative_unate | 1 | load | 0.453615 | centre (0.964308 ns, 0.453615 pF) of fall_transition (default group) off by 55.53 ps (6.3%) |
| fit | clkinv_4 | A | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.0459488 pF) of cell_fall (default group) off by -18.43 ps (-7.3%) |
| fit | clkinv_4 | A | negative_unate | 2 | transition | 1.23215 | centre (1.23215 ns, 0.00730476 pF) of cell_fall (default group) off by -5.26 ps (-6.5%) |
| fit | clkinv_4 | A | negative_unate | 2 | load | 0.00730476 | centre (0.696462 ns, 0.00730476 pF) of cell_fall (default group) off by -6.30 ps (-6.9%) |
| fit | clkinv_4 | A | negative_unate | 2 | load | 0.0459488 | centre (0.696462 ns, 0.0459488 pF) of cell_fall (default group) off by -18.43 ps (-7.3%) |
| fit | clkinv_4 | A | negative_unate | 3 | load | 0.289029 | centre (1.36607 ns, 0.289029 pF) of cell_fall (default group) off by -46.60 ps (-5.1%) |
| fit | buf_1 | A | positive_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.00125391 pF) of cell_rise (default group) off by -5.23 ps (-4.1%) |
| fit | buf_1 | A | positive_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00125391 pF) of cell_rise (default group) off by -12.27 ps (-7.9%) |
| fit | nand2_1 | A | negative_unate | 1 | transition | 0.0787352 | centre (0.0787352 ns, 0.00131817 pF) of rise_transition (default group) off by 2.48 ps (5.8%) |
| fit | nand2_1 | A | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.00563211 pF) of cell_fall (default group) off by -11.12 ps (-9.1%) |
| fit | nand2_1 | A | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00131817 pF) of cell_fall (default group) off by -11.58 ps (-19.3%) |
| fit | nand2_1 | A | negative_unate | 1 | load | 0.00131817 | centre (0.964308 ns, 0.00131817 pF) of cell_fall (default group) off by -11.58 ps (-19.3%) |
| fit | nand2_1 | A | negative_unate | 1 | load | 0.00563211 | centre (0.964308 ns, 0.00563211 pF) of cell_fall (default group) off by -23.22 ps (-14.0%) |
| fit | nand2_1 | A | negative_unate | 1 | load | 0.0240641 | centre (0.964308 ns, 0.0240641 pF) of cell_fall (default group) off by -47.62 ps (-11.6%) |
| fit | nand2_1 | A | negative_unate | 1 | load | 0.102818 | centre (0.964308 ns, 0.102818 pF) of fall_transition (default group) off by 44.74 ps (5.4%) |
| fit | nand2_1 | A | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.000909085 pF) of cell_fall (default group) off by -3.95 ps (-6.7%) |
| fit | nand2_1 | A | negative_unate | 2 | transition | 1.23215 | centre (1.23215 ns, 0.000909085 pF) of cell_fall (default group) off by -2.14 ps (-7.3%) |
| fit | nand2_1 | A | negative_unate | 2 | load | 0.00388422 | centre (0.696462 ns, 0.00388422 pF) of cell_fall (default group) off by -7.55 ps (-5.9%) |
| fit | nand2_1 | A | negative_unate | 2 | load | 0.016596 | centre (0.696462 ns, 0.016596 pF) of cell_fall (default group) off by -15.88 ps (-5.4%) |
| fit | nand2_1 | B | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.00563211 pF) of cell_fall (default group) off by -8.74 ps (-7.2%) |
| fit | nand2_1 | B | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00131817 pF) of cell_fall (default group) off by -12.41 ps (-15.7%) |
| fit | nand2_1 | B | negative_unate | 1 | load | 0.00131817 | centre (0.964308 ns, 0.00131817 pF) of cell_fall (default group) off by -12.41 ps (-15.7%) |
| fit | nand2_1 | B | negative_unate | 1 | load | 0.00563211 | centre (0.964308 ns, 0.00563211 pF) of cell_fall (default group) off by -22.02 ps (-12.8%) |
| fit | nand2_1 | B | negative_unate | 1 | load | 0.0240641 | centre (0.964308 ns, 0.0240641 pF) of cell_fall (default group) off by -39.07 ps (-10.1%) |
| fit | nand2_1 | B | negative_unate | 1 | load | 0.102818 | centre (0.964308 ns, 0.102818 pF) of fall_transition (default group) off by 32.38 ps (4.0%) |
| fit | nand2_1 | B | negative_unate | 2 | transition | 0.0787352 | centre (0.0787352 ns, 0.000909085 pF) of rise_transition (default group) off by 1.99 ps (4.3%) |
| fit | nand2_1 | B | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.000909085 pF) of cell_fall (default group) off by -4.26 ps (-5.6%) |
| fit | nand2_1 | B | negative_unate | 2 | transition | 1.23215 | centre (1.23215 ns, 0.000909085 pF) of cell_fall (default group) off by -2.30 ps (-4.3%) |
| fit | nand2_1 | B | negative_unate | 2 | load | 0.00388422 | centre (0.696462 ns, 0.00388422 pF) of cell_fall (default group) off by -7.13 ps (-5.3%) |
| fit | nand2_1 | B | negative_unate | 2 | load | 0.016596 | centre (0.696462 ns, 0.016596 pF) of cell_fall (default group) off by -13.24 ps (-4.7%) |
| fit | nor2_1 | A | negative_unate | 1 | transition | 0.0787352 | centre (0.0787352 ns, 0.00115555 pF) of cell_fall (default group) off by -2.45 ps (-5.6%) |
| fit | nor2_1 | A | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.00418559 pF) of cell_fall (default group) off by -7.61 ps (-7.9%) |
| fit | nor2_1 | A | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00115555 pF) of cell_fall (default group) off by -10.89 ps (-16.4%) |
| fit | nor2_1 | A | negative_unate | 1 | load | 0.00418559 | centre (0.964308 ns, 0.00418559 pF) of cell_fall (default group) off by -16.16 ps (-12.9%) |
| fit | nor2_1 | A | negative_unate | 1 | load | 0.0151609 | centre (0.964308 ns, 0.0151609 pF) of cell_fall (default group) off by -29.04 ps (-11.1%) |
| fit | nor2_1 | A | negative_unate | 1 | load | 0.0549156 | centre (0.964308 ns, 0.0549156 pF) of cell_fall (default group) off by -48.46 ps (-9.1%) |
| fit | nor2_1 | A | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.00115555 pF) of cell_fall (default group) off by -4.38 ps (-5.9%) |
| fit | nor2_1 | A | negative_unate | 2 | transition | 1.23215 | centre (1.23215 ns, 0.00115555 pF) of cell_fall (default group) off by -2.54 ps (-4.7%) |
| fit | nor2_1 | A | negative_unate | 2 | load | 0.0108605 | centre (0.696462 ns, 0.0108605 pF) of cell_fall (default group) off by -9.43 ps (-4.8%) |
| fit | nor2_1 | A | negative_unate | 2 | load | 0.0393387 | centre (0.696462 ns, 0.0393387 pF) of cell_fall (default group) off by -17.15 ps (-4.4%) |
| fit | nor2_1 | B | negative_unate | 1 | transition | 0.0787352 | centre (0.0787352 ns, 0.00115555 pF) of cell_fall (default group) off by -2.33 ps (-6.2%) |
| fit | nor2_1 | B | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.00418559 pF) of cell_fall (default group) off by -7.81 ps (-9.1%) |
| fit | nor2_1 | B | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00115555 pF) of cell_fall (default group) off by -9.91 ps (-32.6%) |
| fit | nor2_1 | B | negative_unate | 1 | load | 0.00115555 | centre (0.964308 ns, 0.00115555 pF) of cell_fall (default group) off by -9.91 ps (-32.6%) |
| fit | nor2_1 | B | negative_unate | 1 | load | 0.00418559 | centre (0.964308 ns, 0.00418559 pF) of cell_fall (default group) off by -16.64 ps (-16.7%) |
| fit | nor2_1 | B | negative_unate | 1 | load | 0.0151609 | centre (0.964308 ns, 0.0151609 pF) of cell_fall (default group) off by -30.30 ps (-12.3%) |
| fit | nor2_1 | B | negative_unate | 1 | load | 0.0549156 | centre (0.964308 ns, 0.0549156 pF) of cell_fall (default group) off by -49.75 ps (-9.4%) |
| fit | nor2_1 | B | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.000827775 pF) of cell_fall (default group) off by -3.40 ps (-9.3%) |
| fit | nor2_1 | B | negative_unate | 2 | transition | 1.23215 | centre (1.23215 ns, 0.00299834 pF) of cell_fall (default group) off by -3.96 ps (-6.1%) |
| fit | nor2_1 | B | negative_unate | 2 | load | 0.00299834 | centre (0.696462 ns, 0.00299834 pF) of cell_fall (default group) off by -5.40 ps (-6.6%) |
| fit | nor2_1 | B | negative_unate | 2 | load | 0.0108605 | centre (0.696462 ns, 0.0108605 pF) of cell_fall (default group) off by -9.86 ps (-5.4%) |
| fit | nor3_1 | A | negative_unate | 1 | transition | 0.0787352 | centre (0.0787352 ns, 0.00104911 pF) of cell_fall (default group) off by -2.46 ps (-4.9%) |
| fit | nor3_1 | A | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.0107189 pF) of cell_fall (default group) off by -10.48 ps (-6.9%) |
| fit | nor3_1 | A | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00104911 pF) of cell_fall (default group) off by -12.00 ps (-11.7%) |
| fit | nor3_1 | A | negative_unate | 1 | load | 0.0107189 | centre (0.964308 ns, 0.0107189 pF) of cell_fall (default group) off by -22.85 ps (-9.6%) |
| fit | nor3_1 | A | negative_unate | 1 | load | 0.0342621 | centre (0.964308 ns, 0.0342621 pF) of cell_fall (default group) off by -38.48 ps (-9.0%) |
| fit | nor3_1 | A | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.00335339 pF) of cell_fall (default group) off by -6.40 ps (-4.7%) |
| fit | nor3_1 | B | negative_unate | 1 | transition | 0.0787352 | centre (0.0787352 ns, 0.00104911 pF) of cell_fall (default group) off by -2.50 ps (-5.0%) |
| fit | nor3_1 | B | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.0107189 pF) of cell_fall (default group) off by -10.60 ps (-7.2%) |
| fit | nor3_1 | B | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00104911 pF) of cell_fall (default group) off by -11.18 ps (-13.3%) |
| fit | nor3_1 | B | negative_unate | 1 | load | 0.00335339 | centre (0.964308 ns, 0.00335339 pF) of cell_fall (default group) off by -14.42 ps (-11.4%) |
| fit | nor3_1 | B | negative_unate | 1 | load | 0.0107189 | centre (0.964308 ns, 0.0107189 pF) of cell_fall (default group) off by -22.98 ps (-10.2%) |
| fit | nor3_1 | B | negative_unate | 1 | load | 0.0342621 | centre (0.964308 ns, 0.0342621 pF) of cell_fall (default group) off by -38.95 ps (-9.3%) |
| fit | nor3_1 | B | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.00104911 pF) of cell_fall (default group) off by -4.31 ps (-4.9%) |
| fit | nor3_1 | C | negative_unate | 1 | transition | 0.0787352 | centre (0.0787352 ns, 0.00104911 pF) of cell_fall (default group) off by -2.37 ps (-5.6%) |
| fit | nor3_1 | C | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.0107189 pF) of cell_fall (default group) off by -11.06 ps (-8.0%) |
| fit | nor3_1 | C | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00104911 pF) of cell_fall (default group) off by -10.07 ps (-20.4%) |
| fit | nor3_1 | C | negative_unate | 1 | load | 0.00335339 | centre (0.964308 ns, 0.00335339 pF) of cell_fall (default group) off by -14.22 ps (-14.3%) |
| fit | nor3_1 | C | negative_unate | 1 | load | 0.0107189 | centre (0.964308 ns, 0.0107189 pF) of cell_fall (default group) off by -23.66 ps (-11.4%) |
| fit | nor3_1 | C | negative_unate | 1 | load | 0.0342621 | centre (0.964308 ns, 0.0342621 pF) of cell_fall (default group) off by -39.77 ps (-9.7%) |
| fit | nor3_1 | C | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.00104911 pF) of cell_fall (default group) off by -4.01 ps (-6.6%) |
| fit | nor3_1 | C | negative_unate | 2 | transition | 1.23215 | centre (1.23215 ns, 0.00104911 pF) of cell_fall (default group) off by -2.31 ps (-6.8%) |
| fit | nor3_1 | C | negative_unate | 2 | load | 0.00104911 | centre (0.696462 ns, 0.00104911 pF) of cell_fall (default group) off by -4.01 ps (-6.6%) |
| fit | nor3_1 | C | negative_unate | 2 | load | 0.0252956 | centre (0.696462 ns, 0.0252956 pF) of cell_fall (default group) off by -12.93 ps (-4.2%) |
| fit | o21ai_2 | A1 | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.00519202 pF) of cell_fall (default group) off by -6.63 ps (-5.9%) |
| fit | o21ai_2 | A1 | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00127114 pF) of cell_fall (default group) off by -12.33 ps (-11.4%) |
| fit | o21ai_2 | A1 | negative_unate | 1 | load | 0.00519202 | centre (0.964308 ns, 0.00519202 pF) of cell_fall (default group) off by -15.76 ps (-10.4%) |
| fit | o21ai_2 | A1 | negative_unate | 1 | load | 0.021207 | centre (0.964308 ns, 0.021207 pF) of cell_fall (default group) off by -27.08 ps (-10.0%) |
| fit | o21ai_2 | A1 | negative_unate | 1 | load | 0.0866211 | centre (0.964308 ns, 0.0866211 pF) of cell_fall (default group) off by -37.14 ps (-6.7%) |
| fit | o21ai_2 | A1 | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.00127114 pF) of cell_fall (default group) off by -4.65 ps (-4.3%) |
| fit | o21ai_2 | A2 | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.00519202 pF) of cell_fall (default group) off by -6.76 ps (-7.0%) |
| fit | o21ai_2 | A2 | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00127114 pF) of cell_fall (default group) off by -11.17 ps (-17.2%) |
| fit | o21ai_2 | A2 | negative_unate | 1 | load | 0.00519202 | centre (0.964308 ns, 0.00519202 pF) of cell_fall (default group) off by -15.84 ps (-13.5%) |
| fit | o21ai_2 | A2 | negative_unate | 1 | load | 0.021207 | centre (0.964308 ns, 0.021207 pF) of cell_fall (default group) off by -28.77 ps (-11.5%) |
| fit | o21ai_2 | A2 | negative_unate | 1 | load | 0.0866211 | centre (0.964308 ns, 0.0866211 pF) of cell_fall (default group) off by -39.27 ps (-7.3%) |
| fit | o21ai_2 | A2 | negative_unate | 2 | transition | 0.0787352 | centre (0.0787352 ns, 0.00676689 pF) of fall_transition (default group) off by 1.63 ps (4.1%) |
| fit | o21ai_2 | A2 | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.00127114 pF) of cell_fall (default group) off by -4.32 ps (-5.8%) |
| fit | o21ai_2 | A2 | negative_unate | 2 | transition | 1.23215 | centre (1.23215 ns, 0.00127114 pF) of cell_fall (default group) off by -2.40 ps (-4.8%) |
| fit | o21ai_2 | A2 | negative_unate | 2 | load | 0.0147744 | centre (0.696462 ns, 0.0147744 pF) of cell_fall (default group) off by -9.37 ps (-4.9%) |
| fit | o21ai_2 | B1 | negative_unate | 1 | transition | 0.0787352 | centre (0.0787352 ns, 0.00519202 pF) of cell_fall (A1&A2 group) off by -3.07 ps (-6.2%) |
| fit | o21ai_2 | B1 | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.00519202 pF) of cell_fall (A1&A2 group) off by -7.02 ps (-9.4%) |
| fit | o21ai_2 | B1 | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00127114 pF) of cell_fall (!A1&A2 group) off by -8.92 ps (-37.4%) |
| fit | o21ai_2 | B1 | negative_unate | 1 | load | 0.00127114 | centre (0.964308 ns, 0.00127114 pF) of cell_fall (!A1&A2 group) off by -8.92 ps (-37.4%) |
| fit | o21ai_2 | B1 | negative_unate | 1 | load | 0.00519202 | centre (0.964308 ns, 0.00519202 pF) of cell_fall (A1&A2 group) off by -14.86 ps (-20.0%) |
| fit | o21ai_2 | B1 | negative_unate | 1 | load | 0.021207 | centre (0.964308 ns, 0.021207 pF) of cell_fall (A1&A2 group) off by -29.98 ps (-13.7%) |
| fit | o21ai_2 | B1 | negative_unate | 1 | load | 0.0866211 | centre (0.964308 ns, 0.0866211 pF) of cell_fall (A1&A2 group) off by -53.48 ps (-10.4%) |
| fit | o21ai_2 | B1 | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.00165671 pF) of cell_fall (A1&A2 group) off by -3.23 ps (-8.5%) |
| fit | o21ai_2 | B1 | negative_unate | 2 | transition | 1.23215 | centre (1.23215 ns, 0.00361715 pF) of cell_fall (A1&A2 group) off by -3.36 ps (-8.9%) |
| fit | o21ai_2 | B1 | negative_unate | 2 | load | 0.00361715 | centre (1.23215 ns, 0.00361715 pF) of cell_fall (A1&A2 group) off by -3.36 ps (-8.9%) |
| fit | o21ai_2 | B1 | negative_unate | 2 | load | 0.0147744 | centre (0.696462 ns, 0.0147744 pF) of cell_fall (A1&A2 group) off by -9.80 ps (-6.1%) |
| fit | mux2_1 | A0 | positive_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00132829 pF) of cell_rise (default group) off by -17.68 ps (-6.4%) |
| fit | mux2_1 | A0 | positive_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.00132829 pF) of fall_transition (default group) off by 2.62 ps (4.2%) |
| fit | mux2_1 | A1 | positive_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00132829 pF) of cell_rise (A0&S group) off by -17.65 ps (-6.3%) |
| fit | mux2_1 | A1 | positive_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.00132829 pF) of fall_transition (default group) off by 2.63 ps (4.3%) |
| fit | mux2_1 | S | positive_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00132829 pF) of cell_rise (default group) off by -16.21 ps (-5.9%) |
| fit | xnor2_1 | A | positive_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00110868 pF) of cell_rise (default group) off by -13.95 ps (-6.9%) |
| fit | xnor2_1 | A | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.00110868 pF) of cell_fall (default group) off by -5.54 ps (-5.7%) |
| fit | xnor2_1 | A | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00110868 pF) of cell_fall (default group) off by -13.03 ps (-10.6%) |
| fit | xnor2_1 | A | negative_unate | 1 | load | 0.00380805 | centre (0.964308 ns, 0.00380805 pF) of cell_fall (default group) off by -17.04 ps (-9.7%) |
| fit | xnor2_1 | A | negative_unate | 1 | load | 0.0130797 | centre (0.964308 ns, 0.0130797 pF) of cell_fall (default group) off by -26.95 ps (-8.9%) |
| fit | xnor2_1 | A | negative_unate | 1 | load | 0.0449254 | centre (0.964308 ns, 0.0449254 pF) of cell_fall (default group) off by -32.62 ps (-5.8%) |
| fit | xnor2_1 | A | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.00110868 pF) of cell_fall (default group) off by -5.02 ps (-4.1%) |
| fit | xnor2_1 | B | positive_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00110868 pF) of cell_rise (default group) off by -13.78 ps (-7.1%) |
| fit | xnor2_1 | B | negative_unate | 1 | transition | 0.275545 | centre (0.275545 ns, 0.00380805 pF) of cell_fall (default group) off by -7.10 ps (-6.3%) |
| fit | xnor2_1 | B | negative_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.00110868 pF) of cell_fall (default group) off by -12.14 ps (-13.9%) |
| fit | xnor2_1 | B | negative_unate | 1 | load | 0.00380805 | centre (0.964308 ns, 0.00380805 pF) of cell_fall (default group) off by -17.20 ps (-11.6%) |
| fit | xnor2_1 | B | negative_unate | 1 | load | 0.0130797 | centre (0.964308 ns, 0.0130797 pF) of cell_fall (default group) off by -28.17 ps (-9.9%) |
| fit | xnor2_1 | B | negative_unate | 1 | load | 0.0449254 | centre (0.964308 ns, 0.0449254 pF) of cell_fall (default group) off by -34.11 ps (-6.2%) |
| fit | xnor2_1 | B | negative_unate | 2 | transition | 0.696462 | centre (0.696462 ns, 0.00110868 pF) of cell_fall (default group) off by -4.82 ps (-5.2%) |
| fit | dfrtp_1 | RESET_B | positive_unate | 1 | transition | 0.964308 | centre (0.964308 ns, 0.0248944 pF) of fall_transition (default group) off by 10.14 ps (6.7%) |
| fit | dfrtp_1 | RESET_B | positive_unate | 1 | load | 0.0248944 | centre (0.964308 ns, 0.0248944 pF) of fall_transition (default group) off by 10.14 ps (6.7%) |
| fit | dfrtp_1 | RESET_B | positive_unate | 2 | load | 0.00575655 | centre (1.23215 ns, 0.00575655 pF) of fall_transition (default group) off by -4.06 ps (-4.3%) |
| fit | dfrtp_1 | RESET_B | positive_unate | 2 | load | 0.0326662 | centre (1.23215 ns, 0.0326662 pF) of fall_transition (default group) off by 10.34 ps (5.7%) |

Every arc passed its centre check.

## Coverage

A cell is written to a corner's library when every one of its arcs passed the centre check,
and a cell left out is named with the worst centre of the arc that missed. The committed
libraries in `libs/sky130` were read, and their headers read "written by LUTRIM_JOBS=6 lutrim char --kit sky130 --corner fit at commit a2890a22a9b4"; "written by LUTRIM_JOBS=6 lutrim char --kit sky130 --corner ref at commit a2890a22a9b4"; "written by LUTRIM_JOBS=6 lutrim char --kit sky130 --corner tt at commit a2890a22a9b4".

| corner | cells written | arcs written | when groups written | cells | left out |
|---|---|---|---|---|---|
| tt | 9 | 22 | 11 | buf_1, clkinv_4, dfrtp_1, mux2_1, nand2_1, nor2_1, nor3_1, o21ai_2, xnor2_1 |  |
| ref | 9 | 22 | 11 | buf_1, clkinv_4, dfrtp_1, mux2_1, nand2_1, nor2_1, nor3_1, o21ai_2, xnor2_1 |  |
| fit | 9 | 22 | 11 | buf_1, clkinv_4, dfrtp_1, mux2_1, nand2_1, nor2_1, nor3_1, o21ai_2, xnor2_1 |  |
