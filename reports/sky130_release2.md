# SKY130 Release 2, first half: screening, screened bank and surrogates

Made by `lutrim report --kit sky130` at commit 959bcd8141e5, from the build of `LUTRIM_JOBS=1 lutrim run --kit sky130 --profile ci` at
commit 959bcd8141e5, on the ci profile.

## Screening

Each of the 104 BSIM4 DC parameters that the kit gives a non-zero value
(of 131 candidates) was multiplied by 1.1 alone from the
anchor card. Its response is the RRMS of the perturbed curves against the anchor's, over
the curves that the inclusion rule scores on the anchor and the training geometries. A
parameter is kept when its response reaches 0.01 for any device type,
which keeps 22: toxe, toxm, epsrox, ndep, lint, vth0, k1, k2, k3, lpe0, lpeb, dvt0, dvt1, dvt1w, dsub, eta0, u0, ua, ub, vsat, a2, drout. A parameter that
is zero in every bin of a device type is degenerate for it, has no response there and is
named in the degenerate column.

| parameter | response_nfet_01v8 | response_pfet_01v8 | response_pfet_01v8_hvt | degenerate_for | kept |
|---|---|---|---|---|---|
| toxe | 0.287293 | 0.33531 | 0.32921 |  | 1 |
| toxp | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 |
| toxm | 0.234751 | 0.343059 | 0.326367 |  | 1 |
| dtox | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 |
| epsrox | 0.119115 | 0.0997246 | 0.101533 |  | 1 |
| xj | 0.00393564 | 0.00253995 | 0.00373453 |  | 0 |
| ndep | 0.00455615 | 0.0269566 | 0.0253223 |  | 1 |
| ngate | 1.13186e-05 | 1.00408e-05 | 8.33737e-06 |  | 0 |
| nsd | 0.0006416 | 0.00512464 | 0.00549415 |  | 0 |
| xt | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 |
| rsh | 0.00735857 | 0.00778099 | 0.00716624 |  | 0 |
| wint | 0.00571999 | 0.00186223 | 0.0028151 |  | 0 |
| lint | 0.011171 | 0.0243196 | 0.0158955 |  | 1 |
| dwg | 0 | 0.00101673 | 0.000979883 | nfet_01v8 | 0 |
| dwb | 0 | 0.000674768 | 0.000767795 | nfet_01v8 | 0 |
| vth0 | 0.162628 | 0.395731 | 0.480412 |  | 1 |
| vfb | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 |
| phin | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 |
| k1 | 0.0794945 | 0.050777 | 0.0543007 |  | 1 |
| k2 | 0.00998256 | 0.0140779 | 0.00961658 |  | 1 |
| k3 | 0.00229978 | 0.0205777 | 0.0206944 |  | 1 |
| k3b | 0.000224066 | 0.000849726 | 0.00113883 |  | 0 |
| w0 | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 |
| lpe0 | 0.0438449 | 0 | 0 | pfet_01v8 pfet_01v8_hvt | 1 |
| lpeb | 0.0109098 | 0 | 0 | pfet_01v8 pfet_01v8_hvt | 1 |
| vbm | 3.70916e-12 | 6.47034e-07 | 1.30283e-12 |  | 0 |
| dvt0 | 0 | 0.044384 | 0.0483404 | nfet_01v8 | 1 |
| dvt1 | 7.30863e-05 | 0.0927174 | 0.100944 |  | 1 |
| dvt2 | 7.80492e-07 | 0.000515637 | 0.0012358 |  | 0 |
| dvtp0 | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 |
| dvtp1 | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 |
| dvt0w | 0.00476337 | 0.00570741 | 0.0069311 |  | 0 |
| dvt1w | 0.0120526 | 0.0144616 | 0.017357 |  | 1 |
| dvt2w | 0.00033356 | 5.41321e-05 | 6.43935e-05 |  | 0 |
| dsub | 0.00350847 | 0.0260711 | 0.0115134 |  | 1 |
| eta0 | 0.00082772 | 0.0124128 | 0.00344639 |  | 1 |
| etab | 0.000242318 | 0.000330394 | 5.21399e-07 |  | 0 |
| voff | 0.00423531 | 0.00019286 | 0.000566112 |  | 0 |
| voffl | 0.000681445 | 0 | 0 | pfet_01v8 pfet_01v8_hvt | 0 |
| minv | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 |
| nfactor | 0.00128438 | 0.00157209 | 0.00142378 |  | 0 |
| cit | 0 | 6.11383e-06 | 6.66703e-06 | nfet_01v8 | 0 |
| cdsc | 0 | 9.78171e-06 | 0 | nfet_01v8 pfet_01v8_hvt | 0 |
| cdscb | 0 | 1.40039e-05 | 0 | nfet_01v8 pfet_01v8_hvt | 0 |
| cdscd | 2.95138e-05 | 0 | 0 | pfet_01v8 pfet_01v8_hvt | 0 |
| u0 | 0.095195 | 0.129713 | 0.139986 |  | 1 |
| ua | 0.113037 | 0.369013 | 0.380007 |  | 1 |
| ub | 0.0747963 | 0.141558 | 0.174715 |  | 1 |
| uc | 0.00155111 | 0.000543868 | 0.00114103 |  | 0 |
| ud | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 |
| up | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 |
| lp | 0 | 0 | 0 |  | 0 |
| eu | 0 | 0 | 0 |  | 0 |
| vsat | 0.027677 | 0.00733388 | 0.00666966 |  | 1 |
| a0 | 0.00550313 | 0.00637731 | 0.00862141 |  | 0 |
| ags | 0.00326426 | 0.0028575 | 0.00272731 |  | 0 |
| a1 | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 |
| a2 | 0.0179183 | 0.00321693 | 0.00342345 |  | 1 |
| b0 | 3.83555e-12 | 0.000380177 | 1.96558e-12 |  | 0 |
| b1 | 6.60112e-14 | 2.45444e-06 | 5.66761e-13 |  | 0 |
| keta | 0.000618168 | 0.000881412 | 0.000770054 |  | 0 |
| delta | 0.00185972 | 0.00147841 | 0.0017811 |  | 0 |
| vtl | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 |
| xn | 0 | 0 | 0 |  | 0 |
| lc | 0 | 0 | 0 |  | 0 |
| lambda | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 |
| pclm | 0.00690751 | 0.00421715 | 0.00604196 |  | 0 |
| pdiblc1 | 0.00527635 | 0.000253581 | 0.000947612 |  | 0 |
| pdiblc2 | 0.00118687 | 0.000969004 | 0.00319271 |  | 0 |
| pdiblcb | 0.000175098 | 2.367e-05 | 0.000147745 |  | 0 |
| drout | 0.012057 | 0.0010272 | 0.00317789 |  | 1 |
| pscbe1 | 2.95841e-14 | 1.23983e-12 | 1.84025e-12 |  | 0 |
| pscbe2 | 2.16811e-14 | 5.23635e-13 | 2.08792e-13 |  | 0 |
| pvag | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 |
| fprout | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 |
| pdits | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 |
| pditsl | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 |
| pditsd | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 |
| rdsw | 0.00367978 | 0.00611221 | 0.00636589 |  | 0 |
| rdswmin | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 |
| rdw | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 |
| rdwmin | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 |
| rsw | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 |
| rswmin | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 |
| prwb | 0 | 0.000375922 | 0.000357728 | nfet_01v8 | 0 |
| prwg | 6.38416e-05 | 0.000635762 | 9.29448e-05 |  | 0 |
| wr | 0.00213349 | 0.00369443 | 0.0036196 |  | 0 |
| alpha0 | 1.45119e-06 | 4.81436e-08 | 4.29296e-08 |  | 0 |
| alpha1 | 3.05574e-06 | 4.08955e-13 | 2.03772e-13 |  | 0 |
| beta0 | 2.80088e-05 | 2.09326e-07 | 2.06603e-07 |  | 0 |
| agidl | 0 | 6.75807e-10 | 1.20856e-09 | nfet_01v8 | 0 |
| bgidl | 2.47179e-15 | 3.68694e-09 | 6.55067e-09 |  | 0 |
| cgidl | 1.41738e-14 | 5.89658e-10 | 1.0543e-09 |  | 0 |
| egidl | 4.46505e-15 | 3.62732e-10 | 6.4266e-10 |  | 0 |
| aigbacc | 0 | 0 | 0 |  | 0 |
| bigbacc | 0 | 0 | 0 | nfet_01v8 | 0 |
| cigbacc | 0 | 0 | 0 | nfet_01v8 | 0 |
| nigbacc | 0 | 0 | 0 | nfet_01v8 | 0 |
| aigbinv | 0 | 0 | 0 |  | 0 |
| bigbinv | 0 | 0 | 0 |  | 0 |
| cigbinv | 0 | 0 | 0 |  | 0 |
| eigbinv | 0 | 0 | 0 |  | 0 |
| nigbinv | 0 | 0 | 0 | nfet_01v8 | 0 |
| aigc | 0 | 0 | 0 |  | 0 |
| bigc | 0 | 0 | 0 |  | 0 |
| cigc | 0 | 0 | 0 |  | 0 |
| aigsd | 0 | 0 | 0 |  | 0 |
| bigsd | 0 | 0 | 0 |  | 0 |
| cigsd | 0 | 0 | 0 |  | 0 |
| nigc | 0 | 0 | 0 | nfet_01v8 | 0 |
| poxedge | 0 | 0 | 0 |  | 0 |
| pigcd | 0 | 0 | 0 |  | 0 |
| ntox | 0 | 0 | 0 |  | 0 |
| toxref | 0 | 0 | 0 |  | 0 |
| jss | 0 | 0 | 0 |  | 0 |
| jsws | 0 | 0 | 0 |  | 0 |
| jswgs | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 |
| njs | 3.19456e-12 | 2.19318e-11 | 2.21609e-11 |  | 0 |
| ijthsrev | 0 | 0 | 0 |  | 0 |
| ijthsfwd | 0 | 0 | 0 |  | 0 |
| xjbvs | 0 | 0 | 0 |  | 0 |
| bvs | 0 | 0 | 0 |  | 0 |
| kt1 | 0.00138313 | 0.00400135 | 0.00435444 |  | 0 |
| kt1l | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 |
| kt2 | 4.08581e-05 | 0.000147868 | 0.000124739 |  | 0 |
| ute | 0.00157017 | 0.000514968 | 0.000999708 |  | 0 |
| ua1 | 0.00152965 | 0.00128729 | 0.00270177 |  | 0 |
| ub1 | 0.000630243 | 0.000828339 | 0.00135583 |  | 0 |
| uc1 | 2.69638e-05 | 1.34954e-05 | 9.15298e-05 |  | 0 |
| at | 0.00015123 | 7.46693e-05 | 7.01822e-05 |  | 0 |
| prt | 0 | 0 | 0 | nfet_01v8 pfet_01v8 pfet_01v8_hvt | 0 |

## Screened bank

The screened set has its own Latin-hypercube bank of 200 samples. The seven
keep their bounds and the other parameters run from 0.8 to 1.2. Mean RRMS of its best
sample on the training geometries, and at g2:

| device type | anchor | screened bank-best | ratio | anchor at g2 | screened bank-best at g2 |
|---|---|---|---|---|---|
| nfet_01v8 | 0.0753 | 0.1355 | 1.800 | 0.0914 | 0.1755 |
| pfet_01v8 | 0.3930 | 0.1164 | 0.296 | 0.2122 | 0.2558 |
| pfet_01v8_hvt | 0.9159 | 0.2484 | 0.271 | 0.6810 | 0.2994 |

## Surrogates

One MLP per parameter set, shared by the three device types, trained on the training
geometries of every bank sample but the check slice (samples 180 to 199).
The table gives the mean RRMS of the surrogate's curves against ngspice's for the check
slice, on the training geometries and at g2, which no surrogate was trained on.

| set | device type | check samples, training geometries | check samples at g2 | epochs | training rows |
|---|---|---|---|---|---|
| seven | nfet_01v8 | 0.2029 | 0.2447 | 164 | 2700 |
| seven | pfet_01v8 | 0.2349 | 0.3293 | 164 | 2700 |
| seven | pfet_01v8_hvt | 0.2445 | 0.3338 | 164 | 2700 |
| screened | nfet_01v8 | 0.5934 | 0.6152 | 87 | 2700 |
| screened | pfet_01v8 | 0.7776 | 0.6176 | 87 | 2700 |
| screened | pfet_01v8_hvt | 0.7958 | 0.6841 | 87 | 2700 |
