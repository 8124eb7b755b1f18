# The surrogate before the residual encoding

Release 2 first trained a different surrogate from the one it has now. Each parameter set had one MLP, shared by the three device types. Its inputs were the bank's unit multipliers with the device's polarity and flavour and the natural logs of L and W, and it predicted every curve whole, as asinh(I / 1 nA) (the absolute encoding). It was scikit-learn's MLPRegressor with two hidden layers of 256 tanh units, trained by Adam with early stopping (a tenth of the rows held back for validation, at most 2,000 epochs, seed 7). Like the surrogate that replaced it, it was trained on the training geometries of every bank sample but the check slice, which is samples 180 to 199 of the 200-sample ci bank.

Commit 40ee10d replaced it with the design that Release 2 reports now. The new surrogate predicts each curve's change from the anchor card's curves, compressed to 64 principal components, and is trained by L-BFGS for 2,000 iterations.

The table gives the mean RRMS of the earlier surrogate's curves against ngspice's on the check slice, on the training geometries and at the held-out geometry g2, on which it had no training row. Epochs is the number of Adam epochs that ran before early stopping ended training.

| set | device type | check slice | check slice at g2 | epochs | training rows |
|---|---|---|---|---|---|
| seven | nfet_01v8 | 0.2029 | 0.2447 | 164 | 2700 |
| seven | pfet_01v8 | 0.2349 | 0.3293 | 164 | 2700 |
| seven | pfet_01v8_hvt | 0.2445 | 0.3338 | 164 | 2700 |
| screened | nfet_01v8 | 0.5934 | 0.6152 | 87 | 2700 |
| screened | pfet_01v8 | 0.7776 | 0.6176 | 87 | 2700 |
| screened | pfet_01v8_hvt | 0.7958 | 0.6841 | 87 | 2700 |

The figures are copied from `reports/sky130_release2.md` as committed at commit 959bcd8141e5 (`git show 959bcd8141e5:reports/sky130_release2.md`). That report, "SKY130 Release 2, first half", was written on the ci profile by `lutrim report --kit sky130` at commit 141e4a31183e, as the report itself states, and it does not name the flow build that it read. The next commit, c571818, committed the report again. That version was written by `lutrim report --kit sky130` at commit 959bcd8141e5 from the build of `LUTRIM_JOBS=1 lutrim run --kit sky130 --profile ci` at the same commit, and it has the same table, figure for figure. That is the run that the Release 2 report meant by "the run of commit 959bcd8141e5", when it still printed these figures as its "previous design" columns. Every committed Release 2 report from commit 226a61f to commit c571818 has this table unchanged.
