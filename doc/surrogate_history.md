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

The figures are those of the Release 2 report as committed at commit 959bcd8141e5 (`git show 959bcd8141e5:reports/sky130_release2.md`). That report was written on the ci profile by `lutrim report --kit sky130` at commit 141e4a31183e and does not name the build it read. The same report committed again at c571818 names that build, `LUTRIM_JOBS=1 lutrim run --kit sky130 --profile ci` at commit 959bcd8141e5, and holds the same table figure for figure.
