# SKY130 Release 2: screening, surrogates, search and selection

Made by `lutrim report --kit sky130` at commit 6e34a8277b3d, from the build of `LUTRIM_JOBS=1 lutrim run --kit sky130 --profile ci` at
commit da57fc14eeef, on the ci profile.

## Screening

Each of the 104 BSIM4 DC parameters that the kit gives a non-zero value
(of 131 candidates) was multiplied by 1.1 alone from the
anchor card. Its response is the RRMS of the perturbed curves against the anchor's, over
the curves that the inclusion rule scores on the anchor and the training geometries. A
parameter is kept when its response reaches 0.01 for any device type.
The screened set holds those and the seven, whatever the seven's response, which makes
25: toxe, toxm, epsrox, ndep, lint, vth0, k1, k2, k3, lpe0, lpeb, dvt0, dvt1, dvt1w, dsub, eta0, nfactor, u0, ua, ub, vsat, a2, delta, drout, rdsw. A parameter that is zero in
every bin of a device type is degenerate for it, has no response there and is named in the
degenerate column.

| parameter | response_nfet_01v8 | response_pfet_01v8 | response_pfet_01v8_hvt | degenerate_for | kept | screened |
|---|---|---|---|---|---|---|
| toxe | 0.287293 | 0.33531 | 0.32921 |  | 1 | 1 |
| toxp | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 | 0 |
| toxm | 0.234751 | 0.343059 | 0.326367 |  | 1 | 1 |
| dtox | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 | 0 |
| epsrox | 0.119115 | 0.0997246 | 0.101533 |  | 1 | 1 |
| xj | 0.00393564 | 0.00253995 | 0.00373453 |  | 0 | 0 |
| ndep | 0.00455615 | 0.0269566 | 0.0253223 |  | 1 | 1 |
| ngate | 1.13186e-05 | 1.00408e-05 | 8.33737e-06 |  | 0 | 0 |
| nsd | 0.0006416 | 0.00512464 | 0.00549415 |  | 0 | 0 |
| xt | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 | 0 |
| rsh | 0.00735857 | 0.00778099 | 0.00716624 |  | 0 | 0 |
| wint | 0.00571999 | 0.00186223 | 0.0028151 |  | 0 | 0 |
| lint | 0.011171 | 0.0243196 | 0.0158955 |  | 1 | 1 |
| dwg | 0 | 0.00101673 | 0.000979883 | nfet_01v8 | 0 | 0 |
| dwb | 0 | 0.000674768 | 0.000767795 | nfet_01v8 | 0 | 0 |
| vth0 | 0.162628 | 0.395731 | 0.480412 |  | 1 | 1 |
| vfb | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 | 0 |
| phin | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 | 0 |
| k1 | 0.0794945 | 0.050777 | 0.0543007 |  | 1 | 1 |
| k2 | 0.00998256 | 0.0140779 | 0.00961658 |  | 1 | 1 |
| k3 | 0.00229978 | 0.0205777 | 0.0206944 |  | 1 | 1 |
| k3b | 0.000224066 | 0.000849726 | 0.00113883 |  | 0 | 0 |
| w0 | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 | 0 |
| lpe0 | 0.0438449 | 0 | 0 | pfet_01v8 pfet_01v8_hvt | 1 | 1 |
| lpeb | 0.0109098 | 0 | 0 | pfet_01v8 pfet_01v8_hvt | 1 | 1 |
| vbm | 3.70916e-12 | 6.47034e-07 | 1.30283e-12 |  | 0 | 0 |
| dvt0 | 0 | 0.044384 | 0.0483404 | nfet_01v8 | 1 | 1 |
| dvt1 | 7.30863e-05 | 0.0927174 | 0.100944 |  | 1 | 1 |
| dvt2 | 7.80492e-07 | 0.000515637 | 0.0012358 |  | 0 | 0 |
| dvtp0 | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 | 0 |
| dvtp1 | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 | 0 |
| dvt0w | 0.00476337 | 0.00570741 | 0.0069311 |  | 0 | 0 |
| dvt1w | 0.0120526 | 0.0144616 | 0.017357 |  | 1 | 1 |
| dvt2w | 0.00033356 | 5.41321e-05 | 6.43935e-05 |  | 0 | 0 |
| dsub | 0.00350847 | 0.0260711 | 0.0115134 |  | 1 | 1 |
| eta0 | 0.00082772 | 0.0124128 | 0.00344639 |  | 1 | 1 |
| etab | 0.000242318 | 0.000330394 | 5.21399e-07 |  | 0 | 0 |
| voff | 0.00423531 | 0.00019286 | 0.000566112 |  | 0 | 0 |
| voffl | 0.000681445 | 0 | 0 | pfet_01v8 pfet_01v8_hvt | 0 | 0 |
| minv | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 | 0 |
| nfactor | 0.00128438 | 0.00157209 | 0.00142378 |  | 0 | 1 |
| cit | 0 | 6.11383e-06 | 6.66703e-06 | nfet_01v8 | 0 | 0 |
| cdsc | 0 | 9.78171e-06 | 0 | nfet_01v8 pfet_01v8_hvt | 0 | 0 |
| cdscb | 0 | 1.40039e-05 | 0 | nfet_01v8 pfet_01v8_hvt | 0 | 0 |
| cdscd | 2.95138e-05 | 0 | 0 | pfet_01v8 pfet_01v8_hvt | 0 | 0 |
| u0 | 0.095195 | 0.129713 | 0.139986 |  | 1 | 1 |
| ua | 0.113037 | 0.369013 | 0.380007 |  | 1 | 1 |
| ub | 0.0747963 | 0.141558 | 0.174715 |  | 1 | 1 |
| uc | 0.00155111 | 0.000543868 | 0.00114103 |  | 0 | 0 |
| ud | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 | 0 |
| up | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 | 0 |
| lp | 0 | 0 | 0 |  | 0 | 0 |
| eu | 0 | 0 | 0 |  | 0 | 0 |
| vsat | 0.027677 | 0.00733388 | 0.00666966 |  | 1 | 1 |
| a0 | 0.00550313 | 0.00637731 | 0.00862141 |  | 0 | 0 |
| ags | 0.00326426 | 0.0028575 | 0.00272731 |  | 0 | 0 |
| a1 | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 | 0 |
| a2 | 0.0179183 | 0.00321693 | 0.00342345 |  | 1 | 1 |
| b0 | 3.83555e-12 | 0.000380177 | 1.96558e-12 |  | 0 | 0 |
| b1 | 6.60112e-14 | 2.45444e-06 | 5.66761e-13 |  | 0 | 0 |
| keta | 0.000618168 | 0.000881412 | 0.000770054 |  | 0 | 0 |
| delta | 0.00185972 | 0.00147841 | 0.0017811 |  | 0 | 1 |
| vtl | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 | 0 |
| xn | 0 | 0 | 0 |  | 0 | 0 |
| lc | 0 | 0 | 0 |  | 0 | 0 |
| lambda | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 | 0 |
| pclm | 0.00690751 | 0.00421715 | 0.00604196 |  | 0 | 0 |
| pdiblc1 | 0.00527635 | 0.000253581 | 0.000947612 |  | 0 | 0 |
| pdiblc2 | 0.00118687 | 0.000969004 | 0.00319271 |  | 0 | 0 |
| pdiblcb | 0.000175098 | 2.367e-05 | 0.000147745 |  | 0 | 0 |
| drout | 0.012057 | 0.0010272 | 0.00317789 |  | 1 | 1 |
| pscbe1 | 2.95841e-14 | 1.23983e-12 | 1.84025e-12 |  | 0 | 0 |
| pscbe2 | 2.16811e-14 | 5.23635e-13 | 2.08792e-13 |  | 0 | 0 |
| pvag | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 | 0 |
| fprout | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 | 0 |
| pdits | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 | 0 |
| pditsl | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 | 0 |
| pditsd | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 | 0 |
| rdsw | 0.00367978 | 0.00611221 | 0.00636589 |  | 0 | 1 |
| rdswmin | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 | 0 |
| rdw | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 | 0 |
| rdwmin | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 | 0 |
| rsw | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 | 0 |
| rswmin | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 | 0 |
| prwb | 0 | 0.000375922 | 0.000357728 | nfet_01v8 | 0 | 0 |
| prwg | 6.38416e-05 | 0.000635762 | 9.29448e-05 |  | 0 | 0 |
| wr | 0.00213349 | 0.00369443 | 0.0036196 |  | 0 | 0 |
| alpha0 | 1.45119e-06 | 4.81436e-08 | 4.29296e-08 |  | 0 | 0 |
| alpha1 | 3.05574e-06 | 4.08955e-13 | 2.03772e-13 |  | 0 | 0 |
| beta0 | 2.80088e-05 | 2.09326e-07 | 2.06603e-07 |  | 0 | 0 |
| agidl | 0 | 6.75807e-10 | 1.20856e-09 | nfet_01v8 | 0 | 0 |
| bgidl | 2.47179e-15 | 3.68694e-09 | 6.55067e-09 |  | 0 | 0 |
| cgidl | 1.41738e-14 | 5.89658e-10 | 1.0543e-09 |  | 0 | 0 |
| egidl | 4.46505e-15 | 3.62732e-10 | 6.4266e-10 |  | 0 | 0 |
| aigbacc | 0 | 0 | 0 |  | 0 | 0 |
| bigbacc | 0 | 0 | 0 | nfet_01v8 | 0 | 0 |
| cigbacc | 0 | 0 | 0 | nfet_01v8 | 0 | 0 |
| nigbacc | 0 | 0 | 0 | nfet_01v8 | 0 | 0 |
| aigbinv | 0 | 0 | 0 |  | 0 | 0 |
| bigbinv | 0 | 0 | 0 |  | 0 | 0 |
| cigbinv | 0 | 0 | 0 |  | 0 | 0 |
| eigbinv | 0 | 0 | 0 |  | 0 | 0 |
| nigbinv | 0 | 0 | 0 | nfet_01v8 | 0 | 0 |
| aigc | 0 | 0 | 0 |  | 0 | 0 |
| bigc | 0 | 0 | 0 |  | 0 | 0 |
| cigc | 0 | 0 | 0 |  | 0 | 0 |
| aigsd | 0 | 0 | 0 |  | 0 | 0 |
| bigsd | 0 | 0 | 0 |  | 0 | 0 |
| cigsd | 0 | 0 | 0 |  | 0 | 0 |
| nigc | 0 | 0 | 0 | nfet_01v8 | 0 | 0 |
| poxedge | 0 | 0 | 0 |  | 0 | 0 |
| pigcd | 0 | 0 | 0 |  | 0 | 0 |
| ntox | 0 | 0 | 0 |  | 0 | 0 |
| toxref | 0 | 0 | 0 |  | 0 | 0 |
| jss | 0 | 0 | 0 |  | 0 | 0 |
| jsws | 0 | 0 | 0 |  | 0 | 0 |
| jswgs | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 | 0 |
| njs | 3.19456e-12 | 2.19318e-11 | 2.21609e-11 |  | 0 | 0 |
| ijthsrev | 0 | 0 | 0 |  | 0 | 0 |
| ijthsfwd | 0 | 0 | 0 |  | 0 | 0 |
| xjbvs | 0 | 0 | 0 |  | 0 | 0 |
| bvs | 0 | 0 | 0 |  | 0 | 0 |
| kt1 | 0.00138313 | 0.00400135 | 0.00435444 |  | 0 | 0 |
| kt1l | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 | 0 |
| kt2 | 4.08581e-05 | 0.000147868 | 0.000124739 |  | 0 | 0 |
| ute | 0.00157017 | 0.000514968 | 0.000999708 |  | 0 | 0 |
| ua1 | 0.00152965 | 0.00128729 | 0.00270177 |  | 0 | 0 |
| ub1 | 0.000630243 | 0.000828339 | 0.00135583 |  | 0 | 0 |
| uc1 | 2.69638e-05 | 1.34954e-05 | 9.15298e-05 |  | 0 | 0 |
| at | 0.00015123 | 7.46693e-05 | 7.01822e-05 |  | 0 | 0 |
| prt | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 | 0 |

## Screened bank

The screened set has its own Latin-hypercube bank of 200 samples. The seven
keep their bounds. Every other parameter ranges over 1 +- min(0.2,
0.1 x 0.05 / r), r being its largest response, so that it
alone moves the curves by about 0.05 RRMS: toxe +-1.5%, toxm +-1.5%, epsrox +-4.2%, ndep +-18.5%, lint +-20.0%, k1 +-6.3%, k2 +-20.0%, k3 +-20.0%, lpe0 +-11.4%, lpeb +-20.0%, dvt0 +-10.3%, dvt1 +-5.0%, dvt1w +-20.0%, dsub +-19.2%, ua +-1.3%, ub +-2.9%, a2 +-20.0%, drout +-20.0%. Mean
RRMS of the best sample on the training geometries, and at g2:

| device type | anchor | screened bank-best | ratio | anchor at g2 | screened bank-best at g2 |
|---|---|---|---|---|---|
| nfet_01v8 | 0.0753 | 0.0580 | 0.771 | 0.0914 | 0.0576 |
| pfet_01v8 | 0.3930 | 0.0583 | 0.148 | 0.2122 | 0.1106 |
| pfet_01v8_hvt | 0.9159 | 0.0939 | 0.103 | 0.6810 | 0.1791 |

## Surrogates

One MLP per parameter set, shared by the three device types, predicts how the multipliers
move each curve away from the anchor card's, as asinh(I / 1 nA) - asinh(I_anchor / 1 nA),
compressed to its first principal components. It was trained by L-BFGS for 2000
iterations on 2700 rows, the training geometries of every bank sample but the
check slice (samples 180 to 199). The table gives the mean RRMS of the
surrogate's curves against ngspice's on the check slice, on the training geometries and at
g2, where the network has no training row and adds its change to the anchor's ngspice
curves there. The previous design (absolute encoding, Adam with early stopping) is shown
from the run of commit 959bcd8141e5 on the same slice.

| set | device type | check slice | check slice at g2 | previous design | previous design at g2 |
|---|---|---|---|---|---|
| seven | nfet_01v8 | 0.0065 | 0.0080 | 0.2029 | 0.2447 |
| seven | pfet_01v8 | 0.0106 | 0.0600 | 0.2349 | 0.3293 |
| seven | pfet_01v8_hvt | 0.0078 | 0.0311 | 0.2445 | 0.3338 |
| screened | nfet_01v8 | 0.0198 | 0.1044 | 0.5934 | 0.6152 |
| screened | pfet_01v8 | 0.0270 | 0.0944 | 0.7776 | 0.6176 |
| screened | pfet_01v8_hvt | 0.0244 | 0.0456 | 0.7958 | 0.6841 |

## Search and selection

For each set and device type a bounded trust-region search (at most
100 evaluations) ran on the surrogate from 5
bank samples, taken in order of their ngspice RRMS at least 0.25 apart in
the unit box (0.5 for the screened set). The
endpoints, the starts and the anchor were then simulated in one ngspice session, and the
lowest mean RRMS on the training geometries was selected. Ratios are against the bank-best
card of the same set. The surrogate gap is the difference between the surrogate's and
ngspice's mean RRMS at the selected card, and search progress is the median over the starts
of the surrogate's RRMS at the endpoint over that at the start.

| set | device type | anchor | bank-best | selected | ratio | bank-best at g2 | selected at g2 | ratio | surrogate at selected | surrogate gap | search progress |
|---|---|---|---|---|---|---|---|---|---|---|---|
| seven | nfet_01v8 | 0.0753 | 0.0424 | 0.0023 (end1) | 0.054 | 0.0439 | 0.0014 | 0.033 | 0.0038 | 0.0015 | 0.077 |
| seven | pfet_01v8 | 0.3930 | 0.0446 | 0.0032 (end4) | 0.073 | 0.0623 | 0.0038 | 0.061 | 0.0061 | 0.0029 | 0.073 |
| seven | pfet_01v8_hvt | 0.9159 | 0.0152 | 0.0047 (end1) | 0.307 | 0.0113 | 0.0042 | 0.372 | 0.0044 | 0.0003 | 0.078 |
| screened | nfet_01v8 | 0.0753 | 0.0580 | 0.0194 (end4) | 0.335 | 0.0576 | 0.0217 | 0.376 | 0.0036 | 0.0158 | 0.053 |
| screened | pfet_01v8 | 0.3930 | 0.0583 | 0.0242 (end4) | 0.415 | 0.1106 | 0.0314 | 0.284 | 0.0036 | 0.0206 | 0.032 |
| screened | pfet_01v8_hvt | 0.9159 | 0.0939 | 0.0153 (end4) | 0.163 | 0.1791 | 0.0118 | 0.066 | 0.0037 | 0.0115 | 0.037 |

## Final cards

The final card of each device type is the better of its two selections, with the parameters
outside the winning set at 1. It is written literal as the card `sel`, simulated again, and
its multipliers are committed as `reports/sky130_fit.json`.

| device type | set | anchor | final | ratio | anchor at g2 | final at g2 | ratio |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | seven | 0.0753 | 0.0023 | 0.0304 | 0.0914 | 0.0014 | 0.0158 |
| pfet_01v8 | seven | 0.3930 | 0.0032 | 0.0082 | 0.2122 | 0.0038 | 0.0179 |
| pfet_01v8_hvt | seven | 0.9159 | 0.0047 | 0.0051 | 0.6810 | 0.0042 | 0.0062 |

Curves of the final cards worse than the anchor's by more than
0.01 RRMS and by more than
10%, over all scored curves and geometries:

No scored curve of the final cards is worse than the anchor's by that much.

The final multipliers of the seven beside the reference draw. They are printed for reading
only, because several multiplier sets can give nearly the same curves, and no gate uses them.

| parameter | nfet_01v8 final | nfet_01v8 ref | pfet_01v8 final | pfet_01v8 ref | pfet_01v8_hvt final | pfet_01v8_hvt ref |
|---|---|---|---|---|---|---|
| vth0 | 0.999 | 0.998 | 1.091 | 1.091 | 1.113 | 1.110 |
| u0 | 1.039 | 1.038 | 1.049 | 1.054 | 0.994 | 0.983 |
| vsat | 0.780 | 0.779 | 1.151 | 1.129 | 0.881 | 0.851 |
| rdsw | 1.195 | 1.211 | 1.240 | 1.225 | 0.956 | 0.857 |
| nfactor | 1.021 | 0.983 | 0.949 | 0.993 | 1.026 | 0.825 |
| eta0 | 0.889 | 0.764 | 1.318 | 1.320 | 1.138 | 1.135 |
| delta | 0.918 | 0.895 | 1.213 | 1.311 | 1.418 | 1.388 |
