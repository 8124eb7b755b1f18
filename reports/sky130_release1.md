# SKY130 Release 1: anchor and bank-best cards

Made by `lutrim report --kit sky130` at commit 6e34a8277b3d, from the build of `LUTRIM_JOBS=1 lutrim run --kit sky130 --profile ci` at
commit da57fc14eeef, on the ci profile (200 bank samples).

Mean RRMS on the training geometries and at the held-out geometry (g2), against
targets simulated from the reference card. The bank-best card of each device type is the
bank sample with the lowest mean RRMS on the training geometries. Its row was simulated
again from the written literal card, and the figures below come from that run.

| device type | anchor | bank-best | ratio | anchor at g2 | bank-best at g2 | ratio | output curves excluded |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.0753 | 0.0424 | 0.563 | 0.0914 | 0.0439 | 0.480 | 7 |
| pfet_01v8 | 0.3930 | 0.0446 | 0.113 | 0.2122 | 0.0623 | 0.293 | 12 |
| pfet_01v8_hvt | 0.9159 | 0.0152 | 0.017 | 0.6810 | 0.0113 | 0.017 | 15 |

Output curves are excluded where their largest target current is under
0.01 of the largest over the device's output
curves, counted over all six geometries.

## Multipliers

The bank-best multipliers beside the reference draw. They are printed for reading only,
because several multiplier sets can give nearly the same curves, and no gate uses them.

| parameter | nfet_01v8 bank | nfet_01v8 ref | pfet_01v8 bank | pfet_01v8 ref | pfet_01v8_hvt bank | pfet_01v8_hvt ref |
|---|---|---|---|---|---|---|
| vth0 | 0.969 | 0.998 | 1.079 | 1.091 | 1.106 | 1.110 |
| u0 | 1.048 | 1.038 | 0.981 | 1.054 | 0.969 | 0.983 |
| vsat | 0.750 | 0.779 | 1.278 | 1.129 | 0.887 | 0.851 |
| rdsw | 1.255 | 1.211 | 0.829 | 1.225 | 0.836 | 0.857 |
| nfactor | 1.276 | 0.983 | 1.204 | 0.993 | 0.710 | 0.825 |
| eta0 | 0.574 | 0.764 | 1.140 | 1.320 | 0.952 | 1.135 |
| delta | 1.328 | 0.895 | 1.257 | 1.311 | 1.019 | 1.388 |

## Throughput

Measured by `lutrim speed --kit sky130` at commit da57fc14eeef, on
2 pinned cores, with one ngspice thread a session. Through lutrim's runner one session ran 20 sets at
2.13 sets/s, and a bare ngspice loop of the same deck and
sets (alterparam, reset and the sweeps, with nothing written) ran at
2.26 sets/s, a ratio of 0.94. Both include the
library load. The uncached bank of 200 sets ran at
4.04 sets/s on one worker and
6.07 sets/s on two.

In the flow run, the bank simulated 200 sets afresh in 45.6 s on 1 worker(s). In the longest bank session (200 sets) a set took 0.165 s on average over the first 20 sets and 0.176 s over the last 20.
